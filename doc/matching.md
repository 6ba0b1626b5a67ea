# Matching check

`orach-tiles check GDS ...` reads a built cell, traces its nets from the drawn shapes, and compares what it finds with the matching table of the cell (the MATCHING dictionary of its primitive, or `--table CELL`). It never reads the generator's own lists, so a patch that removes or moves a shape is seen. Each finding is printed as one line, and each file ends with MATCHING PASS or MATCHING FAIL.

| exit code | meaning |
|---|---|
| 0 | every file passes |
| 1 | a layout breaks a matching rule |
| 2 | an input can't be judged: a missing or unreadable file, more than one top cell, a table the check can't use, a layer that the table's devices need but that holds no shape, or leaf cells that draw no single unit window |

## Matching tables

A table names the matched devices of a cell, the nets of their terminals and the counts that the layout must hold.

| key | level | contents |
|---|---|---|
| devices | table | one entry for each matched device, by name |
| kind | entry | `hbt` or `mos` |
| collector, base, emitter | hbt entry | the net of each terminal |
| drain, gate, source | mos entry | the net of each terminal |
| model | mos entry | `sg13_hv_nmos` or `sg13_hv_pmos` |
| units | entry | active unit sites of the device (for MOS, gate fingers) |
| dummies | entry | dummy sites that the device owns, end dummies not included |
| dummy_net | entry or table | the net that every terminal of a dummy is tied to |
| end_dummies | table | dummy fingers at each end of every MOS row, required when any entry is MOS |
| rings | table | each guard ring net with its tap, `ptap` or `ntap` |

No two entries of one kind may share the net that groups them (the collector or the drain). A table that breaks any of these rules can't be used, and the file is not judged.

## Nets

