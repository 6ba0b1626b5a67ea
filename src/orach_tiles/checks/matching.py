"""The matching check, worked from the drawn geometry of a built cell and its traced nets."""

from collections import Counter
from collections.abc import Mapping
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from ..tech import GRID, LAYERS, METALS

# conductors from the taps up, each joined to the next through the cut between them
TAPS = ["ptap", "ntap"]
STACK = ["Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"]
TAP_WORDS = {"ptap": "p+ tap", "ntap": "n+ tap"}
DIRECTIONS = {(1, 0): "east", (-1, 0): "west", (0, 1): "north", (0, -1): "south"}


class Report:
    def __init__(self, cell):
        self.cell = cell
        self.lines = []
        self.failed = False
        self.unreadable = False

    def note(self, text):
        self.lines.append(f"{self.cell}: {text}")

    def fail(self, text):
        self.failed = True
        self.lines.append(f"{self.cell}: FAIL {text}")

    def cannot_read(self, text):
        self.unreadable = True
        self.fail(text)


@dataclass
class Site:
    kind: str
    box: db.Box
    nets: dict = field(default_factory=dict)
    facing: tuple = ()
    placed: bool = False
    device: str = ""

    @property
    def x2(self):
        return self.box.left + self.box.right

    @property
    def y2(self):
        return self.box.bottom + self.box.top

    def is_dummy(self):
        return self.placed and len(set(self.nets.values())) == 1


