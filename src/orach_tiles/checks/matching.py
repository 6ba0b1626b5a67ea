"""The matching check, worked from the drawn geometry of a built cell and its traced nets."""

import sys
import traceback
from collections import Counter
from collections.abc import Mapping
from dataclasses import dataclass, field
from fractions import Fraction
from itertools import takewhile
from pathlib import Path

import klayout.db as db

from ..tech import GRID, LAYERS, METALS, RULES

# conductors from the taps up, each joined to the next through the cut between them
TAPS = ["ptap", "ntap"]
STACK = ["Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
LABELLED = [*METALS, "TopMetal1", "TopMetal2"]
TAP_WORDS = {"ptap": "p+ tap", "ntap": "n+ tap"}

# how far a ring's tap may reach beyond its contacts: substrate tie (LU.d1) and NWell tie (LU.d)
TAP_REACH = {"ptap": "LU.d1", "ntap": "LU.d"}

# Contacts are grown inside the tap in steps of this size, as the kit's latch-up deck does, so that the
# reach is measured along the tap and around its corners, never across a gap.
REACH_STEP = 0.21
DIRECTIONS = {(1, 0): "east", (-1, 0): "west", (0, 1): "north", (0, -1): "south"}
SIDES = {name: step for step, name in DIRECTIONS.items()}

# MOS models that a table may name, with the marks that their fingers lie under
MODELS = {"sg13_hv_nmos": ["ThickGateOx"], "sg13_hv_pmos": ["ThickGateOx", "pSD", "NWell"]}

# marks over every rppd body
RPPD_MARKS = ["SalBlock", "pSD"]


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
        self.lines.append(f"{self.cell}: REFUSED {text}")


@dataclass
class Site:
    kind: str
    box: db.Box
    nets: dict = field(default_factory=dict)
    facing: tuple = ()
    placed: bool = False
    device: str = ""
    axis: str = ""
    size: tuple = ()
    model: str = ""
    drain_side: str = ""
    gates: int = 1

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

        # active under a gate is transistor diffusion, never tap, whatever its implant
        transistors = active.overlapping(gate)
        taps = active - transistors

        # GatPoly under PolyRes is a resistor body, so it must not join the two heads
        self.conductors = {
            "ptap": (taps & psd) - well,
            "ntap": (taps - psd - nsd_block) & well,
            "diffusion": transistors - gate,
            "poly": gate - self.region("PolyRes"),
        }
        for name in (*STACK, "MIM", "Vmim"):
            self.conductors[name] = self.region(name)
        for name, region in self.conductors.items():
            self.l2n.register(region, name)
            self.l2n.connect(region)
        for lower in (*TAPS, "diffusion", "poly"):
            self.l2n.connect(self.conductors[lower], self.conductors["Cont"])
        for lower, upper in zip(STACK, STACK[1:]):
            self.l2n.connect(self.conductors[lower], self.conductors[upper])

        # the MIM shape is the top plate and reaches TopMetal1 through Vmim, never the Metal5 below it
        self.l2n.connect(self.conductors["MIM"], self.conductors["Vmim"])
        self.l2n.connect(self.conductors["Vmim"], self.conductors["TopMetal1"])
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(self.top.name)

        # net names from top-cell labels only
        labels = {}
        self.labelled = set()
        for metal in LABELLED:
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

    def metal1_joined_by_metal(self, name):
        """Metal1 joined to a top-cell label `name` through metals and vias alone, never through Cont.

        A contact counts for a ring only inside such Metal1: a contact whose Metal1 reaches the ring's
        net only through the tap below it joins the tap to itself and nothing else.
        """
        metals = db.LayoutToNetlist(self.top.name, self.layout.dbu)
        for layer in STACK[1:]:
            metals.register(self.conductors[layer], layer)
            metals.connect(self.conductors[layer])
        for lower, upper in zip(STACK[1:], STACK[2:]):
            metals.connect(self.conductors[lower], self.conductors[upper])
        metals.extract_netlist()
        joined = db.Region()
        for metal in LABELLED:
            for text in self.texts(metal + ".text", top_only=True).each():
                if text.string != name:
                    continue
                net = metals.probe_net(self.conductors[metal], db.Point(text.x, text.y))
                if net is not None:
                    joined += metals.shapes_of_net(net, self.conductors["Metal1"], True)
        return joined.merged()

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


def leaf_windows(drawing):
    """How many emitter windows of each size (sorted sides) the leaf instances place; the top cell's own are left out."""
    sizes = Counter()
    index = drawing.layer_index("EmWind")
    if index is None:
        return sizes
    shapes = drawing.top.begin_shapes_rec(index)
    while not shapes.at_end():
        if shapes.cell_index() != drawing.top.cell_index():
            box = shapes.shape().bbox()
            sizes[tuple(sorted((box.width(), box.height())))] += 1
        shapes.next()
    return sizes


def hbt_sites(drawing, report):
    """One site per emitter window, with its terminals found by the leaf's own C, B and E marks.

    The unit window is the size that most leaf instances draw, so a leaf copy of another size is no unit.
    """
    ranked = leaf_windows(drawing).most_common()
    if not ranked:
        return []
    if len(ranked) > 1 and ranked[0][1] == ranked[1][1]:
        report.fail(f"the leaf cells draw {len(ranked)} sizes of emitter window and no size holds a majority")
        return []
    unit = ranked[0][0]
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


def cover(region, mark):
    """How a finger lies against a marking layer: in, out or partly."""
    if (region - mark).is_empty():
        return "in"
    if (region & mark).is_empty():
        return "out"
    return "partly"


def mos_model(channel, marks):
    """(model, None) of one finger from the marks over its channel, or (None, the reason it has none)."""
    lies = {name: cover(channel, mark) for name, mark in marks.items()}
    partly = [name for name, state in lies.items() if state == "partly"]
    if partly:
        return None, f"lies partly under {' and '.join(partly)}"
    if lies["pSD"] != lies["NWell"]:
        kind = "p+ outside NWell" if lies["pSD"] == "in" else "n+ in NWell"
        return None, f"is {kind}, so it is neither an NMOS nor a PMOS"
    oxide = "hv" if lies["ThickGateOx"] == "in" else "lv"
    polarity = "pmos" if lies["pSD"] == "in" else "nmos"
    return f"sg13_{oxide}_{polarity}", None


def model_difference(found, wanted):
    """What puts a finger drawn as found apart from the model wanted, in layer terms."""
    reasons = []
    if found.split("_")[1] != wanted.split("_")[1]:
        reasons.append("no ThickGateOx over it" if "_lv_" in found else "under ThickGateOx")
    if found.endswith("pmos") != wanted.endswith("pmos"):
        reasons.append("in pSD and NWell" if found.endswith("pmos") else "outside pSD and NWell")
    return " and ".join(reasons)


def side_names(axis):
    """The two diffusion sides of a finger whose current runs along axis, in the order a row is read."""
    return ("west", "east") if axis == "x" else ("south", "north")


def mos_sites(drawing, report):
    """One site per gate finger over active, its gate and its two diffusion sides traced to their nets."""
    channels = (drawing.region("GatPoly") & drawing.region("Activ")).merged()
    marks = {name: drawing.region(name) for name in ("ThickGateOx", "pSD", "NWell")}
    sites = []
    for channel in channels.each():
        box = channel.bbox()
        site = Site("mos", box)
        sites.append(site)
        if not channel.is_box():
            report.fail(f"gate over active at {drawing.where(site)} is no box, so it is no unit finger")
            continue

        site.nets["gate"] = drawing.net_at("poly", box.center())
        site.nets.update(beyond_edges(drawing, "diffusion", box))
        sides = sorted(side for side in SIDES if side in site.nets)
        if sides not in (["east", "west"], ["north", "south"]):
            found = " and ".join(sides) if sides else "no"
            report.fail(f"finger at {drawing.where(site)} has diffusion on {found} side"
                        f"{'s' if len(sides) != 1 else ''}, not on two opposite sides")
            continue
        site.axis = "x" if "east" in sides else "y"
        along, across = (box.width(), box.height()) if site.axis == "x" else (box.height(), box.width())
        site.size = (across, along)

        site.model, problem = mos_model(db.Region(channel), marks)
        if problem:
            report.fail(f"finger at {drawing.where(site)} {problem}")
            continue
        site.placed = True

    keep_usual_size(drawing, report, sites, "finger", "gate fingers", width_and_length(drawing))
    return stacked(drawing, sites)


def stacked(drawing, gates):
    """The gates with every series stack merged into one site, whose outer sides are its source and drain.

    Two gates are in series when the diffusion between them is a net that touches exactly their two sides
    and carries no label. They must also share the gate net, the model and the row, and follow each other
    along their current.
    """
    sides = Counter(cluster for gate in gates for side, cluster in gate.nets.items() if side != "gate")
    placed = [gate for gate in gates if gate.placed]
    starting = {}
    for gate in placed:
        low, _ = side_names(gate.axis)
        starting[row_key(gate), gate.nets["gate"], gate.model, gate.nets[low]] = gate

    following = {}
    for gate in placed:
        _, high = side_names(gate.axis)
        inner = gate.nets[high]
        if sides[inner] != 2 or drawing.name_of(inner) is not None:
            continue
        other = starting.get((row_key(gate), gate.nets["gate"], gate.model, inner))
        if other is not None and along(other, other.axis) > along(gate, gate.axis):
            following[id(gate)] = other

    after = {id(other) for other in following.values()}
    sites = []
    for gate in gates:
        if not gate.placed:
            sites.append(gate)
            continue
        if id(gate) in after:
            continue
        chain = [gate]
        while id(chain[-1]) in following:
            chain.append(following[id(chain[-1])])
        sites.append(merged_stack(chain))
    return sites


def row_key(site):
    """The axis and the two edges across it that the fingers of one row share."""
    box = site.box
    return (site.axis, box.bottom, box.top) if site.axis == "x" else (site.axis, box.left, box.right)


def along(site, axis):
    return site.box.left if axis == "x" else site.box.bottom


def merged_stack(chain):
    first, last = chain[0], chain[-1]
    if len(chain) == 1:
        return first
    low, high = side_names(first.axis)
    box = db.Box()
    for gate in chain:
        box += gate.box
    return Site("mos", box, nets={"gate": first.nets["gate"], low: first.nets[low], high: last.nets[high]},
                placed=True, axis=first.axis, size=first.size, model=first.model, gates=len(chain))


def beyond_edges(drawing, layer, box):
    """{side: net} of the conductor one database unit beyond the middle of each edge of box."""
    middle = {"west": db.Point(box.left, box.center().y), "east": db.Point(box.right, box.center().y),
              "south": db.Point(box.center().x, box.bottom), "north": db.Point(box.center().x, box.top)}
    found = {}
    for side, (dx, dy) in SIDES.items():
        cluster = drawing.net_at(layer, middle[side] + db.Vector(dx, dy))
        if cluster is not None:
            found[side] = cluster
    return found


def width_and_length(drawing):
    def describe(size, usual):
        return (f"{drawing.um(size[0])} um wide and {drawing.um(size[1])} um long",
                f"{drawing.um(usual[0])} by {drawing.um(usual[1])} um")
    return describe


def keep_usual_size(drawing, report, sites, noun, nouns, describe):
    """A site of another size than most is no unit; with no size in the majority the whole cell fails."""
    placed = [site for site in sites if site.placed]
    ranked = Counter(site.size for site in placed).most_common()
    if len(ranked) > 1 and ranked[0][1] == ranked[1][1]:
        report.fail(f"the {nouns} come in {len(ranked)} sizes and no size holds a majority")
        return
    if not ranked:
        return
    usual = ranked[0][0]
    for site in placed:
        if site.size != usual:
            site.placed = False
            found, wanted = describe(site.size, usual)
            report.fail(f"{noun} at {drawing.where(site)} is {found}, not {wanted} as the others, so it is no unit")


def resistor_sites(drawing, report):
    """One site per rppd body (GatPoly under PolyRes), its two poly heads traced to their nets."""
    bodies = (drawing.region("GatPoly") & drawing.region("PolyRes")).merged()
    marks = {name: drawing.region(name) for name in RPPD_MARKS}
    sites = []
    for body in bodies.each():
        box = body.bbox()
        site = Site("resistor", box)
        sites.append(site)
        if not body.is_box():
            report.fail(f"rppd body at {drawing.where(site)} is no box, so it is no unit segment")
            continue

        site.nets = beyond_edges(drawing, "poly", box)
        sides = sorted(site.nets)
        if sides not in (["east", "west"], ["north", "south"]):
            found = " and ".join(sides) if sides else "no"
            report.fail(f"rppd body at {drawing.where(site)} has a poly head on {found} side"
                        f"{'s' if len(sides) != 1 else ''}, not on two opposite sides")
            continue
        site.axis = "x" if "east" in sides else "y"
        along, across = (box.width(), box.height()) if site.axis == "x" else (box.height(), box.width())
        site.size = (across, along)

        lies = {name: cover(db.Region(body), mark) for name, mark in marks.items()}
        off = [("partly under " if state == "partly" else "outside ") + name
               for name, state in lies.items() if state != "in"]
        if off:
            report.fail(f"rppd body at {drawing.where(site)} lies {' and '.join(off)}, so it is no rppd segment")
            continue
        site.placed = True

    keep_usual_size(drawing, report, sites, "rppd segment", "rppd segments", width_and_length(drawing))
    return sites


def capacitor_sites(drawing, report):
    """One site per MIM plate: the plate itself is the top, the Metal5 under it the bottom."""
    plates = drawing.region("MIM").merged()
    bottom = drawing.region("Metal5")
    sites = []
    for plate in plates.each():
        box = plate.bbox()
        site = Site("capacitor", box)
        sites.append(site)
        if not plate.is_box():
            report.fail(f"MIM plate at {drawing.where(site)} is no box, so it is no unit")
            continue
        if not (db.Region(plate) - bottom).is_empty():
            report.fail(f"MIM plate at {drawing.where(site)} is not over Metal5 everywhere, so its bottom plate "
                        f"is not whole")
            continue
        site.nets["top"] = drawing.net_at("MIM", box.center())
        site.nets["bottom"] = drawing.net_at("Metal5", box.center())
        site.size = tuple(sorted((box.width(), box.height())))
        site.placed = True

    def describe(size, usual):
        return tuple(f"{drawing.um(sides[0])} x {drawing.um(sides[1])} um" for sides in (size, usual))
    keep_usual_size(drawing, report, sites, "MIM plate", "MIM plates", describe)
    return sites


@dataclass
class Kind:
    marker: tuple
    layers: list
    terminals: tuple
    group_by: str
    find: object


KINDS = {
    "hbt": Kind(("EmWind",), ["EmWind", "TRANS", "Metal1", "Metal1.pin", "TEXT"],
                ("collector", "base", "emitter"), "collector", hbt_sites),
    "mos": Kind(("GatPoly", "Activ"), ["Activ", "GatPoly", "Cont", "Metal1"],
                ("drain", "gate", "source"), "drain", mos_sites),
    "resistor": Kind(("GatPoly", "PolyRes"), ["GatPoly", "PolyRes", "Cont", "Metal1", *RPPD_MARKS],
                     ("ends",), "ends", resistor_sites),
    "capacitor": Kind(("MIM",), ["MIM", "Metal5", "Vmim", "TopMetal1"],
                      ("top", "bottom"), "bottom", capacitor_sites),
}


# table

def load_table(table, cell, report):
    if isinstance(table, Mapping):
        return table
    name = table or cell
    from ..primitives import CELLS
    if name not in CELLS:
        known = ", ".join(sorted(CELLS))
        if table:
            report.cannot_read(f"no matching table named {name}; the tables are {known}")
        else:
            report.cannot_read(f"no matching table for cell {name}; the tables are {known}, "
                               f"and --table names one")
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
        for key in ("units", "dummies"):
            count = device.get(key, 0)
            if not isinstance(count, int) or isinstance(count, bool) or count < 0:
                errors.append(f"table entry {name} has {key} {count!r}, not a count of zero or more")
        if device.get("kind") == "mos" and device.get("model") not in MODELS:
            errors.append(f"table entry {name} has model {device.get('model')}, not one of {', '.join(MODELS)}")
        stack = device.get("stack", 1)
        if device.get("kind") == "mos" and (not isinstance(stack, int) or isinstance(stack, bool) or stack < 1):
            errors.append(f"table entry {name} has stack {stack!r}, not a count of one gate or more")
        if device.get("dummies") and not device.get("dummy_net", table.get("dummy_net")):
            errors.append(f"table entry {name} owns dummies but no dummy net is named")
        net = device.get(kind.group_by)
        if device.get("kind") == "resistor" and "ends" in device:
            if not two_nets(net):
                errors.append(f"table entry {name} has ends {net}, not two different nets")
                continue
            net = frozenset(net)
        if net in groups:
            shared = (f"the ends {' and '.join(sorted(net))}" if isinstance(net, frozenset)
                      else f"{kind.group_by} net {net}")
            errors.append(f"table entries {groups[net]} and {name} share {shared}")
        groups[net] = name

    # dummies counted by their place, at the ends of MOS and rppd rows and on the ring of MIM plates or HBT units
    kinds = {device.get("kind") for device in table.get("devices", {}).values()}
    for key, nouns in (("end_dummies", {"mos": "MOS devices", "resistor": "resistors"}),
                       ("ring_dummies", {"capacitor": "capacitors"})):
        listed = [noun for kind, noun in nouns.items() if kind in kinds]
        if not listed:
            continue
        count = table.get(key)
        if not isinstance(count, int) or isinstance(count, bool) or count < 0:
            errors.append(f"table lists {' and '.join(listed)} but no {key} count of zero or more")
        elif count and not table.get("dummy_net"):
            errors.append(f"table asks for {key.replace('_', ' ')} but names no dummy net")
    if "hbt" in kinds and "ring_dummies" in table:
        errors += hbt_ring_errors(table, kinds)
    rings = table.get("rings", {})
    if not isinstance(rings, Mapping):
        errors.append("table rings must map each ring net to its tap (ptap or ntap)")
    else:
        for net, tap in rings.items():
            if tap not in TAPS:
                errors.append(f"ring {net} has tap {tap}, not ptap or ntap")
    return errors


def hbt_ring_errors(table, kinds):
    """Why the ring_dummies of a table with HBTs can't be held against their array.

    The key is optional for HBTs, since hbt_pair owns its dummies through Q2. Where it is stated, no device
    may own dummies on the dummy net as well, because a dummy on the ring could then be counted either way.
    """
    count = table["ring_dummies"]
    if "capacitor" in kinds:
        return ["table lists HBTs and capacitors, so its ring_dummies count can't be given to one array"]
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        return [f"table has ring_dummies {count!r}, not a count of zero or more"]
    dummy_net = table.get("dummy_net")
    errors = []
    if count and not dummy_net:
        errors.append("table asks for ring dummies but names no dummy net")
    for name, device in table.get("devices", {}).items():
        if dummy_net and device.get("dummies") and device.get("dummy_net", dummy_net) == dummy_net:
            errors.append(f"table states ring_dummies and {name} owns dummies on {dummy_net} too, "
                          f"so a dummy on {dummy_net} can't be told to the ring or to {name}")
    return errors


def two_nets(ends):
    return (isinstance(ends, list) and len(ends) == 2 and all(isinstance(end, str) for end in ends)
            and ends[0] != ends[1])


def port_names(table):
    """Every net that the table names, with the role it has there."""
    names = {}
    for name, device in table.get("devices", {}).items():
        for terminal in KINDS[device["kind"]].terminals:
            if terminal == "ends":
                for net in device[terminal]:
                    names.setdefault(net, f"{name} end")
            else:
                names.setdefault(device[terminal], f"{name} {terminal}")
        dummy_net = device.get("dummy_net", table.get("dummy_net"))
        if device.get("dummies") and dummy_net:
            names.setdefault(dummy_net, f"{name} dummies")
    for key in ("end_dummies", "ring_dummies"):
        if table.get(key) and table.get("dummy_net"):
            names.setdefault(table["dummy_net"], key.replace("_", " "))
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


def read_terminals(drawing, site, entry):
    """({terminal: net name}, drain side) of a site read as a unit of one table entry, or None.

    A MOS finger may have its drain on either side; the reading whose source also fits is taken.
    """
    if site.kind != "mos":
        kind = KINDS[site.kind]
        names = {terminal: drawing.name_of(site.nets[terminal]) for terminal in kind.terminals}
        return (names, "") if names[kind.group_by] == entry[kind.group_by] else None
    sides = side_names(site.axis)
    readings = []
    for drain, source in (sides, sides[::-1]):
        names = {"drain": drawing.name_of(site.nets[drain]), "gate": drawing.name_of(site.nets["gate"]),
                 "source": drawing.name_of(site.nets[source]), "model": site.model, "stack": site.gates}
        if names["drain"] == entry["drain"]:
            readings.append((names, drain))
    readings.sort(key=lambda reading: reading[0]["source"] != entry["source"])
    return readings[0] if readings else None


def stated(entry, key):
    """What a table entry states for key; a MOS finger is one gate unless the entry says otherwise."""
    return entry.get("stack", 1) if key == "stack" else entry[key]


def unowned(drawing, site):
    """Why a site belongs to no device of the table."""
    if site.kind == "mos":
        found = " and ".join(f"{side} on {drawing.name_of(site.nets[side]) or 'an unlabelled net'}"
                             for side in side_names(site.axis))
        return f"finger at {drawing.where(site)} has no side on a drain net of the table: {found}"
    kind = KINDS[site.kind]
    name = drawing.name_of(site.nets[kind.group_by])
    where = f"on {name}" if name else "on an unlabelled net"
    return (f"{site.kind} site at {drawing.where(site)} has its {kind.group_by} {where}, "
            f"which no device of the table uses")


def far_end(site, cluster):
    """The net of a segment's other head."""
    return next(net for net in site.nets.values() if net != cluster)


def follow(site, cluster, touching, inner):
    """(segments, net where they stop) from site onwards, leaving it away from cluster; the net is None on a loop."""
    path = [site]
    cluster = far_end(site, cluster)
    while cluster in inner:
        following = next(other for other in touching[cluster] if other is not path[-1])
        if following is site:
            return path, None
        path.append(following)
        cluster = far_end(following, cluster)
    return path, cluster


def resistor_chains(drawing, table, sites):
    """(segments, end nets) of every series chain of rppd segments that are no dummies.

    Segments are joined through a net that touches exactly two of their heads, no other terminal of any
    site, and no net that the table names.
    """
    segments = [site for site in sites if site.kind == "resistor" and site.placed and not site.is_dummy()]
    terminals = Counter(cluster for site in sites for cluster in site.nets.values())
    touching = {}
    for site in segments:
        for cluster in site.nets.values():
            touching.setdefault(cluster, []).append(site)
    ports = port_names(table)
    inner = {cluster for cluster, found in touching.items()
             if len(found) == 2 and terminals[cluster] == 2 and drawing.name_of(cluster) not in ports}

    chains = []
    seen = set()
    for site in segments:
        for start in site.nets.values():
            if start in inner or id(site) in seen:
                continue
            path, end = follow(site, start, touching, inner)
            seen.update(id(member) for member in path)
            chains.append((path, (start, end)))

    # segments left over close on themselves through inner nets alone
    for site in segments:
        if id(site) not in seen:
            path, _ = follow(site, next(iter(site.nets.values())), touching, inner)
            seen.update(id(member) for member in path)
            chains.append((path, None))
    return chains


def assign_chains(drawing, report, table, sites, active):
    """Gives each series chain of rppd segments to the resistor of the table whose ends it joins."""
    entries = {name: entry for name, entry in table.get("devices", {}).items() if entry["kind"] == "resistor"}
    drawn = {}
    for path, ends in resistor_chains(drawing, table, sites):
        chain = f"rppd chain of {counted(len(path), 'segment')} at {drawing.where(path[0])}"
        if ends is None:
            report.fail(f"{chain} closes on itself, so it has no ends")
            continue
        names = [drawing.name_of(cluster) for cluster in ends]
        shown = [name or "an unlabelled net" for name in sorted(names, key=lambda name: name is None)]
        if ends[0] == ends[1]:
            report.fail(f"{chain} starts and ends on {shown[0]}, so it is shorted")
            continue
        owner = next((name for name, entry in entries.items() if set(entry["ends"]) == set(names)), None)
        if owner is None:
            report.fail(f"{chain} joins {shown[0]} and {shown[1]}, which no resistor of the table joins")
            continue
        drawn[owner] = drawn.get(owner, 0) + 1
        for site in path:
            site.device = f"{owner} unit"
        active[owner] += path

    for name, count in drawn.items():
        if count > 1:
            ends = " and ".join(entries[name]["ends"])
            report.fail(f"{name} is drawn as {count} chains between {ends}, where a resistor is one series chain")


def assign_sites(drawing, report, table, sites):
    """{device: (active sites, own dummy sites)}, with every count compared against the table."""
    entries = table.get("devices", {})
    active = {name: [] for name in entries}
    dummies = {}
    for site in sites:
        if not site.placed or site.device:
            continue
        if site.is_dummy():
            dummies.setdefault(drawing.name_of(next(iter(site.nets.values()))), []).append(site)
            continue

        # rppd segments are given out a series chain at a time
        if site.kind == "resistor":
            continue
        kind = KINDS[site.kind]
        checked = kind.terminals + (("model", "stack") if site.kind == "mos" else ())
        readings = []
        for name, entry in entries.items():
            reading = read_terminals(drawing, site, entry) if entry["kind"] == site.kind else None
            if reading:
                names, side = reading
                wrong = [terminal for terminal in checked if names[terminal] != stated(entry, terminal)]
                readings.append((len(wrong), name, names, side, wrong))
        if not readings:
            report.fail(unowned(drawing, site))
            continue

        # the device that the site fits best, the first in the table on a tie
        _, owner, names, side, wrong = min(readings, key=lambda reading: reading[0])
        for terminal in wrong:
            wanted = stated(entries[owner], terminal)
            if terminal == "model":
                report.fail(f"{owner} unit at {drawing.where(site)} is drawn as {names['model']} "
                            f"({model_difference(names['model'], wanted)}), table states {wanted}")
                continue
            if terminal == "stack":
                report.fail(f"{owner} unit at {drawing.where(site)} is a stack of {counted(site.gates, 'gate')}, "
                            f"table states {wanted}")
                continue
            where = f"on {names[terminal]}" if names[terminal] else "on an unlabelled net"
            report.fail(f"{owner} unit at {drawing.where(site)}: {terminal} {where}, table states {wanted}")
        if wrong:
            continue
        site.device = f"{owner} unit"
        site.drain_side = side
        active[owner].append(site)
    assign_chains(drawing, report, table, sites, active)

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


# MOS fingers follow each other along their current in a row, rppd segments across it
ROW_KINDS = {"mos": "finger", "resistor": "segment"}
ACROSS = {"x": "y", "y": "x"}


def check_rows(drawing, report, table, sites):
    for kind, noun in ROW_KINDS.items():
        members = [site for site in sites if site.kind == kind and site.axis]
        if members:
            check_row_ends(drawing, report, table, members, noun)


def check_row_ends(drawing, report, table, members, noun):
    """Counts the dummies at both ends of every row and sets them apart as end dummies.

    A row is the sites whose gates or bodies share both edges across the direction in which they follow each other.
    """
    expected = table.get("end_dummies", 0)
    dummy_net = table.get("dummy_net")
    rows = {}
    for site in members:
        axis = site.axis if site.kind == "mos" else ACROSS[site.axis]
        box = site.box
        edges = (box.bottom, box.top) if axis == "x" else (box.left, box.right)
        rows.setdefault((axis, *edges), []).append(site)

    bad = 0
    for (axis, low, high), row in sorted(rows.items()):
        row.sort(key=lambda site: site.box.left if axis == "x" else site.box.bottom)
        name = f"row at {'y' if axis == 'x' else 'x'} = {drawing.um(low)} to {drawing.um(high)} um"
        if all(site.is_dummy() for site in row):
            bad += 1
            report.fail(f"{name} holds {counted(len(row), 'dummy ' + noun)} and no active {noun}")
            for site in row:
                site.device = "row dummy"
            continue
        for end, ordered in zip(side_names(axis), (row, row[::-1])):
            run = list(takewhile(Site.is_dummy, ordered))
            for site in run:
                site.device = "end dummy"
                net = drawing.name_of(next(iter(site.nets.values())))
                if net != dummy_net:
                    bad += 1
                    report.fail(f"end dummy at {drawing.where(site)} is on {net or 'an unlabelled net'}, "
                                f"table states {dummy_net}")
            if len(run) != expected:
                bad += 1
                report.fail(f"{name}: {counted(len(run), 'end dummy', 'end dummies')} at the {end} end, "
                            f"table states {expected}")
    if not bad:
        report.note(f"{counted(len(rows), 'row')} of {noun}s, {counted(expected, 'end dummy', 'end dummies')} "
                    f"at each end")


def check_dummy_models(drawing, report, table, sites):
    """Dummy fingers are drawn as a model and a stack that the table's devices use."""
    entries = [entry for entry in table.get("devices", {}).values() if entry["kind"] == "mos"]
    models = sorted({entry["model"] for entry in entries})
    stacks = sorted({stated(entry, "stack") for entry in entries})
    for site in sites:
        if site.kind != "mos" or not site.placed or not site.is_dummy():
            continue
        who = site.device or "dummy"
        if site.model not in models:
            wanted = " or ".join(models) if models else "no MOS device"
            report.fail(f"{who} at {drawing.where(site)} is drawn as {site.model}, table states {wanted}")
        if models and site.gates not in stacks:
            wanted = " or ".join(str(stack) for stack in stacks)
            report.fail(f"{who} at {drawing.where(site)} is a stack of {counted(site.gates, 'gate')}, "
                        f"table states {wanted}")


def check_mos_orientation(drawing, report, sites, devices):
    """Every gate runs the same way, and each device has as many fingers with the drain on one side as on the other.

    The two fingers of a unit face each other across their drain, so facing is held per device, not per finger.
    """
    placed = [site for site in sites if site.kind == "mos" and site.placed]
    if not placed:
        return
    ranked = Counter(site.axis for site in placed).most_common()
    if len(ranked) > 1 and ranked[0][1] == ranked[1][1]:
        report.fail("the gate fingers run two ways and no way holds a majority")
    else:
        usual = ranked[0][0]
        along = {"x": "y", "y": "x"}
        for site in placed:
            if site.axis != usual:
                who = site.device or "finger"
                report.fail(f"{who} at {drawing.where(site)} is turned against the others: its gate runs along "
                            f"{along[site.axis]}, where the other gates run along {along[usual]}")

    for name, (active, _) in devices.items():
        if not active or active[0].kind != "mos":
            continue
        for first, second in (side_names("x"), side_names("y")):
            count = Counter(site.drain_side for site in active if site.drain_side in (first, second))
            if count[first] != count[second]:
                report.fail(f"{name} has {counted(count[first], 'finger')} with the drain to the {first} and "
                            f"{count[second]} to the {second}, where a matched device needs as many each way")


def check_island_ends(drawing, report, table, sites, devices):
    """Each MOS device holds a share of the fingers at Activ island ends equal to its share of the table's units.

    A finger at the end of an island sees the edge of the diffusion on one side, and a dummy at the end
    shields it, so only an active finger that is the outermost finger of its island counts. A unit that
    the layout lacks already fails on the count, so the shares are those of the table.
    """
    owners = {id(site): name for name, (active, _) in devices.items() for site in active if site.kind == "mos"}
    units = {name: entry["units"] for name, entry in table.get("devices", {}).items()
             if entry["kind"] == "mos" and entry["units"]}
    if len(units) < 2:
        return

    islands = list(drawing.region("Activ").merged().each())
    runs = {}
    for site in sites:
        if site.kind != "mos" or not site.axis:
            continue
        centre = site.box.center()
        island = next((index for index, polygon in enumerate(islands) if polygon.inside(centre)), None)
        runs.setdefault((island, row_key(site)), []).append(site)

    ends = dict.fromkeys(units, 0)
    for (_, (axis, *_)), run in runs.items():
        run.sort(key=lambda site: along(site, axis))
        for site in {id(run[0]): run[0], id(run[-1]): run[-1]}.values():
            if id(site) in owners:
                ends[owners[id(site)]] += 1

    total = sum(ends.values())
    names = list(units)
    bad = False
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            if ends[first] * units[second] != ends[second] * units[first]:
                bad = True
                report.fail(f"{first} holds {ends[first]} of the {counted(total, 'finger')} at Activ island ends "
                            f"and {second} holds {ends[second]}, where their units are {units[first]} and "
                            f"{units[second]}, so their shares of the ends differ")
    if bad:
        return
    if not total:
        report.note("every Activ island of the MOS devices ends in a dummy finger")
        return
    held = " and ".join(f"{name} {ends[name]}" for name in names)
    report.note(f"fingers at Activ island ends: {held}, in proportion to their units "
                f"({' and '.join(str(units[name]) for name in names)})")


def check_resistor_orientation(drawing, report, sites):
    """Every rppd segment carries its current the same way."""
    placed = [site for site in sites if site.kind == "resistor" and site.placed]
    if not placed:
        return
    ranked = Counter(site.axis for site in placed).most_common()
    if len(ranked) > 1 and ranked[0][1] == ranked[1][1]:
        report.fail("the rppd segments run two ways and no way holds a majority")
        return
    usual = ranked[0][0]
    for site in placed:
        if site.axis != usual:
            who = site.device or "segment"
            report.fail(f"{who} at {drawing.where(site)} is turned against the others: its current runs along "
                        f"{site.axis}, where the others carry it along {usual}")


# sites whose dummies may be counted by their place on the outer ring, with the word for one site
RING_SITES = {"capacitor": "MIM plate", "hbt": "npn13G2 unit"}


def ring_kind(table):
    """The kind of site whose outer ring holds the ring dummies: HBT units when an HBT table states them."""
    kinds = {entry["kind"] for entry in table.get("devices", {}).values()}
    return "hbt" if "hbt" in kinds and "ring_dummies" in table else "capacitor"


def check_ring_dummies(drawing, report, table, sites):
    """Every site on the outer ring of the array is a dummy on the dummy net, as many as the table states.

    The ring is one of MIM plates, or of npn13G2 units when an HBT table states ring_dummies. A table that
    states no ring dummies lets active sites stand on the ring.

    A site is on the ring when it reaches past the inner edge of the outermost sites on any side, so a
    site moved by a few grid steps keeps its place.
    """
    kind = ring_kind(table)
    members = [site for site in sites if site.kind == kind]
    if not members:
        return
    expected = table.get("ring_dummies", 0)
    dummy_net = table.get("dummy_net")
    west = min(site.box.right for site in members)
    east = max(site.box.left for site in members)
    south = min(site.box.top for site in members)
    north = max(site.box.bottom for site in members)

    bad = 0
    count = 0
    for site in members:
        box = site.box
        if box.left >= west and box.right <= east and box.bottom >= south and box.top <= north:
            continue
        if site.is_dummy():
            count += 1
            site.device = "ring dummy"
            net = drawing.name_of(next(iter(site.nets.values())))
            if net != dummy_net:
                bad += 1
                report.fail(f"ring dummy at {drawing.where(site)} is on {net or 'an unlabelled net'}, "
                            f"table states {dummy_net}")
        elif site.placed and expected:
            bad += 1
            nets = ", ".join(f"{terminal} on {drawing.name_of(site.nets[terminal]) or 'an unlabelled net'}"
                             for terminal in KINDS[kind].terminals)
            report.fail(f"{RING_SITES[kind]} at {drawing.where(site)} on the outer ring of the array is no dummy: "
                        f"{nets}")
    if count != expected:
        bad += 1
        report.fail(f"{counted(count, 'ring dummy', 'ring dummies')} on the outer ring of the array, "
                    f"table states {expected}")
    if not bad:
        report.note(f"{counted(count, 'ring dummy', 'ring dummies')} on the outer ring of the array")


def check_orientation(drawing, report, sites):
    """Every unit and dummy faces the same way, so that a gradient reaches each device alike."""
    placed = [site for site in sites if site.kind == "hbt" and site.placed]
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
    check_tap_reach(drawing, report, net_name, tap, shapes)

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


def grown_inside(start, bound, distance, step):
    """start grown by distance in dbu, a step at a time, never leaving bound."""
    grown = start & bound
    left = distance
    while left > 0:
        grown = grown.sized(min(step, left)) & bound
        left -= step
    return grown


def check_tap_reach(drawing, report, net_name, tap, shapes):
    """Every part of the ring's tap lies within the reach of its rule from a contact, measured inside the tap."""
    rule = TAP_REACH[tap]
    reach, step = (round(value / drawing.layout.dbu) for value in (RULES[rule], REACH_STEP))
    contacts = drawing.conductors["Cont"].inside(drawing.metal1_joined_by_metal(net_name))
    covered = grown_inside(contacts, shapes, reach, step)
    far = (shapes - covered).merged()
    limit = drawing.um(reach)
    for polygon in sorted(far.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom)):
        report.fail(f"ring {net_name}: {TAP_WORDS[tap]} at {drawing.at(polygon.bbox().center())} is farther than "
                    f"{limit} um ({rule}) from a contact joined to {net_name} by metal")
    if far.is_empty():
        report.note(f"ring {net_name}: every part of its {TAP_WORDS[tap]} lies within {limit} um ({rule}) "
                    f"of a contact joined to {net_name} by metal")


