"""Wiring resistance of hbt_array from each unit to its port label, and the error it puts on ΔVBE."""

import argparse
import math
import os
import statistics
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy as np

from orach_tiles.devices import npn
from orach_tiles.devices.npn_array import (BASE_OF, BASE_X, EMITTER_VIAS, LABEL_LENGTH, Q1, Q2, RISER_HALF,
                                           RISER_Y, SLOTS, STRIP_HALF, TRACK_WIDTH, TRUNK_OVERHANG, TRUNK_WIDTH,
                                           JOG_HALF, trunk_x)
from orach_tiles.primitives import hbt_array
from orach_tiles.sizing import tables
from orach_tiles.sizing.design import DESIGN, DesignError, read_design
from orach_tiles.tech import DBU, LAYERS

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "array_wiring.sp"
RUNS = ROOT / "build" / "array_wiring"
KIT = Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / "ihp-sg13g2"
RULES = KIT / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"
COMMAND = "python scripts/array_wiring.py --write"

DEVICES = {Q1: "Q1", Q2: "Q2"}
METAL_LEVELS = (1, 2, 3, 4)
VIA_LEVELS = (1, 2, 3)
TEMPERATURES = (27, -40, 125)
SWEEPS = (("27 -40 -67", ((27, 0), (-40, 1))), ("27 125 7", ((125, 14),)))
FIGURES = ("dvbe_wired_mv", "dvbe_bare_mv", "error_uv", "vbe1_v", "vbe2_v", "ic1_ua", "ic2_ua")
CORNER = "typ"

# the deck's difference and the tree calculation must agree this closely
AGREEMENT = 0.10
# npn13G2 is fitted for VBE of 0.65 V and above
VBE_FITTED = 0.65
# resistances closer than this are one value when the least and greatest are picked
TIE = 1e-9
# ngspice prints a vector to 7 digits unless told otherwise
DIGITS = 12


class Failed(Exception):
    pass


# kit values

