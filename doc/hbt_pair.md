# hbt_pair

hbt_pair is a 10:1 npn13G2 pair for a ΔVBE sensor. Q1 is ten unit transistors in parallel and Q2 is one unit, so at equal collector currents VBE2 − VBE1 = n (kT/q) ln 10. The units are placed in a common-centroid array of 20 sites. Q2 sits in the centre and is surrounded by nine dummy units whose collector, base and emitter are all tied to VSS, so Q2 with its dummies has the same outline and the same centroid as Q1. The array is enclosed by a contacted p+ guard ring on VSS (the cell ptap_ring).

Every unit is the kit's npn13G2 PCell with Nx = 1 (emitter 0.07 x 0.9 um), placed unrotated. Neighbouring units share their substrate-tie frames, which the layout rules allow (npnG2.f), so the unit pitch is 5.8 um in x and 6.21 um in y. The leaf's own p+ frame has no contacts, and the substrate is tied by the guard ring alone.

## Ports

| pin | description |
|---|---|
| C1 | collector of Q1 (10 units) |
| C2 | collector of Q2 (1 unit) |
| B1 | base of Q1 |
| B2 | base of Q2 |
| E | common emitter of Q1 and Q2 |
| VSS | substrate, guard ring and every terminal of the dummies |

The ports are labelled on Metal4 trunks at the sides of the array. C1, B1 and E are on the left, C2, B2 and VSS on the right. Each row is wired on Metal3, with one emitter strip over the row's emitters and collector and base tracks between the rows.

## Site pattern

The array is a 5 x 5 grid less five sites whose offsets from the centre sum to zero, so the centroid of all 20 sites is the centre of the grid. Rows are listed from the top.

```
A D . D A
. A D A .
A D B D A
D A D A D
. A D A .
```

A is a unit of Q1, B is Q2 and D is a dummy. Q1 has two units in every row, placed symmetrically about the centre column, so its centroid is the centre of the grid. In the upper four rows Q1 and the dummies alternate as on a checkerboard. In the bottom row the corner sites are left out and Q1 takes the two sites beside the centre column, where a checkerboard would put dummies. The pattern is therefore symmetric about the vertical axis only. The matching table in src/orach_tiles/primitives/hbt_pair.py states the expected counts (Q1 on C1, B1 and E with 10 units and no dummies, Q2 on C2, B2 and E with 1 unit and 9 dummies, one p+ ring on VSS).

## Figures

ΔVBE is measured by benches/pair.sp (see Bench) at 27 °C, on the netlist that signoff extracts from the layout. The figures below come from `signoff run signoff/tiles.toml` (build/signoff/tiles/spec/values.csv).

| corner | ΔVBE (mV) | limit (mV) |
|---|---|---|
| tt | 60.967 | 60.4 to 61.6 |
| ss | 60.975 | 60.4 to 61.6 |
| ff | 60.960 | 60.4 to 61.6 |
| sf | 60.960 | 60.4 to 61.6 |
| fs | 60.975 | 60.4 to 61.6 |

Only the HBT corner moves the figure. The schematic gives the same values, because extraction adds only wiring capacitance, which a DC figure does not see.

Over 40 fixed-seed mismatch samples at tt (sample seeds 1 to 40), the mean is 60.796 mV and σ is 3.297 mV (the same run). The stretch row pair_dvbe_spread asks for a σ of 0.2 mV and stays open, because the single unit of Q2 sets the spread (see Mismatch spread).

The ideal diode law with the card's nf of 1.018 gives 60.63 mV at 27 °C. The simulated 60.97 mV is 0.56% higher, and nearly all of the difference comes from the model's reverse Early voltage (ver = 5.3 V). tests/test_pair_bench.py holds the simulation at tt to this hand calculation within 2%.

| figure | value | source |
|---|---|---|
| centroid of the array | (11.600, 12.420) um | `orach-tiles check build/gds/hbt_pair.gds` |
| worst centroid error, active sites and with dummies | 0.000 um (limit 0.005 um) | same run |
| dummies of Q2 | 9 | same run |
| cell size | 39.64 x 35.59 um | `signoff run signoff/tiles.toml` |
| area | 1410.8 um² | same run (hbt_pair.area_um2) |
| wiring capacitance | 75.5 fF | same run (hbt_pair.wiring_fF) |

DRC, LVS and extraction pass on hbt_pair in `signoff run signoff/tiles.toml`. The planted faults dummy_emitter_deleted and guard_ring_broken are both caught by the matching check in the same run.

## Bench

