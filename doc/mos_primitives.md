# sg13_hv MOS primitives

The MOS primitives are matched groups of thick-oxide sg13_hv transistors in equal units. nmos_mirror and pmos_mirror are 1:10 current mirrors, with one reference unit and ten output units on a common gate. nmos_diffpair and pmos_diffpair are differential pairs of four units a side on a common source. In the schematics every unit is one instance of the kit's sg13_hv_nmos or sg13_hv_pmos with two gate fingers (ng = 2), so w below is the width of both fingers together. The bulk of every unit is on the rail of its polarity, and the end dummies of the layout are not in the schematics, because signoff's LVS drops shorted dummies.

| cell | unit (w, l, ng) | devices | design current |
|---|---|---|---|
| nmos_mirror | 8 um, 30 um, 2 | REF 1 unit, OUT 10 units | 2 uA a unit |
| pmos_mirror | 10 um, 10 um, 2 | REF 1 unit, OUT 10 units | 2 uA a unit |
| nmos_diffpair | 24 um, 5 um, 2 | A 4 units, B 4 units | 5 uA of tail |
| pmos_diffpair | 14 um, 3.5 um, 2 | A 4 units, B 4 units | 5 uA of tail |

The mirror unit current is the front end's Q1 collector current. The mirror units are sized for about 200 mV of ID/gm, which the collector column's headroom needs at ss, 125 °C and 3.0 V (see Sizing).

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

The kit's mismatch card gives each instance σVT = Avt/√(WL) with Avt = 7 mV um (nmos) and 4.5 mV um (pmos), a mobility factor with 0.5 % um (nmos) and 0.4 % um (pmos) over √(WL), and an absolute draw of 3 nm on W and on L. The last two change the current factor by dW/W and dL/L, so σβ = √((Aβ/√(WL))² + (3 nm/W)² + (3 nm/L)²). In the schematics W is the total width of the unit, because the card draws once per instance and a unit is one instance.

Magic extracts every finger as an instance of its own (w = W/2, no ng), so on the extracted cells the card draws twice per unit. A unit's σVT is the same either way. Its current factor term becomes σβ = √((Aβ/√(WL))² + 2 (3 nm/W)² + ½ (3 nm/L)²), because each finger draws its own width error on half the unit's width, while the length errors of the two fingers average. The spreads of Mismatch spread are taken on the extracted cells and are held to that form.

ID/gm and VGS at the design currents come from benches/mos_units.sp (tt, 27 °C), run as `ngspice -b benches/mos_units.sp` in a folder that holds the kit's .spiceinit. The pair units are biased as in the pair benches, with a quarter of a side's 2.5 uA and the source at the voltage that the bench finds.

| unit | VGS or VSG at tt, 27 °C | ID/gm at tt, 27 °C | VGS or VSG at ss, 125 °C |
|---|---|---|---|
| nmos_mirror, 2 uA | 0.988 V | 205.9 mV | 1.019 V |
| pmos_mirror, 2 uA | 1.039 V | 199.8 mV | 1.044 V |
| nmos_diffpair, 0.625 uA | 0.804 V | 47.1 mV | |
| pmos_diffpair, 0.625 uA | 1.127 V | 70.7 mV | |

The ss, 125 °C column comes from `signoff sim signoff/tiles.toml nmirror pmirror --corner ss --at temp=-40,27,125 --samples 0` on the extracted cells (vdref_v and vsg_v). The pmos mirror unit stays under the 1.06 V that the collector column allows there (see Limits and doubts for the colder points of the same run).

The pair units run in moderate inversion with their bulk on the rail, so the pmos pair's VSG of 1.127 V includes about 1 V of reverse body bias.

| cell | σVT a unit | σβ a unit, schematic | σβ a unit, extracted | predicted σ, schematic | predicted σ, extracted |
|---|---|---|---|---|---|
| nmos_mirror | 0.452 mV | 0.051 % | 0.063 % | 0.236 % of ratio | 0.239 % of ratio |
| pmos_mirror | 0.450 mV | 0.058 % | 0.062 % | 0.244 % of ratio | 0.245 % of ratio |
| nmos_diffpair | 0.639 mV | 0.076 % | 0.065 % | 0.453 mV of offset | 0.452 mV of offset |
| pmos_diffpair | 0.643 mV | 0.105 % | 0.089 % | 0.458 mV of offset | 0.457 mV of offset |

