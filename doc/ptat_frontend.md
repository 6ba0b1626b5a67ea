# PTAT front end

The front end turns the ΔVBE of two npn13G2 devices at different current densities into VPTAT, a voltage of 4.00 mV/K. Q1 (N1 units) and Q2 (N2 units) share a tail current. An sg13_hv PMOS mirror of m + 1 equal units loads their collectors, one reference unit on Q1 and m output units on Q2, so IC2 = m · IC1 and the current-density ratio is r = m · N1 / N2. An error amplifier senses the two collectors and drives VPTAT into the gain string R2, R3, R4 to VSS. Q2's base sits at the top of R3 (VA) and Q1's at its bottom (VB), so the loop settles where

VA − VB = ΔVBE(T), and VPTAT = (R2 + R3 + R4) / R3 · ΔVBE + IB2 · R2 − IB1 · R4.

The block is not drawn yet. This datasheet starts with its sizing study, which fixes N1, N2, m, the Q1 current, the collector mirror's unit, the string's unit counts and its rsil share before anything is drawn.

## Sizing study

`orach-tiles size ptat` sweeps the design and prints the chosen candidate and the five next ones, one for each array and current, with every margin. `make check` runs it with `--check`, which fails when the tables below or src/orach_tiles/sizing/ptat_design.toml differ from what it prints. `--write` rewrites both.

### Model

ΔVBE(T) is never taken from the ideal nf · (kT/q) · ln r. The study reads VBE of one npn13G2 unit (Nx = 1) over its collector pin current from a table made on the kit's card at hbt_typ, hbt_bcs and hbt_wcs, −40 to 125 °C in 5 K steps, with the collector 1 V above the emitter. The table carries everything the card does at these currents: the collector-to-substrate leakage (the pin current that the mirror forces includes it), the reverse Early voltage and self-heating. ΔVBE is then VBE(m · IC1 / N2) − VBE(IC1 / N1) at each corner and temperature, and the base currents come from the same table. The study interpolates the table in ln IC by four-point Lagrange polynomials.

The string is built of rppd units of rppd_string (3 x 24 um) and one rsil segment of 1 um width in series inside R3. rsil rises by about 3,100 ppm/K against rppd's 160 ppm/K, so R3 grows faster than R2 + R4 and the gain falls with temperature. That cancels the upward bend of ΔVBE, which comes from the card's tnf and, above about 100 °C, from the collector leakage of the Q1 units. Both resistances come from a table of the kit's rppd and rsil cards at res_typ, res_bcs and res_wcs over the same temperatures. rsil at any length is taken from its two tabulated lengths, body in proportion and heads fixed.

For a set of unit counts and a share of R3 in rsil, R4 is solved so that the fitted slope at tt lands on 4.00 mV/K, and both even unit counts next to that solution are kept. VPTAT is then computed at the five corners of the specification from −40 to 125 °C, with the base-current term included, and each corner gives the least-squares slope and the largest deviation from that line in kelvin.

The error budget at 27 °C and tt, in kelvin of the reading (VPTAT divided by 4.00 mV/K), has four terms that add in quadrature:

| term | σ of ΔVBE, or of the gain | source of its figure |
|---|---|---|
| array | σVBE · sqrt(1/N1 + 1/N2), σVBE per npn13G2 instance | benches/unit_spread.sp |
| mirror | dVBE/d ln IC · σu · sqrt(1 + 1/m), σu of one unit by Pelgrom's law at its ID/gm | Avt and Aβ of benches/mos_terms.sp, ID/gm from the MOS table |
| amplifier | offset divided by gm of Q2 times the output resistance of the m output units | pmos_diffpair's pooled spread, gds from the MOS table |
| string | σ of (R2 + R3 + R4)/R3 from the units' own spread | the resistor spread table |

The array and mirror terms are multiplied by the gain over 4.00 mV/K, and the string's relative gain error by VPTAT at 27 °C over 4.00 mV/K.

Area is measured on cells that the package's generators draw for the candidate: the gain string by the rppd_string generator at the candidate's counts, the collector mirror by the MOS generator with the reference unit in the middle of a three-row array, and pmos_diffpair for the amplifier. The array is counted at the npn13G2 site pitch (5.8 x 6.21 um, shared substrate rings) with a full ring of dummy units and the edge that hbt_pair's ring and trunks add, in the squarest grid of even columns and rows. Allowances cover the amplifier's load, the output stage, the cascodes, the tail sink, the start-up circuit, the compensation and 10 % for routing.