# one file

def path_refusal(path, kind):
    """Why path can't be read as a kind file (a folder, missing, not a regular file, empty), or ''."""
    if path.is_dir():
        return f"{path} is a folder, not a {kind} file"
    if not path.exists():
        return f"{path} does not exist"
    if not path.is_file():
        return f"{path} is not a regular file"
    if path.stat().st_size == 0:
        return f"{path} is empty"
    return ""


def read(path, report):
    path = Path(path)
    refusal = path_refusal(path, "GDS")
    if refusal:
        report.cannot_read(refusal)
        return None
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        report.cannot_read(f"can't read {path}: {reader_message(error, path)}")
        return None
    tops = layout.top_cells()
    if len(tops) != 1:
        report.cannot_read(f"{path} holds {len(tops)} top cells, not one")
        return None
    return layout


def reader_message(error, path):
    """KLayout's reason for a failed read, without the file and the method that it appends."""
    text = str(error).splitlines()[0]
    if text.startswith("Stream has unknown format"):
        return "it is in no layout format that KLayout reads"
    for tail in (" in Layout.read", f", in file: {path}", f": {path}"):
        text = text.removesuffix(tail)
    return text


def needed_layers(drawing, report, names, purpose):
    missing = drawing.missing(names)
    for name in missing:
        report.cannot_read(f"no shapes on {name} {LAYERS[name][0]}/{LAYERS[name][1]}, needed for {purpose}")
    return not missing