The VT term sets each spread. The current factor term adds 3 to 4 % to the mirrors' σ and less than 0.7 % to the pairs'. The pair units have a fifth more gate area than in the first sizing (20 and 12 um wide), which takes the predicted offset spread from about 0.50 mV to 0.45 mV, 9 % under the 0.5 mV stretch row.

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

benches/ndiff.sp and benches/pdiff.sp sink (nmos) or source (pmos) 5 uA of tail current at S and hold both drains at one voltage. The nmos pair's drains are 1 V below VDD and its gates sit about VDD/2 (1.65 V), as for an input stage with a pmos mirror load. The pmos pair's drains are at 1 V and its gates sit about 1.2 V, as for a stage with an nmos mirror load. Every unit of the extracted cells is in saturation at every corner, with at least 1.41 V (nmos) and 1.28 V (pmos) from drain to source. The bench prints offset_mv, the gate voltage of A less that of B at which the drain currents are equal.

The offset is found by a chord search in the deck's control block. Each step is a plain operating point of the open pair, the slope is taken once between 0 and 1 mV, and six steps follow. A run whose drain currents then still differ by 10 pA (2e-4 mV of offset) or more prints no offset_mv, so signoff fails it. Two other forms were tried and dropped. A node that balances the two drain currents on its own has no conductance of its own, so its runs began with a singular matrix and went on to gmin stepping, and with a resistor added the pmos pair settled in a second solution with 20 kV on its gates and about 400 uA in each drain. A secant search whose slope was taken between the last two steps divided by zero once it had converged, because two steps then differ only in the solver's own error (about 1 pA), and it lost 13 to 21 of 40 samples of the nmos pair.

## Figures

The figures of this section and of Layout come from one run of `signoff run signoff/tiles.toml` (signoff 1.6c) on the extracted cells, built by `make setup leaf gds netlists` from commit c54b9c4. The run ended SIGNOFF OPEN, open only on the two ring LVS 'tool:' rows and the spec rows of the two unbuilt cells in signoff/pending, and its figures are in build/signoff/tiles/spec/values.csv and build/signoff/tiles/report.json. Every corner is at 27 °C and 3.3 V.

| corner | nmirror ratio_error_pct | pmirror ratio_error_pct | ndiff offset_mv | pdiff offset_mv |
|---|---|---|---|---|
| tt | 2.3e-09 | 8.9e-10 | −4.4e-13 | 8.9e-13 |
| ss | −2.8e-09 | 3.1e-09 | 0 | 0 |
| ff | 1.4e-09 | −4.8e-09 | 0 | 4.4e-13 |
| sf | 1.2e-09 | −4.5e-09 | 0 | −8.9e-13 |
| fs | −2.0e-09 | −2.2e-08 | −4.4e-13 | 0 |
| limit | ±0.5 % | ±0.5 % | ±0.2 mV | ±0.2 mV |

Without mismatch the two sides of every cell are the same devices at the same voltages, so the binding rows read zero to the solver's precision. The same runs give these operating points.

| corner | nmirror VGS (V) | pmirror VSG (V) | ndiff source (V) | pdiff source (V) |
|---|---|---|---|---|
| tt | 0.9883 | 1.0394 | 0.8462 | 2.3270 |
| ss | 1.0439 | 1.0979 | 0.8047 | 2.3740 |
| ff | 0.9303 | 0.9816 | 0.8901 | 2.2793 |
| sf | 1.0160 | 1.0105 | 0.8254 | 2.3032 |
| fs | 0.9592 | 1.0686 | 0.8681 | 2.3506 |

## Mismatch spread

Each σ below is over 40 mismatch samples of the extracted cell at tt, 27 °C. The first row is the sample set of the run named in Figures (sample seeds 1 to 40). The others come from `signoff sim signoff/tiles.toml BENCH --corner tt --samples 40 --seed N`, which draws sample seeds 10000 N + 1 to 10000 N + 40, on the same build.

