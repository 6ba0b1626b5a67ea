"""Margins of a built cell against two of the kit's rules: latch-up tie distance (LU.b) and wide-metal spacing."""

import math
from dataclasses import dataclass

import klayout.db as db

from ..tech import LAYERS, RULES
from .matching import UNREADABLE, Report, read, run

# line width and parallel run that the text of each rule sets; a pair is judged only when both are exceeded
WIDE_LINES = {
    "M1.e": (0.3, 1.0),
    "M1.f": (10.0, 10.0),
    "Mn.e": (0.39, 1.0),
    "Mn.f": (10.0, 10.0),
    "TM2.bR": (5.0, 50.0),
}
LAYER_RULES = {
    "Metal1": ["M1.e", "M1.f"],
    "Metal2": ["Mn.e", "Mn.f"],
    "Metal3": ["Mn.e", "Mn.f"],
    "Metal4": ["Mn.e", "Mn.f"],
    "Metal5": ["Mn.e", "Mn.f"],
    "TopMetal2": ["TM2.bR"],
}

# spaces this far above a rule's value are still measured; a wider space is reported as out of reach
REACH = 10.0

# sides of the polygon drawn for a circle when the ties are grown; its corners lie a fraction
# 1 / cos(pi / 512) - 1, below 2e-5, beyond the radius, so under 1 nm at 40 um
CIRCLE_SIDES = 512


def um(value, dbu):
    return f"{value * dbu:.3f}"


def at(point, dbu):
    return f"({um(point.x, dbu)}, {um(point.y, dbu)})"


def steps(value, dbu):
    return round(value / dbu)


class Shapes:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.dbu = layout.dbu

    def region(self, name):
        index = self.layout.find_layer(*LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index))


# LU.b

def circle(radius):
    """A polygon around a circle of radius dbu about the origin, each side touching it or just outside."""
    corner = radius / math.cos(math.pi / CIRCLE_SIDES) + 1
    points = []
    for index in range(CIRCLE_SIDES):
        angle = 2 * math.pi * (index + 0.5) / CIRCLE_SIDES
        points.append(db.Point(round(corner * math.cos(angle)), round(corner * math.sin(angle))))
    return db.Polygon(points)


def grown(ties, radius):
    """The ties with every point within radius dbu of them, and a little more (see CIRCLE_SIDES)."""
    parts = db.Region()
    parts.insert(ties)
    pen = circle(radius)
    for polygon in ties.each():
        for edge in polygon.each_edge():
            length = edge.length()
            if length == 0:
                continue
            offset = db.Vector(round(-edge.dy() * radius / length), round(edge.dx() * radius / length))
            parts.insert(db.Polygon([edge.p1 + offset, edge.p2 + offset, edge.p2 - offset, edge.p1 - offset]))
            parts.insert(pen.moved(edge.p1.x, edge.p1.y))
    return parts.merged()