def check_file(path, table=None):
    report = Report(str(path))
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

    # HBT units are told by the leaf's own window and marks, which a flattened layout no longer holds apart
    if not drawing.region("EmWind").is_empty() and not leaf_windows(drawing):
        report.cannot_read("units are read from leaf instances, so a flattened layout can't be judged")
        return report

    drawing.trace(report)
    check_ports(drawing, report, table)

    # sites of every kind that the table lists or the layout draws
    wanted = {entry["kind"] for entry in table.get("devices", {}).values()}
    sites = []
    models = {entry["model"] for entry in table.get("devices", {}).values() if entry["kind"] == "mos"}
    for name, kind in KINDS.items():
        marked = drawing.region(kind.marker[0])
        for layer in kind.marker[1:]:
            marked &= drawing.region(layer)
        if name not in wanted and marked.is_empty():
            continue
        layers = list(kind.layers)
        if name == "mos":
            layers += sorted({mark for model in models for mark in MODELS[model]})
        if needed_layers(drawing, report, layers, f"{name} sites"):
            sites += kind.find(drawing, report)
    if report.unreadable:
        return report

    check_rows(drawing, report, table, sites)
    check_ring_dummies(drawing, report, table, sites)
    devices = assign_sites(drawing, report, table, sites)
    check_dummy_models(drawing, report, table, sites)
    check_orientation(drawing, report, sites)
    check_mos_orientation(drawing, report, sites, devices)
    check_island_ends(drawing, report, table, sites, devices)
    check_resistor_orientation(drawing, report, sites)
    check_centroids(drawing, report, sites, devices)

    # a ring that lacks a layer is a broken ring, not an unreadable file
    for net_name, tap in table.get("rings", {}).items():
        check_ring(drawing, report, net_name, tap, sites)
    return report


# exit codes: a rule is broken, or an input can't be read
RULE_BROKEN = 1
UNREADABLE = 2


def run(paths, check, verdict):
    """Prints each file's report and its verdict line; the exit code of the worst file.

    A check that crashes on one file refuses that file and goes on with the next, so that a crash never
    reads as a broken rule.
    """
    code = 0
    for path in paths:
        try:
            report = check(path)
        except Exception:
            traceback.print_exc()
            print(f"orach-tiles: the {verdict.lower()} check stopped on {path} before a verdict", file=sys.stderr)
            report = Report(str(path))
            report.cannot_read("the check stopped before a verdict (see the error output)")
        for line in report.lines:
            print(line)
        if report.unreadable:
            print(f"{verdict} REFUSED {report.cell}")
            code = UNREADABLE
        else:
            print(f"{verdict} {'FAIL' if report.failed else 'PASS'} {report.cell}")
            if report.failed:
                code = max(code, RULE_BROKEN)
    return code


def main(paths, table=None):
    return run(paths, lambda path: check_file(path, table), "MATCHING")
