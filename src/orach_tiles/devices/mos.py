"""sg13_hv_nmos and sg13_hv_pmos drawn from the layout rules: rows of fingers on a common diffusion."""

from dataclasses import dataclass, field

import klayout.db as db

from ..draw import contacts_along, ensure_layers, label, rect, via, via_stack
from ..tech import DBU, GRID, RULES, snap, snap_up
from .taps import NTAP_WIDTH, TAP_WIDTH, ntap_ring, ptap_ring

MODELS = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}
LEAST_LENGTH = {"n": RULES["Gat.a3"], "p": RULES["Gat.a4"]}

# diffusion strips: one contact column, Cnt.f from the gates either side or Cnt.c from the Activ edge
STRIP = RULES["Cnt.a"] + 2 * RULES["Cnt.f"]
END_STRIP = max(RULES["Cnt.a"] + RULES["Cnt.f"] + RULES["Cnt.c"], RULES["Act.c"])

# gate contact pads: Via1 on Metal1, and Metal1.b from the Metal1 of the strips either side
PAD_HALF = RULES["V1.a"] / 2 + RULES["V1.c1"]
PAD_INSET = max(RULES["M1.b"] - (STRIP - RULES["Cnt.a"]) / 2, 0)

# gate buses above the row, one level a gate net; tracks below it, one a strip net.
# Metal2 runs are 0.3 um wide, which holds a Via1 or Via2 with its endcaps.
LEVEL_START = RULES["Cnt.e"] + RULES["Cnt.a"] / 2
TRACK_HALF = 0.15
LEVEL_PITCH = 0.6
TRACK_PITCH = 0.6

# a dummy's gate contact sits below the row, so the first track starts one Metal1 space below its pad
DUMMY_CONTACT = -(RULES["Cnt.e"] + RULES["Cnt.a"] / 2)
TRACK_START = -DUMMY_CONTACT + PAD_HALF + RULES["M1.b"] + PAD_HALF

# space between the outer buses or tracks of neighbouring rows
ROW_GAP = 0.3

# uncontacted diffusion between the gates of a series stack
STACK_GAP = max(RULES["Gat.b"], RULES["Gat.b1"])

# Metal3 straps that join the rows, outward from the array on both sides
STRAP_WIDTH = 0.5
STRAP_PITCH = 1.0
STRAP_GAP = 0.8
STRAP_OVERHANG = 0.3
LABEL_LENGTH = 1.0


@dataclass
class Strip:
    """A source or drain strip; its contact column keeps Cnt.f from the gates and Cnt.c from the Activ edge."""

    x1: float
    x2: float
    net: str
    outer: int = 0

    @property
    def centre(self):
        if self.outer < 0:
            return self.x1 + RULES["Cnt.c"] + RULES["Cnt.a"] / 2
        if self.outer > 0:
            return self.x2 - RULES["Cnt.c"] - RULES["Cnt.a"] / 2
        return (self.x1 + self.x2) / 2


@dataclass
class Finger:
    x1: float
    x2: float
    net: str
    dummy: bool

    @property
    def centre(self):
        return (self.x1 + self.x2) / 2


@dataclass
class Row:
    """One row in its own frame: Activ from y = 0 to the finger width, gates above, tracks below."""

    islands: list = field(default_factory=list)
    strips: list = field(default_factory=list)
    fingers: list = field(default_factory=list)
    width: float = 0.0

    def gate_nets(self):
        nets = []
        for finger in self.fingers:
            if not finger.dummy and finger.net not in nets:
                nets.append(finger.net)
        return nets

    def strip_nets(self, order):
        present = {strip.net for strip in self.strips}
        return [net for net in order if net in present]


