# Rule margins

`orach-tiles margins GDS ...` measures how far a built cell stays from two of the kit's layout rules, the latch-up tie distance LU.b and the space beside wide metal lines, and reports the least margin of each. The check is our own klayout.db program and works on the flattened shapes of the file's single top cell. The kit's DRC deck, run by signoff, remains the gate on both rules, and these figures are the margins quoted in the datasheets. Rule values are those of SG13G2 Layout Rules Rev. 0.4.

## LU.b tie distance

LU.b (section 7.2.2) limits the distance from any portion of N+ Activ inside PWell to a pSD-PWell tie to 20 um. The layers are derived as in section 4.2 (Special Layer Configuration). nSD is rarely drawn, because the rules define it as everything outside pSD and nSD:block (plus any drawn nSD), so N+ Activ is Activ under neither pSD nor nSD:block. PWell is everything outside NWell and PWell:block.

| region | drawn as |
|---|---|
| N+ Activ in PWell | Activ under neither pSD nor nSD:block, or under drawn nSD, outside NWell and PWell:block |
| substrate tie | Activ under pSD outside NWell and PWell:block, with at least one Cont on it |

An uncontacted p+ loop, such as the one that the npn13G2 PCell draws around each device, is not a tie. The collector contact strip of the npn13G2 leaf lies outside pSD and nSD:block, so it counts as N+ Activ and hbt_pair is measured.

The figure is the largest Euclidean distance from any point of the N+ Activ to the nearest tie. It is found by bisection on whole database units: the ties are grown by a radius (each edge moved out by it and a 512-sided polygon drawn around a circle of that radius at each corner), and the interval of radii is halved until it holds the least radius at which the grown ties cover all N+ Activ. The result is within about one database unit (0.001 um) of the true distance. The point reported is one that the grown ties leave uncovered one unit before the end. The margin is 20 um less that distance.

A cell with no N+ Activ in PWell reports LU.b as not applicable and says why. A cell with N+ Activ but no contacted tie fails.

## Wide-metal spacing

Each rule applies to a pair of facing edges when at least one of them belongs to a line wider than the rule's width and their parallel run is longer than the rule's run. Both thresholds are strict, as in the rule text.

| layer | rule | line wider than (um) | run above (um) | least space (um) |
|---|---|---|---|---|
| Metal1 | M1.e | 0.3 | 1.0 | 0.22 |
| Metal1 | M1.f | 10.0 | 10.0 | 0.60 |
| Metal2 to Metal5 | Mn.e | 0.39 | 1.0 | 0.24 |
| Metal2 to Metal5 | Mn.f | 10.0 | 10.0 | 0.60 |
| TopMetal2 | TM2.bR | 5.0 | 50.0 | 5.00 |

The wide lines are the parts of the merged layer that survive shrinking by half the width and growing back. Every pair of facing edges of the layer closer than the rule's space plus 10 um is taken from a space check with projection metrics, so the distance is the perpendicular space and the run the projected length. A pair counts when the part of one edge that lies on the outline of a wide line has a projected run on the other edge above the rule's run. Notches count as well as spaces between polygons, so a narrow arm of a wide line's own polygon is a neighbour. The margin is the space less the rule's value, and each layer reports its least margin over its rules with the rule, the space, the run and the middle of the gap.

A layer with no shapes, no wide line, or no neighbour within reach is reported as such and does not fail. IND regions, in which TM2.bR is not checked, are not read.

## Output and exit codes

Each file gives one line for LU.b, one line for each layer, a line with the least wide-metal margin over the layers, and MARGINS PASS or MARGINS FAIL. A file that can't be judged gives one line "CELL: REFUSED reason" (a missing path, a folder and an empty file are each named as such) and ends with MARGINS REFUSED. `orach-tiles margins --help` gives the arguments and these exit codes. A negative margin is printed with FAIL. `make margins` runs the check on every built cell, and `make check` runs it after the tests and the matching check.

| exit code | meaning |
|---|---|
| 0 | every margin of every file is zero or positive |
| 1 | a margin is negative, or N+ Activ has no contacted tie |
| 2 | a file is refused: it is missing, a folder or empty, can't be read, holds more than one top cell, or the check stopped on it before a verdict; or the command line is wrong |

