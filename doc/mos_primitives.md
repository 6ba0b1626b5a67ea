# sg13_hv MOS primitives

The MOS primitives are matched groups of thick-oxide sg13_hv transistors in equal units. nmos_mirror and pmos_mirror are 1:10 current mirrors, with one reference unit and ten output units on a common gate. nmos_diffpair and pmos_diffpair are differential pairs of four units a side on a common source. The bulk of every unit is on the rail of its polarity.

Every device stays inside the range for which the kit's hv MOS card states that it was fitted: L of 0.45 to 10 um (sg13_hv_nmos) and 0.40 to 10 um (sg13_hv_pmos), and W of 0.30 to 10 um a finger. A longer channel is drawn as a series stack of gates and a wider unit as more fingers.

| cell | unit | devices | design current |
|---|---|---|---|
| nmos_mirror | two fingers of W = 4 um, each a series stack of three gates of L = 10 um (8 um by 30 um of channel) | REF 1 unit, OUT 10 units | 2 uA a unit |
| pmos_mirror | w = 10 um, l = 10 um, ng = 2 (fingers of 5 um) | REF 1 unit, OUT 10 units | 2 uA a unit |
| nmos_diffpair | w = 24 um, l = 5 um, ng = 4 (fingers of 6 um) | A 4 units, B 4 units | 5 uA of tail |
| pmos_diffpair | w = 14 um, l = 3.5 um, ng = 2 (fingers of 7 um) | A 4 units, B 4 units | 5 uA of tail |

In the schematics of pmos_mirror and the two pairs every unit is one instance of the kit's sg13_hv_nmos or sg13_hv_pmos, so w is the width of all its fingers together. In nmos_mirror every gate of a stack is an instance of its own (w = 4 um, l = 10 um, ng = 1), three in series for each finger, so its schematic holds 66 unit instances. Its ten end dummies are in the schematic as well, as stacks of three with their gates, outer ends and bulk on VSS (30 instances), because the inner nodes of a dummy stack float and signoff's LVS keeps such a stack. The end dummies of the other three cells are shorted devices, which signoff's LVS drops, and they are not in the schematics. The nmos_mirror schematic is written by scripts/mirror_schematic.py and says so in its header.

The front end does not load its collectors with these 2 uA units. Its Q1 current and its collector mirror are set by its own sizing study (PTAT front end, Chosen design). The mirror units are sized for about 200 mV of ID/gm, which the collector column's headroom needs at ss, 125 °C and 3.0 V (see Sizing).

tests/test_ranges.py reads the range from the kit's model files and holds every sg13_hv instance of every schematic and extracted netlist of the nine cells to it, with L read per instance and W divided by ng. A model file or netlist line that it can't find or parse fails the test. Its cases hold a device on and just past each bound (0.001 um past it, and 0.05 um past the upper one on a finger of a two-finger device), and an empty netlist, one without .subckt, one cut off inside its .subckt, a device without l and a garbled w, each of which is refused. `python -m orach_tiles.checks.ranges build/netlist/*.spice build/extracted/*.spice` on the cells built at commit 83644f8 gives RANGES PASS for all 18 netlists: 96 instances of nmos_mirror in both, 8 and 36 of nmos_diffpair, 11 and 28 of pmos_mirror and 8 and 20 of pmos_diffpair (schematic and extracted).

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

Magic extracts every finger as an instance of its own (w = W/ng, no ng), so on the extracted cells the card draws once per finger. A unit's σVT is the same either way. Its current factor term becomes σβ = √((Aβ/√(WL))² + ng (3 nm/W)² + (3 nm/L)²/ng), because each finger draws its own width error on 1/ng of the unit's width, while the length errors of the fingers average. The spreads of Mismatch spread are taken on the extracted cells and are held to that form.

### The stacked mirror unit

