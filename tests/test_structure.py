import ast
import re
from pathlib import Path

import klayout.db as db
import pytest

from orach_tiles.devices import npn
from orach_tiles.devices.taps import NTAP_WIDTH, ntap_ring
from orach_tiles.draw import ensure_layers
from orach_tiles.tech import DBU, LAYERS, RULES

PRIMITIVES = Path(__file__).resolve().parents[1] / "src" / "orach_tiles" / "primitives"

# the values that hbt_pair carried before they were read from the leaf
OLD_PITCH = (5.8, 6.21)
OLD_TERMINALS = {
    "collector": (-0.925, 1.01, 0.925, 1.25),
    "base": (-0.975, -1.26, 0.975, -1.02),
    "emitter": (-0.35, -0.785, 0.35, 0.77),
}

# inner box of the test ring, in um
INNER = (0.0, 0.0, 12.0, 8.0)


def imported_modules(path):
    """Every module that a file imports, with relative imports resolved inside the package."""
    names = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            names |= {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom):
            base = "orach_tiles.primitives" if node.level == 1 else "orach_tiles" if node.level == 2 else ""
            module = ".".join(part for part in (base, node.module) if part)
            names.add(module)
            names |= {f"{module}.{alias.name}" for alias in node.names}
    return names


def test_no_primitive_imports_another():
    modules = sorted(path.stem for path in PRIMITIVES.glob("*.py") if path.stem != "__init__")
    assert {"hbt_pair", "ptap_ring", "nwell_ring"} <= set(modules)
    for name in modules:
        imported = imported_modules(PRIMITIVES / f"{name}.py")
        others = [other for other in modules if other != name and f"orach_tiles.primitives.{other}" in imported]
        assert not others, f"{name} imports {others}"


def test_import_parser_sees_a_relative_import(tmp_path):
    path = tmp_path / "sample.py"
    path.write_text("from .ptap_ring import build\nfrom ..devices import npn\n")
    assert {"orach_tiles.primitives.ptap_ring", "orach_tiles.devices.npn"} <= imported_modules(path)


def leaf_shapes(path):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(npn.LEAF)
    pins = [shape.box for shape in cell.shapes(layout.layer(*LAYERS["Metal1.pin"])).each()]
    window = next(iter(cell.shapes(layout.layer(*LAYERS["EmWind"])).each())).box
    return layout, cell, pins, window


def test_terminals_match_the_pin_bars(leaf):
    layout, _, pins, window = leaf_shapes(leaf)
    terminals = npn.terminals()
    assert terminals == OLD_TERMINALS
    centre = window.center()
    above = [pin for pin in pins if pin.bottom >= window.top]
    below = [pin for pin in pins if pin.top <= window.bottom]
    assert len(above) == 1 and len(below) == 1
    for name, pin in (("collector", above[0]), ("base", below[0])):
        expected = tuple(round(value * layout.dbu, npn.PLACES) for value in
                         (pin.left - centre.x, pin.bottom - centre.y, pin.right - centre.x, pin.top - centre.y))
        assert terminals[name] == expected


def test_pitch_is_the_tie_frame_less_one_rail(leaf):
    layout, cell, _, _ = leaf_shapes(leaf)
    tie = (db.Region(cell.shapes(layout.layer(*LAYERS["Activ"])))
           & db.Region(cell.shapes(layout.layer(*LAYERS["pSD"])))).merged()
    frame = next(polygon for polygon in tie.each() if polygon.holes() == 1)
    outer = frame.bbox()
    hole = db.Polygon(list(frame.each_point_hole(0))).bbox()
    rail = hole.left - outer.left
    expected = (round((outer.width() - rail) * layout.dbu, npn.PLACES), round((outer.height() - rail) * layout.dbu, npn.PLACES))
    assert npn.pitch() == expected == OLD_PITCH


def test_missing_leaf_names_its_path(tmp_path, monkeypatch):
    absent = tmp_path / "absent.gds"
    monkeypatch.setenv("ORACH_LEAF", str(absent))
    for read in (npn.terminals, npn.pitch, npn.outline, lambda: npn.leaf(db.Layout())):
        with pytest.raises(FileNotFoundError, match=re.escape(str(absent))):
            read()


def test_garbled_leaf_fails(leaf, tmp_path, monkeypatch):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(Path(leaf).read_bytes()[:100])
    monkeypatch.setenv("ORACH_LEAF", str(garbled))
    with pytest.raises(RuntimeError):
        npn.pitch()


def test_leaf_path_does_not_follow_the_current_folder(tmp_path, monkeypatch):
    monkeypatch.delenv("ORACH_LEAF", raising=False)
    monkeypatch.chdir(tmp_path)
    assert npn.leaf_path().is_absolute()
    assert npn.leaf_path() == PRIMITIVES.parents[2] / "build" / "leaf" / "npn13G2_unit.gds"


@pytest.fixture
def ring():
    layout = db.Layout()
    layout.dbu = DBU
    ensure_layers(layout)
    cell = layout.create_cell("ring")
    outer = ntap_ring(cell, *INNER)

    def region(name):
        return db.Region(cell.shapes(layout.layer(*LAYERS[name]))).merged()

    return layout, cell, outer, region


def test_ntap_is_at_least_one_micron_wide(ring):
    _, _, outer, region = ring
    assert NTAP_WIDTH >= RULES["NBL.a"] == 1.0
    assert outer[0] == INNER[0] - NTAP_WIDTH and outer[3] == INNER[3] + NTAP_WIDTH
    width = round(NTAP_WIDTH / DBU)
    assert region("Activ").width_check(width).is_empty()
    assert not region("Activ").width_check(width + 1).is_empty()


def test_ntap_ring_is_one_closed_loop(ring):
    _, _, _, region = ring
    active = region("Activ")
    assert active.count() == 1
    assert next(iter(active.each())).holes() == 1


def test_ntap_ring_lies_in_its_well(ring):
    _, _, _, region = ring
    well = region("NWell")
    enclosure = round(RULES["NW.e"] / DBU)
    assert (region("Activ") - well).is_empty()
    assert region("Activ").enclosed_check(well, enclosure).is_empty()
    assert not region("Activ").enclosed_check(well, enclosure + 1).is_empty()
    assert region("pSD").is_empty()


def test_ntap_ring_contacts_lie_in_its_tap(ring):
    _, _, _, region = ring
    contacts = region("Cont")
    assert contacts.count() > 4
    assert (contacts - region("Activ")).is_empty() and (contacts - region("Metal1")).is_empty()


def test_ntap_ring_is_labelled(ring):
    layout, cell, _, region = ring
    texts = db.Texts(cell.shapes(layout.layer(*LAYERS["Metal1.text"])))
    assert [text.string for text in texts.each()] == ["VDD"]
    assert not region("Metal1.pin").is_empty()
    assert (region("Metal1.pin") - region("Metal1")).is_empty()


# nwell_ring's DRC is left to `signoff run signoff/tiles.toml`, which runs the kit's deck on it