def kit_resistances(path=RULES):
    """{"metal1": ohm per square, ..., "via1": ohm per cut, ...} of the default extraction variant."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise Failed(f"can't read the kit's extraction rules: {error}") from None
    wanted = {f"metal{level}": "resist" for level in METAL_LEVELS} | {f"via{level}": "contact" for level in VIA_LEVELS}
    found = {}
    inside, default = False, True
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] == "extract":
            inside = True
            continue
        if not inside:
            continue
        if words[0] == "end":
            break
        if words[0] == "variants":
            listed = "".join(words[1:]).split(",")
            default = "*" in listed or "()" in listed
            continue
        if not default or words[0] not in ("resist", "contact"):
            continue
        layer = words[1].rsplit("/", 1)[-1] if len(words) > 1 else ""
        if layer not in wanted or wanted[layer] != words[0]:
            continue
        if len(words) != 3:
            raise Failed(f"{path}:{number}: expected '{words[0]} TYPE VALUE' for {layer}, found '{line.strip()}'")
        try:
            milliohms = float(words[2])
        except ValueError:
            raise Failed(f"{path}:{number}: the value of {layer} is not a number: '{line.strip()}'") from None
        if not math.isfinite(milliohms) or milliohms <= 0:
            raise Failed(f"{path}:{number}: the value of {layer} is not a positive number: '{line.strip()}'")
        if layer in found and found[layer] != milliohms / 1000:
            raise Failed(f"{path}:{number}: {layer} is given twice for the default variant")
        found[layer] = milliohms / 1000
    missing = [layer for layer in wanted if layer not in found]
    if missing:
        raise Failed(f"{path}: no default-variant value for {', '.join(missing)}")
    return found


# geometry

@dataclass
class Part:
    """One piece of a path: a metal run along a centre line, or via cuts at given centres."""
    layer: str
    resistance: float
    start: tuple = None
    end: tuple = None
    width: float = 0.0
    cuts: tuple = ()

    def text(self):
        if self.cuts:
            return f"{self.layer} x{len(self.cuts)}"
        length = abs(self.end[0] - self.start[0]) + abs(self.end[1] - self.start[1])
        return f"{self.layer} {length:.3f} x {self.width:.3f} um"


@dataclass
class Node:
    parent: str
    parts: list
    resistance: float = 0.0
    current: float = 0.0
    potential: float = 0.0
    children: list = field(default_factory=list)


class Tree:
    """A network rooted at its port: every node has one resistance to its parent."""

    def __init__(self, port):
        self.port = port
        self.nodes = {port: Node(None, [])}
        self.label = None

    def add(self, name, parent, parts):
        if name in self.nodes or parent not in self.nodes:
            raise Failed(f"node {name} can't hang off {parent}")
        self.nodes[name] = Node(parent, parts, sum(part.resistance for part in parts))
        self.nodes[parent].children.append(name)

    def path(self, name):
        while name != self.port:
            yield name
            name = self.nodes[name].parent

    def series(self, name):
        return sum(self.nodes[step].resistance for step in self.path(name))

    def solve(self, injected):
        """Potential of every node above the port when each named node sends its current to the port."""
        for node in self.nodes.values():
            node.current = 0.0
        for name, current in injected.items():
            for step in self.path(name):
                self.nodes[step].current += current
        order = [self.port]
        for name in order:
            order.extend(self.nodes[name].children)
        for name in order[1:]:
            node = self.nodes[name]
            node.potential = self.nodes[node.parent].potential + node.resistance * node.current
        return {name: node.potential for name, node in self.nodes.items()}


def metal(kit, level, start, end, width):
    length = math.hypot(end[0] - start[0], end[1] - start[1])
    return Part(f"Metal{level}", kit[f"metal{level}"] * length / width, start, end, width)


def cuts(kit, level, *centres):
    return Part(f"Via{level}", kit[f"via{level}"] / len(centres), cuts=tuple(centres))


@dataclass
class Unit:
    kind: str
    column: int
    row: int
    x: float
    y: float

    @property
    def device(self):
        return DEVICES[self.kind]

    @property
    def name(self):
        return f"{self.device.lower()}_c{self.column}_r{self.row}"

    def where(self):
        return f"({self.column}, {self.row})"


class Geometry:
    """The drawn paths of hbt_array as its generator places them, with the kit's resistances."""

    def __init__(self, kit):
        self.kit = kit
        self.array, _ = hbt_array.array()
        self.pitch = npn.pitch()
        self.box = self.array.array_box()
        self.base_pin = npn.terminals()["base"]
        self.units = [Unit(kind, column, row, column * self.pitch[0], row * self.pitch[1])
                      for column, row, kind in self.array.sites() if kind in DEVICES]
        self.tracks = self.array.tracks(self.pitch[1])
        self.emitter = self.emitter_tree()
        self.bases = {net: self.base_tree(net) for net in sorted(set(BASE_OF.values()))}

    def label_y(self, heights):
        """Height of the port's text on a trunk, the middle of the pin at the trunk's top end."""
        low, high = min(heights) - TRUNK_OVERHANG, max(heights) + TRUNK_OVERHANG
        return (max(low, high - LABEL_LENGTH) + high) / 2

    def trunk(self, tree, net, heights):
        """Metal4 nodes at each via on the trunk, chained up or down to the port's text."""
        x = trunk_x(net, self.box)
        port = self.label_y(heights)
        tree.label = (x, port)
        nodes = {}
        for side in (sorted(h for h in heights if h >= port), sorted((h for h in heights if h < port), reverse=True)):
            parent, level = tree.port, port
            for height in side:
                name = f"{tree.port}_m4_{len(nodes)}"
                tree.add(name, parent, [metal(self.kit, 4, (x, level), (x, height), TRUNK_WIDTH)])
                nodes[height] = name
                parent, level = name, height
        return x, nodes

    def run(self, tree, label, trunk, height, attached, width):
        """A Metal3 track or strip from its Via3 on the trunk out to the units on it; returns {unit: node}."""
        x, trunk_nodes = trunk
        via_node = f"{label}_v3"
        tree.add(via_node, trunk_nodes[height], [cuts(self.kit, 3, (x, height))])
        nodes = {}
        parent, position = via_node, x
        for unit, spot in sorted(attached, key=lambda pair: abs(pair[1] - x)):
            name = f"{label}_{unit.column}"
            tree.add(name, parent, [metal(self.kit, 3, (position, height), (spot, height), width)])
            nodes[unit.name] = name
            parent, position = name, spot
        return nodes

    def emitter_tree(self):
        tree = Tree("e")
        rows = sorted({unit.row for unit in self.units})
        heights = [row * self.pitch[1] for row in rows]
        trunk = self.trunk(tree, "E", heights)
        for row, height in zip(rows, heights):
            here = [(unit, unit.x) for unit in self.units if unit.row == row]
            nodes = self.run(tree, f"e_r{row}", trunk, height, here, 2 * STRIP_HALF)
            for unit, _ in here:
                centres = [(unit.x, unit.y + offset) for offset in EMITTER_VIAS]
                tree.add(f"{unit.name}_e", nodes[unit.name], [cuts(self.kit, 2, *centres)])
        return tree

    def base_tree(self, net):
        tree = Tree(net.lower())
        heights = sorted(self.tracks[net])
        trunk = self.trunk(tree, net, heights)
        mine = [unit for unit in self.units if BASE_OF[unit.kind] == net]
        for index, height in enumerate(heights):
            # a unit's base track lies in the band below its row
            here = [unit for unit in mine if abs((unit.row - 1) * self.pitch[1] + SLOTS[net] - height) < DBU / 2]
            nodes = self.run(tree, f"{net.lower()}_t{index}", trunk, height,
                             [(unit, unit.x + BASE_X) for unit in here], TRACK_WIDTH)
            for unit in here:
                column = unit.x + BASE_X
                pin = unit.y + (self.base_pin[1] + self.base_pin[3]) / 2
                landing = unit.y - RISER_Y
                parts = [metal(self.kit, 1, (column, pin), (column, landing), 2 * RISER_HALF),
                         cuts(self.kit, 1, (column, landing)),
                         metal(self.kit, 2, (column, landing), (column, height), 2 * JOG_HALF),
                         cuts(self.kit, 2, (column, height))]
                tree.add(f"{unit.name}_b", nodes[unit.name], parts)
        if sum(1 for name in tree.nodes if name.endswith("_b")) != len(mine):
            raise Failed(f"not every unit on {net} found its track")
        return tree

    def base_of(self, unit):
        return self.bases[BASE_OF[unit.kind]]


