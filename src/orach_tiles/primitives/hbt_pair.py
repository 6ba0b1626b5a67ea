"""Ratioed npn13G2 pair, 10:1, in a common-centroid array with dummy emitters."""

import klayout.db as db

from ..devices.npn import place_leaf
from ..draw import label, rect, via, via_stack
from ..devices.taps import TAP_WIDTH
from .ptap_ring import make_ring

NAME = "hbt_pair"
PORTS = ["C1", "C2", "B1", "B2", "E", "VSS"]

# rows from the bottom; A is a Q1 unit, B is Q2's single unit, D a dummy, '.' no site
PATTERN = [
    ".ADA.",
    "DADAD",
    "ADBDA",
    ".ADA.",
    "AD.DA",
]

MATCHING = {
    "devices": {
        "Q1": {"kind": "hbt", "collector": "C1", "base": "B1", "emitter": "E", "units": 10, "dummies": 0},
        "Q2": {"kind": "hbt", "collector": "C2", "base": "B2", "emitter": "E", "units": 1, "dummies": 9},
    },
    "rings": {"VSS": "ptap"},
    "dummy_net": "VSS",
}

# unit pitch with neighbouring substrate ties overlapping (npnG2.f)
PITCH_X = 5.8
PITCH_Y = 6.21

# leaf terminals, relative to the emitter window
LEAF_LEFT, LEAF_RIGHT = -3.35, 3.35
LEAF_BOTTOM, LEAF_TOP = -3.33, 3.78
COLLECTOR_BAR = (-0.925, 1.01, 0.925, 1.25)
BASE_BAR = (-0.975, -1.26, 0.975, -1.02)
EMITTER_M1 = (-0.35, -0.785, 0.35, 0.77)

COLLECTOR_X, BASE_X = -0.6, 0.6
RISER_Y = 1.5
JOG_MIN = 0.4
TRACK_WIDTH = 0.3
STRIP_HALF = 0.45

# horizontal Metal3 tracks in the band above each row, in um above its emitters
SLOTS = {"C1": 1.6, "C2": 2.22, "VSS": 2.84, "B1": 3.46, "B2": 4.08}

# vertical Metal4 trunks, outward from the array
LEFT_TRUNKS = ["C1", "B1", "E"]
RIGHT_TRUNKS = ["C2", "B2", "VSS"]
TRUNK_WIDTH = 0.5
TRUNK_PITCH = 1.0
TRUNK_GAP = 0.8
RING_GAP = 1.0

COLLECTOR_OF = {"A": "C1", "B": "C2", "D": "VSS"}
BASE_OF = {"A": "B1", "B": "B2"}


def sites():
    """(column, row, kind) of every drawn unit."""
    return [(column, row, kind) for row, line in enumerate(PATTERN) for column, kind in enumerate(line) if kind != "."]


def origin(column, row):
    return column * PITCH_X, row * PITCH_Y


def array_box():
    columns, rows = len(PATTERN[0]), len(PATTERN)
    return (LEAF_LEFT, LEAF_BOTTOM, (columns - 1) * PITCH_X + LEAF_RIGHT, (rows - 1) * PITCH_Y + LEAF_TOP)


def trunk_x(net):
    left, _, right, _ = array_box()
    if net in LEFT_TRUNKS:
        return left - TRUNK_GAP - TRUNK_PITCH * LEFT_TRUNKS.index(net)
    return right + TRUNK_GAP + TRUNK_PITCH * RIGHT_TRUNKS.index(net)


def ring_box():
    left, bottom, right, top = array_box()
    half = TRUNK_WIDTH / 2
    return (trunk_x(LEFT_TRUNKS[-1]) - half - RING_GAP, bottom - RING_GAP,
            trunk_x(RIGHT_TRUNKS[-1]) + half + RING_GAP, top + RING_GAP)


def _tracks():
    """{net: [y of each Metal3 track]} for collectors, bases and the dummies' tie."""
    found = {}
    for row in range(-1, len(PATTERN)):
        here = set(PATTERN[row]) if row >= 0 else set()
        above = set(PATTERN[row + 1]) if row + 1 < len(PATTERN) else set()
        nets = {COLLECTOR_OF[kind] for kind in here if kind in COLLECTOR_OF}
        nets |= {BASE_OF[kind] for kind in above if kind in BASE_OF}
        for net in nets:
            found.setdefault(net, []).append(row * PITCH_Y + SLOTS[net])
    return found


