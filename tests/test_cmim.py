import os
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from orach_tiles.devices import cmim
from orach_tiles.draw import ensure_layers
from orach_tiles.primitives import cmim_array
from orach_tiles.primitives.cmim_array import CapacitorArray
from orach_tiles.tech import DBU, LAYERS, RULES, units
from spice import simulate

try:
    import tomllib
except ModuleNotFoundError:
    import tomli as tomllib

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = os.environ.get("PDK_ROOT", "")
MODELS = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

# the schematic holds the kit's own model, so only rounding in the printout separates the two
TOLERANCE = 0.01

COUNTS = {"REF": 8, "VBE": 1, "DVBE": 8, "INT": 8}


def card_terms(models):
    """cap_cmim's area term in F/um2 and perimeter term in F/um, from the kit's typical card."""
    corners = (models / "cornerCAP.lib").read_text(errors="replace")
    section = re.search(r"^\.LIB cap_typ\s*$(.*?)^\.ENDL cap_typ", corners, re.M | re.S | re.I)
    if not section:
        raise ValueError("the capacitor corners have no cap_typ section")
    found = re.search(r"^\.param\s+cap_carea\s*=\s*(\S+)\s*$", section.group(1), re.M)
    if not found:
        raise ValueError("cap_typ sets no cap_carea")
    try:
        area = float(found.group(1))
    except ValueError:
        raise ValueError(f"cap_carea reads {found.group(1)!r}") from None

    body = (models / "capacitors_mod.lib").read_text(errors="replace")
    model = re.search(r"^\.model\s+cmim_core\s+C\s*\((.*?)\)", body, re.M | re.I)
    if not model or not re.search(r"\bCJ\s*=\s*cap_carea\b", model.group(1), re.I):
        raise ValueError("cmim_core does not take its area term from cap_carea")
    found = re.search(r"\bCJSW\s*=\s*(\S+)", model.group(1), re.I)
    if not found:
        raise ValueError("cmim_core has no CJSW")
    try:
        perimeter = float(found.group(1))
    except ValueError:
        raise ValueError(f"CJSW reads {found.group(1)!r}") from None

    # cap_cmim hands w and l to the model in um, so the terms are per um2 and per um
    subcircuit = body.split(".subckt cap_cmim", 1)[-1].split(".ends", 1)[0]
    if not (re.search(r"\bsf\s*=\s*1E-6", subcircuit, re.I) and "l=l/sf w=w/sf" in subcircuit):
        raise ValueError("cap_cmim does not scale w and l to um")
    return area, perimeter


def unit_pf(terms, side):
    area, perimeter = terms
    return 1e12 * (area * side * side + perimeter * 4 * side)


def bench_deck(netlist):
    """The cmim bench on a netlist, with the typical capacitor card."""
    lines = (ROOT / "benches" / "cmim.sp").read_text().splitlines()
    return "\n".join([lines[0], ".lib cornerCAP.lib cap_typ", f".include {netlist}", *lines[1:], ""])


@pytest.fixture(scope="module")
def card():
    assert PDK_ROOT and MODELS.is_dir(), "the IHP PDK is not under $PDK_ROOT"
    return card_terms(MODELS)


# the bench against the kit's terms

def test_schematic_capacitors_match_the_card(card, tmp_path):
    environment = dict(os.environ, HOME=str(tmp_path / "home"))
    subprocess.run(["sh", str(ROOT / "scripts" / "netlist.sh"), "cmim_array"], env=environment, check=True,
                   capture_output=True)
    figures = simulate(bench_deck(ROOT / "build" / "netlist" / "cmim_array.spice"), tmp_path)

    unit = unit_pf(card, cmim.SIDE)
    assert unit == pytest.approx(0.9415)
    for name, count in COUNTS.items():
        assert figures[f"c{name.lower()}_pf"] == pytest.approx(count * unit, rel=TOLERANCE), name
    assert figures["ratio_error_pct"] == pytest.approx(0, abs=1e-6)


STUB = """.subckt cmim_array TREF BREF TVBE BVBE TDVBE BDVBE TINT BINT VSS
CREF TREF BREF 8p
CVBE TVBE BVBE {vbe}p
CDVBE TDVBE BDVBE {dvbe}p
CINT TINT BINT {int}p
CSTRAY TREF VSS 1p
.ends
"""


