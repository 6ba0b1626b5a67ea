# sg13_hv MOS primitives

The MOS primitives are matched groups of thick-oxide sg13_hv transistors in equal units. nmos_mirror and pmos_mirror are 1:10 current mirrors, with one reference unit and ten output units on a common gate. nmos_diffpair and pmos_diffpair are differential pairs of four units a side on a common source. Every unit is one instance of the kit's sg13_hv_nmos or sg13_hv_pmos with two gate fingers (ng = 2), so w below is the width of both fingers together. The bulk of every unit is on the rail of its polarity, and the end dummies of the layout are not in the schematics, because signoff's LVS drops shorted dummies.

| cell | unit (w, l, ng) | devices | design current |
|---|---|---|---|
| nmos_mirror | 8 um, 30 um, 2 | REF 1 unit, OUT 10 units | 2 uA a unit |
| pmos_mirror | 10 um, 10 um, 2 | REF 1 unit, OUT 10 units | 2 uA a unit |
| nmos_diffpair | 20 um, 5 um, 2 | A 4 units, B 4 units | 5 uA of tail |
| pmos_diffpair | 12 um, 3.5 um, 2 | A 4 units, B 4 units | 5 uA of tail |

The mirror unit current is the front end's Q1 collector current. The units are sized for about 200 mV of ID/gm, which the collector column's headroom needs at ss, 125 °C and 3.0 V (see Sizing).

## Ports

nmos_mirror and pmos_mirror

| pin | description |
|---|---|
| DREF | drain of the reference unit |
| DOUT | drains of the ten output units |
| G | common gate |
| VSS (nmos_mirror), VDD (pmos_mirror) | sources and bulk of every unit |

nmos_diffpair and pmos_diffpair

| pin | description |
|---|---|
| DA | drains of the four A units |
| DB | drains of the four B units |
| GA | gates of the A units |
| GB | gates of the B units |
| S | common source (tail) |
| VSS (nmos_diffpair), VDD (pmos_diffpair) | bulk of every unit |

The pins are listed in the order of the subcircuit. The schematics are xschem/CELL.sch with their symbols, and `sh scripts/netlist.sh CELL` writes build/netlist/CELL.spice.

## Sizing

A mirror's ratio error is the output units' mean current error less the reference unit's. With a unit current error of σu = √((gm/ID · σVT)² + σβ²), the ratio error of a 1:N mirror has σ = σu √(1 + 1/N). A pair's offset is the difference of the two sides' gate-referred errors, each side being four units in parallel, so σ = √(2/4) · √(σVT² + (ID/gm · σβ)²) with the per-unit σVT and σβ.

The kit's mismatch card gives each instance σVT = Avt/√(WL) with Avt = 7 mV um (nmos) and 4.5 mV um (pmos), a mobility factor with 0.5 % um (nmos) and 0.4 % um (pmos) over √(WL), and an absolute draw of 3 nm on W and on L. The last two change the current factor by dW/W and dL/L, so σβ = √((Aβ/√(WL))² + (3 nm/W)² + (3 nm/L)²). Here W is the total width of the unit, because the card draws once per instance.

ID/gm and VGS at the design currents come from benches/mos_units.sp (tt, 27 °C, plain ngspice). The pair units are biased as in the pair benches, with a quarter of a side's 2.5 uA and the source at the voltage that the bench finds.

| unit | VGS or VSG at tt, 27 °C | ID/gm at tt, 27 °C | VGS or VSG at ss, 125 °C |
|---|---|---|---|
| nmos_mirror, 2 uA | 0.988 V | 205.9 mV | 1.019 V |
| pmos_mirror, 2 uA | 1.039 V | 199.8 mV | 1.044 V |
| nmos_diffpair, 0.625 uA | 0.811 V | 49.4 mV | |
| pmos_diffpair, 0.625 uA | 1.135 V | 74.5 mV | |

The ss, 125 °C column comes from `signoff sim signoff/tiles.toml nmirror --schematic --corner ss --at temp=125 --samples 0` (vdref_v) and the same command for pmirror (vsg_v). The pmos mirror unit stays under the 1.06 V that the collector column allows there. The VSG is higher at ss and lower temperatures (1.098 V at ss, 27 °C and 1.122 V at ss, −40 °C), where the emitter node of the front end sits lower.

The pair units run in moderate inversion with their bulk on the rail, so the pmos pair's VSG of 1.135 V includes about 1 V of reverse body bias.

