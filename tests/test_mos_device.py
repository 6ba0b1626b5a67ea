import klayout.db as db
import pytest

from orach_tiles.devices import mos
from orach_tiles.draw import ensure_layers
from orach_tiles.primitives import nmos_diffpair, nmos_mirror, pmos_diffpair, pmos_mirror
from orach_tiles.tech import DBU, LAYERS, RULES

MATCHED = {
    "nmos_mirror": nmos_mirror.MIRROR,
    "pmos_mirror": pmos_mirror.MIRROR,
    "nmos_diffpair": nmos_diffpair.PAIR,
    "pmos_diffpair": pmos_diffpair.PAIR,
}


def drawn(matched):
    layout = db.Layout()
    layout.dbu = DBU
    ensure_layers(layout)
    cell = matched.build(layout)
    return layout, cell


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.find_layer(*LAYERS[name])))


def test_mirror_row_shares_its_diffusion_with_the_dummies():
    row = mos.plan_row("OO", {"O": ("DOUT", "G")}, "VSS", "VSS", 1.0)
    assert [strip.net for strip in row.strips] == ["VSS", "VSS", "DOUT", "VSS", "DOUT", "VSS", "VSS"]
    assert [finger.net for finger in row.fingers] == ["VSS", "G", "G", "G", "G", "VSS"]
    assert [finger.dummy for finger in row.fingers] == [True, False, False, False, False, True]
    assert len(row.islands) == 1


def test_pair_row_puts_each_dummy_on_an_island_of_its_own():
    row = mos.plan_row("AB", {"A": ("DA", "GA"), "B": ("DB", "GB")}, "S", "VSS", 1.0)
    assert len(row.islands) == 3
    nets = [strip.net for strip in row.strips]
    assert nets[:2] == ["VSS", "VSS"] and nets[-2:] == ["VSS", "VSS"]
    assert nets[2:-2] == ["S", "DA", "S", "DB", "S"]
    gap = row.islands[1][0] - row.islands[0][1]
    assert gap == pytest.approx(RULES["Act.b"])


def test_four_finger_unit_keeps_both_drain_strips():
    row = mos.plan_row("AB", {"A": ("DA", "GA"), "B": ("DB", "GB")}, "VSS", "VSS", 1.0, fingers=4)
    nets = [strip.net for strip in row.strips]
    assert nets == ["VSS", "VSS", "DA", "VSS", "DA", "VSS", "DB", "VSS", "DB", "VSS", "VSS"]
    assert [finger.net for finger in row.fingers if not finger.dummy] == ["GA"] * 4 + ["GB"] * 4


@pytest.mark.parametrize("fingers", [0, 1, 3])
def test_odd_finger_count_is_refused(fingers):
    with pytest.raises(ValueError, match="even number"):
        mos.plan_row("A", {"A": ("D", "G")}, "S", "S", 1.0, fingers=fingers)


def test_unequal_rows_share_one_centre():
    layout = db.Layout()
    layout.dbu = DBU
    ensure_layers(layout)
    cell = layout.create_cell("rows")
    mos.draw_array(cell, "p", ["O", "ORO", "O"], {"O": ("DOUT", "G"), "R": ("DREF", "G")}, "VDD", "VDD", 1.0, 1.0)
    active = region(layout, cell, "Activ").merged()
    centres = {(box.left + box.right) for box in (polygon.bbox() for polygon in active.each())}
    assert len(centres) == 1


@pytest.mark.parametrize("polarity, least", [("n", RULES["Gat.a3"]), ("p", RULES["Gat.a4"])])
def test_gate_length_just_under_the_rule_is_refused(polarity, least):
    layout = db.Layout()
    layout.dbu = DBU
    ensure_layers(layout)
    devices = {"O": ("D", "G")}
    mos.draw_array(layout.create_cell("at"), polarity, ["O"], devices, "S", "S", 1.0, least)
    with pytest.raises(ValueError, match="under the least"):
        mos.draw_array(layout.create_cell("under"), polarity, ["O"], devices, "S", "S", 1.0, least - 0.005)


@pytest.mark.parametrize("name", sorted(MATCHED))
def test_every_finger_has_the_unit_size_in_thick_oxide(name):
    matched = MATCHED[name]
    layout, cell = drawn(matched)
    gates = (region(layout, cell, "GatPoly") & region(layout, cell, "Activ")).merged()
    units = sum(len(row) for row in matched.rows)
    # every finger and every end dummy is a stack of gates, each its own channel
    assert gates.count() == (matched.fingers * units + 2 * len(matched.rows)) * matched.stack
    for polygon in gates.each():
        box = polygon.bbox()
        assert polygon.is_box()
        assert box.width() * DBU == pytest.approx(matched.length)
        assert box.height() * DBU == pytest.approx(matched.finger_width)
    assert (gates - region(layout, cell, "ThickGateOx")).is_empty()


@pytest.mark.parametrize("name", ["pmos_mirror", "pmos_diffpair"])
def test_pmos_gates_lie_in_psd_and_the_well(name):
    layout, cell = drawn(MATCHED[name])
    gates = region(layout, cell, "GatPoly") & region(layout, cell, "Activ")
    assert (gates - region(layout, cell, "pSD")).is_empty()
    assert (gates - region(layout, cell, "NWell")).is_empty()


@pytest.mark.parametrize("name", ["nmos_mirror", "nmos_diffpair"])
def test_nmos_gates_take_no_psd(name):
    layout, cell = drawn(MATCHED[name])
    gates = region(layout, cell, "GatPoly") & region(layout, cell, "Activ")
    assert (gates & region(layout, cell, "pSD")).is_empty()
    assert (gates & region(layout, cell, "NWell")).is_empty()