class Drawing:
    """Flat shapes of one top cell and the nets traced through them."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.scale = Fraction(repr(layout.dbu))

    def layer_index(self, name):
        return self.layout.find_layer(*LAYERS[name])

    def region(self, name):
        index = self.layer_index(name)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index))

    def texts(self, name, top_only=False):
        index = self.layer_index(name)
        if index is None:
            return db.Texts()
        shapes = self.top.begin_shapes_rec(index)
        if top_only:
            shapes.max_depth = 0
        return db.Texts(shapes)

    def missing(self, names):
        return [name for name in names if self.region(name).is_empty()]

    def trace(self, report):
        self.l2n = db.LayoutToNetlist(self.top.name, self.layout.dbu)
        active, gate, well = self.region("Activ"), self.region("GatPoly"), self.region("NWell")
        psd, nsd_block = self.region("pSD"), self.region("nSD.block")
        self.conductors = {
            "ptap": (active & psd) - well - gate,
            "ntap": ((active - psd - nsd_block) & well) - gate,
        }
        for name in STACK:
            self.conductors[name] = self.region(name)
        for name, region in self.conductors.items():
            self.l2n.register(region, name)
            self.l2n.connect(region)
        for tap in TAPS:
            self.l2n.connect(self.conductors[tap], self.conductors["Cont"])
        for lower, upper in zip(STACK, STACK[1:]):
            self.l2n.connect(self.conductors[lower], self.conductors[upper])
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(self.top.name)

        # net names from top-cell labels only
        labels = {}
        self.labelled = set()
        for metal in METALS:
            for text in self.texts(metal + ".text", top_only=True).each():
                point = db.Point(text.x, text.y)
                net = self.l2n.probe_net(self.conductors[metal], point)
                if net is None:
                    report.fail(f"label {text.string} at {self.at(point)} lies on no {metal} shape")
                    continue
                labels.setdefault(net.cluster_id, set()).add(text.string)
                self.labelled.add(text.string)
        self.names = {}
        for cluster, strings in labels.items():
            self.names[cluster] = "/".join(sorted(strings))
            if len(strings) > 1:
                report.fail(f"labels {', '.join(sorted(strings))} are on one net")

    def net_at(self, layer, point):
        net = self.l2n.probe_net(self.conductors[layer], point)
        return None if net is None else net.cluster_id

    def name_of(self, cluster):
        return self.names.get(cluster)

    def nets_named(self, name):
        if self.circuit is None:
            return []
        return [net for net in self.circuit.each_net() if self.names.get(net.cluster_id) == name]

    def um(self, value):
        return f"{float(round(value * self.scale, 3)):.3f}"

    def at(self, point):
        return f"({self.um(point.x)}, {self.um(point.y)})"

    def where(self, site):
        return f"({self.um(Fraction(site.x2, 2))}, {self.um(Fraction(site.y2, 2))})"


# site kinds

def direction(origin, point):
    """The compass direction of point seen from origin, along the longer axis."""
    dx, dy = point.x - origin.x, point.y - origin.y
    if abs(dx) >= abs(dy):
        return DIRECTIONS[(1 if dx > 0 else -1, 0)]
    return DIRECTIONS[(0, 1 if dy > 0 else -1)]


def leaf_window(drawing, report):
    """Sorted sides of the emitter window that the leaf cells draw, or None."""
    index = drawing.layer_index("EmWind")
    sizes = set()
    for cell in drawing.layout.each_cell():
        if cell.cell_index() == drawing.top.cell_index():
            continue
        for shape in cell.shapes(index).each():
            box = shape.bbox()
            sizes.add(tuple(sorted((box.width(), box.height()))))
    if len(sizes) != 1:
        report.cannot_read(f"the leaf cells draw {len(sizes)} sizes of emitter window, not one, "
                           f"so a unit can't be told by its window")
        return None
    return sizes.pop()


def hbt_sites(drawing, report):
    """One site per emitter window, with its terminals found by the leaf's own C, B and E marks."""
    unit = leaf_window(drawing, report)
    if unit is None:
        return []
    windows = drawing.region("EmWind").merged()
    outlines = drawing.region("TRANS").merged()
    pins = drawing.region("Metal1.pin").merged()
    letters = drawing.texts("TEXT")
    sites = []
    for window in windows.each():
        box = window.bbox()
        site = Site("hbt", box)
        sites.append(site)
        sides = tuple(sorted((box.width(), box.height())))
        if not window.is_box() or sides != unit:
            report.fail(f"emitter window at {drawing.where(site)} is {drawing.um(box.width())} x "
                        f"{drawing.um(box.height())} um, not the leaf's {drawing.um(unit[0])} x "
                        f"{drawing.um(unit[1])} um, so it is no unit")
            continue

        outline = outlines.interacting(db.Region(window))
        if outline.count() != 1:
            report.fail(f"emitter window at {drawing.where(site)} lies in {outline.count()} TRANS boxes, "
                        f"so it can't be placed")
            continue
        if windows.interacting(outline).count() != 1:
            report.fail(f"emitter window at {drawing.where(site)} shares its TRANS box with another window")
            continue

        marks = {}
        for text in letters.interacting(outline).each():
            marks.setdefault(text.string, []).append(db.Point(text.x, text.y))
        if any(len(marks.get(letter, [])) != 1 for letter in "CBE"):
            report.fail(f"site at {drawing.where(site)} does not hold the leaf's C, B and E marks once each")
            continue
        terminals = {"collector": marks["C"][0], "base": marks["B"][0], "emitter": marks["E"][0]}
        if not box.contains(terminals["emitter"]):
            report.fail(f"site at {drawing.where(site)}: the leaf's E mark lies outside its emitter window")
            continue
        off = [name for name in ("collector", "base")
               if pins.interacting(db.Region(db.Box(terminals[name], terminals[name]).enlarged(1))).count() != 1]
        if off:
            report.fail(f"site at {drawing.where(site)}: the leaf's mark of the {' and '.join(off)} "
                        f"is on no Metal1 pin")
            continue

        for terminal, point in terminals.items():
            cluster = drawing.net_at("Metal1", point)
            if cluster is None:
                report.fail(f"site at {drawing.where(site)}: no Metal1 on its {terminal}")
                break
            site.nets[terminal] = cluster
        else:
            long_axis = "x" if box.width() > box.height() else "y"
            site.facing = (direction(box.center(), terminals["collector"]),
                           direction(box.center(), terminals["base"]), long_axis)
            site.placed = True
    return sites


@dataclass
class Kind:
    marker: str
    layers: list
    terminals: tuple
    group_by: str
    find: object


KINDS = {
    "hbt": Kind("EmWind", ["EmWind", "TRANS", "Metal1", "Metal1.pin", "TEXT"],
                ("collector", "base", "emitter"), "collector", hbt_sites),
}