| cell | σVT a unit | σβ a unit | predicted σ |
|---|---|---|---|
| nmos_mirror | 0.452 mV | 0.051 % | 0.236 % of ratio |
| pmos_mirror | 0.450 mV | 0.058 % | 0.244 % of ratio |
| nmos_diffpair | 0.700 mV | 0.080 % | 0.496 mV of offset |
| pmos_diffpair | 0.694 mV | 0.109 % | 0.494 mV of offset |

The VT term sets each spread. The current factor term adds about 3 % to the mirrors' σ, 0.2 % to the nmos pair's and 0.7 % to the pmos pair's.

Note that the nmos mirror unit's L of 30 um is three times the longest L of the range that the kit's card states for the hv nmos (0.45 to 10 um). A unit of W/L = 0.27 (for 200 mV of ID/gm at 2 uA) and 240 um² (for the ratio spread) needs that length, so the figures of nmos_mirror rest on the card beyond its fitted range.

## Mismatch terms

benches/mos_terms.sp draws two diode-connected devices of each polarity at each of two square sizes, 4 x 4 um and 10 x 10 um, 2000 times (setseed 1, the deck read again by mc_source for each draw, mos_tt_mismatch, 27 °C, one thread). Each draw is solved at 5 nA, in weak inversion, and at 10 uA, in strong inversion. A VT shift moves both gate voltages alike, while a current factor change moves each by its own ID/gm (36 and 228 mV for the nmos, 41 and about 440 mV for the pmos), so the two points give both terms of every draw. It is run as `ngspice -b benches/mos_terms.sp` in a folder that holds the kit's .spiceinit, with PDK_ROOT and PDK set, and it takes about 50 s.

| device | σVT | Avt | σβ | Aβ |
|---|---|---|---|---|
| sg13_hv_nmos, 4 x 4 um | 1.766 mV | 7.06 ± 0.08 mV um | 0.164 % | 0.655 ± 0.007 % um |
| sg13_hv_nmos, 10 x 10 um | 0.705 mV | 7.05 ± 0.08 mV um | 0.067 % | 0.671 ± 0.008 % um |
| sg13_hv_pmos, 4 x 4 um | 1.132 mV | 4.53 ± 0.05 mV um | 0.146 % | 0.585 ± 0.007 % um |
| sg13_hv_pmos, 10 x 10 um | 0.455 mV | 4.55 ± 0.05 mV um | 0.058 % | 0.580 ± 0.006 % um |

Each σ is over 4000 device values (two devices, 2000 draws) and carries a statistical uncertainty of 1.1 % (one standard deviation), which the ± columns give. The σ from the difference of the two devices over √2 agrees with each row within 5 %, so no draw is shared between instances. The ratio of the small device's σ to the large one's is 2.51 (nmos) and 2.49 (pmos) for VT and 2.44 and 2.52 for the current factor, against 2.5 from the 1/√(WL) law.

Avt matches the card's 7 and 4.5 mV um. The current factor term is larger than the card's mobility term alone (0.5 and 0.4 % um) because the 3 nm draws on W and L add 0.3 % um each on a square device, which gives 0.656 % um (nmos) and 0.583 % um (pmos). On a device that is not square, the current factor term must be computed from its W and L as in Sizing, and the front end's error budget must use that form.

## Benches

Every bench instantiates its cell by name with the ports in the order of the Ports tables, and signoff supplies the models, corner, temperature and seed.

benches/nmirror.sp and benches/pmirror.sp tie G to DREF, feed 2 uA into the reference from the rail (nmos) or draw it to ground (pmos), and hold DOUT at the reference's drain voltage with a voltage-controlled voltage source. Both pin currents are sensed in 0 V sources, and the bench prints ratio_error_pct = 100 (I(DOUT)/I(DREF)/10 − 1).

benches/ndiff.sp and benches/pdiff.sp sink (nmos) or source (pmos) 5 uA of tail current at S and hold both drains at one voltage. The nmos pair's drains are 1 V below VDD and its gates sit about VDD/2 (1.65 V), as for an input stage with a pmos mirror load. The pmos pair's drains are at 1 V and its gates sit about 1.2 V, as for a stage with an nmos mirror load. Every unit is in saturation at every corner, with at least 1.4 V (nmos) and 1.28 V (pmos) from drain to source. The bench prints offset_mv, the gate voltage of A less that of B at which the drain currents are equal.

The offset is found by a chord search in the deck's control block. Each step is a plain operating point of the open pair, the slope is taken once between 0 and 1 mV, and six steps follow. A run whose drain currents then still differ by 10 pA (2e-4 mV of offset) or more prints no offset_mv, so signoff fails it. Two other forms were tried and dropped. A node that balances the two drain currents on its own has no conductance of its own, so its runs began with a singular matrix and went on to gmin stepping, and with a resistor added the pmos pair settled in a second solution with 20 kV on its gates and about 400 uA in each drain. A secant search whose slope was taken between the last two steps divided by zero once it had converged, because two steps then differ only in the solver's own error (about 1 pA), and it lost 13 to 21 of 40 samples of the nmos pair.