The supply current at 27 °C is the tail current, the string current and allowances for the amplifier, the output stage, the bias branches and the start-up circuit. The collector column is checked at ss, 125 °C and 3.0 V: what is left for VCE after VE, the cascode's saturation voltage, the mirror's VSG and its saturation voltage must be at least 0.4 V, the card's fitted range. The tail sink must find its saturation voltage below VE at ss and −40 °C. The cascodes and the tail sink are counted as one sg13_hv_nmos of W 40 um and L 2 um for each mirror unit, each at IC1, because a single device at the whole current needs too much voltage at these points. A saturation voltage is taken as twice ID/gm, but never under four thermal voltages.

The three planted faults of the slope row are computed on the same model: pair_ratio_9 moves a tenth of Q1's units to the dummies while IC1 stays, r3_plus_10pct raises R3 by 10 %, and mirror_unit_removed lowers m by one. Each must push the slope out of its row at every corner.

The start-up benches run one 2 ms transient per point, and their time grows with the npn13G2 instances of the array, dummies included. The time per instance was measured once on a generated netlist (src/orach_tiles/sizing/data/runtime.toml), and one run must stay within 20 s, so that 60 start-up runs and the 60 of their fault fit 40 core-minutes of CI.

### Sweep

The sweep covers N2 from 32 to 256 units in steps of 8 and N1 from 1 to 6 times N2, both multiples of 4 so that the four quadrants of the array carry equal shares. m runs over 4 to 14 and is even, so that the output units sit symmetric about the one reference unit in the middle of the mirror. IC1 is 2, 3, 4, 5 or 6 uA, the mirror unit W 10, 20, 30 or 40 um at L = 10 um, R3 holds 2, 4 or 6 rppd units, R2 0 or 2, and the rsil share of R3 runs from 0 to 20 % in steps of 0.5 %. An array is dropped before the slope model runs when its area with the least string, the least mirror and the allowances breaks the area row, when its start-up run breaks the time limit, or when its tail current breaks the supply row. For each array and current, every combination of R3, R2 and share is screened for its slope, its linearity and the slopes of the three faults at the five corners. For each R3 and R2, the two options with the fewest thin margins, and then the widest least margin, are assessed in full with every mirror unit. Candidates are ranked by the number of broken constraints, then by the number of thin margins, then by σ in steps of 0.01 K, and then by their margins, each as a share of its limit and the least first. A margin is thin when the slope, or a fault's slope, lies within 1 % of the row's edge, or the deviation within 0.05 K of its limit, because the schematic must agree with the study only that closely. The sweep stops early once six designs without a broken constraint or a thin margin have a σ below the lower bound (the array term and 0.9 of the best mirror term) of every array left.

### Choice

The area row decides the design. An array of 780 units, as the plan first estimated, leaves no room for the rest, and the 26 candidates that hold every constraint have between 384 and 512 active units (the sweep result below). The chosen design has N1 = 384 and N2 = 96 with m = 14, so r = 56, at IC1 = 3 uA (7.8 nA a Q1 unit and 0.44 uA a Q2 unit). Its gain string is R2 = 2, R3 = 2 and R4 = 22 rppd units with 11.5 % of R3 in a 1 x 78.03 um rsil segment, and its collector mirror units are W 20 um, L 10 um in two fingers. The σ of the reading comes to 0.965 K, so the error_3sigma row (1.0 K) holds in the model with 3.5 % of margin, but the plan's aim of 0.8 K is missed. The array term (0.882 K) dominates, and a smaller string or mirror would gain little. With a true σ of 0.965 K, a 40-sample draw reads above 1.0 K about once in three, so the row stays on signoff/pending until the drawn block is measured over several seeds.

None of the candidates without a broken constraint keeps every slope margin outside the 1 % agreement. The chosen design's slope at ss and sf is 3.923 mV/K, 0.003 mV/K inside the row, and mirror_unit_removed moves the slope at ff and fs to 3.910 mV/K, 0.010 mV/K below it. The even steps of R4 against a 2-unit R3 are about 8 % of the gain apart, so the rsil share both trims the gain and corrects the curvature, and the schematic can trim the rsil length to recentre the slope. The simulated core (second opinions, below) reads 0.05 % above the study's slope at every corner, so both margins hold there, with little room for what the drawn block adds. The next candidate, the same array at IC1 = 4 uA with W 30 um mirror units, reaches 0.962 K, but it leaves 2.4 uA of the supply row and 266 um2 of the area row. Candidates within 0.01 K of each other are ranked by their margins, so the design with room in every constraint is chosen.

