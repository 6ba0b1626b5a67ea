import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from orach_tiles.devices import npn
from orach_tiles.devices.taps import ptap_ring, ptap_strip
from orach_tiles.draw import ensure_layers, rect
from orach_tiles.tech import DBU, box, layer, units

try:
    import tomllib
except ModuleNotFoundError:
    import tomli as tomllib

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).with_name("cases")
LEAF_GDS = ROOT / "build" / "leaf" / "npn13G2_unit.gds"

RAIL = (0.2, 0.7)

RING_MARGIN = 1.0
GAP = 1.0
COLLECTORS = {"A": "C1", "B": "C2"}


@pytest.fixture(scope="session")
def leaf():
    if not LEAF_GDS.exists():
        kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "klayout"
        LEAF_GDS.parent.mkdir(parents=True, exist_ok=True)
        command = ["klayout", "-zz", "-r", str(ROOT / "src/orach_tiles/devices/npn_leaf.py"), "-rd", f"out={LEAF_GDS}"]
        try:
            run = subprocess.run(command, env=os.environ | {"KLAYOUT_PATH": str(kit)}, check=True,
                                 capture_output=True, text=True, timeout=300)
        except (OSError, subprocess.SubprocessError) as error:
            pytest.fail(f"can't make the npn13G2 leaf: {error}")
        if not LEAF_GDS.exists():
            pytest.fail(f"klayout wrote no {LEAF_GDS}: {run.stdout} {run.stderr}")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("ORACH_LEAF", str(LEAF_GDS))
        yield LEAF_GDS


def load_case(name):
    case = tomllib.loads((CASES / f"{name}.toml").read_text())
    if "base" in case:
        case = load_case(case.pop("base")) | case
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


def build_case(name, folder):
    """Draws tests/cases/NAME.toml with the real leaf; returns the GDS path and the table to check it with."""
    case = load_case(name)
    layout = db.Layout()
    layout.dbu = DBU
    ensure_layers(layout)
    top = layout.create_cell(name)
    pitch_x, pitch_y = case.get("pitch", npn.pitch())
    terminals = npn.terminals()
    collector, base, emitter = terminals["collector"], terminals["base"], terminals["emitter"]
    moves = {tuple(move["site"]): (move.get("dx", 0.0), move.get("dy", 0.0)) for move in case.get("move", [])}

    # unit sites, rows from the bottom
    extent = db.Box()
    for row, line in enumerate(case["pattern"]):
        for column, letter in enumerate(line):
            if letter == ".":
                continue
            dx, dy = moves.get((column, row), (0.0, 0.0))
            x, y = column * pitch_x + dx, row * pitch_y + dy
            npn.place_leaf(top, x, y)
            extent += npn.leaf(layout).bbox().moved(units(x), units(y))
            if letter == "D":
                rect(top, "Metal1", x + emitter[0], y + base[1], x + emitter[2], y + collector[3])
                text(top, "VSS", x, y)
            else:
                text(top, COLLECTORS[letter], x, y + (collector[1] + collector[3]) / 2)
                text(top, "B" + COLLECTORS[letter], x, y + (base[1] + base[3]) / 2)
                text(top, "E", x, y)

    if case.get("ring", "closed") != "none":
        draw_ring(top, extent, gap=case.get("ring") == "gap")

    # contacted strip on the bottom rail of the leaves' own substrate rings
    if case.get("strip"):
        left, right = extent.left * DBU + RAIL[0], extent.right * DBU - RAIL[0]
        bottom, top_edge = extent.bottom * DBU + RAIL[0], extent.bottom * DBU + RAIL[1]
        ptap_strip(top, left, bottom, right, top_edge)
        text(top, "VSS", (left + right) / 2, (bottom + top_edge) / 2)

    for dropped in case.get("drop", []):
        layout.clear_layer(layer(layout, dropped))

    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path, case["table"]


@pytest.fixture
def case(leaf, tmp_path):
    return lambda name: build_case(name, tmp_path)