An nmos mirror unit of W/L = 0.27 (for 200 mV of ID/gm at 2 uA) and 240 um² of gate (for the ratio spread) needs 30 um of channel, three times the card's longest fitted L. Each finger is therefore three gates of 10 um in series on one Activ strip, 0.25 um apart (Gat.b1), with no contact on the diffusion between them. The gates do not share the unit's gm alike. The gate at the drain sees the most drain-source voltage and the one at the source the least, so a shift of VT on one gate moves the unit current by that gate's share of gm/ID. benches/mos_units.sp finds the shares by putting 1 mV in series with one gate at a time of a diode-connected unit at 2 uA: 0.520 for the gate at the drain, 0.269 for the middle one and 0.212 for the gate at the source. The unit's σVT is then σVT of one gate times √(Σ share² / 2) for its two fingers, 1.107 mV × 0.4405 = 0.488 mV, and its current factor term is weighted alike. A single gate of 30 um with the same area would give 0.452 mV, so the stack costs √(3 Σ share²) = 1.079 in σVT, 7.9 % more. Schematic and extracted netlists both hold one instance a gate, so the two forms agree for this cell.

ID/gm and VGS at the design currents come from benches/mos_units.sp (tt, 27 °C), run as `ngspice -b benches/mos_units.sp` in a folder that holds the kit's .spiceinit. The pair units are biased as in the pair benches, with a quarter of a side's 2.5 uA and the source at the voltage that the bench finds.

| unit | VGS or VSG at tt, 27 °C | ID/gm at tt, 27 °C | VGS or VSG at ss, 125 °C |
|---|---|---|---|
| nmos_mirror, 2 uA | 0.983 V | 201.0 mV | 1.016 V |
| pmos_mirror, 2 uA | 1.039 V | 199.8 mV | 1.044 V |
| nmos_diffpair, 0.625 uA | 0.804 V | 47.3 mV | |
| pmos_diffpair, 0.625 uA | 1.127 V | 70.7 mV | |

The ss, 125 °C column comes from `signoff sim signoff/tiles.toml nmirror pmirror --corner ss --at temp=-40,27,125 --samples 0` on the extracted cells (vdref_v and vsg_v). The nmos mirror unit reads 1.055 V at −40 °C, 1.038 V at 27 °C and 1.016 V at 125 °C there, and the pmos unit stays under the 1.06 V that the collector column allows at 125 °C (see Limits and doubts for the colder points of the same run).

The pair units run in moderate inversion with their bulk on the rail, so the pmos pair's VSG of 1.127 V includes about 1 V of reverse body bias.

| cell | σVT a unit | σβ a unit, schematic | σβ a unit, extracted | predicted σ, schematic | predicted σ, extracted |
|---|---|---|---|---|---|
| nmos_mirror | 0.488 mV | 0.050 % | 0.050 % | 0.260 % of ratio | 0.260 % of ratio |
| pmos_mirror | 0.450 mV | 0.058 % | 0.062 % | 0.244 % of ratio | 0.245 % of ratio |
| nmos_diffpair | 0.639 mV | 0.076 % | 0.060 % | 0.453 mV of offset | 0.452 mV of offset |
| pmos_diffpair | 0.643 mV | 0.105 % | 0.089 % | 0.458 mV of offset | 0.457 mV of offset |

The VT term sets each spread. The current factor term adds 2 to 4 % to the mirrors' σ and less than 0.7 % to the pairs'. The nmos pair keeps its unit of 24 um by 5 um, now drawn as four fingers of 6 um instead of two of 12 um, so its figures are those of the first sizing within 0.001 mV.

The nmos mirror's prediction of 0.260 % is 4 % above its stretch row of 0.25 %. A stack of four 10 um gates with fingers of 5.333 um (ng = 2) was tried in a scratch deck on the same bench: its shares are 0.435, 0.229, 0.182 and 0.156, ID/gm 199.5 mV and VGS 0.980 V, which gives 0.199 % at 1.78 times the gate area (427 against 240 um² a unit). It was not drawn, because the front end's sizing study weighs the mirror's area against the array's, and the row stays open on signoff/pending with its figures.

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