| samples | nmirror (%) | pmirror (%) | ndiff (mV) | pdiff (mV) |
|---|---|---|---|---|
| sample seeds 1 to 40 | 0.1977 | 0.1949 | 0.4578 | 0.4827 |
| --seed 1 | 0.2575 | 0.2156 | 0.5147 | 0.5349 |
| --seed 2 | 0.1818 | 0.2493 | 0.4328 | 0.4777 |
| --seed 3 | 0.2237 | 0.2652 | 0.4637 | 0.4365 |
| --seed 4 | 0.2450 | 0.2149 | 0.5459 | 0.5359 |
| --seed 5 | 0.1867 | 0.2084 | 0.4333 | 0.4514 |
| --seed 6 | 0.2283 | 0.2926 | 0.4768 | 0.4545 |
| --seed 7 | 0.2538 | 0.2489 | 0.4130 | 0.5164 |
| --seed 8 | 0.2425 | 0.2668 | 0.3128 | 0.5065 |
| --seed 9 | 0.2525 | 0.2763 | 0.5005 | 0.5102 |
| --seed 10 | 0.2152 | 0.1895 | 0.5012 | 0.5141 |
| --seed 11 | 0.2862 | 0.2231 | 0.3742 | 0.5370 |
| --seed 12 | 0.2335 | 0.2750 | 0.3881 | 0.4345 |
| --seed 1 to 12 pooled, 480 samples | 0.236 ± 0.008 | 0.246 ± 0.008 | 0.451 ± 0.015 | 0.494 ± 0.016 |
| hand calculation, extracted (Sizing) | 0.239 | 0.245 | 0.452 | 0.457 |
| stretch row | 0.25 | 0.25 | 0.5 | 0.5 |

The pooled σ is taken over the twelve sets, each about its own mean, and its ± is one standard error, σ/√(2 · 468). Every sample converged, the 40 of the signoff run and the 480 of seeds 1 to 12 on each of the four benches, as did every corner. The pdiff search ended within 1.2 pA of balance in every sample and the ndiff search within 1e-7 pA, against the 10 pA at which a run fails.

The pooled σ of nmirror, pmirror and ndiff lie within half a standard error of the hand calculation. That of pdiff lies 2.3 standard errors above it. A further set of 300 samples, `signoff sim signoff/tiles.toml pdiff --corner tt --samples 300 --seed 13`, gives 0.437 ± 0.018 mV, and its 300 samples with the 480 above pool to 0.473 ± 0.012 mV, 1.3 standard errors above the hand calculation. The excess of seeds 1 to 12 is therefore taken as a high draw. The same command for ndiff gives 0.436 ± 0.018 mV.

A 40-sample σ scatters by about 11 % (one standard deviation), so a cell whose true σ is 9 % under its stretch limit reads above it in about one set in five. Of seeds 1 to 12, 4 read above 0.5 mV on ndiff and 7 on pdiff. The mirrors have 4 % (nmos) and 2 % (pmos) of margin, and 4 and 5 of the 12 seeds read above 0.25 %. The sample set of the signoff run meets all four stretch rows.

The nmos and pmos cells of one kind take their draws from the same random sequence, instance by instance in netlist order. Magic numbers the extracted fingers in another order in each cell, so the shared draws fall on different devices in the two cells. In both mirrors the fourteenth instance (X13) is a reference finger, which gives an expected correlation of 0.42 between the samples of nmirror and pmirror, and 0.46 was measured over the 480 samples. In the pairs the shared positions mix A and B fingers for an expected correlation of −1/16, and −0.09 was measured. The two pair rows are therefore nearly independent readings, while the two mirror rows are correlated through that one finger. Over the twelve seeds the σ of nmirror and pmirror correlate by 0.07, and those of ndiff and pdiff by 0.19.

tests/test_mos_spread.py runs 250 mismatch draws (setseed 1) of nmos_mirror in the nmirror bench and of pmos_diffpair in the pdiff bench (two chord steps a draw), built from the schematics, and holds each σ to the hand calculation from the card's terms (schematic form) within 30 %. Run on the current sizes, its twelve tests passed, and the draws gave 0.2478 % against 0.2362 % for nmos_mirror and 0.4684 mV against 0.4576 mV for pmos_diffpair. The same file runs 200 draws of benches/mos_terms.sp and holds Avt and the current factor term to the card within 30 % at both sizes. It checks the card and the benches, not the layout.

## Layout

### Device generator

The sg13_hv devices are drawn by the package's own generator (src/orach_tiles/devices/mos.py) from the layout rules (SG13G2 Layout Rules Rev. 0.4). No kit PCell is called. A primitive is described by its polarity, its rows of unit letters from the bottom, the drain and gate net of each letter, the source and rail nets, the finger width W, the gate length L and the fingers of a unit. A unit is an even number of fingers, each pair on either side of a drain strip of its own (S G D G S for the two fingers of every signed-off unit), so that no drain strip is shared between devices and neighbouring units share their source strips. Every row ends in one dummy finger on each side whose gate, source and drain are on the rail. Where the sources are on the rail (the mirrors) the dummies share the row's diffusion. Where they are not (the pairs, whose sources are the tail node) each dummy stands on an island of its own, Act.b from the row.

