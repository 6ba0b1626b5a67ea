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

ΔVBE is measured by benches/pair.sp with 1 uA forced into each collector and each collector held at 1 V above the emitter, at 27 °C, on the netlist that signoff extracts from the layout. The figures below come from `signoff run signoff/tiles.toml` (build/signoff/tiles/spec/values.csv).

| corner | ΔVBE (mV) | limit (mV) |
|---|---|---|
| tt | 60.967 | 60.4 to 61.6 |
| ss | 60.975 | 60.4 to 61.6 |
| ff | 60.960 | 60.4 to 61.6 |
| sf | 60.960 | 60.4 to 61.6 |
| fs | 60.975 | 60.4 to 61.6 |

Only the HBT corner moves the figure. The schematic gives the same values, because extraction adds only wiring capacitance, which a DC figure does not see.

Over 40 fixed-seed mismatch samples at tt, the mean is 60.796 mV and σ is 3.297 mV, so 3σ is 9.89 mV (the same run). The kit gives every npn13G2 instance an area σ of 10%, which predicts a σ near 2.8 mV for this pair. The stretch row pair_dvbe_3sigma asks for 0.6 mV and stays open. Note that the row is judged as mean ± 3σ of the figure itself (50.9 and 70.7 mV), so it can't be met by a smaller spread alone.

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

## Guard ring

ptap_ring is drawn by src/orach_tiles/devices/taps.py as four strips of p+ active, 0.62 um wide, each with one row of contacts spread along its whole length and covered by Metal1, and pSD 0.2 um beyond the active on both edges. Its inner edge lies 1 um outside the array and the trunks. The VSS trunk reaches the ring through a via stack at the bottom side. The centre emitter lies 16.75 um from the inner edge of the nearest side of the ring, worked out from the footprint that the generator gives the ring (LU.b allows 20 um, and the kit's DRC deck passes).

The ring cell is signed off on its own in DRC and extraction. signoff's LVS refuses an analog cell with no device in its schematic, so ptap_ring's LVS stands open as a 'tool:' row of signoff/pending. The matching check's ring closure on ptap_ring.gds and the LVS of hbt_pair, which contains the ring, stand in for it.

## Run time

.ci/run took 29 s on a clean clone restricted to two cores (`taskset -c 0,1`), with an empty HOME, including the package install, the layouts, the netlists, the tests and the whole `signoff run signoff/tiles.toml`.