benches/pair.sp holds each collector 1 V above the emitter with a voltage source and forces 1 uA into it through a servo on the base. The base node takes 1 uA from a current source and returns the collector current, sensed in the collector's source, less the base current, sensed in a 0 V source in series with the base. The node's only equation is then IC = 1 uA, with the device's gm as its slope, so one operating point settles it as it would a diode-connected device. The returned base current passes through a tanh that caps it near 1 uA, which leaves the 1.5 nA of the real base current exact to 1 fA. The bench prints the collector currents (ic1_ua, ic2_ua) with VCE, and tests/test_pair_bench.py holds both currents to 1 uA within 1 ppm. ΔVBE at every corner is unchanged from the earlier bench to the printed digits.

The earlier bench drove the base from the collector voltage through a tanh whose gain was swept from 10 to 1e5, with the collector fed by a current source, so the collector node was held only by the device's output conductance. It lost 7 of 480 mismatch samples with "timestep too small" (`signoff sim signoff/tiles.toml pair --corner tt --samples 40 --seed N`, N = 1 to 12). Five were lost at the sweep point Vgain = 3.75, one at 4.75 and one at the first point, all with the trouble reported in a unit of Q1. Each lost sample completed in plain ngspice when the nine dummies were removed from a copy of its netlist, or when self-heating was turned off (selft = 0).

The dummies have every terminal on VSS. The first Newton solve from the model's junction guess does not converge on such a device, so every run goes on to gmin stepping, and in that solve the self-heating node of the kit's VBIC card becomes NaN. ngspice prints "The temperature limiting function received NaN" and sets the node to zero, but only once per run. A second NaN, which comes when a Newton step drives a unit far from its bias, is passed on, and gmin stepping, source stepping and the transient operating point then all fail.

A first version of the new servo returned the whole base current. It still lost 3 of the same 480 samples (seeds 10, 11 and 12), and with self-heating off it settled at tt in a second solution, with 0.37 A in the base of Q1 and ΔVBE of −2431 mV, which an uncapped loop also balances. With the cap, every sample of seeds 1 to 24 converged. Some solver settings tried on the way converged but gave wrong figures without an error: rshunt (up to 17 mV off), gmin = 1e-14 (up to 0.58 mV off), `.nodeset all=0` (a few samples) and source stepping with nodesets (every sample). A change of the bench's solver settings must therefore be compared with a run that has the dummies removed.

| seed | σ, earlier bench (mV) | σ, this bench (mV) |
|---|---|---|
| 1 | 2.647 | 2.647 |
| 2 | 3.039 | 3.039 |
| 3 | 3.260 | 3.260 |
| 4 | 2.485 | 2.485 |
| 5 | not measured, 1 sample lost | 2.750 |
| 6 | 3.271 | 3.271 |
| 7 | 2.379 | 2.379 |
| 8 | not measured, 1 sample lost | 2.728 |
| 9 | not measured, 2 samples lost | 2.773 |
| 10 | not measured, 2 samples lost | 3.351 |
| 11 | not measured, 1 sample lost | 3.229 |
| 12 | 2.253 | 2.253 |

Each σ is over 40 samples from `signoff sim signoff/tiles.toml pair --corner tt --samples 40 --seed N`. Seeds 13 to 24 of the same command gave σ from 2.359 to 3.152 mV, with no sample lost. Seed 10 also ran on the schematic (`--schematic`) and gave the same σ.

The same command at commit 83644f8 repeats every σ of the table to the fourth digit, and adds seed 4242 (3.114 mV) to the 3.297 mV of the default draw (sample seeds 1 to 40, as in `signoff run`). Over seeds 1 to 12 the pooled σ, the root mean square of the twelve σ, is 2.87 ± 0.09 mV (one standard error, σ/√(2 · 468)). Every one of the 560 samples converged, and every set misses the 0.2 mV of pair_dvbe_spread, which stays on signoff/pending with these figures.

On some samples the log also shows "Warning: singular matrix: check nodes q.x1.x17.qnpn13g2#emitter and q.x1.x17.qnpn13g2#base", or a single internal node (emitter, base or collector) of another dummy, before gmin stepping completes. It came in 39 of the 560 samples: 1 of the default draw, 31 of seeds 1 to 12 (1 to 6 a seed) and 7 of seed 4242. In the seven samples of seed 4242 it named a node of a dummy each time (X12 and X14 to X17) and never one of a unit of Q1 or Q2. The node names of the other seeds were not kept. It comes in the same failed first solve as the NaN message. A dummy with every terminal on VSS has no bias on its junctions, and the likely cause, which was not traced into the solver, is that an internal node of such a device then holds too small a pivot in the first Newton step. gmin stepping gives every node a conductance of its own, and the run goes on to an operating point. To show that, the 40 run folders of seed 4242 were copied, the nine dummy instance lines deleted from each copy's extracted netlist, and both versions run in plain ngspice with 11 printed digits. The dummies come last in the netlist, so the units draw the same mismatch in both. Without the dummies no sample printed the warning or went to gmin stepping, and ΔVBE differed by at most 3.1e-8 mV over the 40 samples, with the same σ of 3.114 mV. The bench is therefore not at fault and was not changed. The message can only go away with the dummies, which the extracted cell must keep.

