"""cap_cmim array: four capacitors in common centroid inside a ring of dummy units."""

import math
from dataclasses import dataclass

import klayout.db as db

from ..devices import cmim
from ..devices.taps import TAP_WIDTH, ptap_ring
from ..draw import cut_array, label, rect, via, via_stack
from ..tech import RULES

NAME = "cmim_array"

# Metal4 tracks under each row, one for each bottom net in the row
TRACK_WIDTH = 1.0
TRACK_PITCH = 2.0

# TopMetal2 tracks over each column, one for each top net in the column, wide enough for TopVia2 and TV2.d
RISER_WIDTH = max(RULES["TM2.a"], RULES["TV2.a"] + 2 * RULES["TV2.d"])
RISER_PITCH = RISER_WIDTH + RULES["TM2.b"]

# Metal3 straps of the bottom nets left of the array, outward
STRAP_WIDTH = 0.6
STRAP_PITCH = 1.2
STRAP_GAP = 1.0
STRAP_OVERHANG = 0.3
LABEL_LENGTH = 1.0

# TopMetal1 bars of the top nets above the array, upward, wide enough for TopVia2 and TV2.c
BAR_WIDTH = max(RULES["TM1.a"], RULES["TV2.a"] + 2 * RULES["TV2.c"], RISER_WIDTH)
BAR_PITCH = BAR_WIDTH + RULES["TM1.b"]
BAR_GAP = max(RULES["TM1.b"], RULES["MIM.e"])

DUMMY_RING = 1
RING_GAP = 1.0
RING_CELL = "ptap_ring"


@dataclass
class Plan:
    """Where a CapacitorArray puts its sites, tracks, straps, bars and ring, in um."""

    grid: list
    centres: list
    edge: float
    track: dict
    riser: dict
    strap: dict
    bar: dict
    inner: tuple