| parameter | meaning |
|---|---|
| polarity | n (sg13_hv_nmos) or p (sg13_hv_pmos) |
| rows | unit letters of each row from the bottom. Rows alternate in orientation, so each is the mirror image of its neighbour. |
| devices | drain and gate net of each letter |
| source, rail | the net of the source strips, and the net of the dummies, the bulk and the ring |
| finger width | W of one finger in um. The schematic's w of a unit is this times its fingers. |
| fingers | fingers of a unit, an even number, the schematic's ng (2 in every signed-off cell) |
| length | L in um, at least Gat.a3 (0.45 um) for NMOS and Gat.a4 (0.40 um) for PMOS |

| item | value | rule |
|---|---|---|
| strip between two gates | 0.38 um | Cnt.a + 2 Cnt.f |
| strip at an Activ end | 0.34 um, the contact 0.07 um from the edge | Cnt.a + Cnt.f + Cnt.c, at least Act.c |
| contacts in a strip | one column, pitch at least 0.36 um | Cnt.a + Cnt.b1, Cnt.c at both ends |
| gate contacts | on the gate's own poly, 0.14 um beyond the Activ, a row along L | Cnt.e, Cnt.d |
| gate pad | Metal1 inset 0.07 um from the poly edges, taller on a short gate | M1.b from the strips' Metal1, M1.d |
| dummy gate | contacted below the row and joined on Metal1 to its outer strip | |
| ThickGateOx | over the rows' Activ by 0.34 um | TGO.a, TGO.c |
| pSD (PMOS) | over the rows' Activ by 0.40 um | pSD.c, pSD.i1 |
| poly end cap | 0.18 um | Gat.c |

Above each row, one Metal2 bus for each gate net takes a Via1 from every gate pad. Below it, one Metal2 run for each strip net takes a Via1 from every strip of that net. The runs and buses reach Metal3 straps at both sides of the array, one strap a net, which carry the port labels. The rail's strap goes down to the ring and is joined to its Metal1 by a via stack.

### Cells

Each letter below is a unit of two fingers, R the reference and O an output unit of a mirror, A and B the two sides of a pair. Rows are given from the bottom, and each row has one end dummy at each end.

nmos_mirror has five rows, OO, OO, ORO, OO and OO, so the reference unit sits in the middle of the middle row, on the array's centroid. Its end dummies share the rows' diffusion. pmos_mirror has three rows, OOO, OOROO and OOO, with the same reference place and dummies. Three rows keep every point of its P+ active within 13.2 um of the well tap, under LU.a (20 um). The pairs are drawn in ABBA over BAAB, so each side's centroid is the array's. Their end dummies stand on islands of their own, and each side holds both island ends of one row, A in the bottom row and B in the top row, so 2 of each side's 8 fingers lie next to an island end.

The NMOS cells sit in a closed ring of p+ tap on VSS (the ptap_ring sub-cell), 0.62 um wide. The PMOS cells sit in a closed ring of n+ tap on VDD (the nwell_ring sub-cell), 1.0 um wide (NBL.a), whose NWell covers the ring and everything inside it and extends 0.24 um beyond the tap (NW.e). In all four cells the inner edge of the ring is 1 um outside the array and its Metal3 straps.

| | nmos_mirror | pmos_mirror | nmos_diffpair | pmos_diffpair |
|---|---|---|---|---|
| rows from the bottom | OO, OO, ORO, OO, OO | OOO, OOROO, OOO | ABBA, BAAB | ABBA, BAAB |
| finger, W x L | 4 x 30 um | 5 x 10 um | 12 x 5 um | 7 x 3.5 um |
| unit fingers and end dummies | 22 and 10 | 22 and 6 | 16 and 4 | 16 and 4 |
| ring | p+ tap on VSS | n+ tap on VDD | p+ tap on VSS | n+ tap on VDD |
| size | 251.08 x 40.57 um | 133.44 x 28.85 um | 64.86 x 35.16 um | 50.70 x 26.00 um |
| area (CELL.area_um2) | 10186.3 um² | 3849.7 um² | 2280.5 um² | 1318.2 um² |
| wiring capacitance (CELL.wiring_fF) | 577.2 fF | 233.1 fF | 195.7 fF | 117.9 fF |
| DRC | no violation | no violation | no violation | no violation |
| LVS | 11 devices and 4 ports match | 11 devices and 4 ports match | 8 devices and 6 ports match | 8 devices and 6 ports match |
| extraction | passes, 0 resistors | passes, 0 resistors | passes, 0 resistors | passes, 0 resistors |
| matching check | MATCHING PASS | MATCHING PASS | MATCHING PASS | MATCHING PASS |
| array centroid, worst error | (0, 17.560) um, 0.000 um | (0, 11.280) um, 0.000 um | (0, 13.120) um, 0.000 um | (0, 8.120) um, 0.000 um |