The message does not touch the figure, because the dummies carry no current. With the nine dummy instances deleted from a copy of the schematic netlist, the message and the gmin stepping both disappear, and ΔVBE at tt (hbt_typ, 27 °C, plain ngspice on the deck that tests/test_pair_bench.py builds) moves from 60.96711399436 to 60.96711399994 mV. Turning self-heating off on every instance does change the figure, by +0.014 mV, because Q2 runs 11 mK above ambient at 1 uW.

## Mismatch spread

The kit's mismatch library gives each npn13G2 instance a single draw, area = agauss(1, 0.1, 1), whatever its Nx. VBIC scales every current, charge and resistance of the instance by the area. benches/unit_area.sp raises the area of one unit by 10 %, and then each of the card's process scales by 10 % on its own, at 1 uA, VCE = 1 V, 27 °C.

| +10 % on | shift of VBE (mV) |
|---|---|
| area | −2.525 |
| vbic_is | −2.523 |
| vbic_re | +0.003 |
| vbic_ibei, vbic_rbx, vbic_rcx | below 0.0001 |
| vbic_cje, vbic_cjc | 0 |

The area draw therefore reaches VBE through the saturation current alone, at 26.49 mV per unit of ln(area). That is nf·VT (26.33 mV) plus 0.6 %, which is the reverse Early voltage again.

benches/unit_spread.sp holds two unit devices at the same bias and draws their mismatch 2000 times (setseed 1, the deck read again by mc_source for each draw). Run as `ngspice -b benches/unit_spread.sp` in a folder that holds the kit's .spiceinit, with PDK_ROOT and PDK set, it gives the per-instance spread that the front end's error budget uses.

| figure | value | source |
|---|---|---|
| σ of VBE per instance, 1 uA, tt, 27 °C | 2.661 ± 0.030 mV | unit_spread.sp, 4000 instance values |
| the same from the difference of the two devices, over √2 | 2.646 mV | same run |
| hand calculation, 26.49 mV × σ of ln(area) | 2.684 mV | σ of ln(1 + 0.1 z) is 0.1013 |
| σ of ΔVBE for the 10:1 pair, σu · √(1 + 1/10) | 2.79 mV | from the per-instance figure |
| the same over 960 samples | 2.87 ± 0.07 mV | `signoff sim`, seeds 1 to 24 |
| σ of ΔVBE for 225 units of Q2 and 450 of Q1 | 0.217 ± 0.003 mV | σu · √(1/225 + 1/450) |

tests/test_spread.py runs 100 draws and holds σ to nf·VT·0.1 within 25 %, and holds the area and vbic_is shifts to nf·VT·ln 1.1 within 2 %.

A 40-sample σ scatters by about 11 % (one standard deviation), and the 24 seeds above spread from 2.25 to 3.35 mV. The 3.297 mV of `signoff run` is 1.6 of those standard deviations above 2.79 mV, so it is a high draw and not a second mismatch term. The 2.76 mV estimated earlier, 26.3 mV × 0.1 × √1.1, is low by 1.3 % for the logarithm of the area and by 0.6 % for the Early voltage.

## Guard ring

ptap_ring is drawn by src/orach_tiles/devices/taps.py as four strips of p+ active, 0.62 um wide, each with one row of contacts spread along its whole length and covered by Metal1, and pSD 0.2 um beyond the active on both edges. Its inner edge lies 1 um outside the array and the trunks. The VSS trunk reaches the ring through a via stack at the bottom side. The centre emitter lies 16.75 um from the inner edge of the nearest side of the ring, worked out from the footprint that the generator gives the ring (LU.b allows 20 um, and the kit's DRC deck passes).

The ring cell is signed off on its own in DRC and extraction. signoff's LVS refuses an analog cell with no device in its schematic, so ptap_ring's LVS stands open as a 'tool:' row of signoff/pending. The matching check's ring closure on ptap_ring.gds and the LVS of hbt_pair, which contains the ring, stand in for it.

## Rule margins

`orach-tiles margins` at commit c910999 (doc/rule_margins.md) finds N+ Activ in the collector contact strips of the npn13G2 leaves at most 16.220 um from a contacted substrate tie, a margin of 3.780 um against LU.b's 20 um, and ptap_ring alone has no N+ Activ. The least wide-metal margin of hbt_pair is 0.260 um on Metal4 (Mn.e), between two 0.5 um wide straps 0.5 um apart. ptap_ring has no wide line with a neighbour in reach.

## Run time

.ci/run took 26 s on a clean clone of main restricted to two cores (`taskset -c 0,1`), with an empty HOME, including the package install, the layouts, the netlists, the tests and the whole `signoff run signoff/tiles.toml`. This was the run made after the pair bench and nwell_ring were merged.