# table

def load_table(table, cell, report):
    if isinstance(table, Mapping):
        return table
    name = table or cell
    from ..primitives import CELLS
    if name not in CELLS:
        report.cannot_read(f"no matching table for cell {name}")
        return None
    return CELLS[name].MATCHING


def table_errors(table):
    errors = []
    groups = {}
    for name, device in table.get("devices", {}).items():
        kind = KINDS.get(device.get("kind"))
        if kind is None:
            errors.append(f"table entry {name} has kind {device.get('kind')}, which the check can't find")
            continue
        for key in (*kind.terminals, "units", "dummies"):
            if key not in device:
                errors.append(f"table entry {name} has no {key}")
        if device.get("dummies") and not device.get("dummy_net", table.get("dummy_net")):
            errors.append(f"table entry {name} owns dummies but no dummy net is named")
        net = device.get(kind.group_by)
        if net in groups:
            errors.append(f"table entries {groups[net]} and {name} share {kind.group_by} net {net}")
        groups[net] = name
    rings = table.get("rings", {})
    if not isinstance(rings, Mapping):
        errors.append("table rings must map each ring net to its tap (ptap or ntap)")
    else:
        for net, tap in rings.items():
            if tap not in TAPS:
                errors.append(f"ring {net} has tap {tap}, not ptap or ntap")
    return errors


def port_names(table):
    """Every net that the table names, with the role it has there."""
    names = {}
    for name, device in table.get("devices", {}).items():
        for terminal in KINDS[device["kind"]].terminals:
            names.setdefault(device[terminal], f"{name} {terminal}")
        dummy_net = device.get("dummy_net", table.get("dummy_net"))
        if device.get("dummies") and dummy_net:
            names.setdefault(dummy_net, f"{name} dummies")
    for net in table.get("rings", {}):
        names.setdefault(net, f"ring {net}")
    return names


def check_ports(drawing, report, table):
    for net, role in port_names(table).items():
        if net not in drawing.labelled:
            report.fail(f"port {net} ({role}): no label in the top cell")


# rules

def counted(number, noun, nouns=None):
    return f"{number} {noun}" if number == 1 else f"{number} {nouns or noun + 's'}"


def centroid(sites):
    count = len(sites)
    return Fraction(sum(site.x2 for site in sites), 2 * count), Fraction(sum(site.y2 for site in sites), 2 * count)


def offset(point, reference):
    return max(abs(point[0] - reference[0]), abs(point[1] - reference[1]))


def agreed_centre(groups, array, limit):
    """The centroid that a strict majority of the groups share within the limit, or None.

    A missing or moved site shifts the array centroid too, so every group reads off it. The groups
    that still agree show which centroid held, and only the others are blamed.
    """
    best = None
    for _, centre in groups:
        agreeing = [name for name, other in groups if offset(other, centre) <= limit]
        if 2 * len(agreeing) <= len(groups):
            continue
        key = (-len(agreeing), offset(centre, array))
        if best is None or key < best[0]:
            best = (key, centre, agreeing)
    return None if best is None else (best[1], best[2])


