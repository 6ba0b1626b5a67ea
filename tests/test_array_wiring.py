import io
from pathlib import Path

import klayout.db as db
import pytest

from conftest import script
from orach_tiles.sizing.design import DESIGN
from orach_tiles.tech import LAYERS

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def wiring():
    return script("array_wiring")


@pytest.fixture(scope="module")
def geometry(wiring, leaf):
    return wiring.Geometry(wiring.kit_resistances())


@pytest.fixture(scope="module")
def solved(wiring, geometry):
    return wiring.analyse(geometry, wiring.Device(), wiring.design(), 27)


def unit(geometry, column, row):
    return next(found for found in geometry.units if (found.column, found.row) == (column, row))


# kit values

def test_kit_values_of_the_default_variant(wiring):
    kit = wiring.kit_resistances()
    assert kit["metal1"] == pytest.approx(0.110)
    assert all(kit[f"metal{level}"] == pytest.approx(0.088) for level in (2, 3, 4))
    assert all(kit[f"via{level}"] == pytest.approx(9.0) for level in (1, 2, 3))


def edited_rules(tmp_path, old, new):
    text = wiring_rules().read_text()
    assert old in text, f"the kit's rules have no line '{old}'"
    path = tmp_path / "extract.tech"
    path.write_text(text.replace(old, new, 1))
    return path


def wiring_rules():
    return script("array_wiring").RULES


@pytest.mark.parametrize("old, new, words", [
    (" contact via2           9000\n", "", "no default-variant value for via2"),
    (" resist (allm3)/metal3            88\n", " resist (allm3)/metal3            8x8\n", "not a number"),
    (" resist (allm4)/metal4            88\n", " resist (allm4)/metal4\n", "expected"),
    (" contact via1           9000\n", " contact via1           -9000\n", "not a positive number"),
    (" contact via3           9000\n", " contact via3           9000 0.1\n", "expected"),
])
def test_a_missing_or_garbled_kit_line_fails(wiring, tmp_path, old, new, words):
    with pytest.raises(wiring.Failed, match=words):
        wiring.kit_resistances(edited_rules(tmp_path, old, new))


def test_a_value_of_another_variant_only_is_missing(wiring, tmp_path):
    # metal2 of the (hrhc) variants stays, the default's goes
    path = edited_rules(tmp_path, " resist (allm2)/metal2            88\n", "")
    with pytest.raises(wiring.Failed, match="metal2"):
        wiring.kit_resistances(path)


def test_missing_rules_fail(wiring, tmp_path):
    with pytest.raises(wiring.Failed, match="can't read"):
        wiring.kit_resistances(tmp_path / "none.tech")


# paths

def test_one_emitter_path_by_hand(geometry):
    # Q2 at column 24, row 1: two Via2 on the leaf's pad, the 0.9 um strip from x = 24 * 5.8 to the E trunk
    # at -3.35 - 0.8 - 2 * 1.0, Via3, and the 0.5 um trunk from y = 6.21 up to the text in the middle of the
    # top 1 um of the trunk, which ends 0.3 um above the top row at 20 * 6.21
    vias = 9.0 / 2
    strip = 0.088 * (24 * 5.8 + 6.15) / 0.9
    via3 = 9.0
    trunk = 0.088 * ((20 * 6.21 + 0.3 - 0.5) - 6.21) / 0.5
    found = unit(geometry, 24, 1)
    assert found.device == "Q2"
    assert geometry.emitter.series(f"{found.name}_e") == pytest.approx(vias + strip + via3 + trunk, rel=1e-9)


def test_one_base_path_by_hand(geometry):
    # Q1 at column 24, row 2: the 0.4 um riser from the middle of the base pin bar (1.14 um below the
    # emitter) to Via1 1.5 um below it, Via1, the 0.3 um jog down to the B1 track 3.46 um above row 1,
    # Via2, the 0.3 um track to the B1 trunk at -5.15, Via3, and the trunk up to the text 0.5 um below its top
    y = 2 * 6.21
    riser = 0.110 * (1.5 - 1.14) / 0.4
    jog = 0.088 * ((y - 1.5) - (6.21 + 3.46)) / 0.3
    track = 0.088 * (24 * 5.8 + 0.6 + 5.15) / 0.3
    trunk = 0.088 * ((19 * 6.21 + 3.46 + 0.3 - 0.5) - (6.21 + 3.46)) / 0.5
    found = unit(geometry, 24, 2)
    assert found.device == "Q1"
    expected = riser + 9.0 + jog + 9.0 + track + 9.0 + trunk
    assert geometry.base_of(found).series(f"{found.name}_b") == pytest.approx(expected, rel=1e-9)


def test_farther_from_the_port_is_higher(geometry, solved):
    near, far = unit(geometry, 2, 10), unit(geometry, 20, 10)
    assert solved.rise[far.name] > solved.rise[near.name] > 0
    low, high = unit(geometry, 5, 1), unit(geometry, 5, 19)
    assert solved.rise[low.name] > solved.rise[high.name]
    assert all(value > 0 for value in solved.drop.values())


def test_tree_by_hand(wiring):
    # port - 2 ohm - a - 3 ohm - b, with 1 A out of each of a and b
    tree = wiring.Tree("p")
    tree.add("a", "p", [wiring.Part("Metal3", 2.0)])
    tree.add("b", "a", [wiring.Part("Metal3", 3.0)])
    potential = tree.solve({"a": 1.0, "b": 1.0})
    assert potential["a"] == pytest.approx(4.0)
    assert potential["b"] == pytest.approx(7.0)
    assert tree.series("b") == pytest.approx(5.0)