@pytest.mark.parametrize("errors, worst", [
    ((0.2, -0.3, 0.0), -0.3),
    ((-0.3, 0.2, 0.0), -0.3),
    ((0.0, -0.2, 0.4), 0.4),
    ((0.0, 0.4, -0.2), 0.4),
    ((0.1, 0.0, 0.0), 0.1),
])
def test_bench_keeps_the_largest_error_with_its_sign(errors, worst, tmp_path):
    vbe, dvbe, integrator = (1 + error / 100 for error in errors)
    stub = tmp_path / "stub.spice"
    stub.write_text(STUB.format(vbe=vbe, dvbe=8 * dvbe, int=8 * integrator))
    figures = simulate(bench_deck(stub), tmp_path)
    assert figures["cref_pf"] == pytest.approx(8, rel=1e-6)
    assert figures["ratio_error_pct"] == pytest.approx(worst, abs=1e-6)


def test_bench_without_the_cell_fails(tmp_path):
    assert PDK_ROOT and MODELS.is_dir(), "the IHP PDK is not under $PDK_ROOT"
    with pytest.raises(RuntimeError):
        simulate(bench_deck(tmp_path / "absent.spice"), tmp_path)


@pytest.fixture
def card_copy(tmp_path):
    assert PDK_ROOT and MODELS.is_dir(), "the IHP PDK is not under $PDK_ROOT"
    for name in ("cornerCAP.lib", "capacitors_mod.lib"):
        shutil.copy(MODELS / name, tmp_path / name)
    return tmp_path


def test_card_reader_reads_the_kit(card_copy):
    area, perimeter = card_terms(card_copy)
    assert area == pytest.approx(1.5e-15) and perimeter == pytest.approx(40e-18)


def test_missing_card_fails(card_copy):
    (card_copy / "capacitors_mod.lib").unlink()
    with pytest.raises(FileNotFoundError):
        card_terms(card_copy)


def test_garbled_area_term_fails(card_copy):
    path = card_copy / "cornerCAP.lib"
    path.write_text(path.read_text().replace(".param cap_carea = 1.5E-15", ".param cap_carea = 1.5E-1S", 1))
    with pytest.raises(ValueError, match="cap_carea"):
        card_terms(card_copy)


def test_missing_perimeter_term_fails(card_copy):
    path = card_copy / "capacitors_mod.lib"
    path.write_text(re.sub(r"\s*CJSW=\S+?(?=\))", "", path.read_text()))
    with pytest.raises(ValueError, match="CJSW"):
        card_terms(card_copy)


def test_unit_pf_catches_a_factor_of_two():
    terms = (1.5e-15, 40e-18)
    assert unit_pf(terms, 25.0) == pytest.approx(0.9415)
    assert unit_pf(terms, 25.0) != pytest.approx(2 * 0.9415, rel=TOLERANCE)


# the drawn unit

@pytest.fixture(scope="module")
def drawn():
    layout = db.Layout()
    layout.dbu = DBU
    ensure_layers(layout)
    top = cmim_array.build(layout)
    unit = layout.cell(cmim.CELL)

    def region(name, cell=unit):
        return db.Region(cell.begin_shapes_rec(layout.find_layer(*LAYERS[name]))).merged()

    return layout, top, region


def test_unit_keeps_the_mim_rules(drawn):
    _, _, region = drawn
    mim, plate, top, cuts = region("MIM"), region("Metal5"), region("TopMetal1"), region("Vmim")
    assert mim.count() == 1 and mim.bbox().width() == mim.bbox().height() == units(cmim.SIDE)
    assert (top ^ mim).is_empty()

    # Metal5 encloses the MIM by exactly MIM.c
    margin = units(RULES["MIM.c"])
    assert mim.enclosed_check(plate, margin).is_empty()
    assert not mim.enclosed_check(plate, margin + 1).is_empty()

    # Vmim cuts of TV1.a at TV1.b, inside the MIM by MIM.d and the top plate by TV1.d
    assert cuts.count() > 100
    assert all(polygon.bbox().width() == polygon.bbox().height() == units(RULES["TV1.a"]) for polygon in cuts.each())
    assert cuts.space_check(units(RULES["TV1.b"])).is_empty()
    assert cuts.enclosed_check(mim, units(RULES["MIM.d"])).is_empty()
    assert cuts.enclosed_check(top, units(RULES["TV1.d"])).is_empty()


def test_units_sit_at_the_wide_metal_space(drawn):
    _, top, region = drawn
    plates, mims, tops = (region(name, top) for name in ("Metal5", "MIM", "TopMetal1"))
    assert mims.count() == 49
    assert cmim.pitch() == pytest.approx(cmim.SIDE + 2 * RULES["MIM.c"] + RULES["Mn.f"])
    space = units(RULES["Mn.f"])
    assert plates.space_check(space).is_empty()
    assert not plates.space_check(space + 1).is_empty()
    assert mims.space_check(units(RULES["MIM.b"])).is_empty()
    assert tops.space_check(units(RULES["TM1.b"])).is_empty()