## Figures

The figures below are schematic-level, from `signoff sim signoff/tiles.toml BENCH --schematic` (five corners, 27 °C, 3.3 V), until the layouts exist.

| corner | nmirror ratio_error_pct | pmirror ratio_error_pct | ndiff offset_mv | pdiff offset_mv |
|---|---|---|---|---|
| tt | 2.8e-10 | −1.5e-08 | 4.4e-13 | 0 |
| ss | 2.3e-09 | −4.4e-09 | 0 | 0 |
| ff | −2.8e-11 | −1.5e-08 | 0 | 0 |
| sf | 2.9e-10 | −8.2e-09 | −4.4e-13 | 0 |
| fs | 5.8e-10 | −1.2e-08 | −4.4e-13 | 0 |
| limit | ±0.5 % | ±0.5 % | ±0.2 mV | ±0.2 mV |

Without mismatch the two sides of every cell are the same device at the same voltages, so the binding rows read zero to the solver's precision. The same runs give these operating points.

| corner | nmirror VGS (V) | pmirror VSG (V) | ndiff source (V) | pdiff source (V) |
|---|---|---|---|---|
| tt | 0.9883 | 1.0394 | 0.8390 | 2.3353 |
| ss | 1.0439 | 1.0979 | 0.7974 | 2.3824 |
| ff | 0.9303 | 0.9816 | 0.8830 | 2.2875 |
| sf | 1.0160 | 1.0105 | 0.8182 | 2.3115 |
| fs | 0.9592 | 1.0686 | 0.8610 | 2.3589 |

## Mismatch spread

Each σ below is over 40 mismatch samples at tt, 27 °C. The first row is the sample set of `signoff run` (sample seeds 1 to 40, given by the same `signoff sim` command with no seed), and the others come from `signoff sim signoff/tiles.toml BENCH --schematic --corner tt --samples 40 --seed N`.

| samples | nmirror (%) | pmirror (%) | ndiff (mV) | pdiff (mV) |
|---|---|---|---|---|
| sample seeds 1 to 40 | 0.2375 | 0.2431 | 0.5753 | 0.5753 |
| --seed 1 | 0.2107 | 0.2168 | 0.5241 | 0.5208 |
| --seed 2 | 0.2177 | 0.2279 | 0.4201 | 0.4242 |
| --seed 3 | 0.2554 | 0.2595 | 0.4612 | 0.4669 |
| --seed 1 to 12, 480 samples | 0.227 ± 0.007 | 0.235 ± 0.008 | 0.512 ± 0.017 | 0.518 ± 0.017 |
| hand calculation (Sizing) | 0.236 | 0.244 | 0.496 | 0.494 |
| stretch row | 0.25 | 0.25 | 0.5 | 0.5 |

Every sample of seeds 1 to 12 converged on all four benches, as did every corner. The pooled σ of each cell lies within 1.5 of its standard errors of the hand calculation.

A 40-sample σ scatters by about 11 % (one standard deviation), so a cell whose true σ is at its stretch limit reads above it in about half of the seeds. The pairs are sized at the limit, and 8 of the 12 seeds read above 0.5 mV on each. The mirrors have 6 % (nmos) and 2.5 % (pmos) of margin, and 2 and 4 of the 12 seeds read above 0.25 %. With the sample set of `signoff run`, ndiff_spread and pdiff_spread read 0.575 mV.

The nmos and pmos cells of one kind draw their samples from the same random sequence, and their unit σVT differ by less than 1 %. Their σ therefore move together from seed to seed, and the two rows of a kind are not independent readings.

tests/test_mos_spread.py runs 250 mismatch draws (setseed 1) of nmos_mirror in the nmirror bench and of pmos_diffpair in the pdiff bench (two chord steps a draw), built from the schematics, and holds each σ to the hand calculation from the card's terms within 30 %. The draws gave 0.2478 % against 0.2362 % and 0.5061 mV against 0.4943 mV. The same file runs 200 draws of benches/mos_terms.sp and holds Avt and the current factor term to the card within 30 % at both sizes.

## Run time

One run of any of the four benches takes about 0.12 s of ngspice. `signoff sim` of a bench at its five corners and 40 samples took 5 to 8 s on two cores, and each bench has `minutes = 1`.