def plan_row(letters, devices, source, rail, length, fingers=2, stack=1):
    """Strips and fingers of one row of units, an end dummy on each side.

    A unit is an even number of fingers, each pair on either side of a drain strip of its own, so
    that no drain strip is shared between devices. devices maps a unit letter to (drain net, gate
    net). The dummies share the row's diffusion when its sources are on the rail; otherwise each
    dummy gets an island of its own on the rail. A finger of a stack of more than one is that many
    gates in series on one diffusion, the dummies too, so that a long channel is made of devices
    inside the card's fitted length.
    """
    if stack < 1:
        raise ValueError(f"a finger can't be a stack of {stack} gates")
    if fingers < 2 or fingers % 2:
        raise ValueError(f"a unit of {fingers} fingers can't keep its drain strips to itself; give an even number")
    if source == rail:
        islands = [[("strip", rail), ("dummy", rail), ("strip", source)]]
    else:
        islands = [[("strip", rail), ("dummy", rail), ("strip", rail)], [("strip", source)]]
    for letter in letters:
        drain, gate = devices[letter]
        islands[-1] += [("gate", gate), ("strip", drain), ("gate", gate), ("strip", source)] * (fingers // 2)
    if source == rail:
        islands[-1] += [("dummy", rail), ("strip", rail)]
    else:
        islands.append([("strip", rail), ("dummy", rail), ("strip", rail)])

    row = Row()
    x = 0.0
    for number, island in enumerate(islands):
        if number:
            x += RULES["Act.b"]
        start = x
        for index, (kind, net) in enumerate(island):
            if kind == "strip":
                outer = -1 if index == 0 else 1 if index == len(island) - 1 else 0
                size = STRIP if outer == 0 else END_STRIP
                row.strips.append(Strip(x, x + size, net, outer))
                x += size
            else:
                for gate in range(stack):
                    if gate:
                        x += STACK_GAP
                    row.fingers.append(Finger(x, x + length, net, kind == "dummy"))
                    x += length
        row.islands.append((start, x))
    row.width = x
    return row


class Frame:
    """Draws a row's shapes from its own frame into the cell, shifted and, for odd rows, mirrored in y."""

    def __init__(self, cell, x0, y0, width, flipped):
        self.cell = cell
        self.x0 = x0
        self.y0 = y0
        self.width = width
        self.flipped = flipped

    def y(self, local):
        return self.y0 + (self.width - local if self.flipped else local)

    def rect(self, name, x1, y1, x2, y2):
        rect(self.cell, name, self.x0 + x1, self.y(y1), self.x0 + x2, self.y(y2))

    def contacts(self, x1, y1, x2, y2, inset):
        low, high = sorted((self.y(y1), self.y(y2)))
        contacts_along(self.cell, self.x0 + x1, low, self.x0 + x2, high, inset)

    def via(self, x, y):
        via(self.cell, "Metal1", "Metal2", self.x0 + x, self.y(y))


@dataclass
class Geometry:
    """What the routing and the rings need of a drawn array, in um."""

    box: tuple = ()
    runs: dict = field(default_factory=dict)

    def heights(self, net):
        return sorted(y for name, y in self.runs if name == net)


def level_y(width, level):
    return width + LEVEL_START + level * LEVEL_PITCH


def track_y(index):
    return -(TRACK_START + index * TRACK_PITCH)


def gate_extent(row, width):
    levels = len(row.gate_nets())
    if not levels:
        return RULES["Gat.c"]
    return level_y(width, levels - 1) - width + TRACK_HALF


def track_extent(row, order):
    return -track_y(len(row.strip_nets(order)) - 1) + TRACK_HALF


def draw_row(frame, row, width, order, segments):
    levels = {net: index for index, net in enumerate(row.gate_nets())}
    tracks = {net: index for index, net in enumerate(row.strip_nets(order))}
    contact_half = RULES["Cnt.a"] / 2

    for x1, x2 in row.islands:
        frame.rect("Activ", x1, 0, x2, width)

    # diffusion strips: a contact column, Metal1 down to the strip's own track
    for strip in row.strips:
        centre = strip.centre
        frame.contacts(centre - contact_half, 0, centre + contact_half, width, RULES["Cnt.c"])
        top = width - RULES["Cnt.c"] + RULES["M1.c1"]
        down = track_y(tracks[strip.net])
        frame.rect("Metal1", centre - RULES["M1.a"] / 2, down, centre + RULES["M1.a"] / 2, top)
        frame.via(centre, down)
        segments.setdefault(strip.net, []).append((frame.x0 + centre, frame.y(down)))

    for finger in row.fingers:
        pad = (finger.x1 + PAD_INSET, finger.x2 - PAD_INSET)
        if finger.dummy:
            # gate contact below the row, joined to the outer strip on Metal1
            centre = DUMMY_CONTACT
            frame.rect("GatPoly", finger.x1, centre - contact_half - RULES["Cnt.d"], finger.x2,
                       width + RULES["Gat.c"])
            outer = _outer_strip(row, finger)
            low, high = centre - PAD_HALF, centre + PAD_HALF
            frame.rect("Metal1", min(pad[0], outer.centre - RULES["M1.a"] / 2), low,
                       max(pad[1], outer.centre + RULES["M1.a"] / 2), high)
            frame.contacts(pad[0], centre - contact_half, pad[1], centre + contact_half, RULES["M1.c1"])
            continue
        centre = level_y(width, levels[finger.net])
        frame.rect("GatPoly", finger.x1, -RULES["Gat.c"], finger.x2, centre + contact_half + RULES["Cnt.d"])
        # a short gate's pad grows in height to keep M1.d
        half = max(PAD_HALF, snap_up(RULES["M1.d"] / (pad[1] - pad[0]) / 2))
        frame.rect("Metal1", pad[0], centre - half, pad[1], centre + half)
        frame.contacts(pad[0], centre - contact_half, pad[1], centre + contact_half, RULES["M1.c1"])
        frame.via(finger.centre, centre)
        segments.setdefault(finger.net, []).append((frame.x0 + finger.centre, frame.y(centre)))


def _outer_strip(row, finger):
    """The strip beside a dummy on the side of the nearer row end, to which its gate is tied.

    The test cases also draw dummies inside a row, so the side is found, not assumed.
    """
    left = [strip for strip in row.strips if strip.x2 <= finger.x1 + GRID / 2]
    right = [strip for strip in row.strips if strip.x1 >= finger.x2 - GRID / 2]
    if not left:
        return right[0]
    if not right:
        return left[-1]
    return left[-1] if len(left) < len(right) else right[0]


def draw_array(cell, polarity, rows, devices, source, rail, finger_width, length, fingers=2, stack=1):
    """Rows of units from the bottom, each row mirrored against the one below, with Metal2 runs.

    Returns the drawn geometry; every net's Metal2 points are listed for the straps.
    """
    if length < LEAST_LENGTH[polarity]:
        raise ValueError(f"L = {length} um is under the least {MODELS[polarity]} length {LEAST_LENGTH[polarity]} um")
    order = list(dict.fromkeys([rail, source] + sorted({drain for drain, _ in devices.values()})))
    plans = [plan_row(letters, devices, source, rail, length, fingers, stack) for letters in rows]

    # rows centred on one line; unit counts that differ by whole units keep them on the grid
    widest = max(plan.width for plan in plans)
    left = snap(-widest / 2)
    offsets = []
    for plan in plans:
        shift = (widest - plan.width) / 2
        if abs(shift - snap(shift)) > GRID / 100:
            raise ValueError("rows must differ in width by an even number of grid steps to share a centre")
        offsets.append(left + snap(shift))

    # Rows are stacked at one pitch, set by the widest band of facing gates or facing tracks, so
    # that a palindromic pattern puts the middle row on the array's centroid.
    bands = []
    for index in range(1, len(plans)):
        below, above = plans[index - 1], plans[index]
        if index % 2 == 1:
            bands.append(gate_extent(below, finger_width) + ROW_GAP + gate_extent(above, finger_width))
        else:
            bands.append(track_extent(below, order) + ROW_GAP + track_extent(above, order))
    pitch = finger_width + snap_up(max(bands, default=0.0))
    bottoms = [index * pitch for index in range(len(plans))]
    segments = {}
    for index, plan in enumerate(plans):
        frame = Frame(cell, offsets[index], bottoms[index], finger_width, index % 2 == 1)
        draw_row(frame, plan, finger_width, order, segments)

    # runs of Metal2 along each row, one for each gate level and each track
    runs = {}
    for net, points in segments.items():
        for x, y in points:
            runs.setdefault((net, round(y, 4)), []).append(x)
    runs = {key: (min(xs) - PAD_HALF, max(xs) + PAD_HALF) for key, xs in runs.items()}
    for (net, y), (x1, x2) in runs.items():
        rect(cell, "Metal2", x1, y - TRACK_HALF, x2, y + TRACK_HALF)

    # oxide and implant over every row
    activ = (left, bottoms[0], left + widest, bottoms[-1] + finger_width)
    margin = max(RULES["TGO.a"], RULES["TGO.c"])
    rect(cell, "ThickGateOx", activ[0] - margin, activ[1] - margin, activ[2] + margin, activ[3] + margin)
    if polarity == "p":
        margin = max(RULES["pSD.c"], RULES["pSD.i1"])
        rect(cell, "pSD", activ[0] - margin, activ[1] - margin, activ[2] + margin, activ[3] + margin)

    bottom = -track_extent(plans[0], order)
    top = bottoms[-1] + finger_width
    last = plans[-1]
    top += (gate_extent(last, finger_width) if len(plans) % 2 == 1 else track_extent(last, order))
    return Geometry(box=(left, bottom, left + widest, top), runs=runs)


def strap_x(net, geometry, left_nets, right_nets):
    left, _, right, _ = geometry.box
    if net in left_nets:
        return left - STRAP_GAP - STRAP_PITCH * left_nets.index(net)
    return right + STRAP_GAP + STRAP_PITCH * right_nets.index(net)


def outline(geometry, left_nets, right_nets, gap):
    """The box that a ring must enclose: the array, its straps and the gap."""
    _, bottom, _, top = geometry.box
    half = STRAP_WIDTH / 2
    return (strap_x(left_nets[-1], geometry, left_nets, right_nets) - half - gap, bottom - gap,
            strap_x(right_nets[-1], geometry, left_nets, right_nets) + half + gap, top + gap)


def draw_straps(cell, geometry, left_nets, right_nets, rail, ring_y):
    """Metal3 straps, each joined to its net's Metal2 runs and labelled; the rail's goes down to the ring at ring_y."""
    left = geometry.box[0]
    for net in left_nets + right_nets:
        x = strap_x(net, geometry, left_nets, right_nets)
        heights = geometry.heights(net)
        for y in heights:
            x1, x2 = geometry.runs[net, y]
            start, end = (x - STRAP_WIDTH / 2, x1) if x < left else (x2, x + STRAP_WIDTH / 2)
            rect(cell, "Metal2", start, y - TRACK_HALF, end, y + TRACK_HALF)
            via(cell, "Metal2", "Metal3", x, y)
        low, high = min(heights) - STRAP_OVERHANG, max(heights) + STRAP_OVERHANG
        if net == rail:
            low = ring_y
            via_stack(cell, "Metal1", "Metal3", x, low)
            low -= STRAP_OVERHANG
        rect(cell, "Metal3", x - STRAP_WIDTH / 2, low, x + STRAP_WIDTH / 2, high)
        label(cell, "Metal3", net, x - STRAP_WIDTH / 2, max(low, high - LABEL_LENGTH), x + STRAP_WIDTH / 2, high)


# gap from the straps to the ring; each polarity's ring cell, tap width and generator
RING_GAP = 1.0
RINGS = {"n": ("ptap_ring", TAP_WIDTH, ptap_ring), "p": ("nwell_ring", NTAP_WIDTH, ntap_ring)}


@dataclass
class Matched:
    """A matched MOS primitive: its rows, devices and the nets of its straps."""

    name: str
    polarity: str
    rows: list
    devices: dict
    source: str
    rail: str
    finger_width: float
    length: float
    left_nets: list
    right_nets: list
    fingers: int = 2
    stack: int = 1

    def draw(self, cell):
        return draw_array(cell, self.polarity, self.rows, self.devices, self.source, self.rail,
                          self.finger_width, self.length, self.fingers, self.stack)

    def footprint(self):
        """The box in um inside the ring."""
        scratch = db.Layout()
        scratch.dbu = DBU
        ensure_layers(scratch)
        geometry = self.draw(scratch.create_cell("scratch"))
        return outline(geometry, self.left_nets, self.right_nets, RING_GAP)

    def build(self, layout):
        cell = layout.create_cell(self.name)
        geometry = self.draw(cell)
        inner = outline(geometry, self.left_nets, self.right_nets, RING_GAP)
        ring_name, tap, draw_ring = RINGS[self.polarity]
        draw_straps(cell, geometry, self.left_nets, self.right_nets, self.rail, inner[1] - tap / 2)
        ring = layout.create_cell(ring_name)
        draw_ring(ring, *inner, net=self.rail)
        cell.insert(db.CellInstArray(ring.cell_index(), db.Trans()))
        return cell
