# nwell_ring

nwell_ring is a closed ring of contacted n+ tap on VDD that ties the NWell of the PMOS primitives to the supply. The NWell covers the ring and the whole area inside it, so the devices placed in the ring sit in the well that it ties. The signed-off cell encloses the area that pmos_mirror is expected to need, and the same generator draws a ring around any other box.

The ring is drawn by the ntap_ring generator from the layout rules (SG13G2 Layout Rules Rev. 0.4). Each of its four sides is a strip of active 1.0 um wide, the nBuLay minimum width NBL.a, covered by Metal1 over its full width. A single row of contacts runs along the middle of every side, spread evenly at a pitch of at least 0.36 um (Cnt.a plus Cnt.b1), with 0.07 um of active beyond the end contacts (Cnt.c). No pSD is drawn, so the active takes the n+ implant, and the NWell extends 0.24 um beyond the outer edge of the tap (NW.e). The inner edge of the active is the enclosed box, 36 x 22 um centred on the cell origin.

## Ports

| pin | description |
|---|---|
| VDD | the tap and its Metal1, which tie the NWell (the pin covers the bottom side of the ring) |

The schematic is one ntap1 of the kit with both terminals on VDD, as ptap_ring uses ptap1.

## Room for pmos_mirror

pmos_mirror is not drawn yet, so the enclosed box is an estimate for the common-centroid sg13_hv mirror of the orach-tiles architecture (sections Primitives and Design hazards). The registry passes the box to the ring generator, and the ring can be redrawn around pmos_mirror's own footprint once that cell exists.

| item | value | basis |
|---|---|---|
| units | 1 reference and 12 outputs | the largest mirror ratio that the mirror_unit_removed fault allows (m up to about 12) |
| unit gate | W = 4 um, L = 2.5 um, one finger | about 10 um² a device for 0.5% σ of the ratio |
| arrangement | 2 rows of 9 sites: 7 unit sites and an end dummy at each end | one dummy at each end of every row |
| site pitch along a row | 3.6 um | L, two contacted diffusion ends of Cnt.f + Cnt.a + Cnt.c and Act.b, rounded up |
| row height | 5.5 um | W, the gate end cap (Gat.c), a gate contact strip and TGO.a |
| routing channel | 8 um | 13 drains, the gate and the sources on 0.5 um Metal2 tracks |
| devices | 34 x 20 um | 32.4 x 19 um, rounded up for the pSD and ThickGateOx edges |
| gap to the ring | 1 um on every side | as in hbt_pair |
| enclosed box | 36 x 22 um | |

The source resistors of the front end's collector load are not part of pmos_mirror and are not counted. No point inside the box is more than 11 um from the tap, so P+ active placed anywhere inside meets LU.a (20 um) with margin.

## Figures

The figures come from `signoff run signoff/tiles.toml` on main after nwell_ring was merged (build/signoff/tiles/report.json), and the matching figures from `orach-tiles check build/gds/nwell_ring.gds`.

| figure | value |
|---|---|
| DRC (kit deck) | no violation |
| cell size (NWell) | 38.48 x 24.48 um |
| area | 941.99 um² (nwell_ring.area_um2) |
| wiring capacitance | 4.905 fF (nwell_ring.wiring_fF) |
| LVS | fails with "the schematic holds no device" ('tool:' row) |
| matching check | ring VDD is closed and contacted, MATCHING PASS |

signoff's LVS refuses an analog cell with no device in its schematic, and ntap1 is a wire, so the LVS of nwell_ring stands open as a 'tool:' row of signoff/pending. The matching check's ring rules stand in for it: the ring must be n+ tap contacted on VDD and hold a closed loop. The test cases nwell_ring_gap, nwell_ring_uncontacted and nwell_ring_wrong_net fail as they should. tests/test_structure.py holds the drawn shape: a tap at least 1 um wide, one closed loop of active, the active inside the NWell by 0.24 um, every contact on the tap and the VDD label. DRC is left to signoff.