# check of the model against the drawn cell

def drawn_cell():
    layout = db.Layout()
    layout.dbu = DBU
    cell = hbt_array.build(layout)
    return layout, cell


def check_drawing(geometry, layout, cell):
    """Every metal run and cut of the model must be drawn, and each trunk's text must sit where the port is taken."""
    regions, centres = {}, {}

    def region(name):
        if name not in regions:
            index = layout.find_layer(*LAYERS[name])
            regions[name] = db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()
        return regions[name]

    def cut_centres(name):
        if name not in centres:
            centres[name] = {(polygon.bbox().center().x, polygon.bbox().center().y) for polygon in region(name).each()}
        return centres[name]

    def units(value):
        return round(value / layout.dbu)

    problems = []
    trees = [geometry.emitter, *geometry.bases.values()]
    for tree in trees:
        for name, node in tree.nodes.items():
            for part in node.parts:
                if part.cuts:
                    for x, y in part.cuts:
                        if (units(x), units(y)) not in cut_centres(part.layer):
                            problems.append(f"{name}: no {part.layer} cut at ({x:.3f}, {y:.3f})")
                    continue
                (x1, y1), (x2, y2), half = part.start, part.end, part.width / 2
                if y1 == y2:
                    box = db.Box(units(min(x1, x2)), units(y1 - half), units(max(x1, x2)), units(y1 + half))
                else:
                    box = db.Box(units(x1 - half), units(min(y1, y2)), units(x1 + half), units(max(y1, y2)))
                if not (db.Region(box) - region(part.layer)).is_empty():
                    problems.append(f"{name}: {part.text()} is not covered by drawn {part.layer}")
        x, y = tree.label
        index = layout.find_layer(*LAYERS["Metal4.text"])
        texts = db.Texts(cell.begin_shapes_rec(index)) if index is not None else db.Texts()
        if not any(text.string.lower() == tree.port and text.position() == db.Point(units(x), units(y))
                   for text in texts.each()):
            problems.append(f"no Metal4 text {tree.port.upper()} at ({x:.3f}, {y:.3f})")
    if problems:
        raise Failed("the model differs from the drawn hbt_array:\n  " + "\n  ".join(problems[:20]))