The figures of this section and of Layout come from one run of `signoff run signoff/tiles.toml` (signoff 1.6c) on the extracted cells, built by `make setup leaf gds netlists` from the tree that was committed as 83644f8. The run ended SIGNOFF OPEN, open only on the two ring LVS 'tool:' rows and on array_dvbe, whose cell is not drawn yet, all three in signoff/pending, with faults 5 of 5 caught. Its figures are in build/signoff/tiles/spec/values.csv and build/signoff/tiles/report.json. Every corner is at 27 °C and 3.3 V.

| corner | nmirror ratio_error_pct | pmirror ratio_error_pct | ndiff offset_mv | pdiff offset_mv |
|---|---|---|---|---|
| tt | 6.9e-09 | 8.9e-10 | −8.9e-13 | 8.9e-13 |
| ss | 2.2e-09 | 3.1e-09 | −4.4e-13 | 0 |
| ff | 3.4e-09 | −4.8e-09 | −8.9e-13 | 4.4e-13 |
| sf | 1.3e-08 | −4.5e-09 | −4.4e-13 | −8.9e-13 |
| fs | 5.2e-09 | −2.2e-08 | 8.9e-13 | 0 |
| limit | ±0.5 % | ±0.5 % | ±0.2 mV | ±0.2 mV |

Without mismatch the two sides of every cell are the same devices at the same voltages, so the binding rows read zero to the solver's precision at every corner. The same runs give these operating points.

| corner | nmirror VGS (V) | pmirror VSG (V) | ndiff source (V) | pdiff source (V) |
|---|---|---|---|---|
| tt | 0.9829 | 1.0394 | 0.8458 | 2.3270 |
| ss | 1.0381 | 1.0979 | 0.8043 | 2.3740 |
| ff | 0.9254 | 0.9816 | 0.8897 | 2.2793 |
| sf | 1.0104 | 1.0105 | 0.8250 | 2.3032 |
| fs | 0.9541 | 1.0686 | 0.8677 | 2.3506 |

## Mismatch spread

Each σ below is over 40 mismatch samples of the extracted cell at tt, 27 °C, every one of which converged. The first row is the sample set of the run named in Figures (sample seeds 1 to 40). The others come from `signoff sim signoff/tiles.toml BENCH --corner tt --samples 40 --seed N`, which draws sample seeds 10000 N + 1 to 10000 N + 40, on the same build.

| samples | nmirror (%) | pmirror (%) | ndiff (mV) | pdiff (mV) |
|---|---|---|---|---|
| default draw (sample seeds 1 to 40, as in signoff run) | 0.2452 | 0.1949 | 0.4846 | 0.4827 |
| --seed 1 | 0.2680 | 0.2156 | 0.4180 | 0.5349 |
| --seed 2 | 0.2974 | 0.2493 | 0.5235 | 0.4777 |
| --seed 3 | 0.2471 | 0.2652 | 0.4845 | 0.4365 |
| --seed 4 | 0.2689 | 0.2149 | 0.5224 | 0.5359 |
| --seed 5 | 0.2626 | 0.2084 | 0.3646 | 0.4514 |
| --seed 6 | 0.2533 | 0.2926 | 0.4513 | 0.4545 |
| --seed 7 | 0.2606 | 0.2489 | 0.4306 | 0.5164 |
| --seed 8 | 0.2434 | 0.2668 | 0.4540 | 0.5065 |
| --seed 9 | 0.2817 | 0.2763 | 0.3939 | 0.5102 |
| --seed 10 | 0.2683 | 0.1895 | 0.5353 | 0.5141 |
| --seed 11 | 0.2710 | 0.2231 | 0.4468 | 0.5370 |
| --seed 12 | 0.2721 | 0.2750 | 0.4849 | 0.4345 |
| --seed 4242 | 0.2816 | 0.2867 | 0.3894 | 0.3918 |
| --seed 1 to 12 pooled, 480 samples | 0.267 ± 0.009 | 0.246 ± 0.008 | 0.462 ± 0.015 | 0.494 ± 0.016 |
| hand calculation, extracted (Sizing) | 0.260 | 0.245 | 0.452 | 0.457 |
| stretch row | 0.25 | 0.25 | 0.5 | 0.5 |
| seeds that miss the row | 1, 2, 4, 5, 6, 7, 9, 10, 11, 12, 4242 | 3, 6, 8, 9, 12, 4242 | 2, 4, 10 | 1, 4, 7, 8, 9, 10, 11 |

