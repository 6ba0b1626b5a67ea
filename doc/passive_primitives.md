# Passive primitives

The passive primitives hold the ratios that set the front end's gain and the modulator's transfer. rppd_string is the front end's resistor string, R2, R3 and R4 in equal rppd unit segments with a gain (R2+R3+R4)/R3 of 15. cmim_array holds the modulator's capacitors in equal cap_cmim units: a reference capacitor, the sampling capacitors for VBE and for α·ΔVBE, and the integration capacitor. Both devices are drawn by the package's own generators from the layout rules (src/orach_tiles/devices/rppd.py and cmim.py), and LVS compares them with the kit's rppd and cap_cmim.

## Devices

| device | drawn unit | SPICE | value at tt | at the worst-case card | at the best-case card |
|---|---|---|---|---|---|
| rppd | body 3 x 24 um (72 um2), heads outside it | rppd w=3u l=24u b=0 | 2095.0 ohm | 2302.2 ohm | 1887.9 ohm |
| cap_cmim | MIM 25 x 25 um (625 um2) | cap_cmim w=25u l=25u, top plate first | 0.9415 pF | 1.0353 pF | 0.8478 pF |

The rppd value is the kit's equation for one straight segment with both heads, R = rsh · l / (w + 0.012 um) + 2 · rzspec / w, with rsh = 260, 286 and 234 ohm (res_typ, res_wcs, res_bcs) and rzspec = 35 ohm um. The kit's subcircuit widens w by 0.006 um to weff, and its r3_cmc card adds its own xw of 0.006 um on top. The body gives 2071.7 ohm of the typical value and the two heads 23.3 ohm. In an extracted netlist the card lowers each head by rqrc/w (1.5 ohm), because the extraction draws the contacts as wire resistance of their own.

The cap_cmim value is the card's area term, 1.5 fF/um2, times 625 um2, plus its perimeter term, 40 aF/um, times 100 um. The cap_wcs and cap_bcs cards scale the area term by 1.1 and 0.9, which gives the other two columns (the perimeter term is not scaled).

### rppd segment

A segment is one GatPoly bar, 3 um wide, along the current. PolyRes covers the 24 um body, SalBlock covers the body and overlaps its sides by Sal.c, pSD encloses the poly by Rppd.b and EXTBlock encloses it by the larger of Rppd.d and Sal.c. Each head carries one row of eight contacts Rppd.c from the body and ends Cnt.d beyond them, so the bar is 24.86 um long. The head Metal1 encloses the contacts and runs 0.42 um beyond the poly to hold a block of 3 x 2 Via1 cuts. Segments of a row stand at a 4 um pitch, and SalBlock, pSD and EXTBlock are drawn once over the whole row, so that no sliver is left between neighbours.

### cap_cmim unit

A unit is a square MIM of 25 um on a Metal5 bottom plate that encloses it by MIM.c (26.2 um a side). The top plate is TopMetal1 on exactly the MIM outline, joined by 29 x 29 Vmim cuts (TV1.a at TV1.b), which stay max(MIM.d, TV1.d) inside the MIM edge. Units stand at a 26.8 um pitch, set by Mn.f between the bottom plates, which are wider than 10 um.

## rppd_string