def check_centroids(drawing, report, sites, devices):
    if not sites:
        report.note("no unit sites")
        return
    limit = Fraction(round(GRID / drawing.layout.dbu))
    array = centroid(sites)
    report.note(f"array centroid ({drawing.um(array[0])}, {drawing.um(array[1])}) um "
                f"over {counted(len(sites), 'site')}")

    groups = []
    worst = None
    for name, (active, dummies) in devices.items():
        if not active:
            report.note(f"{name} has no active sites, so it has no centroid")
            continue
        units = counted(len(active), "unit")
        members = [(f"{name} active", active, units)]
        if dummies:
            members.append((f"{name} with dummies", active + dummies,
                            f"{units} and {counted(len(dummies), 'dummy', 'dummies')}"))
        for label, group, counts in members:
            centre = centroid(group)
            error = offset(centre, array)
            report.note(f"{label} centroid ({drawing.um(centre[0])}, {drawing.um(centre[1])}) um over {counts}, "
                        f"error {drawing.um(error)} um")
            groups.append((label, centre))
            if worst is None or error > worst[0]:
                worst = (error, name)
    if worst:
        report.note(f"worst centroid error {drawing.um(worst[0])} um ({worst[1]})")

    # every group is held to the array centroid; a group that the majority vouches for is not blamed
    agreed = agreed_centre(groups, array, limit)
    if agreed:
        report.note(f"{', '.join(agreed[1])} agree on ({drawing.um(agreed[0][0])}, {drawing.um(agreed[0][1])}) um")
    blamed = off = 0
    for label, centre in groups:
        if offset(centre, array) <= limit:
            continue
        off += 1
        if agreed and label in agreed[1]:
            continue
        blamed += 1
        report.fail(f"{label} centroid is off the array centroid by "
                    f"({drawing.um(centre[0] - array[0])}, {drawing.um(centre[1] - array[1])}) um, "
                    f"limit {drawing.um(limit)} um in x and y")
    if off and not blamed:
        report.fail(f"the array centroid is off the centroid that every device agrees on by "
                    f"({drawing.um(array[0] - agreed[0][0])}, {drawing.um(array[1] - agreed[0][1])}) um, "
                    f"so a site outside the devices moved it")


def assign_sites(drawing, report, table, sites):
    """{device: (active sites, own dummy sites)}, with every count compared against the table."""
    entries = table.get("devices", {})
    active = {name: [] for name in entries}
    dummies = {}
    for site in sites:
        if not site.placed:
            continue
        if site.is_dummy():
            dummies.setdefault(drawing.name_of(site.nets["emitter"]), []).append(site)
            continue
        kind = KINDS[site.kind]
        names = {terminal: drawing.name_of(site.nets[terminal]) for terminal in kind.terminals}
        owner = next((name for name, entry in entries.items()
                      if entry["kind"] == site.kind and entry[kind.group_by] == names[kind.group_by]), None)
        if owner is None:
            where = f"on {names[kind.group_by]}" if names[kind.group_by] else "on an unlabelled net"
            report.fail(f"{site.kind} site at {drawing.where(site)} has its {kind.group_by} {where}, "
                        f"which no device of the table uses")
            continue
        wrong = [terminal for terminal in kind.terminals if names[terminal] != entries[owner][terminal]]
        for terminal in wrong:
            where = f"on {names[terminal]}" if names[terminal] else "on an unlabelled net"
            report.fail(f"{owner} unit at {drawing.where(site)}: {terminal} {where}, "
                        f"table states {entries[owner][terminal]}")
        if wrong:
            continue
        site.device = f"{owner} unit"
        active[owner].append(site)

    owners = {}
    for name, entry in entries.items():
        if entry["dummies"]:
            owners.setdefault(entry.get("dummy_net", table.get("dummy_net")), []).append(name)
    owned = {name: [] for name in entries}
    for net, found in dummies.items():
        names = owners.get(net, [])
        if len(names) == 1:
            owned[names[0]] = found
            for site in found:
                site.device = f"{names[0]} dummy"
        elif names:
            report.fail(f"dummy count: {' and '.join(names)} own dummies on {net}, so their sites can't be told apart")
        else:
            where = f"on {net}" if net else "on an unlabelled net"
            report.fail(f"dummy count: {counted(len(found), 'dummy site')} {where}, which no device of the table owns")

    for name, entry in entries.items():
        if len(active[name]) != entry["units"]:
            report.fail(f"{name} unit count {len(active[name])}, table states {entry['units']}")
        if len(owned[name]) != entry["dummies"]:
            report.fail(f"{name} dummy count {len(owned[name])}, table states {entry['dummies']}")
    return {name: (active[name], owned[name]) for name in entries}