The pooled σ is the root mean square of the twelve sets' σ, each about its own mean, and its ± is one standard error, σ/√(2 · 468). Seed 4242 is the seed of the review and is listed but not pooled. Every sample converged, the 560 of each bench, and every corner. The pmos cells are drawn as before, and their sets repeat those of the earlier build to the fourth digit.

The pooled σ of nmirror, pmirror and ndiff lie within one standard error of the hand calculation. That of pdiff lies 2.3 standard errors above it. A set of 300 samples, `signoff sim signoff/tiles.toml pdiff --corner tt --samples 300 --seed 13` on the build of commit c54b9c4, whose pmos_diffpair is the same cell, gave 0.437 ± 0.018 mV, and its 300 samples with the 480 above pool to 0.473 ± 0.012 mV, 1.3 standard errors above the hand calculation. The excess of seeds 1 to 12 is therefore taken as a high draw. The same command on the current build gives 0.449 ± 0.018 mV for ndiff, and `signoff sim signoff/tiles.toml nmirror --corner tt --samples 300 --seed 13` gives 0.252 ± 0.010 %. Pooled with seeds 1 to 12, these give 0.457 ± 0.012 mV for ndiff and 0.261 ± 0.007 % for nmirror, within half a standard error of the hand calculations, which puts the nmos mirror's σ 1.6 standard errors above its row.

A 40-sample σ scatters by about 11 % (one standard deviation), so a cell whose true σ is 9 % under its stretch limit reads above it in about one set in five, and one whose true σ is 4 % above its limit reads above it in about two sets in three. Every stretch row of these cells misses on at least one of the thirteen seeds, and the nmos mirror's pooled σ is above its limit, so all four rows stay on signoff/pending with the default draw, the pooled σ and the seeds that miss. The sample set of the signoff run meets all four.

The nmos and pmos cells of one kind take their draws from the same random sequence, instance by instance in netlist order. The extracted nmos mirror holds 96 instances against the pmos mirror's 28, and the pairs 36 against 20, so the shared draws fall on different kinds of finger in the two cells. Over the 40 samples of seed 4242 the samples of nmirror and pmirror correlate by 0.21 and those of ndiff and pdiff by −0.01, against a standard error of about 0.16, and over seeds 1 to 12 their σ correlate by −0.18 and 0.02. The four rows are therefore read as nearly independent.

tests/test_mos_spread.py runs 250 mismatch draws (setseed 1) of nmos_mirror in the nmirror bench and of pmos_diffpair in the pdiff bench (two chord steps a draw), built from the schematics, and holds each σ to the hand calculation from the card's terms (schematic form, with the stack's shares read from benches/mos_units.sp for the mirror) within 30 %. Run at commit f29cde2, the draws gave 0.2622 % against 0.2597 % for nmos_mirror and 0.4684 mV against 0.4576 mV for pmos_diffpair. The same file runs 200 draws of benches/mos_terms.sp and holds Avt and the current factor term to the card within 30 % at both sizes. It checks the card and the benches, not the layout.

## Layout

### Device generator

The sg13_hv devices are drawn by the package's own generator (src/orach_tiles/devices/mos.py) from the layout rules (SG13G2 Layout Rules Rev. 0.4). No kit PCell is called. A primitive is described by its polarity, its rows of unit letters from the bottom, the drain and gate net of each letter, the source and rail nets, the finger width W, the gate length L and the fingers of a unit. A unit is an even number of fingers, each pair on either side of a drain strip of its own (S G D G S for a unit of two fingers), so that no drain strip is shared between devices and neighbouring units share their source strips. Every row ends in one dummy finger on each side whose gate, source and drain are on the rail. Where the sources are on the rail (the mirrors) the dummies share the row's diffusion. Where they are not (the pairs, whose sources are the tail node) each dummy stands on an island of its own, Act.b from the row.

