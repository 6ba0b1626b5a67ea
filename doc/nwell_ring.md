# nwell_ring

nwell_ring is a closed ring of contacted n+ tap on VDD that ties the NWell of the PMOS primitives to the supply. The NWell covers the ring and the whole area inside it, so the devices placed in the ring sit in the well that it ties. The signed-off cell is the ring of pmos_mirror, drawn around that cell's footprint, and the same generator draws the ring of pmos_diffpair and a ring around any other box.

The ring is drawn by the ntap_ring generator from the layout rules (SG13G2 Layout Rules Rev. 0.4). Each of its four sides is a strip of active 1.0 um wide, the nBuLay minimum width NBL.a, covered by Metal1 over its full width. A single row of contacts runs along the middle of every side, spread evenly at a pitch of at least 0.36 um (Cnt.a plus Cnt.b1), with 0.07 um of active beyond the end contacts (Cnt.c). No pSD is drawn, so the active takes the n+ implant, and the NWell extends 0.24 um beyond the outer edge of the tap (NW.e). The inner edge of the active is the enclosed box, pmos_mirror's array with its Metal3 straps and a 1 um gap on every side.

## Ports

| pin | description |
|---|---|
| VDD | the tap and its Metal1, which tie the NWell (the pin covers the bottom side of the ring) |

The schematic is one ntap1 of the kit with both terminals on VDD, as ptap_ring uses ptap1.

## Enclosed box

The box is read from pmos_mirror's generator (its footprint), so the ring follows any change of the mirror's rows or unit size. With the signed-off mirror it is 130.96 x 26.37 um, from (-65.48, -2.44) to (65.48, 23.93) um. No point inside it is more than 13.2 um from the tap, so P+ active anywhere inside meets LU.a (20 um). An earlier estimate of 36 x 22 um, made before pmos_mirror was drawn, assumed short single-finger units and is replaced by the drawn cell.

## Figures

The figures come from `signoff run signoff/tiles.toml` on main after the sg13_hv primitives were merged (build/signoff/tiles/report.json), and the matching figures from `orach-tiles check build/gds/nwell_ring.gds`.

| figure | value |
|---|---|
| DRC (kit deck) | no violation |
| cell size (NWell) | 133.44 x 28.85 um |
| area | 3849.7 um² (nwell_ring.area_um2) |
| wiring capacitance | 12.82 fF (nwell_ring.wiring_fF) |
| LVS | fails with "the schematic holds no device" ('tool:' row) |
| matching check | ring VDD is closed and contacted, MATCHING PASS |

signoff's LVS refuses an analog cell with no device in its schematic, and ntap1 is a wire, so the LVS of nwell_ring stands open as a 'tool:' row of signoff/pending. The matching check's ring rules stand in for it: the ring must be n+ tap contacted on VDD and hold a closed loop. The test cases nwell_ring_gap, nwell_ring_uncontacted and nwell_ring_wrong_net fail as they should. tests/test_structure.py holds the drawn shape: a tap at least 1 um wide, one closed loop of active, the active inside the NWell by 0.24 um, every contact on the tap and the VDD label. DRC is left to signoff.

`orach-tiles margins build/gds/nwell_ring.gds` at commit c910999 (doc/rule_margins.md) finds no N+ Activ outside the NWell, so LU.b is not applicable, and no wide Metal1 line with a neighbour in reach.