def test_a_node_hangs_off_a_known_parent_once(wiring):
    tree = wiring.Tree("p")
    tree.add("a", "p", [])
    with pytest.raises(wiring.Failed):
        tree.add("a", "p", [])
    with pytest.raises(wiring.Failed):
        tree.add("c", "x", [])


# picks and limits

@pytest.mark.parametrize("values", [{"a": 1.0, "b": 2.0}, {"a": 2.0, "b": 1.0}])
def test_least_and_greatest_in_both_orders(wiring, values):
    (least, low), (greatest, high) = wiring.extremes(values)
    assert (least, greatest) == (1.0, 2.0)
    assert low == [key for key, value in values.items() if value == 1.0]
    assert high == [key for key, value in values.items() if value == 2.0]


def test_ties_are_listed_together(wiring):
    (_, low), (_, high) = wiring.extremes({"a": 1.0, "b": 1.0, "c": 3.0})
    assert low == ["a", "b"] and high == ["c"]


def test_nothing_to_pick_fails(wiring):
    with pytest.raises(wiring.Failed):
        wiring.extremes({})


@pytest.mark.parametrize("measured, agrees", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_agreement_both_sides(wiring, measured, agrees):
    assert wiring.agrees(measured, 1.0) is agrees


def test_agreement_refuses_what_is_not_a_number(wiring):
    with pytest.raises(wiring.Failed):
        wiring.agrees(float("nan"), 1.0)
    with pytest.raises(wiring.Failed):
        wiring.agrees(1.0, 0.0)


@pytest.mark.parametrize("vbe, inside", [(0.6499, False), (0.65, True), (0.6501, True)])
def test_fitted_range(wiring, vbe, inside):
    assert wiring.fitted(vbe) is inside


def test_a_current_off_the_table_fails(wiring):
    with pytest.raises(wiring.Failed, match="table"):
        wiring.Device().base_current(1e-10, 27)


def test_a_design_that_is_not_drawn_fails(wiring, geometry, tmp_path):
    text = DESIGN.read_text()
    path = tmp_path / "design.toml"
    path.write_text(text.replace("n2 = 96", "n2 = 95"))
    with pytest.raises(wiring.Failed, match="units of Q2"):
        wiring.analyse(geometry, wiring.Device(), wiring.design(path), 27)
    path.write_text(text.replace("n2 = 96", "n2 = 'many'"))
    with pytest.raises(wiring.Failed):
        wiring.analyse(geometry, wiring.Device(), wiring.design(path), 27)
    with pytest.raises(wiring.Failed):
        wiring.design(tmp_path / "none.toml")


# the model against the drawing

def test_the_model_is_drawn(wiring, geometry):
    wiring.check_drawing(geometry, *wiring.drawn_cell())


def test_a_missing_cut_is_found(wiring, geometry):
    layout, cell = wiring.drawn_cell()
    found = unit(geometry, 12, 10)
    index = layout.find_layer(*LAYERS["Via2"])
    spot = db.Box(round(found.x / layout.dbu) - 1, round((found.y - 0.2) / layout.dbu) - 1,
                  round(found.x / layout.dbu) + 1, round((found.y - 0.2) / layout.dbu) + 1)
    shapes = [shape for shape in cell.shapes(index).each_overlapping(spot)]
    assert len(shapes) == 1
    cell.shapes(index).erase(shapes[0])
    with pytest.raises(wiring.Failed, match="no Via2 cut"):
        wiring.check_drawing(geometry, layout, cell)


# deck

def test_committed_deck_is_the_scripts(wiring, geometry):
    text = wiring.deck(geometry, wiring.design())
    assert (ROOT / "benches" / "array_wiring.sp").read_text() == text
    lines = text.splitlines()
    assert lines[0].startswith("* hbt_array")
    assert "generated by" in lines[1] and wiring.COMMAND in lines[1]
    assert sum(line.startswith("Xq") and " npn13G2 Nx=1" in line for line in lines) == 2 * 480
    assert not any(" m=" in line.lower() for line in lines)


def test_the_deck_agrees_with_the_trees(wiring, geometry, tmp_path):
    currents = wiring.design()
    device = wiring.Device()
    results = {temperature: wiring.analyse(geometry, device, currents, temperature)
               for temperature in wiring.TEMPERATURES}
    figures = wiring.simulate_deck(wiring.deck(geometry, currents), tmp_path / "run")
    out = io.StringIO()
    assert wiring.compare(results, figures, out) == [], out.getvalue()
    for temperature in wiring.TEMPERATURES:
        tag = wiring.tag_of(temperature)
        assert figures[f"ic1_ua_{tag}"] == pytest.approx(3.0, rel=1e-6)
        assert figures[f"ic2_ua_{tag}"] == pytest.approx(42.0, rel=1e-6)
        assert figures[f"error_uv_{tag}"] > 0


def test_a_deck_that_prints_too_little_fails(wiring, geometry):
    results = {temperature: None for temperature in wiring.TEMPERATURES}
    with pytest.raises(wiring.Failed, match="printed no"):
        wiring.compare(results, {"dvbe_wired_mv_27c": 1.0}, io.StringIO())