| parameter | meaning |
|---|---|
| polarity | n (sg13_hv_nmos) or p (sg13_hv_pmos) |
| rows | unit letters of each row from the bottom. Rows alternate in orientation, so each is the mirror image of its neighbour. |
| devices | drain and gate net of each letter |
| source, rail | the net of the source strips, and the net of the dummies, the bulk and the ring |
| finger width | W of one finger in um. The schematic's w of a unit is this times its fingers. |
| fingers | fingers of a unit, an even number, the schematic's ng (2 in the mirrors and pmos_diffpair, 4 in nmos_diffpair) |
| stack | gates in series in every finger and dummy, 1 unless the channel is longer than the card's fitted L (3 in nmos_mirror). The gates of a stack are Gat.b1 (0.25 um) apart on uncontacted diffusion. |
| length | L of one gate in um, at least Gat.a3 (0.45 um) for NMOS and Gat.a4 (0.40 um) for PMOS |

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

Each letter below is a unit, R the reference and O an output unit of a mirror, A and B the two sides of a pair. Rows are given from the bottom, and each row has one end dummy at each end.

nmos_mirror has five rows, OO, OO, ORO, OO and OO, so the reference unit sits in the middle of the middle row, on the array's centroid. Every finger and every end dummy is a stack of three gates. Its end dummies share the rows' diffusion. pmos_mirror has three rows, OOO, OOROO and OOO, with the same reference place and dummies. Three rows keep every point of its P+ active within 13.2 um of the well tap, under LU.a (20 um). The pairs are drawn in ABBA over BAAB, so each side's centroid is the array's. Their end dummies stand on islands of their own, and each side holds both island ends of one row, A in the bottom row and B in the top row, so each side holds 2 of the 4 fingers that lie next to an island end, as the matching check's island end rule asks (doc/matching.md, Island ends).

The NMOS cells sit in a closed ring of p+ tap on VSS (the ptap_ring sub-cell), 0.62 um wide. The PMOS cells sit in a closed ring of n+ tap on VDD (the nwell_ring sub-cell), 1.0 um wide (NBL.a), whose NWell covers the ring and everything inside it and extends 0.24 um beyond the tap (NW.e). In all four cells the inner edge of the ring is 1 um outside the array and its Metal3 straps, and every part of the ring's tap lies within 6 um of a contact (LU.d1 for p+, LU.d for n+).

| | nmos_mirror | pmos_mirror | nmos_diffpair | pmos_diffpair |
|---|---|---|---|---|
| rows from the bottom | OO, OO, ORO, OO, OO | OOO, OOROO, OOO | ABBA, BAAB | ABBA, BAAB |
| finger, W x L | 4 x 10 um, three gates in series | 5 x 10 um | 6 x 5 um | 7 x 3.5 um |
| unit fingers and end dummies | 22 and 10 (96 gates) | 22 and 6 | 32 and 4 | 16 and 4 |
| ring | p+ tap on VSS | n+ tap on VDD | p+ tap on VSS | n+ tap on VDD |
| size | 255.08 x 40.57 um | 133.44 x 28.85 um | 107.90 x 23.16 um | 50.70 x 26.00 um |
| area (CELL.area_um2) | 10348.6 um² | 3849.7 um² | 2499.0 um² | 1318.2 um² |
| wiring capacitance (CELL.wiring_fF) | 583.5 fF | 233.1 fF | 270.9 fF | 117.9 fF |
| DRC | no violation | no violation | no violation | no violation |
| LVS | 96 devices and 4 ports match | 11 devices and 4 ports match | 8 devices and 6 ports match | 8 devices and 6 ports match |
| extraction | passes, 0 resistors | passes, 0 resistors | passes, 0 resistors | passes, 0 resistors |
| matching check | MATCHING PASS | MATCHING PASS | MATCHING PASS | MATCHING PASS |
| array centroid, worst error | (0, 17.560) um, 0.000 um | (0, 11.280) um, 0.000 um | (0, 7.120) um, 0.000 um | (0, 8.120) um, 0.000 um |