Exit code 2 takes precedence over 1 when several files are checked.

## Margins of the built cells

The figures come from `orach-tiles margins build/gds/CELL.gds` for each cell (through `make margins`), on cells built by `make gds`: the first seven at commit c910999, rppd_string and cmim_array at commit 357d97a, where the first seven are drawn as before, and hbt_array at commit 7c07eb9. Distances and margins are in um, and points in the cell's frame.

| cell | LU.b largest distance | LU.b margin | at | least wide-metal margin | rule and layer | at |
|---|---|---|---|---|---|---|
| hbt_pair | 16.220 | 3.780 | (11.600, 13.400) | 0.260 | Mn.e, Metal4 | (-5.650, 11.045) |
| hbt_array | 2.100 | 17.900 | (0.000, 0.980) | 0.260 | Mn.e, Metal4 | (-5.650, 63.830) |
| ptap_ring | not applicable (no N+ Activ) | | | not measured (no neighbour in reach) | | |
| nwell_ring | not applicable (no N+ Activ) | | | not measured (no neighbour in reach) | | |
| nmos_mirror | 19.465 | 0.535 | (0.000, 17.025) | 0.260 | Mn.e, Metal3 | (122.970, 14.270) |
| pmos_mirror | not applicable (no N+ Activ) | | | 0.260 | Mn.e, Metal3 | (63.730, 7.490) |
| nmos_diffpair | 15.640 | 4.360 | (0.000, 11.999) | 0.260 | Mn.e, Metal3 | (-29.860, 12.820) |
| pmos_diffpair | not applicable (no N+ Activ) | | | 0.260 | Mn.e, Metal3 | (-22.360, 7.820) |
| rppd_string | not applicable (no N+ Activ) | | | 0.000 | Mn.e, Metal3 | (0.565, 59.220) |
| cmim_array | not applicable (no N+ Activ) | | | 0.000 | Mn.f, Metal5 | (-80.400, -67.000) |

The least margin of each layer, from the same runs, follows. Metal5 holds shapes only in cmim_array, where its least margin is 0.000 um (Mn.f). TopMetal2 holds shapes only in cmim_array, and none of them is wider than 5 um.

| cell | Metal1 | Metal2 | Metal3 | Metal4 |
|---|---|---|---|---|
| hbt_pair | 2.850 (M1.e) | 3.710 (Mn.e) | 0.760 (Mn.e) | 0.260 (Mn.e) |
| hbt_array | 0.980 (M1.e) | 3.710 (Mn.e) | 0.760 (Mn.e) | 0.260 (Mn.e) |
| ptap_ring | none in reach | no shapes | no shapes | no shapes |
| nwell_ring | none in reach | no shapes | no shapes | no shapes |
| nmos_mirror | 0.785 (M1.e) | none in reach | 0.260 (Mn.e) | no shapes |
| pmos_mirror | 0.785 (M1.e) | none in reach | 0.260 (Mn.e) | no shapes |
| nmos_diffpair | 3.055 (M1.e) | none in reach | 0.260 (Mn.e) | no shapes |
| pmos_diffpair | 3.055 (M1.e) | none in reach | 0.260 (Mn.e) | no shapes |
| rppd_string | 1.660 (M1.e) | 2.650 (Mn.e) | 0.000 (Mn.e) | no shapes |
| cmim_array | none in reach | none in reach | 0.360 (Mn.e) | 0.760 (Mn.e) |

hbt_array contacts the rails of its leaves' substrate ties inside the array, which brings every collector within 2.100 um of a tie (doc/hbt_array.md). The N+ rows of nmos_mirror are tied only by the ring around the array, and the middle row lies 19.465 um from its top and bottom sides, so a taller mirror needs a tie inside the array. Every 0.260 um wide-metal margin is the 0.5 um space between two 0.5 um wide straps. The two zero margins are drawn at the rule's value: rppd_string's Metal3 tracks, 0.7 um wide, stand at Mn.e, and cmim_array's Metal5 bottom plates, 26.2 um wide, at Mn.f.
