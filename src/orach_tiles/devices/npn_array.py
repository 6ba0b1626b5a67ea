"""Common-centroid arrays of npn13G2 units for two matched devices, with dummy units and a ptap ring."""

import klayout.db as db

from . import npn
from .taps import TAP_WIDTH, ptap_ring
from ..draw import STACK_PAD, contacts_along, label, pad_half, rect, via, via_stack
from ..tech import RULES

# pattern letters: a unit of Q1, a unit of Q2, a dummy, and no site
Q1, Q2, DUMMY, EMPTY = "A", "B", "D", "."

# riser columns either side of the emitter, and the via that each riser ends in
COLLECTOR_X, BASE_X = -0.6, 0.6
RISER_Y = 1.5
RISER_HALF = 0.2
RISER_END = 0.25
JOG_MIN = 0.4
JOG_HALF = 0.15

# Metal2 to Metal3 vias on the leaf's emitter pad, above and below the window
EMITTER_VIAS = (-0.2, 0.21)

TRACK_WIDTH = 0.3
TRACK_INSET = 0.5
STRIP_HALF = 0.45

# horizontal Metal3 tracks in the band above each row, in um above its emitters
SLOTS = {"C1": 1.6, "C2": 2.22, "VSS": 2.84, "B1": 3.46, "B2": 4.08}

# vertical Metal4 trunks, outward from the array
LEFT_TRUNKS = ["C1", "B1", "E"]
RIGHT_TRUNKS = ["C2", "B2", "VSS"]
TRUNK_WIDTH = 0.5
TRUNK_PITCH = 1.0
TRUNK_GAP = 0.8
TRUNK_OVERHANG = 0.3
TRUNK_FOOT = 0.15
LABEL_LENGTH = 1.0
RING_GAP = 1.0

# Metal1 tabs that join the contacted rails of the leaves' substrate ties to VSS
TIE_TAB = 0.3

COLLECTOR_OF = {Q1: "C1", Q2: "C2", DUMMY: "VSS"}
BASE_OF = {Q1: "B1", Q2: "B2"}


class NpnArray:
    """An array drawn from a pattern of rows, the bottom row first."""

    def __init__(self, name, pattern, ring_cell="ptap_ring", ties=False):
        widths = {len(line) for line in pattern}
        if len(widths) != 1 or set("".join(pattern)) - {Q1, Q2, DUMMY, EMPTY}:
            raise ValueError(f"{name}: the pattern's rows must be equally long and hold only A, B, D and '.'")
        if ties and EMPTY in "".join(pattern):
            raise ValueError(f"{name}: the leaves' ties form one mesh only in a pattern without empty sites")
        self.name = name
        self.pattern = list(pattern)
        self.ring_cell = ring_cell
        self.ties = ties

    def sites(self):
        """(column, row, kind) of every drawn unit."""
        return [(column, row, kind) for row, line in enumerate(self.pattern)
                for column, kind in enumerate(line) if kind != EMPTY]

    def array_box(self, layout=None):
        left, bottom, right, top = npn.outline(layout)
        step_x, step_y = npn.pitch(layout)
        columns, rows = len(self.pattern[0]), len(self.pattern)
        return (left, bottom, (columns - 1) * step_x + right, (rows - 1) * step_y + top)

    def footprint(self, layout=None):
        """The box in um that the guard ring must enclose: the array, its trunks and RING_GAP."""
        array = self.array_box(layout)
        _, bottom, _, top = array
        half = TRUNK_WIDTH / 2
        return (trunk_x(LEFT_TRUNKS[-1], array) - half - RING_GAP, bottom - RING_GAP,
                trunk_x(RIGHT_TRUNKS[-1], array) + half + RING_GAP, top + RING_GAP)

    def tracks(self, step_y):
        """{net: [y of each Metal3 track]} for collectors, bases and the dummies' tie."""
        found = {}
        for row in range(-1, len(self.pattern)):
            here = set(self.pattern[row]) if row >= 0 else set()
            above = set(self.pattern[row + 1]) if row + 1 < len(self.pattern) else set()
            nets = {COLLECTOR_OF[kind] for kind in here if kind in COLLECTOR_OF}
            nets |= {BASE_OF[kind] for kind in above if kind in BASE_OF}
            for net in nets:
                found.setdefault(net, []).append(row * step_y + SLOTS[net])
        return found

    def build(self, layout):
        cell = layout.create_cell(self.name)
        npn.leaf(layout)
        terminals = npn.terminals(layout)
        step_x, step_y = npn.pitch(layout)
        array = self.array_box(layout)
        left, bottom, right, top = array
        for column, row, kind in self.sites():
            x, y = column * step_x, row * step_y
            npn.place_leaf(cell, x, y)
            connect_site(cell, x, y, kind, terminals, step_y)

        # Metal3 tracks and emitter strips, each reaching its trunk
        half = TRACK_WIDTH / 2
        spans = {}
        for net, heights in self.tracks(step_y).items():
            trunk = trunk_x(net, array)
            for height in heights:
                spans.setdefault(net, []).append(height)
                start = min(trunk - TRUNK_WIDTH / 2, left + TRACK_INSET)
                end = max(trunk + TRUNK_WIDTH / 2, right - TRACK_INSET)
                rect(cell, "Metal3", start, height - half, end, height + half)
                via(cell, "Metal3", "Metal4", trunk, height)
        for row, line in enumerate(self.pattern):
            if not set(line) & set(BASE_OF):
                continue
            height = row * step_y
            trunk = trunk_x("E", array)
            rect(cell, "Metal3", trunk - TRUNK_WIDTH / 2, height - STRIP_HALF, right - TRACK_INSET,
                 height + STRIP_HALF)
            via(cell, "Metal3", "Metal4", trunk, height)
            spans.setdefault("E", []).append(height)

        # Metal4 trunks, each labelled as its port
        ring = self.footprint(layout)
        for net, heights in spans.items():
            x = trunk_x(net, array)
            low, high = min(heights) - TRUNK_OVERHANG, max(heights) + TRUNK_OVERHANG
            if net == "VSS":
                # down to the guard ring's centre line
                low = ring[1] - TAP_WIDTH / 2
                via_stack(cell, "Metal1", "Metal4", x, low)
                low -= TRUNK_FOOT
            rect(cell, "Metal4", x - TRUNK_WIDTH / 2, low, x + TRUNK_WIDTH / 2, high)
            label(cell, "Metal4", net, x - TRUNK_WIDTH / 2, max(low, high - LABEL_LENGTH), x + TRUNK_WIDTH / 2, high)

        if self.ties:
            self.tie_rails(cell, layout, ring)

        # guard ring on VSS, its own cell as in ptap_ring
        ring_cell = layout.create_cell(self.ring_cell)
        ptap_ring(ring_cell, *ring, net="VSS")
        cell.insert(db.CellInstArray(ring_cell.cell_index(), db.Trans()))
        return cell


    def tie_rails(self, cell, layout, ring):
        """Contacts along every row rail of the leaves' shared substrate ties, each rail joined to VSS.

        Far inside a large array the guard ring is beyond LU.b's reach of the collectors' N+ Activ, so
        the leaves' own ties, which abut into one p+ mesh (npnG2.f), are contacted and tied down.
        """
        outer, hole = npn.tie_frame(layout)
        step_x, step_y = npn.pitch(layout)
        columns, rows = len(self.pattern[0]), len(self.pattern)
        left, right = outer[0], (columns - 1) * step_x + outer[2]
        between = [column * step_x + step_x / 2 for column in range(columns - 1)]
        vss = set(self.tracks(step_y).get("VSS", []))
        half = TIE_TAB / 2

        # the bottom rail of the first row, tabbed down to the guard ring
        contacts_along(cell, left, outer[1], right, hole[1], RULES["Cnt.c"])
        rect(cell, "Metal1", left, outer[1], right, hole[1])
        for x in between:
            rect(cell, "Metal1", x - half, ring[1] - TAP_WIDTH / 2, x + half, outer[1])

        # the top rail of every row, up on vias to the VSS track in the band above it
        for row in range(rows):
            low, high = row * step_y + hole[3], row * step_y + outer[3]
            track = row * step_y + SLOTS["VSS"]
            if track not in vss:
                raise ValueError(f"{self.name}: row {row} has no VSS track above it to tie its rail to")
            contacts_along(cell, left, low, right, high, RULES["Cnt.c"])
            rect(cell, "Metal1", left, low, right, high)
            for x in between:
                via_stack(cell, "Metal1", "Metal3", x, track)
                rect(cell, "Metal1", x - STACK_PAD / 2, track, x + STACK_PAD / 2, low)