The size is the cell's bounding box, the outer edge of its ring (of its NWell in the PMOS cells), and the area is that of the box. DRC ran the kit's main and extra rules without the density and antenna rules. LVS also found the port order to be that of the configuration. Extraction gives wiring capacitance only, because the cells do not ask for wire resistance. The gate node carries most of it, 408 fF of nmos_mirror's 583 fF and 156 fF of pmos_mirror's 233 fF lying between G and the rail. The matching check is `.venv/bin/orach-tiles check build/gds/CELL.gds` on the GDS of the same build. It found every row with one end dummy at each end, every finger of nmos_mirror a stack of three gates as its table states, and the ring closed, contacted along its whole length and around every site.

## Rule margins

From `orach-tiles margins build/gds/CELL.gds` on the cells built from the tree of commit 83644f8 (doc/rule_margins.md):

| cell | LU.b largest distance | LU.b margin | least wide-metal margin |
|---|---|---|---|
| nmos_mirror | 19.465 um | 0.535 um | 0.260 um, Metal3 (Mn.e) |
| pmos_mirror | not applicable, no N+ Activ | | 0.260 um, Metal3 (Mn.e) |
| nmos_diffpair | 9.640 um | 10.360 um | 0.260 um, Metal3 (Mn.e) |
| pmos_diffpair | not applicable, no N+ Activ | | 0.260 um, Metal3 (Mn.e) |

The N+ rows of nmos_mirror are tied only by the ring around the array, and its middle row lies 19.465 um from the ring's top and bottom sides, so a mirror with more rows needs a tie inside the array. The nmos pair in fingers of 6 um is lower than before (23.16 against 35.16 um), which takes its largest LU.b distance from 15.640 to 9.640 um. The LU.a distance of the PMOS cells, from P+ Activ in the NWell to the n-well tie, is not measured by the script.

## Limits and doubts

The stack of nmos_mirror keeps every gate inside the card's fitted range, but the card was fitted on single devices, and the share of each gate in a stack comes from the model's own drain-source dependence at 10 um, which no measurement of a stack backs here. The inner nodes of a stack carry no contact, so neither a probe nor the extraction sees them.

The nmos mirror's σ is set by a drain gate that carries 52 % of the unit's gm share, and its pooled σ (0.267 %) and its hand calculation (0.260 %) both lie above the 0.25 % stretch row. A stack of four gates would meet it at 1.78 times the gate area (see Sizing), which the front end's sizing study must weigh.

The pmos mirror unit's VSG at ss is 1.044 V at 125 °C, where the 1.06 V of the collector column is stated, but 1.098 V at 27 °C and 1.122 V at −40 °C, in the run of the ss column of Sizing. The nmos mirror unit reads 1.055 V at ss and −40 °C. The front end's emitter node sits lower in the cold, and its headroom check must take ss at low temperature as well.

Every unit of a mirror shares its source strips with its neighbours, and all of them lie on the rail. A mirror with a resistor in the source of each unit, such as the front end's degenerated load, has no node for it in these cells and needs another variant with a source of its own for every unit.

The binding figures show only that the two sides are alike. The kit's sg13_hv models take no stress parameters, and the extracted netlist keeps no place of a finger, so neither the diffusion length at an island end nor a gradient across the array reaches the simulation. The matching check holds each device to its share of the fingers at island ends (doc/matching.md, Island ends), which the pairs meet with 2 of the 4 each, but it does not weigh how far a finger is from the end.

The mirror figures are taken with DOUT at the reference's drain voltage and the pair figures with both drains at one voltage. The error from unequal drain voltages in a real load is not part of them and must be budgeted in the block.

Every stretch row of these cells is read by signoff on one set of 40 samples, which scatters by about 11 %. All four meet their rows on that set, but each misses on some of the thirteen other seeds, so all four stay on signoff/pending (see Mismatch spread).

## Run time

One run of any of the four benches on the extracted cells takes 0.15 to 0.3 s of ngspice, loading the models included. `signoff sim` of one bench at tt and 40 samples took 2 to 4 s on two cores, and 300 samples about 40 s. Each bench has `minutes = 1`. The whole `signoff run signoff/tiles.toml` took 24 s on two cores.
