# Matching check

`orach-tiles check GDS ...` reads a built cell, traces its nets from the drawn shapes, and compares what it finds with the matching table of the cell (the MATCHING dictionary of its primitive, or `--table CELL`). It never reads the generator's own lists, so a patch that removes or moves a shape is seen. Each finding is printed as one line, and each file ends with MATCHING PASS, MATCHING FAIL or MATCHING REFUSED. A file is refused when it can't be judged: the path is missing, a folder or an empty file (each named as such), KLayout can't read it, it holds more than one top cell, its table is unknown or unusable, a needed layer holds no shape, it holds no leaf instance, or the check stopped on it before a verdict. A refusal is printed as "CELL: REFUSED reason", never as a broken rule, and an unknown --table lists the tables there are. `orach-tiles check --help` gives the arguments, their defaults and these exit codes.

| exit code | meaning |
|---|---|
| 0 | every file passes |
| 1 | a layout breaks a matching rule |
| 2 | a file is refused (it can't be judged), or the command line is wrong |

Exit code 2 takes precedence over 1 when several files are checked, and a file that crashes the check is refused while the others are still judged.

## Matching tables

A table names the matched devices of a cell, the nets of their terminals and the counts that the layout must hold.

| key | level | contents |
|---|---|---|
| devices | table | one entry for each matched device, by name |
| kind | entry | `hbt`, `mos`, `resistor` or `capacitor` |
| collector, base, emitter | hbt entry | the net of each terminal |
| drain, gate, source | mos entry | the net of each terminal |
| model | mos entry | `sg13_hv_nmos` or `sg13_hv_pmos` |
| stack | mos entry | gates in series in each finger site, 1 when the key is left out |
| ends | resistor entry | the two nets at the ends of the series chain, in either order |
| top, bottom | capacitor entry | the net of each plate |
| units | entry | active unit sites of the device (for MOS, finger sites, for a resistor, rppd segments) |
| dummies | entry | dummy sites that the device owns, end and ring dummies not included |
| dummy_net | entry or table | the net that every terminal of a dummy is tied to |
| end_dummies | table | dummy sites at each end of every MOS or rppd row, required when any entry is MOS or a resistor |
| ring_dummies | table | dummy sites on the outer ring of the array (MIM plates, or npn13G2 units when the entries are HBTs), required when any entry is a capacitor and optional for HBTs |
| rings | table | each guard ring net with its tap, `ptap` or `ntap` |

No two entries may share the net that groups them (the collector, the drain or the bottom plate), and no two resistors may have the same ends. The ends of a resistor must be two different nets. Top plates may be shared, as on a summing node. A table that states ring_dummies for HBTs may list no capacitor, and none of its devices may own dummies on the dummy net (see Ring dummies). A table that breaks any of these rules can't be used, and the file is not judged.

The resistor and capacitor tables take this form.

```python
MATCHING = {
    "devices": {
        "R2": {"kind": "resistor", "ends": ["P", "A"], "units": 2, "dummies": 0},
        "R3": {"kind": "resistor", "ends": ["A", "B"], "units": 4, "dummies": 0},
    },
    "rings": {"VSS": "ptap"},
    "dummy_net": "VSS",
    "end_dummies": 1,
}

MATCHING = {
    "devices": {
        "C1": {"kind": "capacitor", "top": "S", "bottom": "B1", "units": 2, "dummies": 0},
        "C2": {"kind": "capacitor", "top": "S", "bottom": "B2", "units": 2, "dummies": 0},
    },
    "rings": {"VSS": "ptap"},
    "dummy_net": "VSS",
    "ring_dummies": 12,
}
```

The HBT array hbt_array (24 x 20 units in 26 x 22 sites) will state its ring of dummy units in the same way.

```python
MATCHING = {
    "devices": {
        "Q1": {"kind": "hbt", "collector": "C1", "base": "B1", "emitter": "E", "units": 384, "dummies": 0},
        "Q2": {"kind": "hbt", "collector": "C2", "base": "B2", "emitter": "E", "units": 96, "dummies": 0},
    },
    "rings": {"VSS": "ptap"},
    "dummy_net": "VSS",
    "ring_dummies": 92,
}
```

## Nets

Conductors are p+ tap (Activ and pSD outside NWell), n+ tap (Activ inside NWell with neither pSD nor nSD.block), transistor diffusion, GatPoly less PolyRes, Cont, Metal1 to Metal5, TopMetal1, TopMetal2, the vias between them (Via1 to Via4, TopVia1 and TopVia2), MIM and Vmim. An Activ shape that a GatPoly shape crosses is transistor diffusion, whatever its implant, and never tap. The diffusion is that Activ less GatPoly. GatPoly under PolyRes is a resistor body and conducts nothing, so the two heads of an rppd segment stay apart. Taps, diffusion and GatPoly each join Metal1 through Cont, and each metal joins the next through its via. A MIM shape joins TopMetal1 through Vmim, and never the Metal5 under it. A net takes its name from the labels (the text layer of Metal1 to TopMetal2) placed in the top cell itself. A label that lies on no metal of its layer, and two different labels on one net, are findings.

Every net that the table names must carry a label in the top cell: each terminal of each device, the dummy net and each ring net.

## Unit sites

### HBT

A unit site of an npn13G2 is one merged EmWind shape. It is a unit only if it is a box of exactly the size that most leaf instances draw (0.07 x 0.9 um for the kit's npn13G2 with Nx = 1), so an extra EmWind box merged into a window is no unit, and neither is a leaf copy that draws a window of another size. Such a site fails with its place, as a MOS finger of another size does. When no window size holds a majority of the leaf instances, the cell fails as a whole. The window must lie alone in one TRANS box.

Units are read from leaf instances, so a layout that draws EmWind but holds no leaf instance (a flattened hbt_pair, for example) can't be judged. The check prints this as the only finding and refuses the file.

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

A finger site can be a series stack of gates on one Activ strip, as in nmos_mirror, whose fingers are three gates of L = 10 um each, because the card is fitted up to that length. Two gates are in series when the diffusion between them is a net that touches exactly their two sides and carries no label. They must also be on the same gate net, have the same model and lie in the same row. The gates of a stack are merged into one site, whose outer sides are its source and drain and whose place is the middle of the stack. The inner diffusion of a dummy stack floats, and the stack is one dummy. Every finger site of a device must hold the table's stack of gates, and every dummy a stack that one of the table's MOS devices states, for example "OUT unit at (-2.445, 0.500) is a stack of 2 gates, table states 3". A stack of another count does not count for the device.

MOS sites need Activ, GatPoly, Cont and Metal1, and ThickGateOx when the table names an sg13_hv model, and pSD and NWell when it names sg13_hv_pmos. A file in which one of these holds no shape can't be judged.

### rppd

A unit site of an rppd resistor is one segment body, which is one merged polygon of GatPoly under PolyRes. The body must be a box and lie wholly under SalBlock and pSD, since a salicided or n+ body is no rppd. Its two terminals are the poly heads found one database unit beyond the middle of each body edge. Exactly two opposite edges must have a head beyond them, and they set the direction of the segment's current. Width and length are measured as for a MOS finger, and a segment of another size than most is no unit.

rppd sites need GatPoly, PolyRes, Cont, Metal1, SalBlock and pSD.

### MIM

A unit site of a cap_cmim capacitor is one merged MIM shape (the plate). The plate must be a box and lie wholly over Metal5. Its top is the net of the MIM shape itself, reached through Vmim from TopMetal1, and its bottom is the net of the Metal5 under its centre. A plate of another size than most is no unit. A plate without Vmim has its top on a net of its own, which carries no label.

MIM sites need MIM, Metal5, Vmim and TopMetal1.

## Devices and dummies

A site whose terminals are all on one net is a dummy. MOS and rppd dummies at the ends of rows are end dummies (see Rows and end dummies). MIM dummies on the outer ring of the array are ring dummies, and so are HBT dummies there when the table states ring_dummies (see Ring dummies). Any other dummy counts for the device whose table entry owns dummies on that net.

An HBT site that is no dummy is given to the device whose collector net it is on, and counts for that device only if its base and emitter are also on the nets that the table names. A MOS finger is given to the device whose drain net is on one of its two sides. Either side may be the drain. When the two sides are the drains of two devices, the finger goes to the one whose terminals it fits best, and to the first in the table on a tie. The finger counts for the device only if its gate and source are on the table's nets and its model and stack are the table's. Otherwise the finding names the device, the site and the terminal, for example "Q1 unit at (0.000, 12.420): base on B2, table states B1" or "A unit at (-1.320, 0.500) is drawn as sg13_lv_nmos (no ThickGateOx over it), table states sg13_hv_nmos". Every dummy finger must also be drawn as a model that the table names. A MIM plate is given to the capacitor whose bottom net it is on, and counts only if its top is on the table's top net. Plates of two capacitors whose tops share a net therefore stay two devices. Unit and dummy counts must equal the table.

### Series chains

rppd segments that are no dummies are first joined into series chains. Two segments are in series through a net that touches exactly two of their heads, no other terminal of any site, and no net that the table names (a device end, the dummy net or a ring net). A label on a net that the table does not name does not stop a chain. Each chain runs between two end nets, and it is given whole to the resistor whose ends are those two nets. A chain whose ends no resistor of the table has fails, as does a chain that closes on itself or starts and ends on one net, and a resistor drawn as two or more chains in parallel. At a net that touches three heads no chain continues, so each segment there ends a chain of its own and fails unless the table names that net.

## Rows and end dummies

MOS fingers whose channels share both edges across their current form a row, ordered along the current. rppd segments whose bodies share both edges along their current form a row, ordered across it, so that the segments of one row stand side by side. The dummies met from each end of a row before its first active site are that end's end dummies, and every row end must hold exactly the table's end_dummies, each on the dummy net. A row that holds only dummies fails.

The end dummies are counted by their place in the row. Their distance from the units, and whether they share the units' diffusion, are not judged. In the mirrors the end dummies share the row's diffusion, because the sources are on the rail. In the diff pairs each end dummy sits on an Activ island of its own.

## Ring dummies

Ring dummies are counted on the outer ring of an array of MIM plates, or of npn13G2 units when the table lists HBTs and states ring_dummies. An HBT table may leave the key out, as hbt_pair does, whose dummies stand among its units and are owned by Q2. Such a table has no ring rule.

A site lies on the outer ring when it reaches west of the east edge of the westmost site, or past the matching edge on any other side. The edges are those of the MIM plate or of the emitter window, so a plate moved by a few grid steps keeps its place, and so does a unit moved by less than the width of its window. Every site on the outer ring must be a dummy on the dummy net, and their number must equal the table's ring_dummies. A dummy on another net is counted and fails with its place and net, for example "ring dummy at (0.000, 18.630) is on VDD, table states VSS". A missing ring site fails on the count, for example "91 ring dummies on the outer ring of the array, table states 92" in hbt_array. An active site on the ring fails on its own, with its place and the nets of its terminals.

| site | finding |
|---|---|
| MIM plate | MIM plate at (0.000, 0.000) on the outer ring of the array is no dummy: top on S, bottom on B1 |
| npn13G2 unit | npn13G2 unit at (11.600, 0.000) on the outer ring of the array is no dummy: collector on C2, base on B2, emitter on E |

When the table states no ring dummies (zero), active sites may stand on the ring, and any dummy there fails on the count.

A table that states ring_dummies for HBTs is refused when one of its devices owns dummies on the dummy net, because a dummy on the ring could then count for the ring or for that device. Dummies that a device owns on a net of its own are told apart by their net and are allowed. A table that lists HBTs and capacitors together with ring_dummies is refused too, since one count can't serve both arrays.

## Orientation

Every placed HBT site is keyed by the direction of its collector and base from the window and by the window's long axis. A site that faces another way than the majority fails with "turned against the others". When no way holds a majority, the cell fails as a whole.

The HBT rule does not carry over to MOS, because the two fingers of a unit face each other across their shared drain. The check holds two rules instead. Every gate must run the same way as most gates of the cell, and a finger whose gate runs the other way is turned against the others. Each device must have as many fingers with the drain on one side as on the other (west and east, or south and north), so that an asymmetry between the source and the drain sides of a finger, such as an angled implant, reaches every device alike. A device with an odd finger count can't meet the second rule.

Every rppd segment must carry its current the same way as most segments. The direction of the current within a segment is not judged. MIM plates have no orientation.

## Island ends

A MOS finger at the end of an Activ island sees the edge of the diffusion on one side, and its stress and its implant differ from those of a finger inside the island. In each island, the outermost finger at each end is an island end when it is an active finger of a device. A dummy at the end of an island shields the finger beside it, so an island that ends in a dummy has no active finger at that end. Each MOS device must hold a share of the island ends equal to its share of the table's units, which for every two devices A and B is the integer rule

ends(A) × units(B) = ends(B) × units(A)

with no tolerance. A pair in ABBA over ABBA keeps both centroids on the array's, but A holds all 4 island ends and B none, so it fails with "A holds 4 of the 4 fingers at Activ island ends and B holds 0, where their units are 8 and 8". In ABB, BAB and BBA, A of 6 fingers holds 2 ends and B of 12 holds 4, which passes. In the built pairs each side holds both ends of one row (2 of 4 each), and in the mirrors every island ends in a dummy.

## Centroids

| rule | limit |
|---|---|
| centroid of the active sites of every device against the centroid of the array | one grid step (0.005 um) in x and in y |
| centroid of every device with its own dummies against the centroid of the array | the same |

The array is every site that the check finds, end dummies included. A missing or moved site moves the array centroid as well, so every group can read off it. The check therefore looks for a centroid that a strict majority of the groups (each device's active sites, and each device with its dummies) share within the limit, preferring the one nearest the array centroid when several do. Only the groups off that shared centroid are named. If none is shared, every group off the array centroid is named, and if every group agrees but the array centroid is off, the array itself fails. The pass or fail verdict is the same as holding every group to the array centroid.

## Guard rings

The table maps each ring net to its tap, ptap or ntap. A ring is the tap of that polarity contacted on the named net. It must hold a closed loop (a hole in the merged tap), and one loop must enclose every site of the cell. A ring with no tap of its polarity contacted on its net, for example one whose contacts are gone or a p+ ring where the table asks for n+, fails as a broken ring. A cell with no site, such as ptap_ring on its own, has its closure and contacts checked and says that enclosure is not judged. The uncontacted p+ frames of the npn13G2 leaves are not a guard ring.

The ring must also be contacted along its whole length. Every part of its tap must lie within the reach of its rule from a Cont, measured inside the tap. A Cont counts only where it lies inside Metal1 that is joined to the ring's label through metals and vias alone. A contact whose Metal1 is gone, or sits on a Metal1 island that reaches the rail only through the tap below it, joins the tap to itself and takes no current to the rail.

| tap | rule (SG13G2 Layout Rules, section 7.2.2) | reach |
|---|---|---|
| ptap | LU.d1, max. extension of a substrate tie Activ beyond Cont | 6.0 um |
| ntap | LU.d, max. extension of an NWell tie Activ beyond Cont | 6.0 um |

A ring holds the substrate or the well at its rail only where the injected current finds a contact close by. Tap far from every contact adds the resistance of the diffusion to the path, so that a local injection can lift the substrate or the well by enough to forward bias a junction of the parasitic thyristor and start latch-up. The longest uncontacted run between two contacts of a straight side is therefore 12 um between their facing edges. As in the kit's latch-up deck, the contacts are grown inside the tap in steps of 0.21 um until they reach the limit, so that the reach follows the tap around its corners and never crosses a gap. Tap that the grown contacts leave uncovered fails with its place, for example "ring VSS: p+ tap at (-7.710, 11.740) is farther than 6.000 um (LU.d1) from a contact joined to VSS by metal". The deck's last step overshoots to 6.09 um, but here the last step is shortened to end exactly at the limit.

## Test cases

tests/cases holds the inputs of tests/test_matching.py. A case draws a pattern of npn leaves with labels on their terminals, draws a MOS array with the device generator (a `[mos]` table with its rows, devices, nets and finger size), draws rows of rppd segments (an `[rppd]` table, each segment written as the nets of its lower and upper head), draws a MIM array (a `[cmim]` table with a pattern of letters like the npn one), or builds a real cell. Edits are then applied to the shapes of the top cell: cuts, added boxes, shifted shapes, label edits, a flattening or a whole-cell turn. A MOS row may also be written out island by island, with `|` between islands, a bare net for a strip, `(NET)` for a gate and `[NET]` for a dummy gate, which draws arrangements that the generator's unit rows can't. Gates written next to each other form a series stack on uncontacted diffusion.

The centroid figures that the tests expect are worked out from the site coordinates in the tests' comments, independently of the check. For MOS this is mos_pair, with A and B in AB over BA, W = 1 um and L = 0.5 um. The one step case moves one A gate 0.02 um east and one B gate 0.02 um west, which leaves the array centroid in place and puts A 0.005 um east of it and B 0.005 um west. The two step case moves them 0.04 um and fails. The worst error cases move one gate 0.08 um and the other 0.02 um the other way, in both orders, so that the larger error (0.015 um against 0.010 um) is reported as the worst either way.

The rppd cases are drawn by the tests themselves, because the rppd generator lives on another branch. Heads of one net in one channel between rows are joined on a Metal3 track through Metal2 stubs, nets in capitals are labelled on their tracks, and a dummy is tied along its side on Metal1. rppd_string holds R2 (P to A) and R3 (A to B) of four units each in two rows of six segments, 2 um wide, 6 um long and 3 um apart, every unit in series through unlabelled nets. Its centroid steps and worst error cases move one R2 and one R3 segment by the same amounts as the MOS gates, with four units a device. rppd_two_units is the case of the design review, R3 of two units in series, which must be one device. rppd_port_between and rppd_label_between draw the same four units, once with the middle net M named by the table (two resistors) and once with M labelled but named by no device (one resistor of four units).

The ring cases remove the contacts of a stretch of the left side of ptap_ring and nwell_ring. Runs of 11.78 um (p+) and 11.79 um (n+) pass, and so does 12.000 um, at the limit. Runs of 12.005 um, one grid step past, and of 12.14 um (p+) and 12.15 um (n+) fail. Three more cases keep the contacts and cut the Metal1 of the same side: ring_side_metal_stripped removes it over the whole side and ring_side_metal_island cuts it at y = 0 and 24 um, which both fail, while ring_metal_island_inside and ring_metal_island_outside cut it between two contacts so that the nearest contacts joined to VSS by metal are 11.78 um (passes) and 12.14 um (fails) apart. The island end cases draw mos_pair in ABBA over ABBA (B short of ends) and BAAB over BAAB (A short), and with A of 4 and B of 8 fingers in ABB over BBA (2 ends each, fails) and with A of 6 and B of 12 in ABB, BAB and BBA (2 and 4 ends, passes). The stacked MOS cases draw mos_mirror_pair with every finger and dummy a stack of three gates, then the same drawn in stacks of two against the table's three, and one row of A in stacks of three with one finger of two gates, one of four, an end dummy of two, or the diffusion inside one stack contacted and labelled.

The HBT ring cases draw 6 x 6 leaves at the npn pitch (5.8 um by 6.21 um), with Q1 on twelve and Q2 on four of the 4 x 4 inner sites, point-symmetric about the array centroid, and twenty ring dummies. From it, one ring dummy is left out, a Q2 unit is swapped with the ring dummy below it, a ring dummy is tied to VDD (a `tie` edit of the case), and the table states 19 and 21 ring dummies, a text and a negative count, dummies owned by Q2 on VSS, or a capacitor beside the HBTs. The last four are refused. The hbt_array table is checked on the full 26 x 22 sites, whose pattern the test draws itself, with Q2 on the inner sites whose column and row, counted from the south-west corner of the ring, add up to 3 modulo 5 (four in each column), once as drawn, once with the Q2 unit at column 2, row 1 swapped with the dummy below it, and once without the corner dummy.

The MIM cases draw 5 um plates at a 9 um pitch in a 4 x 4 array, C1 and C2 on two core sites each and twelve ring dummies. The core top plates are strapped into one summing net S on TopMetal1 and labelled on TopMetal2. The centroid steps move one C1 and one C2 plate 0.01 um and 0.02 um apart, and the worst error cases 0.16 um and 0.08 um the other way, in both orders (0.075 um against 0.045 um).

## Built cells

`orach-tiles check build/gds/*.gds` on the nine cells built by `make gds` at commit f805274 (the matching branch, whose cells are drawn as at f29cde2 on main) gives MATCHING PASS for all nine, with exit code 0 and a worst centroid error of 0.000 um in each of the seven matched cells. The rings alone pass with their enclosure not judged, since they hold no site, and every ring, alone or around a cell, has every part of its tap within 6 um of a contact.

The first mirrors failed here. Their rows were stacked with the gate levels of two rows between one pair and the strip tracks of two rows between the next, and the two gaps differed (in nmos_mirror the row centres were 2.00, 7.04, 16.04, 21.08 and 29.48 um). The reference row was therefore not midway between its neighbours, and REF was 0.855 um (nmos_mirror) and 1.131 um (pmos_mirror) off the array centroid in y. The generator now stacks every row at one pitch, set by the widest band, and both mirrors pass.

## Known misses

No case is a known miss at present. A case that the check judges wrongly stays in tests/test_matching.py as a strict expected failure and is listed here with what passes and why.