Conductors are p+ tap (Activ and pSD outside NWell), n+ tap (Activ inside NWell with neither pSD nor nSD.block), transistor diffusion, GatPoly, Cont, Metal1 to Metal5 and Via1 to Via4. An Activ shape that a GatPoly shape crosses is transistor diffusion, whatever its implant, and never tap. The diffusion is that Activ less GatPoly. Taps, diffusion and GatPoly each join Metal1 through Cont, and each metal joins the next through its via. A net takes its name from the labels (the metal's text layer) placed in the top cell itself. A label that lies on no metal of its layer, and two different labels on one net, are findings.

Every net that the table names must carry a label in the top cell: each terminal of each device, the dummy net and each ring net.

## Unit sites

### HBT

A unit site of an npn13G2 is one merged EmWind shape. It is a unit only if it is a box of exactly the size that the leaf cells of the file draw (0.07 x 0.9 um for the kit's npn13G2 with Nx = 1), so an extra EmWind box merged into a window is no unit. The window must lie alone in one TRANS box.

The terminals are found at the leaf's own marks on the TEXT layer: C on the collector pin bar, B on the base pin bar and E inside the window. The nets are probed on Metal1 at these marks, so the terminals are read in the leaf's own frame and a mirrored or turned cell is judged like the original.

### MOS

A unit site of a MOS device is one gate finger, which is one merged polygon of GatPoly over Activ (the channel). The channel must be a box. Its gate is the net of the GatPoly shape, and its diffusion sides are found one database unit beyond the middle of each channel edge. Exactly two opposite edges must have diffusion beyond them, and they set the direction of the finger's current. The finger's length is measured along that direction and its width across it.

The model of a finger is read from the layers over its channel.

| ThickGateOx | pSD | NWell | model |
|---|---|---|---|
| over | none | none | sg13_hv_nmos |
| over | over | over | sg13_hv_pmos |
| none | none | none | sg13_lv_nmos |
| none | over | over | sg13_lv_pmos |

A channel that lies partly under one of these layers, or under pSD without NWell or the other way round, is no unit. Every finger must have the width and length that most fingers of the cell have, and a finger of any other size is no unit. When no size holds a majority, the cell fails as a whole.

MOS sites need Activ, GatPoly, Cont and Metal1, and ThickGateOx when the table names an sg13_hv model, and pSD and NWell when it names sg13_hv_pmos. A file in which one of these holds no shape can't be judged.

## Devices and dummies

A site whose terminals are all on one net is a dummy. MOS dummies at the ends of rows are end dummies (see Rows and end dummies). Any other dummy counts for the device whose table entry owns dummies on that net.

An HBT site that is no dummy is given to the device whose collector net it is on, and counts for that device only if its base and emitter are also on the nets that the table names. A MOS finger is given to the device whose drain net is on one of its two sides. Either side may be the drain. When the two sides are the drains of two devices, the finger goes to the one whose terminals it fits best, and to the first in the table on a tie. The finger counts for the device only if its gate and source are on the table's nets and its model is the table's. Otherwise the finding names the device, the site and the terminal, for example "Q1 unit at (0.000, 12.420): base on B2, table states B1" or "A unit at (-1.320, 0.500) is drawn as sg13_lv_nmos (no ThickGateOx over it), table states sg13_hv_nmos". Every dummy finger must also be drawn as a model that the table names. Unit and dummy counts must equal the table.

## Rows and end dummies

MOS fingers whose channels share both edges across their current form a row, ordered along the current. The dummies met from each end of a row before its first active finger are that end's end dummies, and every row end must hold exactly the table's end_dummies, each on the dummy net. A row that holds only dummies fails.

The end dummies are counted by their place in the row. Their distance from the units, and whether they share the units' diffusion, are not judged. In the mirrors the end dummies share the row's diffusion, because the sources are on the rail. In the diff pairs each end dummy sits on an Activ island of its own.

## Orientation

Every placed HBT site is keyed by the direction of its collector and base from the window and by the window's long axis. A site that faces another way than the majority fails with "turned against the others". When no way holds a majority, the cell fails as a whole.

The HBT rule does not carry over to MOS, because the two fingers of a unit face each other across their shared drain. The check holds two rules instead. Every gate must run the same way as most gates of the cell, and a finger whose gate runs the other way is turned against the others. Each device must have as many fingers with the drain on one side as on the other (west and east, or south and north), so that an asymmetry between the source and the drain sides of a finger, such as an angled implant, reaches every device alike. A device with an odd finger count can't meet the second rule.

## Centroids

| rule | limit |
|---|---|
| centroid of the active sites of every device against the centroid of the array | one grid step (0.005 um) in x and in y |
| centroid of every device with its own dummies against the centroid of the array | the same |

The array is every site that the check finds, end dummies included. A missing or moved site moves the array centroid as well, so every group can read off it. The check therefore looks for a centroid that a strict majority of the groups (each device's active sites, and each device with its dummies) share within the limit, preferring the one nearest the array centroid when several do. Only the groups off that shared centroid are named. If none is shared, every group off the array centroid is named, and if every group agrees but the array centroid is off, the array itself fails. The pass or fail verdict is the same as holding every group to the array centroid.

## Guard rings

The table maps each ring net to its tap, ptap or ntap. A ring is the tap of that polarity contacted on the named net. It must hold a closed loop (a hole in the merged tap), and one loop must enclose every site of the cell. A ring with no tap of its polarity contacted on its net, for example one whose contacts are gone or a p+ ring where the table asks for n+, fails as a broken ring. A cell with no site, such as ptap_ring on its own, has its closure and contacts checked and says that enclosure is not judged. The uncontacted p+ frames of the npn13G2 leaves are not a guard ring.

## Test cases

tests/cases holds the inputs of tests/test_matching.py. A case draws a pattern of npn leaves with labels on their terminals, draws a MOS array with the device generator (a `[mos]` table with its rows, devices, nets and finger size), or builds a real cell. Edits are then applied to the shapes of the top cell: cuts, added boxes, shifted shapes, label edits, a flattening or a whole-cell turn. A MOS row may also be written out island by island, with `|` between islands, a bare net for a strip, `(NET)` for a gate and `[NET]` for a dummy gate, which draws arrangements that the generator's unit rows can't.

The centroid figures that the tests expect are worked out from the site coordinates in the tests' comments, independently of the check. For MOS this is mos_pair, with A and B in AB over BA, W = 1 um and L = 0.5 um. The one step case moves one A gate 0.02 um east and one B gate 0.02 um west, which leaves the array centroid in place and puts A 0.005 um east of it and B 0.005 um west. The two step case moves them 0.04 um and fails. The worst error cases move one gate 0.08 um and the other 0.02 um the other way, in both orders, so that the larger error (0.015 um against 0.010 um) is reported as the worst either way.

## Built cells

`orach-tiles check build/gds/*.gds` on the cells built from main after the MOS part was merged gives MATCHING PASS for all seven cells, with a worst centroid error of 0.000 um in every matched cell. The rings alone pass with their enclosure not judged, since they hold no site.

The first mirrors failed here. Their rows were stacked with the gate levels of two rows between one pair and the strip tracks of two rows between the next, and the two gaps differed (in nmos_mirror the row centres were 2.00, 7.04, 16.04, 21.08 and 29.48 um). The reference row was therefore not midway between its neighbours, and REF was 0.855 um (nmos_mirror) and 1.131 um (pmos_mirror) off the array centroid in y. The generator now stacks every row at one pitch, set by the widest band, and both mirrors pass.

## Known misses

| case | what passes | why |
|---|---|---|
| ring_side_uncontacted | ptap_ring with every contact of its left side removed | the ring rule asks for a closed loop that is contacted on its net, not for contacts along its whole length, and the specification gives no spacing to hold them to |
| mos_rows_not_mirrored | a pair in ABBA over ABBA | the check holds centroids, not the placement pattern, and both devices keep the array's centroid, although A holds both ends of every unit island and so sees a shorter diffusion than B |

Each miss stays in tests/test_matching.py as an expected failure.