The figures below were printed by `orach-tiles size ptat` on the committed tables.

<!-- generated by `orach-tiles size ptat --write` from the committed tables; do not edit below -->

### Sweep result

| count | value |
|---|---|
| candidates assessed in full | 110158 |
| without a broken constraint | 26 |
| of those, without a thin margin | 0 |
| active array units of those without a broken constraint | 384 to 512 |

### Chosen design

| quantity | value |
|---|---|
| Q1 units (N1) | 384 |
| Q2 units (N2) | 96 |
| mirror output units (m) | 14 |
| r = m N1 / N2 | 56.00 |
| Q1 collector current, all units (IC1) | 3 uA |
| Q1 unit current | 7.81 nA |
| Q2 unit current | 437.50 nA |
| collector mirror unit | sg13_hv_pmos W 20 um, L 10 um, 2 fingers |
| R2, R3, R4 in rppd units | 2, 2, 22 |
| rsil in R3 | W 1 um, L 78.03 um, 11.5 % of R3 |
| gain (R2 + R3 + R4) / R3 at 27 C | 11.6200 |
| array grid, active sites and with the dummy ring | 24 x 20, 26 x 22 |

### Slope and linearity

| corner | slope (mV/K) | deviation (K) | without rsil (K) | VPTAT at 27 C (V) | largest IB2 R2 - IB1 R4 (K) |
|---|---|---|---|---|---|
| tt | 3.9497 | 0.396 | 1.473 | 1.2381 | 0.013 |
| ss | 3.9229 | 0.378 | 1.474 | 1.2336 | 0.022 |
| ff | 3.9830 | 0.433 | 1.473 | 1.2437 | 0.008 |
| sf | 3.9227 | 0.379 | 1.474 | 1.2335 | 0.009 |
| fs | 3.9831 | 0.433 | 1.472 | 1.2438 | 0.018 |

### Error budget at 27 C

| term | sigma (K) |
|---|---|
| array | 0.882 |
| mirror | 0.149 |
| amplifier | 0.000 |
| string | 0.361 |
| total | 0.965 |
| the study's aim | 0.800 |

### Area

| part | um2 |
|---|---|
| array | 22789 |
| string | 4182 |
| mirror | 5851 |
| amplifier | 1318 |
| amplifier load | 1500 |
| output stage | 800 |
| cascodes | 1500 |
| tail sink | 1500 |
| start-up | 600 |
| compensation | 2400 |
| routing | 4244 |
| total | 46684 |

### Supply current at 27 C

| part | uA |
|---|---|
| tail | 45.07 |
| string | 22.50 |
| error amplifier tail | 5.00 |
| output stage standing current | 5.00 |
| cascode and tail bias | 4.00 |
| start-up | 1.00 |
| total | 82.57 |

### Headroom

| point | V |
|---|---|
| VE at ss, 125 C | 0.992 |
| VSG of the mirror unit at ss, 125 C | 0.978 |
| VCE left for the npn13G2 at ss, 125 C, 3.0 V | 0.456 |
| VE at ss, -40 C | 0.148 |
| VE less the tail's saturation voltage at ss, -40 C | 0.061 |

### Planted faults

| fault | slope at tt (mV/K) | shift (%) | 2 % plus corner spread (%) | slope at tt, ss, ff, sf, fs (mV/K) |
|---|---|---|---|---|
| pair_ratio_9 | 3.8466 | -2.61 | 2.85 | 3.847 3.821 3.879 3.820 3.879 |
| r3_plus_10pct | 3.6248 | -8.23 | 2.85 | 3.625 3.600 3.655 3.600 3.655 |
| mirror_unit_removed | 3.8770 | -1.84 | 2.85 | 3.877 3.851 3.910 3.851 3.910 |

### Margins