# design and device

def design(path=DESIGN):
    try:
        table, _ = read_design(path)
    except DesignError as error:
        raise Failed(f"can't read the design: {error}") from None
    n1, n2, m, ic1 = table["n1"], table["n2"], table["m"], table["ic1_ua"] * 1e-6
    return {"Q1": (n1, ic1), "Q2": (n2, m * ic1)}


class Device:
    def __init__(self, table=None):
        self.npn = tables.Npn(table if table is not None else tables.npn_unit())

    def at(self, grid, temperature):
        try:
            return float(tables.cubic(self.npn.temps, grid, temperature, lambda value: f"{value:g} C"))
        except tables.TableError as error:
            raise Failed(f"the unit table can't give this: {error}") from None

    def base_current(self, current, temperature):
        try:
            grid = self.npn.base_current(CORNER, current)
        except tables.TableError as error:
            raise Failed(f"the unit table can't give this: {error}") from None
        return math.exp(self.at(np.log(grid), temperature))

    def vbe(self, current, temperature):
        try:
            grid = self.npn.vbe(CORNER, current)
        except tables.TableError as error:
            raise Failed(f"the unit table can't give this: {error}") from None
        return self.at(grid, temperature)


def fitted(vbe):
    return vbe >= VBE_FITTED


# figures

def extremes(values):
    """((least, [keys]), (greatest, [keys])) of a {key: value}, keys within TIE of the value taken together."""
    if not values:
        raise Failed("nothing to pick a least and greatest from")
    least, greatest = min(values.values()), max(values.values())
    scale = max(abs(least), abs(greatest), 1.0)
    return ((least, [key for key, value in values.items() if abs(value - least) <= TIE * scale]),
            (greatest, [key for key, value in values.items() if abs(value - greatest) <= TIE * scale]))


def agrees(measured, expected, share=AGREEMENT):
    if not (math.isfinite(measured) and math.isfinite(expected)) or expected == 0:
        raise Failed(f"can't compare {measured} with {expected}")
    return abs(measured / expected - 1) <= share


@dataclass
class Result:
    resistances: dict
    rise: dict
    drop: dict
    unit_currents: dict
    betas: dict
    error: float
    bound: float
    bounds: dict