def test_a_second_unit_side_in_one_layout_is_refused():
    layout = db.Layout()
    layout.dbu = DBU
    ensure_layers(layout)
    cmim.unit(layout)
    assert cmim.unit(layout) is cmim.unit(layout)
    with pytest.raises(ValueError, match="another side"):
        cmim.unit(layout, 20.0)


@pytest.mark.parametrize("side", [1.1, 75.05])
def test_unit_outside_the_mim_area_rules_is_refused(side):
    layout = db.Layout()
    layout.dbu = DBU
    with pytest.raises(ValueError, match="MIM.a and MIM.g"):
        cmim.unit(layout, side)


# the placement

def test_array_places_every_capacitor_on_the_centre():
    plan = cmim_array.ARRAY.layout_plan()
    sites = {}
    for row, line in enumerate(plan.grid):
        for column, name in enumerate(line):
            sites.setdefault(name, []).append((units(plan.centres[column]), units(plan.centres[row])))
    assert {name: len(found) for name, found in sites.items() if name} == COUNTS
    assert len(sites[None]) == 24
    for name in COUNTS:
        assert sum(x for x, _ in sites[name]) == 0 and sum(y for _, y in sites[name]) == 0, name
    assert plan.grid[3][3] == "VBE"

    # the outer ring is all dummies
    assert all(name is None for name in plan.grid[0] + plan.grid[-1])
    assert all(line[0] is None and line[-1] is None for line in plan.grid)


def test_core_is_mirror_symmetric_for_whole_orbits():
    core = cmim_array.ARRAY.core()
    for row in range(5):
        for column in range(5):
            assert core[row][column] == core[row][4 - column] == core[4 - row][column]


@pytest.mark.parametrize("counts, size", [
    ({"A": 4, "B": 4}, 3),
    ({"A": 10, "B": 3}, 5),
    ({"A": 8, "B": 8, "C": 8, "D": 8}, 6),
    ({"A": 20, "B": 20, "C": 8}, 7),
])
def test_other_counts_keep_their_centroids(counts, size):
    core = CapacitorArray("scratch", counts).core()
    assert len(core) == size
    placed = Counter(name for line in core for name in line)
    assert {name: placed[name] for name in counts} == counts
    for name in counts:
        columns = [2 * column - size + 1 for line in core for column, found in enumerate(line) if found == name]
        rows = [2 * row - size + 1 for row, line in enumerate(core) for found in line if found == name]
        assert sum(columns) == 0 and sum(rows) == 0, name


@pytest.mark.parametrize("counts, message", [
    ({"A": 3, "B": 5}, "only one can take the centre"),
    ({"A": 0}, "no unit"),
])
def test_impossible_counts_are_refused(counts, message):
    with pytest.raises(ValueError, match=message):
        CapacitorArray("scratch", counts).core()


# the views agree

def test_matching_table_states_the_drawn_counts():
    table = cmim_array.MATCHING
    assert table["ring_dummies"] == 7 * 7 - 5 * 5 and table["rings"] == {"VSS": "ptap"}
    assert table["devices"]["REF"] == {"kind": "capacitor", "bottom": "BREF", "top": "TREF", "units": 8, "dummies": 0}
    assert {name: entry["units"] for name, entry in table["devices"].items()} == COUNTS


def test_ports_agree_with_symbol_and_configuration():
    ports = cmim_array.ARRAY.ports()
    assert ports == "TREF BREF TVBE BVBE TDVBE BDVBE TINT BINT VSS".split()

    symbol = (ROOT / "xschem" / "cmim_array.sym").read_text()
    pins = sorted((int(number), name) for name, number in re.findall(r"name=(\w+) dir=inout sim_pinnumber=(\d+)", symbol))
    assert [name for _, name in pins] == ports

    configuration = tomllib.loads((ROOT / "signoff" / "tiles.toml").read_text())
    cell = next(cell for cell in configuration["cell"] if cell["name"] == "cmim_array")
    assert cell["ports"].split() == ports


def test_schematic_repeats_each_unit():
    schematic = (ROOT / "xschem" / "cmim_array.sch").read_text()
    instances = re.findall(r"^C \{sg13g2_pr/cap_cmim\.sym\} [^{]*\{name=C([A-Z]+)\d+\s+(.*?)\}", schematic, re.M | re.S)
    assert Counter(name for name, _ in instances) == COUNTS
    for _, body in instances:
        assert f"w={cmim.SIDE:g}e-6" in body.split() and f"l={cmim.SIDE:g}e-6" in body.split()
        assert "m=1" in body.split()
