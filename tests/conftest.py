import importlib.util
import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from orach_tiles.devices import mos, npn
from orach_tiles.devices.taps import ptap_ring, ptap_strip
from orach_tiles.draw import contacts_along, ensure_layers, label, rect, via
from orach_tiles.tech import DBU, RULES, box, layer, units

try:
    import tomllib
except ModuleNotFoundError:
    import tomli as tomllib

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).with_name("cases")
LEAF_GDS = ROOT / "build" / "leaf" / "npn13G2_unit.gds"

RING_MARGIN = 1.0
GAP = 1.0
COLLECTORS = {"A": "C1", "B": "C2"}
BASES = {"A": "B1", "B": "B2"}
TURNS = {"r0": db.Trans.R0, "r90": db.Trans.R90, "r180": db.Trans.R180, "r270": db.Trans.R270,
         "m0": db.Trans.M0, "m45": db.Trans.M45, "m90": db.Trans.M90, "m135": db.Trans.M135}


def script(name):
    """A module of scripts/, loaded from its file."""
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="session")
def leaf():
    # the Makefile's own recipe, without the flags of a make that runs these tests
    if not LEAF_GDS.exists():
        environment = {name: value for name, value in os.environ.items()
                       if name not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS", "MAKEOVERRIDES")}
        run = subprocess.run(["make", "--no-print-directory", "leaf"], cwd=ROOT, env=environment,
                             capture_output=True, text=True, timeout=300)
        if run.returncode or not LEAF_GDS.exists():
            pytest.fail(f"make leaf wrote no {LEAF_GDS}: {run.stdout} {run.stderr}")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("ORACH_LEAF", str(LEAF_GDS))
        yield LEAF_GDS


def rail():
    """(inset of the tie frame, inset of its hole) above the leaf's outline, in um."""
    bottom = npn.outline()[1]
    outer, hole = npn.tie_frame()
    return outer[1] - bottom, hole[1] - bottom


def load_case(name):
    case = tomllib.loads((CASES / f"{name}.toml").read_text())
    if "base" in case:
        base = load_case(case.pop("base"))
        if "mos" in base and "mos" in case:
            case["mos"] = base["mos"] | case["mos"]
        case = base | case
    return case


def text(cell, name, x, y):
    cell.shapes(layer(cell.layout(), "Metal1.text")).insert(db.Text(name, db.Trans(units(x), units(y))))


def draw_ring(top, extent, gap):
    layout = top.layout()
    cell = layout.create_cell("ring")
    inner = (extent.left * DBU - RING_MARGIN, extent.bottom * DBU - RING_MARGIN,
             extent.right * DBU + RING_MARGIN, extent.top * DBU + RING_MARGIN)
    outer = ptap_ring(cell, *inner, net=None)
    if gap:
        middle = (inner[1] + inner[3]) / 2
        cut = db.Region(box(outer[0] - 1, middle - GAP / 2, inner[0] + 1, middle + GAP / 2))
        for name in ("Activ", "pSD", "Cont", "Metal1"):
            shapes = cell.shapes(layer(layout, name))
            kept = db.Region(shapes) - cut
            shapes.clear()
            shapes.insert(kept)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    text(top, "VSS", (outer[0] + outer[2]) / 2, (outer[1] + inner[1]) / 2)


def build_case(name, folder, pattern=None):
    """Draws tests/cases/NAME.toml with the real leaf; returns the GDS path and the table to check it with.

    A pattern given here takes the place of the case's own, for arrays too large to write out.
    """
    case = load_case(name)
    if pattern is not None:
        case["pattern"] = pattern
    layout = db.Layout()
    layout.dbu = DBU
    ensure_layers(layout)
    top = layout.create_cell(name)
    pitch_x, pitch_y = case.get("pitch", npn.pitch())
    terminals = npn.terminals()
    collector, base, emitter = terminals["collector"], terminals["base"], terminals["emitter"]
    moves = {tuple(move["site"]): (move.get("dx", 0.0), move.get("dy", 0.0)) for move in case.get("move", [])}
    turns = {tuple(turn["site"]): TURNS[turn["to"]] for turn in case.get("turn", [])}
    ties = {tuple(tie["site"]): tie["net"] for tie in case.get("tie", [])}

    # unit sites, rows from the bottom
    extent = db.Box()
    for row, line in enumerate(case["pattern"]):
        for column, letter in enumerate(line):
            if letter == ".":
                continue
            dx, dy = moves.get((column, row), (0.0, 0.0))
            x, y = column * pitch_x + dx, row * pitch_y + dy
            turn = db.Trans(units(x), units(y)) * db.Trans(turns.get((column, row), db.Trans.R0))
            unit = npn.leaf(layout)
            top.insert(db.CellInstArray(unit.cell_index(), turn))
            extent += unit.bbox().transformed(turn)
            if letter == "D":
                tie = turn * box(emitter[0], base[1], emitter[2], collector[3])
                rect(top, "Metal1", tie.left * DBU, tie.bottom * DBU, tie.right * DBU, tie.top * DBU)
                text(top, ties.get((column, row), "VSS"), x, y)
            else:
                heights = {COLLECTORS[letter]: (collector[1] + collector[3]) / 2,
                           BASES[letter]: (base[1] + base[3]) / 2, "E": 0.0}
                for name, height in heights.items():
                    point = turn * db.Point(0, units(height))
                    text(top, name, point.x * DBU, point.y * DBU)

    if case.get("ring", "closed") != "none":
        draw_ring(top, extent, gap=case.get("ring") == "gap")

    # contacted strip on the bottom rail of the leaves' own substrate rings
    if case.get("strip"):
        inset, inner = rail()
        left, right = extent.left * DBU + inset, extent.right * DBU - inset
        bottom, top_edge = extent.bottom * DBU + inset, extent.bottom * DBU + inner
        ptap_strip(top, left, bottom, right, top_edge)
        text(top, "VSS", (left + right) / 2, (bottom + top_edge) / 2)

    return finish(case, top, folder, name)


def finish(case, top, folder, name):
    """Applies the case's edits and dropped layers, writes its GDS; returns the path and its table."""
    layout = top.layout()
    edit_cell(case, top)
    for dropped in case.get("drop", []):
        layout.clear_layer(layer(layout, dropped))

    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path, case["table"]


def site_box(case, edit):
    """An edit's box in dbu, given relative to the emitter centre of its site (column, row), or in the cell's frame."""
    x1, y1, x2, y2 = edit["box"]
    if "site" not in edit:
        return box(x1, y1, x2, y2)
    pitch_x, pitch_y = case.get("pitch", npn.pitch())
    column, row = edit["site"]
    x, y = column * pitch_x, row * pitch_y
    return box(x + x1, y + y1, x + x2, y + y2)


def top_texts(top):
    """(shapes, shape) of every label drawn in the top cell itself."""
    layout = top.layout()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                yield top.shapes(index), shape


def edit_cell(case, top):
    """Cuts, additions, label edits and a whole-cell turn, applied to the top cell's own shapes."""
    layout = top.layout()
    for edit in case.get("cut", []):
        shapes = top.shapes(layer(layout, edit["layer"]))
        kept = db.Region(shapes) - db.Region(site_box(case, edit))
        shapes.clear()
        shapes.insert(kept)
    for edit in case.get("add", []):
        top.shapes(layer(layout, edit["layer"])).insert(site_box(case, edit))
    for edit in case.get("shift", []):
        shapes = top.shapes(layer(layout, edit["layer"]))
        area = site_box(case, edit)
        found = [shape for shape in shapes.each() if shape.bbox().inside(area)]
        assert found, f"no {edit['layer']} shape inside {edit['box']} to shift"
        for shape in found:
            shapes.transform(shape, db.Trans(units(edit.get("dx", 0.0)), units(edit.get("dy", 0.0))))

    for edit in case.get("label", []):
        spot = site_box(case, edit | {"box": edit["at"] * 2})
        top.shapes(layer(layout, edit["layer"])).insert(db.Text(edit["text"], db.Trans(spot.p1.x, spot.p1.y)))
    for name in case.get("unlabel", []):
        found = [(shapes, shape) for shapes, shape in top_texts(top) if shape.text_string == name]
        assert found, f"no label {name} to remove"
        for shapes, shape in found:
            shapes.erase(shape)
    for edit in case.get("relabel", []):
        target = next(shape for _, shape in top_texts(top) if shape.text_string == edit["onto"])
        for _, shape in top_texts(top):
            if shape.text_string == edit["text"]:
                shape.text_trans = target.text_trans
    for edit in case.get("rename", []):
        for _, shape in top_texts(top):
            if shape.text_string == edit["text"]:
                shape.text_string = edit["to"]

    for edit in case.get("own_leaf", []):
        own_leaf(case, top, edit)

    if case.get("flatten"):
        top.flatten(True)
        layout.cleanup()
    if "transform" in case:
        top.transform(db.Trans(TURNS[case["transform"]]))


def own_leaf(case, top, edit):
    """Gives the leaves at the edit's sites a copy of their cell of their own, its shapes on one layer lengthened.

    Each shape grows at its top by edit["longer"] um, in the leaf's frame.
    """
    layout = top.layout()
    pitch_x, pitch_y = case.get("pitch", npn.pitch())
    places = {db.Point(units(column * pitch_x), units(row * pitch_y)) for column, row in edit["sites"]}
    found = [inst for inst in top.each_inst() if db.Point(inst.trans.disp.x, inst.trans.disp.y) in places]
    assert len(found) == len(places), f"{len(found)} leaves at the {len(places)} sites of {edit}"
    leaf = found[0].cell
    copy = layout.create_cell(f"{leaf.name}_own")
    copy.copy_tree(leaf)
    shapes = copy.shapes(layer(layout, edit["layer"]))
    for shape in list(shapes.each()):
        box = shape.bbox()
        shape.box = db.Box(box.left, box.bottom, box.right, box.top + units(edit["longer"]))
    for inst in found:
        inst.cell_index = copy.cell_index()


def build_cell_case(name, folder):
    """Builds the real cell that tests/cases/NAME.toml names and applies its edits."""
    from orach_tiles.build import write_cell

    case = load_case(name)
    built = write_cell(case["cell"], Path(folder) / "built")
    layout = db.Layout()
    layout.read(str(built))
    top = layout.top_cells()[0]
    edit_cell(case, top)
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path, case.get("table", case["cell"])


def plan_islands(text, length):
    """A row drawn as written: islands split by |, strips by net, (NET) a gate and [NET] a dummy gate.

    Gates written next to each other are a series stack, STACK_GAP apart on uncontacted diffusion.
    """
    row = mos.Row()
    x = 0.0
    for number, island in enumerate(text.split("|")):
        tokens = island.split()
        if number:
            x += RULES["Act.b"]
        start = x
        for index, token in enumerate(tokens):
            if token[0] in "([":
                if index and tokens[index - 1][0] in "([":
                    x += mos.STACK_GAP
                row.fingers.append(mos.Finger(x, x + length, token[1:-1], token[0] == "["))
                x += length
                continue
            outer = -1 if index == 0 else 1 if index == len(tokens) - 1 else 0
            size = mos.STRIP if outer == 0 else mos.END_STRIP
            row.strips.append(mos.Strip(x, x + size, token, outer))
            x += size
        row.islands.append((start, x))
    row.width = x
    return row


def build_mos_case(name, folder):
    """Draws the MOS array of tests/cases/NAME.toml with the device generator, then applies its edits."""
    case = load_case(name)
    array = case["mos"]
    layout = db.Layout()
    layout.dbu = DBU
    ensure_layers(layout)
    matched = mos.Matched(
        name=name, polarity=array["polarity"], rows=array["rows"],
        devices={letter: tuple(nets) for letter, nets in array["devices"].items()},
        source=array["source"], rail=array["rail"], finger_width=array["width"], length=array["length"],
        left_nets=array["left"], right_nets=array["right"], stack=array.get("stack", 1))

    # the generator plans rows of whole units only, so a row written out island by island is planned here
    planner = mos.plan_row

    def plan(letters, devices, source, rail, length, fingers=2, stack=1):
        if any(mark in letters for mark in "|(["):
            return plan_islands(letters, length)
        return planner(letters, devices, source, rail, length, fingers, stack)

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(mos, "plan_row", plan)
        top = matched.build(layout)
    return finish(case, top, folder, name)


# rppd heads reach Rppd.c to the contact row, then the contact and its poly enclosure
HEAD = RULES["Rppd.c"] + RULES["Cnt.a"] + RULES["Cnt.d"]
HEAD_METAL = RULES["V1.a"] + 2 * RULES["V1.c1"]
SEGMENT_SPACE = 1.0
TIE_WIDTH = 0.2

# stubs of heads met from below and from above sit on either side of a segment's centre
STUB_OFFSET = 0.5
STUB_HALF = 0.15
TRACK_HALF = 0.15
TRACK_PITCH = 0.6
TRACK_CLEAR = 0.3
CHANNEL_LEAST = 1.0


def head_level(bottom, length, end):
    """Centre height of the contact row of a segment's low or high head."""
    if end == "low":
        return bottom - RULES["Rppd.c"] - RULES["Cnt.a"] / 2
    return bottom + length + RULES["Rppd.c"] + RULES["Cnt.a"] / 2


def rppd_segment(cell, x, bottom, width, length):
    """Poly bar, PolyRes over its body, and a contacted Metal1 head at each end."""
    top = bottom + length
    rect(cell, "GatPoly", x, bottom - HEAD, x + width, top + HEAD)
    rect(cell, "PolyRes", x, bottom, x + width, top)
    for end in ("low", "high"):
        level = head_level(bottom, length, end)
        contacts_along(cell, x, level - RULES["Cnt.a"] / 2, x + width, level + RULES["Cnt.a"] / 2, RULES["Cnt.d"])
        rect(cell, "Metal1", x, level - HEAD_METAL / 2, x + width, level + HEAD_METAL / 2)


def build_rppd_case(name, folder):
    """Draws the rppd rows of tests/cases/NAME.toml, then applies its edits.

    Each segment is written "LOW HIGH", the nets of its lower and upper head. The heads of one net in one
    channel are joined on a Metal3 track, nets in capitals are labelled on their tracks, and a segment with
    both heads on one net is tied along its side on Metal1. A net in lower case must stay in one channel.
    """
    case = load_case(name)
    drawn = case["rppd"]
    width, length, rows = drawn["width"], drawn["length"], drawn["rows"]
    pitch = width + SEGMENT_SPACE
    moves = {tuple(move["site"]): move.get("dx", 0.0) for move in case.get("move", [])}
    layout = db.Layout()
    layout.dbu = DBU
    ensure_layers(layout)
    top = layout.create_cell(name)

    # heads by channel, channel r below row r
    channels = {}
    segments = []
    for row, line in enumerate(rows):
        for column, nets in enumerate(line):
            low, high = nets.split()
            x = column * pitch + moves.get((column, row), 0.0)
            segments.append((row, x, low, high))
            channels.setdefault(row, {}).setdefault(low, []).append((x + width / 2 + STUB_OFFSET, row, "low"))
            channels.setdefault(row + 1, {}).setdefault(high, []).append((x + width / 2 - STUB_OFFSET, row, "high"))
    for net in {net for heads in channels.values() for net in heads if net.islower()}:
        found = [channel for channel, heads in channels.items() if net in heads]
        assert len(found) == 1, f"net {net} has heads in channels {found}"

    # rows stacked on their channels
    heights = [max(CHANNEL_LEAST, 2 * TRACK_CLEAR + len(channels.get(channel, {})) * TRACK_PITCH)
               for channel in range(len(rows) + 1)]
    floors, bottoms = [0.0], []
    for row in range(len(rows)):
        bottoms.append(floors[-1] + heights[row] + HEAD)
        floors.append(bottoms[-1] + length + HEAD)

    for row, x, low, high in segments:
        rppd_segment(top, x, bottoms[row], width, length)
        if low == high:
            rect(top, "Metal1", x, head_level(bottoms[row], length, "low") - HEAD_METAL / 2,
                 x + TIE_WIDTH, head_level(bottoms[row], length, "high") + HEAD_METAL / 2)
    for row, bottom in enumerate(bottoms):
        xs = [x for found, x, _, _ in segments if found == row]
        west, east = min(xs), max(xs) + width
        rect(top, "SalBlock", west - RULES["Sal.c"], bottom, east + RULES["Sal.c"], bottom + length)
        rect(top, "pSD", west - RULES["Rppd.b"], bottom - HEAD - RULES["Rppd.b"],
             east + RULES["Rppd.b"], bottom + length + HEAD + RULES["Rppd.b"])

    # stubs up or down to one track a net in each channel
    for channel, heads in channels.items():
        for track, (net, found) in enumerate(heads.items()):
            y = floors[channel] + TRACK_CLEAR + TRACK_HALF + track * TRACK_PITCH
            for x, row, end in found:
                level = head_level(bottoms[row], length, end)
                via(top, "Metal1", "Metal2", x, level)
                rect(top, "Metal2", x - STUB_HALF, level, x + STUB_HALF, y)
                via(top, "Metal2", "Metal3", x, y)
            west = min(x for x, _, _ in found) - STUB_HALF
            east = max(x for x, _, _ in found) + STUB_HALF
            rect(top, "Metal3", west, y - TRACK_HALF, east, y + TRACK_HALF)
            if not net.islower():
                label(top, "Metal3", net, west, y - TRACK_HALF, east, y + TRACK_HALF)

    if case.get("ring", "closed") != "none":
        draw_ring(top, top.bbox(), gap=case.get("ring") == "gap")
    return finish(case, top, folder, name)


# Metal5 plates of a MIM array stand apart by their MIM.c margins and this space, and dummies are tied
# on a tab to their east
PLATE_SPACE = 2.8
TAB = 1.0
TAB_HEIGHT = 2.0
STRAP = 2.0
VMIM = 0.42
VMIM_PITCH = 1.5


def plate_text(cell, metal, name, x, y):
    cell.shapes(layer(cell.layout(), metal + ".text")).insert(db.Text(name, db.Trans(units(x), units(y))))


def build_cmim_case(name, folder):
    """Draws the MIM array of tests/cases/NAME.toml, then applies its edits.

    The pattern is read like the npn one: D a dummy, a letter a unit of the device whose top and bottom nets
    the [cmim] devices give. Neighbours that share a top or a bottom net are strapped on TopMetal1 or Metal5.
    Nets in capitals are labelled at every plate, tops on the case's top_metal.
    """
    case = load_case(name)
    drawn = case["cmim"]
    side = drawn["side"]
    pitch = side + 2 * RULES["MIM.c"] + PLATE_SPACE
    devices = {letter: tuple(nets) for letter, nets in drawn["devices"].items()} | {"D": ("VSS", "VSS")}
    top_metal = drawn.get("top_metal", "TopMetal1")
    moves = {tuple(move["site"]): move.get("dx", 0.0) for move in case.get("move", [])}
    layout = db.Layout()
    layout.dbu = DBU
    ensure_layers(layout)
    top = layout.create_cell(name)

    half = side / 2
    margin = half + RULES["MIM.c"]
    sites = {}
    for row, line in enumerate(drawn["pattern"]):
        for column, letter in enumerate(line):
            if letter == ".":
                continue
            x, y = column * pitch + moves.get((column, row), 0.0), row * pitch
            upper, lower = devices[letter]
            sites[column, row] = (x, y, upper, lower)
            rect(top, "MIM", x - half, y - half, x + half, y + half)
            rect(top, "Metal5", x - margin, y - margin, x + margin, y + margin)
            rect(top, "TopMetal1", x - half, y - half, x + half, y + half)
            for dx in (-VMIM_PITCH, 0.0, VMIM_PITCH):
                for dy in (-VMIM_PITCH, 0.0, VMIM_PITCH):
                    rect(top, "Vmim", x + dx - VMIM / 2, y + dy - VMIM / 2, x + dx + VMIM / 2, y + dy + VMIM / 2)
            if upper == lower:
                rect(top, "Metal5", x + margin, y - TAB_HEIGHT / 2, x + margin + TAB, y + TAB_HEIGHT / 2)
                rect(top, "TopMetal1", x + half, y - TAB_HEIGHT / 2, x + margin + TAB, y + TAB_HEIGHT / 2)
                cut = x + margin + TAB / 2
                rect(top, "TopVia1", cut - RULES["TV1.a"] / 2, y - RULES["TV1.a"] / 2,
                     cut + RULES["TV1.a"] / 2, y + RULES["TV1.a"] / 2)
            if top_metal == "TopMetal2":
                rect(top, "TopVia2", x - RULES["TV2.a"] / 2, y - RULES["TV2.a"] / 2,
                     x + RULES["TV2.a"] / 2, y + RULES["TV2.a"] / 2)
                rect(top, "TopMetal2", x - RULES["TM2.a"] / 2, y - RULES["TM2.a"] / 2,
                     x + RULES["TM2.a"] / 2, y + RULES["TM2.a"] / 2)
            if not upper.islower():
                plate_text(top, top_metal, upper, x, y)
            if not lower.islower():
                plate_text(top, "Metal5", lower, x - half - RULES["MIM.c"] / 2, y)

    # straps between neighbours on one net
    for (column, row), (x, y, upper, lower) in sites.items():
        for step in ((1, 0), (0, 1)):
            found = sites.get((column + step[0], row + step[1]))
            if found is None:
                continue
            plates = ((upper, found[2], "TopMetal1", half), (lower, found[3], "Metal5", margin))
            for net, other, metal, reach in plates:
                if net != other:
                    continue
                if step == (1, 0):
                    rect(top, metal, x + reach, y - STRAP / 2, found[0] - reach, y + STRAP / 2)
                else:
                    rect(top, metal, x - STRAP / 2, y + reach, x + STRAP / 2, found[1] - reach)

    if case.get("ring", "closed") != "none":
        draw_ring(top, top.bbox(), gap=case.get("ring") == "gap")
    return finish(case, top, folder, name)


@pytest.fixture
def case(leaf, tmp_path):
    def build(name, pattern=None):
        if pattern is not None:
            return build_case(name, tmp_path, pattern)
        found = load_case(name)
        if "cell" in found:
            return build_cell_case(name, tmp_path)
        if "mos" in found:
            return build_mos_case(name, tmp_path)
        if "rppd" in found:
            return build_rppd_case(name, tmp_path)
        if "cmim" in found:
            return build_cmim_case(name, tmp_path)
        return build_case(name, tmp_path)
    return build