def analyse(geometry, device, currents, temperature):
    """Series resistances, solved potentials and the ΔVBE error at one temperature."""
    units = geometry.units
    counts = {name: sum(1 for unit in units if unit.device == name) for name in currents}
    for name, (count, _) in currents.items():
        if counts[name] != count:
            raise Failed(f"the drawn array has {counts[name]} units of {name}, the design {count}")
    per_unit = {name: total / count for name, (count, total) in currents.items()}
    betas = {name: current / device.base_current(current, temperature) for name, current in per_unit.items()}

    resistances = {}
    for unit in units:
        resistances[unit.name] = {"emitter": geometry.emitter.series(f"{unit.name}_e"),
                                  "base": geometry.base_of(unit).series(f"{unit.name}_b")}

    emitter = geometry.emitter.solve({f"{unit.name}_e": per_unit[unit.device] * (1 + 1 / betas[unit.device])
                                      for unit in units})
    rise = {unit.name: emitter[f"{unit.name}_e"] for unit in units}
    drop = {}
    for net, tree in geometry.bases.items():
        mine = [unit for unit in units if geometry.base_of(unit) is tree]
        potential = tree.solve({f"{unit.name}_b": per_unit[unit.device] / betas[unit.device] for unit in mine})
        drop.update({unit.name: potential[f"{unit.name}_b"] for unit in mine})

    shift = {name: statistics.fmean(rise[unit.name] + drop[unit.name] for unit in units if unit.device == name)
             for name in currents}
    bounds = {}
    for name in currents:
        for terminal, current in (("emitter", per_unit[name] * (1 + 1 / betas[name])),
                                  ("base", per_unit[name] / betas[name])):
            (least, _), (greatest, _) = extremes({unit.name: resistances[unit.name][terminal]
                                                  for unit in units if unit.device == name})
            bounds[name, terminal] = (greatest - least) * current
    return Result(resistances, rise, drop, per_unit, betas, shift["Q2"] - shift["Q1"], sum(bounds.values()), bounds)


def dvbe_ideal(device, per_unit, temperature):
    return device.vbe(per_unit["Q2"], temperature) - device.vbe(per_unit["Q1"], temperature)


def slope(device, per_unit, temperature, step=5.0):
    """dΔVBE/dT, one-sided at the ends of the table."""
    low = max(temperature - step, tables.SWEEP_TEMPS[0])
    high = min(temperature + step, tables.SWEEP_TEMPS[-1])
    return (dvbe_ideal(device, per_unit, high) - dvbe_ideal(device, per_unit, low)) / (high - low)


# deck

def tag_of(temperature):
    return f"{'m' if temperature < 0 else ''}{abs(temperature)}c"


def number(value):
    return f"{value:.6g}"