def check_orientation(drawing, report, sites):
    """Every unit and dummy faces the same way, so that a gradient reaches each device alike."""
    placed = [site for site in sites if site.placed]
    if not placed:
        return
    count = Counter(site.facing for site in placed)
    ranked = count.most_common()
    if len(ranked) > 1 and ranked[0][1] == ranked[1][1]:
        report.fail(f"the unit sites face {len(ranked)} ways and no way holds a majority")
        return
    usual = ranked[0][0]
    for site in placed:
        if site.facing != usual:
            who = site.device or "site"
            report.fail(f"{who} at {drawing.where(site)} is turned against the others: collector to the "
                        f"{site.facing[0]} and base to the {site.facing[1]}, where the other sites have them "
                        f"to the {usual[0]} and the {usual[1]}")


def check_ring(drawing, report, net_name, tap, sites):
    word = TAP_WORDS[tap]
    nets = drawing.nets_named(net_name)
    if not nets:
        report.fail(f"ring {net_name}: no net is labelled {net_name} in the top cell")
        return
    shapes = db.Region()
    for net in nets:
        shapes += drawing.l2n.shapes_of_net(net, drawing.conductors[tap], True)
    shapes.merge()
    if shapes.is_empty():
        report.fail(f"ring {net_name}: no {word} is contacted on {net_name}")
        return

    marks = db.Region([site.box for site in sites])
    marks.merged_semantics = False
    loops = 0
    best = 0
    for polygon in shapes.each():
        for index in range(polygon.holes()):
            loops += 1
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(index))))
            inside = marks.inside(hole).count()
            if not sites:
                report.note(f"ring {net_name} is closed and contacted; the cell holds no unit site, "
                            f"so enclosure is not judged")
                return
            if inside == len(sites):
                report.note(f"ring {net_name} is closed and contacted, and encloses {counted(len(sites), 'site')}")
                return
            best = max(best, inside)
    if not loops:
        report.fail(f"ring {net_name} is open: the {word} contacted on {net_name} has no closed loop")
    else:
        report.fail(f"ring {net_name} does not enclose the array: no loop of {word} contacted on {net_name} "
                    f"encloses every site (at most {best} of {len(sites)})")


# one file

def read(path, report):
    path = Path(path)
    if not path.is_file():
        report.cannot_read(f"no file {path}")
        return None
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        report.cannot_read(f"can't read {path}: {str(error).splitlines()[0]}")
        return None
    tops = layout.top_cells()
    if len(tops) != 1:
        report.cannot_read(f"{path} holds {len(tops)} top cells, not one")
        return None
    return layout


def needed_layers(drawing, report, names, purpose):
    missing = drawing.missing(names)
    for name in missing:
        report.cannot_read(f"no shapes on {name} {LAYERS[name][0]}/{LAYERS[name][1]}, needed for {purpose}")
    return not missing


def check_file(path, table=None):
    report = Report(Path(path).stem)
    layout = read(path, report)
    if layout is None:
        return report
    top = layout.top_cells()[0]
    report.cell = top.name
    drawing = Drawing(layout, top)

    table = load_table(table, top.name, report)
    if table is None:
        return report
    errors = table_errors(table)
    for error in errors:
        report.cannot_read(error)
    if errors:
        return report

    drawing.trace(report)
    check_ports(drawing, report, table)

    # sites of every kind that the table lists or the layout draws
    wanted = {entry["kind"] for entry in table.get("devices", {}).values()}
    sites = []
    for name, kind in KINDS.items():
        if name not in wanted and drawing.region(kind.marker).is_empty():
            continue
        if needed_layers(drawing, report, kind.layers, f"{name} sites"):
            sites += kind.find(drawing, report)

    devices = assign_sites(drawing, report, table, sites)
    check_orientation(drawing, report, sites)
    check_centroids(drawing, report, sites, devices)

    # a ring that lacks a layer is a broken ring, not an unreadable file
    for net_name, tap in table.get("rings", {}).items():
        check_ring(drawing, report, net_name, tap, sites)
    return report


# exit codes: a rule is broken, or an input can't be read
RULE_BROKEN = 1
UNREADABLE = 2


def main(paths, table=None):
    code = 0
    for path in paths:
        report = check_file(path, table)
        for line in report.lines:
            print(line)
        print(f"MATCHING {'FAIL' if report.failed else 'PASS'} {report.cell}")
        if report.unreadable:
            code = UNREADABLE
        elif report.failed:
            code = max(code, RULE_BROKEN)
    return code
