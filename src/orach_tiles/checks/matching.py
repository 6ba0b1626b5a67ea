"""The matching check, worked from the drawn geometry of a built cell and its traced nets."""

from collections.abc import Mapping
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from ..tech import GRID, LAYERS, METALS

# conductors from the substrate tap up, each joined to the next through the cut between them
STACK = ["tap", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"]
RING_LAYERS = ["Activ", "pSD", "Cont", "Metal1"]
MARKS = {"C": "collector", "B": "base", "E": "emitter"}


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
    placed: bool = False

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
        self.conductors = {"tap": self.region("Activ") & self.region("pSD")}
        for name in STACK[1:]:
            self.conductors[name] = self.region(name)
        for name, region in self.conductors.items():
            self.l2n.register(region, name)
            self.l2n.connect(region)
        for lower, upper in zip(STACK, STACK[1:]):
            self.l2n.connect(self.conductors[lower], self.conductors[upper])
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(self.top.name)

        # net names from top-cell labels only
        labels = {}
        for metal in METALS:
            for text in self.texts(metal + ".text", top_only=True).each():
                net = self.l2n.probe_net(self.conductors[metal], db.Point(text.x, text.y))
                if net is not None:
                    labels.setdefault(net.cluster_id, set()).add(text.string)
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

    def where(self, site):
        return f"({self.um(Fraction(site.x2, 2))}, {self.um(Fraction(site.y2, 2))})"


# site kinds

def hbt_sites(drawing, report):
    """One site per emitter window, with collector and base taken from the leaf's pin bars."""
    windows = drawing.region("EmWind").merged()
    outlines = drawing.region("TRANS").merged()
    pins = drawing.region("Metal1.pin").merged()
    letters = drawing.texts("TEXT")
    sites = []
    for window in windows.each():
        box = window.bbox()
        site = Site("hbt", box)
        sites.append(site)

        outline = outlines.interacting(db.Region(window))
        if outline.count() != 1:
            report.fail(f"emitter window at {drawing.where(site)} lies in {outline.count()} TRANS boxes, "
                        f"so it can't be placed")
            continue
        if windows.interacting(outline).count() != 1:
            report.fail(f"emitter window at {drawing.where(site)} shares its TRANS box with another window")
            continue
        inner = list(pins.inside(outline).each())
        above = [pin.bbox() for pin in inner if pin.bbox().bottom >= box.top]
        below = [pin.bbox() for pin in inner if pin.bbox().top <= box.bottom]
        if len(above) != 1 or len(below) != 1:
            report.fail(f"emitter window at {drawing.where(site)} has {len(above)} collector "
                        f"and {len(below)} base pin bars")
            continue
        terminals = {"collector": above[0], "base": below[0], "emitter": box}

        # the leaf's own C, B and E marks must sit on the terminals found from the pins
        wrong = [text.string for text in letters.interacting(outline).each()
                 if text.string in MARKS and not terminals[MARKS[text.string]].contains(db.Point(text.x, text.y))]
        if wrong:
            report.fail(f"site at {drawing.where(site)}: leaf marks {', '.join(wrong)} are off their terminals")
            continue

        for terminal, shape in terminals.items():
            cluster = drawing.net_at("Metal1", shape.center())
            if cluster is None:
                report.fail(f"site at {drawing.where(site)}: no Metal1 on its {terminal}")
                break
            site.nets[terminal] = cluster
        else:
            site.placed = True
    return sites


@dataclass
class Kind:
    marker: str
    layers: list
    group_by: str
    find: object


KINDS = {
    "hbt": Kind("EmWind", ["EmWind", "TRANS", "Metal1", "Metal1.pin"], "collector", hbt_sites),
}


# table

def load_table(table, cell, report):
    if isinstance(table, Mapping):
        return table
    name = table or cell
    from ..primitives import CELLS
    if name not in CELLS:
        report.fail(f"no matching table for cell {name}")
        return None
    return CELLS[name].MATCHING


def table_errors(table):
    errors = []
    nets = {}
    for name, device in table.get("devices", {}).items():
        for key in ("kind", "net", "units", "dummies"):
            if key not in device:
                errors.append(f"table entry {name} has no {key}")
        if "kind" in device and device["kind"] not in KINDS:
            errors.append(f"table entry {name} has kind {device['kind']}, which the check can't find")
        if device.get("dummies") and not device.get("dummy_net", table.get("dummy_net")):
            errors.append(f"table entry {name} owns dummies but no dummy net is named")
        if device.get("net") in nets:
            errors.append(f"table entries {nets[device['net']]} and {name} share collector net {device['net']}")
        nets[device.get("net")] = name
    return errors


# rules

def counted(number, noun, nouns=None):
    return f"{number} {noun}" if number == 1 else f"{number} {nouns or noun + 's'}"


def centroid(sites):
    count = len(sites)
    return Fraction(sum(site.x2 for site in sites), 2 * count), Fraction(sum(site.y2 for site in sites), 2 * count)


def check_centroids(drawing, report, sites, devices):
    if not sites:
        report.note("no unit sites")
        return
    limit = Fraction(round(GRID / drawing.layout.dbu))
    array = centroid(sites)
    report.note(f"array centroid ({drawing.um(array[0])}, {drawing.um(array[1])}) um "
                f"over {counted(len(sites), 'site')}")

    worst = None
    for name, (active, dummies) in devices.items():
        if not active:
            report.note(f"{name} has no active sites, so it has no centroid")
            continue
        units = counted(len(active), "unit")
        groups = [("active", active, units),
                  ("with dummies", active + dummies, f"{units} and {counted(len(dummies), 'dummy', 'dummies')}")]
        for label, group, counts in groups:
            x, y = centroid(group)
            error = max(abs(x - array[0]), abs(y - array[1]))
            report.note(f"{name} {label} centroid ({drawing.um(x)}, {drawing.um(y)}) um over {counts}, "
                        f"error {drawing.um(error)} um")
            if error > limit:
                report.fail(f"{name} {label} centroid is off the array centroid by "
                            f"({drawing.um(x - array[0])}, {drawing.um(y - array[1])}) um, "
                            f"limit {drawing.um(limit)} um in x and y")
            if worst is None or error > worst[0]:
                worst = (error, name)
    if worst:
        report.note(f"worst centroid error {drawing.um(worst[0])} um ({worst[1]})")


def assign_sites(drawing, report, table, sites):
    """{device: (active sites, own dummy sites)}, with every count compared against the table."""
    entries = table.get("devices", {})
    by_net = {entry["net"]: name for name, entry in entries.items()}
    active = {name: [] for name in entries}
    dummies = {}
    for site in sites:
        if not site.placed:
            continue
        if site.is_dummy():
            dummies.setdefault(drawing.name_of(site.nets["emitter"]), []).append(site)
            continue
        net = drawing.name_of(site.nets[KINDS[site.kind].group_by])
        owner = by_net.get(net)
        if owner is None or entries[owner]["kind"] != site.kind:
            where = f"on {net}" if net else "on an unlabelled net"
            report.fail(f"{site.kind} site at {drawing.where(site)} has its {KINDS[site.kind].group_by} {where}, "
                        f"which no device of the table uses")
            continue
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


def check_ring(drawing, report, net_name, sites):
    nets = drawing.nets_named(net_name)
    if not nets:
        report.fail(f"ring closure: no net is labelled {net_name} in the top cell")
        return
    tap = db.Region()
    for net in nets:
        tap += drawing.l2n.shapes_of_net(net, drawing.conductors["tap"], True)
    tap.merge()
    if tap.is_empty():
        report.fail(f"ring closure: no tap active is contacted on {net_name}")
        return

    marks = db.Region([site.box for site in sites])
    marks.merged_semantics = False
    loops = 0
    best = 0
    for polygon in tap.each():
        for index in range(polygon.holes()):
            loops += 1
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(index))))
            inside = marks.inside(hole).count()
            if inside == len(sites):
                report.note(f"ring {net_name} is closed and contacted, and encloses {counted(len(sites), 'site')}")
                return
            best = max(best, inside)
    if not loops:
        report.fail(f"ring closure: the tap active contacted on {net_name} has no closed loop")
    else:
        report.fail(f"ring closure: no loop of tap active contacted on {net_name} encloses every site "
                    f"(at most {best} of {len(sites)})")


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
        report.fail(error)
    if errors:
        return report

    drawing.trace(report)

    # sites of every kind that the table lists or the layout draws
    wanted = {entry["kind"] for entry in table.get("devices", {}).values()}
    sites = []
    for name, kind in KINDS.items():
        if name not in wanted and drawing.region(kind.marker).is_empty():
            continue
        missing = drawing.missing(kind.layers)
        if missing:
            for layer in missing:
                report.fail(f"no shapes on {layer} {LAYERS[layer][0]}/{LAYERS[layer][1]}, needed for {name} sites")
            continue
        sites += kind.find(drawing, report)

    devices = assign_sites(drawing, report, table, sites)
    check_centroids(drawing, report, sites, devices)

    rings = table.get("rings", [])
    missing = drawing.missing(RING_LAYERS) if rings else []
    for layer in missing:
        report.fail(f"no shapes on {layer} {LAYERS[layer][0]}/{LAYERS[layer][1]}, needed for ring {', '.join(rings)}")
    if not missing:
        for net_name in rings:
            check_ring(drawing, report, net_name, sites)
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