def deck(geometry, currents):
    units = geometry.units
    totals = {name: total for name, (_, total) in currents.items()}
    lines = [
        "* hbt_array: ΔVBE with and without the layout's wiring resistance, 480 npn13G2 units",
        f"* generated by `{COMMAND}` from the generator's geometry and the kit's extraction rules; do not edit",
        ".lib cornerHBT.lib hbt_typ",
        "* The figure is a difference of a few uV on 100 mV. Tighter tolerances than these move it by less",
        "* than 0.001 uV, and reltol=1e-9 kept the solver from finishing.",
        ".options reltol=1e-6 vntol=1e-9",
        "",
        "* collectors held at 1 V above the emitter port",
        "Vc1 c1 0 1",
        "Vc2 c2 0 1",
        "Vc1z c1z 0 1",
        "Vc2z c2z 0 1",
        "",
        "* base current sense",
        "Vb1 b1 pb1 0",
        "Vb2 b2 pb2 0",
        "Vb1z b1z pb1z 0",
        "Vb2z b2z pb2z 0",
        "",
        "* collector current servos as in benches/pair.sp, capped near the design current",
    ]
    for suffix in ("", "z"):
        for index, name in ((1, "Q1"), (2, "Q2")):
            current = number(totals[name])
            lines.append(f"Ib{index}{suffix} 0 b{index}{suffix} {current}")
            lines.append(f"B{index}{suffix} b{index}{suffix} 0 i = -i(Vc{index}{suffix}) - {current} * "
                         f"tanh(i(Vb{index}{suffix}) / {current})")

    lines += ["", "* wired array, each unit's emitter and base on its own node"]
    for unit in units:
        index = 1 if unit.device == "Q1" else 2
        lines.append(f"X{unit.name} c{index} {unit.name}_b {unit.name}_e 0 npn13G2 Nx=1")

    trees = [(geometry.emitter, "0", "emitter network to the E label (the port on 0)")]
    trees += [(tree, f"p{net.lower()}", f"{net} network to its label") for net, tree in geometry.bases.items()]
    for tree, port, title in trees:
        lines += ["", f"* {title}"]
        for name, node in tree.nodes.items():
            if node.parent is None:
                continue
            parent = port if node.parent == tree.port else node.parent
            lines.append(f"R{name} {name} {parent} {number(node.resistance)}")

    lines += ["", "* the same array with no wiring"]
    for unit in units:
        index = 1 if unit.device == "Q1" else 2
        lines.append(f"X{unit.name}z c{index}z pb{index}z 0 0 npn13G2 Nx=1")

    for sweep, points in SWEEPS:
        start, _, step = (float(word) for word in sweep.split())
        for temperature, index in points:
            if start + index * step != temperature:
                raise Failed(f"point {index} of the sweep {sweep} is not {temperature} C")

    lines += ["", ".control", f"set numdgt={DIGITS}",
              "* Each temperature is reached by a sweep from 27 C, because an operating point solved from",
              "* scratch at 125 C did not finish. A sweep starts every point from the one before."]
    for sweep, points in SWEEPS:
        lines += [f"dc temp {sweep}",
                  "let wired = v(b2) - v(b1)",
                  "let bare = v(b2z) - v(b1z)"]
        for temperature, index in points:
            tag = tag_of(temperature)
            lines += [
                f"let dvbe_wired_mv_{tag} = 1000 * wired[{index}]",
                f"let dvbe_bare_mv_{tag} = 1000 * bare[{index}]",
                f"let error_uv_{tag} = 1e6 * (wired[{index}] - bare[{index}])",
                f"let vbe1_v_{tag} = v(b1z)[{index}]",
                f"let vbe2_v_{tag} = v(b2z)[{index}]",
                f"let ic1_ua_{tag} = -1e6 * i(Vc1)[{index}]",
                f"let ic2_ua_{tag} = -1e6 * i(Vc2)[{index}]",
                f"print {' '.join(f'{name}_{tag}' for name in FIGURES)}",
            ]
    lines += [".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def simulate_deck(text, folder=RUNS):
    from orach_tiles.spice import simulate

    try:
        # no time limit, the deck is a fixed set of three operating points
        return simulate(text, folder, timeout=None)
    except RuntimeError as error:
        raise Failed(f"the deck failed in {folder}: {str(error)[:600]}") from None


# report

def report(geometry, device, currents, units_too=False, out=sys.stdout):
    def say(text=""):
        print(text, file=out)

    say("kit resistances (default variant of the Magic extraction rules)")
    for name, value in geometry.kit.items():
        say(f"  {name:7s} {value * 1000:7.0f} mohm {'per square' if name.startswith('metal') else 'per cut'}")

    results = {temperature: analyse(geometry, device, currents, temperature) for temperature in TEMPERATURES}
    result = results[27]
    units = geometry.units

    say()
    say("series path resistance from a unit to its port label, unit at (column, row) of the pattern")
    for name in ("Q1", "Q2"):
        for terminal in ("base", "emitter"):
            values = {unit.where(): result.resistances[unit.name][terminal] for unit in units if unit.device == name}
            (least, low), (greatest, high) = extremes(values)
            say(f"  {name} {terminal:7s}  least {least:8.3f} ohm at {' '.join(low)}  greatest {greatest:8.3f} ohm "
                f"at {' '.join(high)}  difference {greatest - least:7.3f} ohm")

    say()
    say("solved networks at 27 C, potential against the port (emitter rise, base drop)")
    for name in ("Q1", "Q2"):
        say(f"  {name}: {currents[name][1] * 1e6:g} uA over {currents[name][0]} units, "
            f"{result.unit_currents[name] * 1e9:.4f} nA each, beta {result.betas[name]:.1f}")
        for label, values in (("emitter rise", result.rise), ("base drop", result.drop)):
            mine = {unit.where(): values[unit.name] for unit in units if unit.device == name}
            (least, low), (greatest, high) = extremes(mine)
            say(f"    {label:12s} mean {statistics.fmean(mine.values()) * 1e6:10.4f} uV  least "
                f"{least * 1e6:10.4f} uV at {low[0]}  greatest {greatest * 1e6:10.4f} uV at {high[0]}")
    if units_too:
        say("  unit            emitter_uv     base_uv")
        for unit in units:
            say(f"  {unit.device} {unit.where():9s} {result.rise[unit.name] * 1e6:11.4f} "
                f"{result.drop[unit.name] * 1e6:11.6f}")

    per_unit = result.unit_currents
    say()
    say("ΔVBE error of the wiring, mean over Q2 less mean over Q1 of (emitter rise + base drop)")
    for temperature, found in results.items():
        ideal = dvbe_ideal(device, per_unit, temperature)
        kelvin = found.error / slope(device, per_unit, temperature)
        say(f"  {temperature:4d} C  {found.error * 1e6:8.3f} uV  {100 * found.error / ideal:8.5f} % of "
            f"{ideal * 1e3:.3f} mV  {kelvin * 1e3:7.3f} mK  bound {found.bound * 1e6:7.3f} uV")
    say("  bound = largest resistance difference of a device's units times the unit current, summed:")
    for (name, terminal), value in result.bounds.items():
        say(f"    {name} {terminal:7s} {value * 1e6:8.4f} uV")
    for name in ("Q1", "Q2"):
        vbe = device.vbe(per_unit[name], 27)
        if not fitted(vbe):
            say(f"  note: VBE of a {name} unit is {vbe:.4f} V at 27 C, below the card's fitted 0.65 V")
    return results


def compare(results, figures, out=sys.stdout):
    failed = []
    print("\ndeck against the tree calculation", file=out)
    for temperature in TEMPERATURES:
        names = [f"{name}_{tag_of(temperature)}" for name in FIGURES]
        missing = [name for name in names if name not in figures]
        if missing:
            raise Failed(f"the deck printed no {', '.join(missing)}")
        wired, bare, error, vbe1, vbe2, ic1, ic2 = (figures[name] for name in names)
        tree = results[temperature].error * 1e6
        good = agrees(error, tree)
        print(f"  {temperature:4d} C  wired {wired:.6f} mV  bare {bare:.6f} mV  deck {error:8.3f} uV  "
              f"tree {tree:8.3f} uV  ratio {error / tree:.4f}  {'agree' if good else 'DISAGREE'}"
              f"  IC {ic1:.4f} / {ic2:.4f} uA", file=out)
        for name, vbe in (("Q1", vbe1), ("Q2", vbe2)):
            if not fitted(vbe):
                print(f"        VBE of {name} is {vbe:.4f} V, below the card's fitted 0.65 V", file=out)
        if not good:
            failed.append(temperature)
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write", action="store_true", help=f"write {DECK.relative_to(ROOT)}")
    parser.add_argument("--run", action="store_true", help="run the deck in plain ngspice and compare")
    parser.add_argument("--units", action="store_true", help="print every unit's emitter and base potential")
    parser.add_argument("--rules", type=Path, default=RULES, help="the kit's Magic extraction rules")
    arguments = parser.parse_args(argv)
    try:
        geometry = Geometry(kit_resistances(arguments.rules))
        check_drawing(geometry, *drawn_cell())
        currents = design()
        results = report(geometry, Device(), currents, arguments.units)
        text = deck(geometry, currents)
        if arguments.write:
            DECK.write_text(text)
            print(f"\nwrote {DECK.relative_to(ROOT)}")
        if arguments.run:
            failed = compare(results, simulate_deck(text))
            if failed:
                raise Failed(f"the deck and the tree calculation differ by more than {AGREEMENT:.0%} at "
                             f"{', '.join(f'{t} C' for t in failed)}")
    except Failed as error:
        print(f"array_wiring: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