| constraint | figure | limit | margin | verdict |
|---|---|---|---|---|
| slope at the worst corner | 3.923 mV/K | 3.920 to 4.080 mV/K | 0.003 mV/K | thin |
| deviation from the line at the worst corner | 0.433 K | at most 0.500 K | 0.067 K | holds |
| sigma of the reading at 27 C | 0.965 K | at most 1.000 K | 0.035 K | holds |
| supply current at 27 C | 82.6 uA | at most 100.0 uA | 17.4 uA | holds |
| area | 46684 um2 | at most 50000 um2 | 3316 um2 | holds |
| VCE left at ss, 125 C, 3.0 V | 0.456 V | at least 0.400 V | 0.056 V | holds |
| tail sink headroom at ss, -40 C | 0.061 V | at least 0.000 V | 0.061 V | holds |
| VCE of every npn13G2 as designed | 1.00 V | at most 1.60 V | 0.60 V | holds |
| one 2 ms start-up transient | 9.3 s | at most 20.0 s | 10.7 s | holds |
| pair_ratio_9, slope at its nearest corner | 3.879 mV/K | outside 3.920 to 4.080 mV/K | 0.041 mV/K | holds |
| r3_plus_10pct, slope at its nearest corner | 3.655 mV/K | outside 3.920 to 4.080 mV/K | 0.265 mV/K | holds |
| mirror_unit_removed, slope at its nearest corner | 3.910 mV/K | outside 3.920 to 4.080 mV/K | 0.010 mV/K | thin |

### Candidates

| rank | N1 | N2 | m | IC1 (uA) | mirror W (um) | R2/R3/R4 | rsil (%) | sigma (K) | area (um2) | supply (uA) | deviation (K) | broken | thin |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| chosen | 384 | 96 | 14 | 3 | 20 | 2/2/22 | 11.5 | 0.965 | 46684 | 82.6 | 0.433 | none | slope, mirror_unit_removed |
| 1 | 384 | 96 | 14 | 4 | 30 | 2/2/22 | 11.5 | 0.962 | 49734 | 97.6 | 0.413 | none | slope, mirror_unit_removed |
| 2 | 320 | 128 | 14 | 4 | 30 | 2/2/24 | 8.5 | 0.979 | 48717 | 95.6 | 0.448 | none | slope, mirror_unit_removed |
| 3 | 384 | 96 | 12 | 4 | 30 | 2/2/22 | 9.5 | 0.979 | 49734 | 89.2 | 0.428 | none | slope, mirror_unit_removed |
| 4 | 304 | 152 | 14 | 4 | 30 | 2/2/26 | 9.0 | 0.990 | 49813 | 94.2 | 0.402 | none | slope, mirror_unit_removed |
| 5 | 352 | 88 | 14 | 3 | 40 | 2/2/22 | 11.5 | 1.000 | 49890 | 82.6 | 0.391 | none | slope, mirror_unit_removed |

<!-- end of the generated tables -->

## Second opinions

Three checks stand beside the study. tests/test_sizing.py works the budget out by hand at one candidate (N1 = 384, N2 = 96, m = 8, IC1 = 4 uA): the array term from 2.661 mV per instance, the mirror term by Pelgrom's law from the MOS table's ID/gm and nf VT, and the string term from the units' spread, each within 1 to 3 % of the study. The same file holds the collector leakage to a hand calculation at 3.2 nA a Q1 unit and r = 44, where the table's ΔVBE at 125 °C rises by nf VT IL / I1 within 5 %.

The chosen core was also simulated with its devices. scripts/ptat_core_deck.py writes benches/ptat_core.sp and benches/ptat_core_mc.sp from the design file: all 480 npn13G2 units as instances of their own, the 15 mirror units as sg13_hv_pmos devices and the string as rppd and rsil devices, with the collectors held 1 V above the emitters and a bench current sink as the tail. VPTAT is swept through a window about the study's line, and the loop's answer is where the output units' current meets Q2's collector current. A behavioural source that closes the loop, as benches/pair.sp does, lost the first solve of the large array, so the sweep stands in for it. Self-heating is off in the units of these decks (selft = 0), because with it on the solver lost the array at some temperature steps. At 27 °C it moves ΔVBE by 7.3 uV (VPTAT by 0.021 K), which the study's table includes.

`python3 scripts/ptat_second_opinion.py` runs both decks in ngspice with the corner sections and the seed numbering that signoff uses, at the five corners and over 40 mismatch samples on each of seeds 1 to 4, and writes doc/ptat_second_opinion.md. The bench's slope is 0.047 to 0.049 % above the study's at every corner (bound 1 %), its deviation within 0.007 K (bound 0.05 K), and its σ of the array and string terms 5.7 % and 2.3 % below the study's, pooled over the 160 samples (bound 20 %). The σ of the reading over the 160 samples is 0.912 K against the study's 0.965 K. `signoff sim` can't run these decks, because signoff refuses a bench that instantiates none of its configuration's cells, and the core is no cell yet.
