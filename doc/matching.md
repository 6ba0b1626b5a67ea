# Matching check

`orach-tiles check GDS ...` reads a built cell, traces its nets from the drawn shapes, and compares what it finds with the matching table of the cell (the MATCHING dictionary of its primitive, or `--table CELL`). It never reads the generator's own lists, so a patch that removes or moves a shape is seen. Each finding is printed as one line, and each file ends with MATCHING PASS or MATCHING FAIL.

| exit code | meaning |
|---|---|
| 0 | every file passes |
| 1 | a layout breaks a matching rule |
| 2 | an input can't be judged: a missing or unreadable file, more than one top cell, a table the check can't use, a layer that the table's devices need but that holds no shape, or leaf cells that draw no single unit window |

## Nets

Conductors are p+ tap (Activ and pSD outside NWell and GatPoly), n+ tap (Activ inside NWell with neither pSD nor nSD.block, outside GatPoly), Cont, Metal1 to Metal5 and Via1 to Via4. Each tap joins Metal1 through Cont and each metal joins the next through its via. A net takes its name from the labels (the metal's text layer) placed in the top cell itself. A label that lies on no metal of its layer, and two different labels on one net, are findings.

Every net that the table names must carry a label in the top cell: each terminal of each device, the dummy net and each ring net.

## Unit sites

A unit site of an npn13G2 is one merged EmWind shape. It is a unit only if it is a box of exactly the size that the leaf cells of the file draw (0.07 x 0.9 um for the kit's npn13G2 with Nx = 1), so an extra EmWind box merged into a window is no unit. The window must lie alone in one TRANS box.

The terminals are found at the leaf's own marks on the TEXT layer: C on the collector pin bar, B on the base pin bar and E inside the window. The nets are probed on Metal1 at these marks, so the terminals are read in the leaf's own frame and a mirrored or turned cell is judged like the original. Orientation is then held as a rule of its own: every placed site is keyed by the direction of its collector and base from the window and by the window's long axis, and a site that faces another way than the majority fails with "turned against the others". When no way holds a majority, the cell fails as a whole.

## Devices and dummies

A site whose three terminals are on one net is a dummy, and counts for the device whose table entry owns dummies on that net. Any other site is given to the device whose collector net it is on, and counts for that device only if its base and emitter are also on the nets that the table names. Otherwise the finding names the device, the site and the terminal, for example "Q1 unit at (0.000, 12.420): base on B2, table states B1". Unit and dummy counts must equal the table.

## Centroids

| rule | limit |
|---|---|
| centroid of the active sites of every device against the centroid of the array | one grid step (0.005 um) in x and in y |
| centroid of every device with its own dummies against the centroid of the array | the same |

A missing or moved site moves the array centroid as well, so every group can read off it. The check therefore looks for a centroid that a strict majority of the groups (each device's active sites, and each device with its dummies) share within the limit, preferring the one nearest the array centroid when several do. Only the groups off that shared centroid are named. If none is shared, every group off the array centroid is named, and if every group agrees but the array centroid is off, the array itself fails. The pass or fail verdict is the same as holding every group to the array centroid.

## Guard rings

The table maps each ring net to its tap, ptap or ntap. A ring is the tap of that polarity contacted on the named net. It must hold a closed loop (a hole in the merged tap), and one loop must enclose every site of the cell. A ring with no tap of its polarity contacted on its net, for example one whose contacts are gone or a p+ ring where the table asks for n+, fails as a broken ring. A cell with no site, such as ptap_ring on its own, has its closure and contacts checked and says that enclosure is not judged. The uncontacted p+ frames of the npn13G2 leaves are not a guard ring.

## Test cases

tests/cases holds the inputs of tests/test_matching.py. A case either draws a pattern of leaves with labels on their terminals, or builds a real cell and applies edits to the shapes of its top cell: cuts, added boxes, label edits, a flattening or a whole-cell turn. The centroid figures that the tests expect of hand_centroids, worst_q1 and worst_q2 are worked out from the site coordinates in the tests' comments, independently of the check.

## Known misses

| case | what passes | why |
|---|---|---|
| ring_side_uncontacted | ptap_ring with every contact of its left side removed | the ring rule asks for a closed loop that is contacted on its net, not for contacts along its whole length, and the specification gives no spacing to hold them to |

Each miss stays in tests/test_matching.py as an expected failure.