def farthest(areas, ties):
    """(largest distance in dbu from any point of areas to the nearest tie, a point where it is reached).

    The distance is bisected on whole database units: the ties are grown by a radius and the areas tested
    for being covered. What one unit less leaves uncovered marks the point.
    """
    extent = areas.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(extent.width(), extent.height())) + 1
    if (areas - ties).is_empty():
        return 0, areas.bbox().center()
    while high - low > 1:
        middle = (low + high) // 2
        if (areas - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    left = (areas - grown(ties, low)).merged()
    first = min(left.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    return high, first.bbox().center()


def check_latchup(shapes, report):
    active, psd, cont = shapes.region("Activ"), shapes.region("pSD"), shapes.region("Cont")
    wells = shapes.region("NWell") + shapes.region("PWell.block")

    # nSD is seldom drawn: the rules derive it as everything outside pSD and nSD.block, joined with any
    # drawn nSD, so N+ Activ is mostly Activ that lies under neither
    n_plus = (active - psd - shapes.region("nSD.block")) + (active & shapes.region("nSD"))
    n_plus = (n_plus - wells).merged()
    if n_plus.is_empty():
        report.note("LU.b not applicable: no N+ Activ outside NWell (Activ under neither pSD nor nSD.block)")
        return

    # a tie is p+ Activ outside the wells that holds a contact
    ties = ((active & psd) - wells).merged().overlapping(cont)
    limit = RULES["LU.b"]
    if ties.is_empty():
        report.fail(f"LU.b: N+ Activ outside NWell at {at(n_plus.bbox().center(), shapes.dbu)} and no contacted "
                    f"substrate tie (Activ under pSD outside NWell, with Cont) in the cell, limit {limit:.3f} um")
        return

    distance, point = farthest(n_plus, ties)
    margin = limit - distance * shapes.dbu
    text = (f"LU.b largest distance from N+ Activ to a substrate tie {um(distance, shapes.dbu)} um at "
            f"{at(point, shapes.dbu)}, limit {limit:.3f} um, margin {margin:.3f} um")
    if margin < 0:
        report.fail(text)
    else:
        report.note(text)


# wide-metal spacing

@dataclass
class Space:
    rule: str
    space: int
    run: float
    where: db.Point
    required: int

    @property
    def margin(self):
        return self.space - self.required


def run_along(part, other):
    """Length of part projected onto the edge other, in dbu."""
    direction_x, direction_y = other.dx() / other.length(), other.dy() / other.length()

    def position(point):
        return (point.x - other.p1.x) * direction_x + (point.y - other.p1.y) * direction_y

    ends = sorted((position(part.p1), position(part.p2)))
    return max(0.0, min(ends[1], other.length()) - max(ends[0], 0.0))


def wide_spaces(metal, rule, dbu):
    """Every facing pair of edges on one layer that rule judges, as Space records.

    None when no line of the layer is wide enough for the rule.
    """
    width, run = WIDE_LINES[rule]
    half = steps(width, dbu) // 2
    required = steps(RULES[rule], dbu)

    # opening by half the width keeps exactly the parts wider than it
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None
    outline = wide.edges()

    # space and notch alike, so a narrow arm of the wide line's own polygon counts as a neighbour
    pairs = metal.space_check(required + steps(REACH, dbu), False, db.Metrics.Projection, None,
                              steps(run, dbu) + 1, None)
    found = []
    for pair in pairs.each():
        best = 0.0
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            for part in (db.Edges([edge]) & outline).each():
                best = max(best, run_along(part, other))
        if best > steps(run, dbu):
            found.append(Space(rule, pair.distance(), best, pair.bbox().center(), required))
    return found


def check_metal(shapes, report):
    least = []
    for name, rules in LAYER_RULES.items():
        metal = shapes.region(name).merged()
        if metal.is_empty():
            report.note(f"{name} no shapes")
            continue

        spaces = []
        narrowest = min(WIDE_LINES[rule][0] for rule in rules)
        any_wide = False
        for rule in rules:
            found = wide_spaces(metal, rule, shapes.dbu)
            if found is not None:
                any_wide = True
                spaces += found
        if not any_wide:
            report.note(f"{name} no line wider than {narrowest:.3f} um")
            continue
        if not spaces:
            width, run = WIDE_LINES[rules[0]]
            report.note(f"{name} no space below {RULES[rules[0]] + REACH:.3f} um beside a line wider than "
                        f"{width:.3f} um over a run above {run:.3f} um")
            continue

        worst = min(spaces, key=lambda space: (space.margin, space.rule, space.where.x, space.where.y))
        dbu = shapes.dbu
        text = (f"{name} least margin {um(worst.margin, dbu)} um ({worst.rule}, space {um(worst.space, dbu)} um "
                f"over a run of {um(worst.run, dbu)} um at {at(worst.where, dbu)}, limit {um(worst.required, dbu)} um)")
        if worst.margin < 0:
            report.fail(text)
        else:
            report.note(text)
        least.append((worst, name))

    if not least:
        report.note("wide-metal spacing not measured: no wide line has a neighbour in reach")
        return
    worst, name = min(least, key=lambda item: item[0].margin)
    report.note(f"wide-metal spacing least margin {um(worst.margin, shapes.dbu)} um on {name} ({worst.rule}) "
                f"at {at(worst.where, shapes.dbu)}")


# one file

def check_file(path):
    report = Report(str(path))
    layout = read(path, report)
    if layout is None:
        return report
    top = layout.top_cells()[0]
    report.cell = top.name
    shapes = Shapes(layout, top)
    check_latchup(shapes, report)
    check_metal(shapes, report)
    return report


def main(paths):
    return run(paths, check_file, "MARGINS")