The size is the cell's bounding box, the outer edge of its ring (of its NWell in the PMOS cells), and the area is that of the box. DRC ran the kit's main and extra rules without the density and antenna rules. LVS also found the port order to be that of the configuration. Extraction gives wiring capacitance only, because the cells do not ask for wire resistance. The gate node carries most of it, 405 fF of nmos_mirror's 577 fF and 156 fF of pmos_mirror's 233 fF lying between G and the rail. The matching check is `.venv/bin/orach-tiles check build/gds/CELL.gds` on the GDS of the same build. It found every row with one end dummy at each end and the ring closed, contacted and around every site.

## Rule margins

From `orach-tiles margins build/gds/CELL.gds` at commit c910999 (doc/rule_margins.md):

| cell | LU.b largest distance | LU.b margin | least wide-metal margin |
|---|---|---|---|
| nmos_mirror | 19.465 um | 0.535 um | 0.260 um, Metal3 (Mn.e) |
| pmos_mirror | not applicable, no N+ Activ | | 0.260 um, Metal3 (Mn.e) |
| nmos_diffpair | 15.640 um | 4.360 um | 0.260 um, Metal3 (Mn.e) |
| pmos_diffpair | not applicable, no N+ Activ | | 0.260 um, Metal3 (Mn.e) |

The N+ rows of nmos_mirror are tied only by the ring around the array, and its middle row lies 19.465 um from the ring's top and bottom sides, so a mirror with more rows needs a tie inside the array. The LU.a distance of the PMOS cells, from P+ Activ in the NWell to the n-well tie, is not measured by the script.

## Limits and doubts

The nmos mirror unit's L of 30 um is three times the longest L of the range that the kit's card states for the hv nmos (0.45 to 10 um). A unit of W/L = 0.27 (for 200 mV of ID/gm at 2 uA) and 240 um² (for the ratio spread) needs that length, so every figure of nmos_mirror rests on the card beyond its fitted range.

The pmos mirror unit's VSG at ss is 1.044 V at 125 °C, where the 1.06 V of the collector column is stated, but 1.098 V at 27 °C and 1.122 V at −40 °C, in the run of the ss column of Sizing. The front end's emitter node sits lower in the cold, and its headroom check must take ss at low temperature as well.

Every unit of a mirror shares its source strips with its neighbours, and all of them lie on the rail. A mirror with a resistor in the source of each unit, such as the front end's degenerated load, has no node for it in these cells and needs another variant with a source of its own for every unit.

The binding figures show only that the two sides are alike. The kit's sg13_hv models take no stress parameters, and the extracted netlist keeps no place of a finger, so neither the diffusion length at an island end nor a gradient across the array reaches the simulation. The pairs rely on mirrored rows to give A and B the same share of fingers next to an island end, and the matching check holds centroids but not that share (the listed miss mos_rows_not_mirrored in Matching check, Known misses).

The mirror figures are taken with DOUT at the reference's drain voltage and the pair figures with both drains at one voltage. The error from unequal drain voltages in a real load is not part of them and must be budgeted in the block.

The stretch rows of the pairs are read on one set of 40 samples, and the sets of seeds 1 to 12 read above 0.5 mV on 4 (ndiff) and 7 (pdiff) of 12, although the hand calculation is 9 % under the limit (see Mismatch spread).

## Run time

One run of any of the four benches on the extracted cells takes 0.15 to 0.23 s of ngspice, loading the models included. `signoff sim` of a bench at its five corners and 40 samples took 5 to 7 s on two cores, and 300 samples about 40 s. Each bench has `minutes = 1`. The whole `signoff run signoff/tiles.toml` took 40 s on two cores.