def _connect_site(cell, x, y, kind):
    # collector riser and jog up to its track
    net = COLLECTOR_OF[kind]
    rect(cell, "Metal1", x + COLLECTOR_X - 0.2, y + COLLECTOR_BAR[1], x + COLLECTOR_X + 0.2, y + RISER_Y + 0.25)
    via(cell, "Metal1", "Metal2", x + COLLECTOR_X, y + RISER_Y)
    track = y + SLOTS[net]
    top = max(track + 0.145, y + RISER_Y + JOG_MIN)
    rect(cell, "Metal2", x + COLLECTOR_X - 0.15, y + RISER_Y - 0.145, x + COLLECTOR_X + 0.15, top)
    via(cell, "Metal2", "Metal3", x + COLLECTOR_X, track)

    if kind == "D":
        # a dummy has collector, base and emitter joined on Metal1
        rect(cell, "Metal1", x + EMITTER_M1[0], y + BASE_BAR[1], x + EMITTER_M1[2], y + COLLECTOR_BAR[3])
        return

    # base riser and jog down to its track in the band below
    net = BASE_OF[kind]
    rect(cell, "Metal1", x + BASE_X - 0.2, y - RISER_Y - 0.25, x + BASE_X + 0.2, y + BASE_BAR[3])
    via(cell, "Metal1", "Metal2", x + BASE_X, y - RISER_Y)
    track = y - PITCH_Y + SLOTS[net]
    rect(cell, "Metal2", x + BASE_X - 0.15, track - 0.145, x + BASE_X + 0.15, y - RISER_Y + 0.145)
    via(cell, "Metal2", "Metal3", x + BASE_X, track)

    # emitter pad up to the row's Metal3 strip
    via(cell, "Metal2", "Metal3", x, y - 0.2)
    via(cell, "Metal2", "Metal3", x, y + 0.21)


def build(layout):
    cell = layout.create_cell(NAME)
    left, bottom, right, top = array_box()
    for column, row, kind in sites():
        x, y = origin(column, row)
        place_leaf(cell, x, y)
        _connect_site(cell, x, y, kind)

    # Metal3 tracks and emitter strips, each reaching its trunk
    half = TRACK_WIDTH / 2
    spans = {}
    for net, heights in _tracks().items():
        for height in heights:
            spans.setdefault(net, []).append(height)
            start = min(trunk_x(net) - TRUNK_WIDTH / 2, left + 0.5)
            end = max(trunk_x(net) + TRUNK_WIDTH / 2, right - 0.5)
            rect(cell, "Metal3", start, height - half, end, height + half)
            via(cell, "Metal3", "Metal4", trunk_x(net), height)
    for row, line in enumerate(PATTERN):
        if not set(line) & set(BASE_OF):
            continue
        height = row * PITCH_Y
        rect(cell, "Metal3", trunk_x("E") - TRUNK_WIDTH / 2, height - STRIP_HALF, right - 0.5, height + STRIP_HALF)
        via(cell, "Metal3", "Metal4", trunk_x("E"), height)
        spans.setdefault("E", []).append(height)

    # Metal4 trunks, each labelled as its port
    ring = ring_box()
    for net, heights in spans.items():
        x = trunk_x(net)
        low, high = min(heights) - 0.3, max(heights) + 0.3
        if net == "VSS":
            # down to the guard ring's centre line
            low = ring[1] - TAP_WIDTH / 2
            via_stack(cell, "Metal1", "Metal4", x, low)
            low -= 0.15
        rect(cell, "Metal4", x - TRUNK_WIDTH / 2, low, x + TRUNK_WIDTH / 2, high)
        label(cell, "Metal4", net, x - TRUNK_WIDTH / 2, max(low, high - 1.0), x + TRUNK_WIDTH / 2, high)

    ring_cell = make_ring(layout, ring)
    cell.insert(db.CellInstArray(ring_cell.cell_index(), db.Trans()))
    return cell