def trunk_x(net, array):
    left, _, right, _ = array
    if net in LEFT_TRUNKS:
        return left - TRUNK_GAP - TRUNK_PITCH * LEFT_TRUNKS.index(net)
    return right + TRUNK_GAP + TRUNK_PITCH * RIGHT_TRUNKS.index(net)


def connect_site(cell, x, y, kind, terminals, step_y):
    collector, base, emitter = terminals["collector"], terminals["base"], terminals["emitter"]
    lower_pad = pad_half("Metal1", "Metal2")
    upper_pad = pad_half("Metal2", "Metal3")

    # collector riser and jog up to its track
    net = COLLECTOR_OF[kind]
    column = x + COLLECTOR_X
    rect(cell, "Metal1", column - RISER_HALF, y + collector[1], column + RISER_HALF, y + RISER_Y + RISER_END)
    via(cell, "Metal1", "Metal2", column, y + RISER_Y)
    track = y + SLOTS[net]
    top = max(track + upper_pad, y + RISER_Y + JOG_MIN)
    rect(cell, "Metal2", column - JOG_HALF, y + RISER_Y - lower_pad, column + JOG_HALF, top)
    via(cell, "Metal2", "Metal3", column, track)

    if kind == DUMMY:
        # a dummy has collector, base and emitter joined on Metal1
        rect(cell, "Metal1", x + emitter[0], y + base[1], x + emitter[2], y + collector[3])
        return

    # base riser and jog down to its track in the band below
    net = BASE_OF[kind]
    column = x + BASE_X
    rect(cell, "Metal1", column - RISER_HALF, y - RISER_Y - RISER_END, column + RISER_HALF, y + base[3])
    via(cell, "Metal1", "Metal2", column, y - RISER_Y)
    track = y - step_y + SLOTS[net]
    rect(cell, "Metal2", column - JOG_HALF, track - upper_pad, column + JOG_HALF, y - RISER_Y + lower_pad)
    via(cell, "Metal2", "Metal3", column, track)

    # emitter pad up to the row's Metal3 strip
    for offset in EMITTER_VIAS:
        via(cell, "Metal2", "Metal3", x, y + offset)