@dataclass
class CapacitorArray:
    """Capacitors of equal units in a square core, each point-symmetric about its centre.

    counts maps each capacitor to its units, in port order; its plates are T<name> and B<name>.
    At most one count may be odd, and that capacitor takes the centre site.
    """

    name: str
    counts: dict
    dummy_net: str = "VSS"
    side: float = cmim.SIDE

    def tops(self):
        return [f"T{name}" for name in self.counts]

    def bottoms(self):
        return [f"B{name}" for name in self.counts]

    def ports(self):
        return [net for name in self.counts for net in (f"T{name}", f"B{name}")] + [self.dummy_net]

    def core(self):
        """Rows of the core from the bottom, a capacitor's name on each site and None on a dummy."""
        odd = [name for name, count in self.counts.items() if count % 2]
        if len(odd) > 1:
            raise ValueError(f"{', '.join(odd)} have odd unit counts, and only one can take the centre")
        total = sum(self.counts.values())
        if total < 1:
            raise ValueError("the array holds no unit")
        size = math.isqrt(total - 1) + 1
        if odd and size % 2 == 0:
            size += 1

        pairs = {name: count // 2 for name, count in self.counts.items()}
        groups = orbits(size)
        pairs[None] = sum(len(group) for group in groups) - sum(pairs.values())
        whole = mirrored(groups, pairs)
        chosen = [[name] * len(group) for group, name in zip(groups, whole)] if whole else dealt(groups, pairs)
        placed = {}
        if size % 2:
            placed[0, 0] = odd[0] if odd else None
        for group, names in zip(groups, chosen):
            for (u, v), name in zip(group, names):
                placed[u, v] = placed[-u, -v] = name
        return [[placed[2 * column - size + 1, 2 * row - size + 1] for column in range(size)] for row in range(size)]

    def grid(self):
        """The core inside DUMMY_RING rings of dummies, rows from the bottom."""
        core = self.core()
        width = len(core) + 2 * DUMMY_RING
        rows = [[None] * width for _ in range(DUMMY_RING)]
        rows += [[None] * DUMMY_RING + row + [None] * DUMMY_RING for row in core]
        rows += [[None] * width for _ in range(DUMMY_RING)]
        return rows

    def nets(self, name):
        """(top net, bottom net) of a site."""
        if name is None:
            return self.dummy_net, self.dummy_net
        return f"T{name}", f"B{name}"

    def matching(self):
        devices = {name: {"kind": "capacitor", "bottom": f"B{name}", "top": f"T{name}", "units": count, "dummies": 0}
                   for name, count in self.counts.items()}
        side = len(self.grid())
        ring = side * side - (side - 2) * (side - 2)
        return {"devices": devices, "rings": {self.dummy_net: "ptap"}, "dummy_net": self.dummy_net,
                "ring_dummies": ring}

    def layout_plan(self):
        """Centres of the sites and the places of tracks, straps, bars and the ring, in um."""
        grid = self.grid()
        count = len(grid)
        step = cmim.pitch(self.side)
        centres = [(column - (count - 1) / 2) * step for column in range(count)]
        edge = centres[-1] + cmim.plate_half(self.side)

        bottoms = [self.dummy_net] + self.bottoms()
        tops = [self.dummy_net] + self.tops()
        track = {net: (index - (len(bottoms) - 1) / 2) * TRACK_PITCH for index, net in enumerate(bottoms)}
        riser = {net: (index - (len(tops) - 1) / 2) * RISER_PITCH for index, net in enumerate(tops)}
        if max(riser.values()) + RULES["TV2.a"] / 2 + RULES["TV2.c"] > self.side / 2:
            raise ValueError(f"{len(tops)} TopMetal2 tracks don't fit over a {self.side} um unit")
        if max(track.values()) + TRACK_WIDTH / 2 > cmim.plate_half(self.side):
            raise ValueError(f"{len(bottoms)} Metal4 tracks don't fit under a {self.side} um unit")

        straps = self.bottoms() + [self.dummy_net]
        strap = {net: -edge - STRAP_GAP - STRAP_WIDTH / 2 - index * STRAP_PITCH for index, net in enumerate(straps)}
        bars = self.tops() + [self.dummy_net]
        bar = {net: centres[-1] + self.side / 2 + BAR_GAP + BAR_WIDTH / 2 + index * BAR_PITCH
               for index, net in enumerate(bars)}
        inner = (min(strap[self.dummy_net] - BAR_WIDTH / 2, strap[self.dummy_net] - STRAP_WIDTH / 2) - RING_GAP,
                 -edge - RING_GAP, edge + RING_GAP, bar[self.dummy_net] + BAR_WIDTH / 2 + RING_GAP)
        return Plan(grid, centres, edge, track, riser, strap, bar, inner)

    def footprint(self):
        return self.layout_plan().inner

    def build(self, layout):
        cell = layout.create_cell(self.name)
        plan = self.layout_plan()
        rows = {}
        columns = {}

        # units, each joined down to its row's bottom track and up to its column's top track
        for row, line in enumerate(plan.grid):
            for column, name in enumerate(line):
                x, y = plan.centres[column], plan.centres[row]
                cmim.place(cell, x, y, self.side)
                top, bottom = self.nets(name)
                rows.setdefault(row, set()).add(bottom)
                columns.setdefault(column, {}).setdefault(top, []).append(y)
                _bottom_cuts(cell, x, y + plan.track[bottom], self.side)
                _top_cuts(cell, x + plan.riser[top], y, self.side)

        # Metal4 tracks to the straps, which gather each bottom net and carry its port
        low = {}
        high = {}
        for row, nets in rows.items():
            y0 = plan.centres[row]
            for net in nets:
                y = y0 + plan.track[net]
                x = plan.strap[net]
                rect(cell, "Metal4", x - STRAP_WIDTH / 2, y - TRACK_WIDTH / 2, plan.edge, y + TRACK_WIDTH / 2)
                via(cell, "Metal3", "Metal4", x, y)
                low[net] = min(low.get(net, y), y)
                high[net] = max(high.get(net, y), y)
        for net, x in plan.strap.items():
            bottom, top = low[net] - STRAP_OVERHANG, high[net]
            if net == self.dummy_net:
                ring_y = plan.inner[1] - TAP_WIDTH / 2
                via_stack(cell, "Metal1", "Metal3", x, ring_y)
                bottom = ring_y - STRAP_OVERHANG
                top = plan.bar[net]
                _down_to_metal3(cell, x, top)
            top += STRAP_OVERHANG
            rect(cell, "Metal3", x - STRAP_WIDTH / 2, bottom, x + STRAP_WIDTH / 2, top)
            label(cell, "Metal3", net, x - STRAP_WIDTH / 2, max(bottom, top - LABEL_LENGTH), x + STRAP_WIDTH / 2, top)

        # TopMetal2 tracks up to the bars, which gather each top net and carry its port
        spans = {}
        for column, nets in columns.items():
            for net, heights in nets.items():
                x = plan.centres[column] + plan.riser[net]
                y = plan.bar[net]
                start = min(heights) - self.side / 2
                rect(cell, "TopMetal2", x - RISER_WIDTH / 2, start, x + RISER_WIDTH / 2, y + BAR_WIDTH / 2)
                _top_via2(cell, x, y)
                spans.setdefault(net, []).append(x)
        for net, xs in spans.items():
            y = plan.bar[net]
            start, end = min(xs) - RISER_WIDTH / 2, max(xs) + RISER_WIDTH / 2
            if net == self.dummy_net:
                start = plan.strap[net] - BAR_WIDTH / 2
            rect(cell, "TopMetal1", start, y - BAR_WIDTH / 2, end, y + BAR_WIDTH / 2)
            if net != self.dummy_net:
                label(cell, "TopMetal1", net, end - BAR_WIDTH, y - BAR_WIDTH / 2, end, y + BAR_WIDTH / 2)

        # guard ring on the dummy net, its own cell as in ptap_ring
        ring = layout.create_cell(RING_CELL)
        ptap_ring(ring, *plan.inner, net=self.dummy_net)
        cell.insert(db.CellInstArray(ring.cell_index(), db.Trans()))
        return cell


# largest number of orbits searched whole; a larger core is dealt pair by pair
SEARCHED = 12


def orbits(size):
    """Site pairs of a core, grouped by the mirrors in x and y, inner rings first.

    A pair is named by one site (u, v) in doubled coordinates, its partner being (-u, -v).
    """
    groups = {}
    span = range(-size + 1, size, 2)
    for u in span:
        for v in span:
            if v > 0 or (v == 0 and u > 0):
                groups.setdefault((abs(u), abs(v)), []).append((u, v))
    return [groups[key] for key in sorted(groups, key=lambda key: (max(key), key[1]))]


def moments(groups, names, who):
    xs = sum(2 * u * u for group, name in zip(groups, names) if name == who for u, _ in group)
    ys = sum(2 * v * v for group, name in zip(groups, names) if name == who for _, v in group)
    return xs, ys


def mirrored(groups, pairs):
    """Whole orbits to each capacitor, so that each is mirror-symmetric in x and y.

    Of the assignments that fill every count exactly, the one whose capacitors have the most
    nearly equal second moments in x and y, and across capacitors, is taken. None when the
    core is too large to search or no assignment fills the counts.
    """
    if len(groups) > SEARCHED:
        return None
    names = list(pairs)
    capacitors = [name for name in names if name is not None and pairs[name]]
    best, best_cost = None, None

    def cost(chosen):
        spread = []
        for name in capacitors:
            xs, ys = moments(groups, chosen, name)
            spread.append(((xs - ys) / pairs[name]) ** 2)
            spread.append((xs + ys) / pairs[name])
        mean = sum(spread[1::2]) / len(capacitors)
        return sum(spread[0::2]) + sum((value - mean) ** 2 for value in spread[1::2])

    def assign(index, left, chosen):
        nonlocal best, best_cost
        if index == len(groups):
            value = cost(chosen)
            if best_cost is None or value < best_cost - 1e-9:
                best, best_cost = list(chosen), value
            return
        size = len(groups[index])
        for name in names:
            if left[name] >= size:
                left[name] -= size
                chosen.append(name)
                assign(index + 1, left, chosen)
                chosen.pop()
                left[name] += size

    if capacitors:
        assign(0, dict(pairs), [])
    return best


def dealt(groups, pairs):
    """Pairs dealt round the rings, each to the capacitor with the largest share still to place."""
    left = dict(pairs)
    chosen = []
    for group in groups:
        chosen.append([])
        for _ in group:
            name = max((name for name in left if left[name]),
                       key=lambda name: (left[name] / pairs[name], name is not None))
            left[name] -= 1
            chosen[-1].append(name)
    return chosen


def _bottom_cuts(cell, x, y, side):
    # Via4 in the bottom plate's margin either side, outside the MIM
    inner = side / 2
    outer = cmim.plate_half(side) - RULES["Mn.c1"]
    half = TRACK_WIDTH / 2 - RULES["Mn.c1"]
    for sign in (-1, 1):
        x1, x2 = sorted((x + sign * inner, x + sign * outer))
        cut_array(cell, "Via4", x1, y - half, x2, y + half, RULES["Vn.a"], RULES["Vn.b"])


def _top_cuts(cell, x, y, side):
    # a column of TopVia2 along the track over the top plate
    half = side / 2 - RULES["TV2.c"]
    cut_array(cell, "TopVia2", x - RULES["TV2.a"] / 2, y - half, x + RULES["TV2.a"] / 2, y + half,
              RULES["TV2.a"], RULES["TV2.b"])


def _top_via2(cell, x, y):
    half = RULES["TV2.a"] / 2
    rect(cell, "TopVia2", x - half, y - half, x + half, y + half)


def _down_to_metal3(cell, x, y):
    """TopMetal1 through TopVia1, Metal5 and Metal4 to Metal3 at (x, y)."""
    via_stack(cell, "Metal3", "Metal5", x, y)
    half = RULES["TV1.a"] / 2
    rect(cell, "TopVia1", x - half, y - half, x + half, y + half)
    pad = half + RULES["TV1.c"]
    rect(cell, "Metal5", x - pad, y - pad, x + pad, y + pad)


ARRAY = CapacitorArray(name=NAME, counts={"REF": 8, "VBE": 1, "DVBE": 8, "INT": 8})

MATCHING = ARRAY.matching()


def footprint(layout=None):
    return ARRAY.footprint()


def build(layout):
    return ARRAY.build(layout)