| pin | description |
|---|---|
| P | top of R2 (VPTAT in the front end) |
| A | between R2 and R3 (Q2's base), sensed at R3's head |
| B | between R3 and R4 (Q1's base), sensed at R3's head |
| N | bottom of R4 (VSS in the front end) |
| VSS | the ptap ring, the substrate under the bodies and both heads of every dummy |

| resistor | units | value at tt | ends |
|---|---|---|---|
| R2 | 2 | 4.19 kohm | P, A |
| R3 | 4 | 8.38 kohm | A, B |
| R4 | 54 | 113.1 kohm | B, N |

The 60 units stand in two rows of 30 between one dummy segment at each end of each row. The lower row reads, from west to east, 4 x 14, 3, 2, 3, 4 x 13 (R2 as 2, R3 as 3, R4 as 4), and the upper row is the lower row turned by 180 degrees. Every resistor's units are therefore point-symmetric about the string's centre, and the matching check finds each resistor's centroid on the array's centroid (error 0.000 um). The counts are arguments of the generator (`String` in devices/rppd.py), and each must be even so that the two rows carry equal halves. The gain of 15 is an example that the front end's sizing study will replace.

Series units are joined in metal outside the bodies. Each head has a Metal2 stub on 3 x 2 Via1 cuts, and the stub runs into the channel beside its row, where it lands on a Metal3 track through 3 x 2 Via2 cuts. Tracks are 0.7 um wide at a 0.94 um pitch (Mn.e). The ports run west along their tracks past the ring and are labelled on Metal3 outside it. A and B are sensed on tracks of their own that leave from R3's head, so the run to the next resistor's head adds to R2 or R4, where it is a far smaller part. The dummies' heads are tied to the ring on Metal1. The cell is 133.0 x 64.3 um, and signoff reports 8556.9 um2.

The schematic (xschem/rppd_string.sch) is written by scripts/string_schematic.py from the same counts, one kit rppd instance for each unit with its body on VSS, and has no dummies, because signoff's LVS drops shorted devices. tests/test_string.py holds the committed schematic equal to the script's output.

## cmim_array

| pin | description |
|---|---|
| TREF, BREF | top and bottom plate of CREF |
| TVBE, BVBE | top and bottom plate of CVBE |
| TDVBE, BDVBE | top and bottom plate of CDVBE |
| TINT, BINT | top and bottom plate of CINT |
| VSS | the ptap ring and both plates of every dummy |

| capacitor | units | value at tt, extracted | use |
|---|---|---|---|
| CREF | 8 | 7.549 pF | reference |
| CVBE | 1 | 0.9435 pF | samples VBE |
| CDVBE | 8 | 7.549 pF | samples ΔVBE, α = 8 |
| CINT | 8 | 7.549 pF | integration |

The 25 active units fill a 5 x 5 core, inside a full ring of 24 dummy units whose plates are both on VSS, and a ptap ring on VSS around all of them. From the top row down:

| | | | | |
|---|---|---|---|---|
| DVBE | REF | INT | REF | DVBE |
| INT | DVBE | INT | DVBE | INT |
| REF | REF | VBE | REF | REF |
| INT | DVBE | INT | DVBE | INT |
| DVBE | REF | INT | REF | DVBE |

CVBE takes the centre, and CREF, CDVBE and CINT are each mirror-symmetric in x and in y, so every capacitor's centroid lies on the array's centre. Counts are arguments (`CapacitorArray` in primitives/cmim_array.py). At most one count may be odd, and that capacitor takes the centre.

The bottom plates are joined through Via4 in the plate margin outside the MIM to Metal4 tracks under each row, which end on Metal3 straps west of the array, where the B ports are labelled. The top plates are joined through TopVia2 to TopMetal2 tracks over each column, which end on TopMetal1 bars north of the array, where the T ports are labelled. The cell is 197.7 x 208.2 um (41177 um2). The schematic (xschem/cmim_array.sch) holds the 25 active units, each one kit cap_cmim instance with its top plate first.

### α

α is the ratio of CDVBE to CVBE, chosen so that α·ΔVBE is close to VBE at 27 °C and the modulator's μ = α·ΔVBE / (VBE + α·ΔVBE) sits near one half. benches/alpha.sp holds one npn13G2 unit at VCE = 1 V and 27 °C (hbt_typ) at three unit currents, and at each over 20 for the other side of a pair with r = 20.

| unit current | VBE | ΔVBE (r = 20) | VBE / ΔVBE |
|---|---|---|---|
| 10 nA | 543.4 mV | 79.39 mV | 6.84 |
| 100 nA | 604.4 mV | 79.30 mV | 7.62 |
| 1 uA | 665.3 mV | 79.31 mV | 8.39 |

ΔVBE follows the card's nf of 1.018 times (kT/q) ln 20 (77.48 mV) within 0.7 %. α = 8 lies between the ratios at 100 nA and 1 uA a unit. The front end's sizing sets the unit current, and if it falls lower, the modulator's cell takes another count. The figures are from `ngspice -b benches/alpha.sp` in a folder that holds the kit's .spiceinit, and tests/test_alpha.py runs the same deck.

## Benches

Both benches run on the extracted cells, rppd_string with wire resistance (parasitics = "rc") and cmim_array with capacitance.

benches/string.sp drives P at 1.16 V, the front end's VPTAT at 27 °C, with N at 0 V through a current sense. R3 is (VA − VB)/I, the total is (VP − VN)/I, and ratio_error_pct is 100 · (total/R3 / 15 − 1), 15 being the ratio of the drawn unit counts.

benches/cmim.sp drives one bottom plate at a time with 1 V of AC at 1 MHz and holds every top plate at 0 V through a current sense. Each capacitor is the imaginary part of its own top plate's current over ω, so it holds only the capacitance between its own plates. Each error is 100 · ((C/n) / (CREF/8) − 1) with n its drawn units, and ratio_error_pct is the largest of the three by size, with its sign.

## Figures

From `signoff sim signoff/tiles.toml string --corner C --samples 0` for each corner C:

| corner | string current | R3 | total | ratio | ratio_error_pct |
|---|---|---|---|---|---|
| tt | 9.193 uA | 8.411 kohm | 126.18 kohm | 15.002 | +0.0139 % |
| ss | 8.369 uA | 9.239 kohm | 138.61 kohm | 15.002 | +0.0126 % |
| ff | 10.198 uA | 7.582 kohm | 113.75 kohm | 15.002 | +0.0154 % |
| sf | 8.369 uA | 9.239 kohm | 138.61 kohm | 15.002 | +0.0126 % |
| fs | 10.198 uA | 7.582 kohm | 113.75 kohm | 15.002 | +0.0154 % |

The specification's string_ratio row (±0.1 %) holds at every corner. The string holds only resistors, so ss and sf (res_wcs) agree, as do ff and fs (res_bcs). The extracted wiring and contacts add about 11 ohm to each unit, 0.5 %, and the remaining +0.014 % is the part of it that R3 carries less than its share.

From `signoff sim signoff/tiles.toml cmim --corner C --samples 0` for each corner C:

| corner | CREF | CVBE | CDVBE | CINT | CVBE error | CDVBE error | CINT error | ratio_error_pct |
|---|---|---|---|---|---|---|---|---|
| tt | 7.5491 pF | 0.94353 pF | 7.5485 pF | 7.5494 pF | −0.0113 % | −0.0086 % | +0.0044 % | −0.0113 % |
| ss | 8.2991 pF | 1.0373 pF | 8.2985 pF | 8.2994 pF | −0.0103 % | −0.0078 % | +0.0040 % | −0.0103 % |
| ff | 6.7991 pF | 0.84978 pF | 6.7985 pF | 6.7994 pF | −0.0126 % | −0.0095 % | +0.0049 % | −0.0126 % |
| sf | 7.5491 pF | 0.94353 pF | 7.5485 pF | 7.5494 pF | −0.0113 % | −0.0086 % | +0.0044 % | −0.0113 % |
| fs | 7.5491 pF | 0.94353 pF | 7.5485 pF | 7.5494 pF | −0.0113 % | −0.0086 % | +0.0044 % | −0.0113 % |

The specification's cmim_ratio row (±0.1 %) holds at every corner. sf and fs take the typical capacitor card. The errors come from the wiring capacitance that the extraction finds between each capacitor's own plates, about 2.1 fF a unit (17.1 fF on CREF, 2.0 fF on CVBE, 16.5 fF on CDVBE and 17.4 fF on CINT), which is spread a little unevenly over the capacitors.

## Mismatch spread

Each σ below is over 40 mismatch samples of the extracted cell at tt, 27 °C, every one of which converged. The first row is the sample set of `signoff run signoff/tiles.toml`, and the others come from `signoff sim signoff/tiles.toml BENCH --corner tt --samples 40 --seed N` at commit 83644f8, which draws sample seeds 10000 N + 1 to 10000 N + 40.

| samples | string ratio_error_pct σ (%) | cmim ratio_error_pct σ (%) |
|---|---|---|
| default draw (sample seeds 1 to 40, as in signoff run) | 0.0908 | 0.0485 |
| --seed 1 | 0.0877 | 0.0499 |
| --seed 2 | 0.0750 | 0.0486 |
| --seed 3 | 0.0927 | 0.0399 |
| --seed 4 | 0.0899 | 0.0439 |
| --seed 5 | 0.0902 | 0.0481 |
| --seed 6 | 0.1059 | 0.0401 |
| --seed 7 | 0.0901 | 0.0395 |
| --seed 8 | 0.0863 | 0.0462 |
| --seed 9 | 0.0870 | 0.0448 |
| --seed 10 | 0.0835 | 0.0485 |
| --seed 11 | 0.0868 | 0.0473 |
| --seed 12 | 0.0915 | 0.0485 |
| --seed 4242 | 0.0815 | 0.0533 |
| --seed 1 to 12 pooled, 480 samples | 0.0891 ± 0.0029 | 0.0456 ± 0.0015 |
| hand calculation | 0.0894 | 0.042 for CVBE alone |
| stretch row | 0.05 | 0.05 |
| seeds that miss the row | every one | 4242 |

The pooled σ is the root mean square of the twelve sets' σ, and its ± is one standard error, σ/√(2 · 468). Seed 4242 is the seed of a review and is listed but not pooled. string_spread misses on every set, and cmim_spread, although its pooled σ meets the row, misses on seed 4242, so both stay on signoff/pending with the default draw, the pooled σ and the seeds that miss.

In the default draw the string's samples range from −0.213 % to +0.153 % and the capacitors' from −0.108 % to +0.122 %.

### The string current at tt lies outside its mismatch samples

At tt without mismatch the string carries 9.1933 uA, and the 40 mismatch samples of the default draw carry 9.1739 to 9.1873 uA, with a mean of 9.1809 uA, 0.135 % lower. The two runs read different sections of the kit's resistor corner library. The nominal run reads res_typ, whose rppd model has mismatch analysis off (sw_mman = 0). The samples read res_typ_mismatch, whose rppd model turns it on (sw_mman = 1) and draws the number of standard deviations of each term as nsmm_rsh, nsmm_w and nsmm_l = gauss(1, 1, 1). ngspice's gauss(nom, rvar, sigma) returns nom plus nom · rvar / sigma times a unit normal draw, so each term is drawn about one standard deviation, not about zero as the R3 model's own default of 0 implies. Every segment is therefore shifted by one standard deviation of each term on top of its random draw: +1.5 %·um / √(24 · 3.006) um = +0.176 % of sheet resistance, +0.01 um / √24 of width (−0.068 % of resistance) and +0.01 um / √3.006 of length (+0.024 %), +0.132 % of the body in all. The body is 98.7 % of a unit's 2103 ohm, so the string current falls by about 0.131 %.

A second simulation settles it. The extracted string of that run, with copies of the library in which the three draws are replaced by a constant, gives 9.19331 uA with the constant 0, the nominal current to every printed digit, and 9.18128 uA with the constant 1, which is 0.131 % lower and within 0.004 % of the samples' mean. The ratio error moves by 2e-5 % between the two, because the shift is the same on every segment of equal size. string_ratio and string_spread are therefore untouched, and the bench is not at fault and was not changed. A figure that rests on the absolute value of an rppd in a mismatch run, such as a supply current, reads low by about one standard deviation of the segment, and the front end's benches must read such figures from the nominal run. The capacitor, MOS and HBT mismatch sections of the kit draw with agauss about their nominal values and show no such shift.

The string's spread is set by R3. Its four units give σ = 0.185 % / √4 = 0.0925 % with the per-unit term below. The ratio (R2 + R3 + R4)/R3 moves by 56/60 of R3's error and by 56/60 of the mean error of the 56 units of R2 + R4 (0.185 % / √56), so σ = 0.933 · √(0.0925² + 0.0247²) % = 0.0894 %, which the pooled 0.0891 % meets within its standard error. Meeting 0.05 % needs an R3 of about 880 um2 and, with R2 + R4 of the same unit, some 16,000 um2 of string, about a third of the front end's area row, so string_spread stays a stretch row on signoff/pending with this figure.

The capacitor spread is set by the single unit of CVBE (σ 0.0465 % on its own), and CDVBE and CINT give 0.019 % and 0.022 %. With σ = 0.040 % a unit, the expected σ of CVBE against CREF is 0.040 % · √(1 + 1/8) = 0.042 %, and 40 samples scatter by about ±22 %. The row takes the largest of the three errors by size, so its pooled σ of 0.0456 % lies above that of CVBE alone. The 3σ of CVBE, about 0.14 %, is above the binding row's 0.1 %, which is judged at the nominal draw only.

## Mismatch terms

benches/passive_terms.sp draws two devices of each size 1000 times (setseed 1, res_typ_mismatch and cap_typ_mismatch, 27 °C, one thread), each rppd at 10 uA and each cap_cmim by its AC current at 1 MHz. It is run as `ngspice -b benches/passive_terms.sp` in a folder that holds the kit's .spiceinit, with PDK_ROOT and PDK set, and takes about 2 s. A 1000-draw σ of two pooled devices is good to about 1.6 %.

| device | σ a device | area term | card |
|---|---|---|---|
| rppd 3 x 24 um | 0.185 % | 1.57 %·um | 0.191 % |
| rppd 1 x 8 um | 0.631 % | 1.79 %·um | 0.650 % |
| cap_cmim 25 x 25 um | 0.0402 % | 1.00 %·um | 0.040 % |
| cap_cmim 10 x 10 um | 0.101 % | 1.01 %·um | 0.100 % |

The card column is the σ that the kit's mismatch card gives for each size (rppd_sigma_pct and cmim_sigma_pct in tests/test_passive_terms.py). For rppd it is √(smm_rsh² / (w·l) + (smm_w/w)² / l + (smm_l/l)² / w) with smm_rsh = 1.5 %·um and smm_w = smm_l = 0.01 um, so the width term adds to the area term on narrow segments. For cap_cmim it is 1 %·um over √(w·l). The error budget of the front end takes 1.57 %·um for an rppd unit of the string's width, and the modulator takes 1.00 %·um for cap_cmim. tests/test_passive_terms.py runs 300 draws of the same deck and holds each σ to the card within 15 %.

## Second opinions

tests/test_string.py runs benches/string.sp on the schematic netlist at res_typ and holds R3 and the total to 4 and 60 units of the kit's rppd equation, read afresh from the model card, within 0.05 %, and the ratio to 15 within 0.01 %. On the current sizes the bench read 8.380 kohm for R3, and the equation gives 8.380 kohm. tests/test_cmim.py runs benches/cmim.sp on the schematic netlist and holds CREF to 8 units of the card's area and perimeter terms within 1 %. It read 7.532 pF, which is 8 x 0.9415 pF. The extracted CREF is 0.23 % above it, which is the wiring capacitance of Figures.

## Rule margins

From `orach-tiles margins build/gds/CELL.gds` (doc/rule_margins.md describes the measurement):

| cell | LU.b | least wide-metal margin |
|---|---|---|
| rppd_string | not applicable, no N+ Activ | 0.000 um, Metal3 (Mn.e), tracks at exactly 0.24 um |
| cmim_array | not applicable, no N+ Activ | 0.000 um, Metal5 (Mn.f), bottom plates at exactly 0.6 um |

Both cells pass the kit's DRC in signoff. The two zero margins are spacings that are drawn at the rule's value.

## Planted faults

Two faults of signoff/tiles.toml guard the dummies of these cells. string_end_dummy_deleted leaves out the dummy segment at the east end of the string's lower row, and the matching check must report 0 end dummies there. cmim_ring_dummy_deleted leaves out the array's south-west corner unit, and the matching check must count 23 ring dummies against the table's 24. Both patches are in tests/faults, and `signoff run signoff/tiles.toml --only faults` found both caught.

## Limits and doubts

The string bench holds the string at the front end's VPTAT of 1.16 V, and the card's voltage terms move a unit by less than 0.05 % there. The gain of the front end at other levels of VPTAT was not measured.

The cmim bench measures the capacitance between each capacitor's own plates. The capacitance of each plate to the substrate and to the other capacitors' plates is left out, and the modulator's benches must carry it.

The string's ratio row is met with 0.086 % of margin, but before the joins were drawn on blocks of cuts and A and B were sensed at R3's heads, the same cell read −0.18 % when extracted with wire resistance (doc/design_review.rst, S1). A change to the joins must be extracted with wire resistance.
