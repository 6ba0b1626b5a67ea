import math
import re

import klayout.db as db
import pytest

from conftest import edit_cell, load_case
from orach_tiles import cli
from orach_tiles.build import write_cell
from orach_tiles.checks import margins
from orach_tiles.tech import DBU, GRID


def draw(name, folder):
    """Writes the boxes of tests/cases/NAME.toml into the top cell of a new GDS."""
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(name)
    edit_cell(load_case(name), top)
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


@pytest.fixture
def run(tmp_path, capsys):
    def check(*names):
        code = margins.main([str(draw(name, tmp_path)) for name in names])
        return code, capsys.readouterr().out
    return check


def figure(out, before, after):
    """The number printed between two pieces of text on one line of the report."""
    line = next(line for line in out.splitlines() if before in line)
    return float(line.split(before, 1)[1].split(after, 1)[0])


def location(out, text):
    """(x, y) printed after 'at' on the line that holds text."""
    line = next(line for line in out.splitlines() if text in line)
    x, y = re.search(r" at \((-?[0-9.]+), (-?[0-9.]+)\)", line).groups()
    return float(x), float(y)


# LU.b

def test_tie_distance_just_inside_passes(run):
    code, out = run("margins_lub_inside")
    assert "LU.b largest distance from N+ Activ to a substrate tie 19.900 um" in out
    assert "limit 20.000 um, margin 0.100 um" in out
    assert "MARGINS PASS margins_lub_inside" in out
    assert code == 0, out


def test_tie_distance_just_outside_fails(run):
    code, out = run("margins_lub_outside")
    assert "FAIL LU.b largest distance from N+ Activ to a substrate tie 20.100 um" in out
    assert "margin -0.100 um" in out
    assert "MARGINS FAIL margins_lub_outside" in out
    assert code == 1


def test_tie_distance_by_hand(run):
    case = load_case("margins_lub_hand")
    code, out = run("margins_lub_hand")
    distance = figure(out, "substrate tie ", " um at")
    assert abs(distance - case["distance"]) <= GRID, out
    assert abs(distance - math.hypot(31.0, 11.0)) <= GRID

    where = location(out, "LU.b largest")
    assert all(abs(found - wanted) <= GRID for found, wanted in zip(where, case["corner"])), out
    assert code == 1


@pytest.mark.parametrize("name, x", [("margins_lub_worst_east", 15.5), ("margins_lub_worst_west", -15.5)])
def test_tie_distance_takes_the_farther_strip(run, name, x):
    code, out = run(name)
    assert "LU.b largest distance from N+ Activ to a substrate tie 15.000 um" in out
    assert "margin 5.000 um" in out
    assert abs(location(out, "LU.b largest")[0] - x) <= GRID, out
    assert code == 0, out


def test_uncontacted_p_plus_is_no_tie(run):
    code, out = run("margins_lub_uncontacted")
    assert "FAIL LU.b largest distance from N+ Activ to a substrate tie 20.500 um" in out
    assert code == 1


def test_n_plus_without_any_tie_fails(run):
    code, out = run("margins_lub_no_tie")
    assert "FAIL LU.b: N+ Activ outside NWell at (2.500, 1.000) and no contacted substrate tie" in out
    assert code == 1


@pytest.mark.parametrize("name", ["margins_no_nplus", "margins_nplus_in_well"])
def test_cell_without_n_plus_is_not_applicable(run, name):
    code, out = run(name)
    assert (f"{name}: LU.b not applicable: no N+ Activ outside NWell "
            "(Activ under neither pSD nor nSD.block)") in out
    assert "LU.b largest" not in out
    assert code == 0, out


# wide-metal spacing

@pytest.mark.parametrize("name, line", [
    ("margins_m1e_inside", "Metal1 least margin 0.000 um (M1.e, space 0.220 um over a run of 1.005 um"),
    ("margins_m1f_inside", "Metal1 least margin 0.000 um (M1.f, space 0.600 um over a run of 10.005 um"),
    ("margins_mne_inside", "Metal3 least margin 0.000 um (Mn.e, space 0.240 um over a run of 1.005 um"),
    ("margins_mnf_inside", "Metal5 least margin 0.000 um (Mn.f, space 0.600 um over a run of 10.005 um"),
    ("margins_tm2br_inside", "TopMetal2 least margin 0.000 um (TM2.bR, space 5.000 um over a run of 50.005 um"),
])
def test_space_at_the_rule_passes(run, name, line):
    code, out = run(name)
    assert f"{name}: {line}" in out
    assert code == 0, out


@pytest.mark.parametrize("name, line", [
    ("margins_m1e_outside", "FAIL Metal1 least margin -0.005 um (M1.e, space 0.215 um over a run of 1.005 um"),
    ("margins_m1f_outside", "FAIL Metal1 least margin -0.005 um (M1.f, space 0.595 um over a run of 10.005 um"),
    ("margins_mne_outside", "FAIL Metal3 least margin -0.005 um (Mn.e, space 0.235 um over a run of 1.005 um"),
    ("margins_mnf_outside", "FAIL Metal5 least margin -0.005 um (Mn.f, space 0.595 um over a run of 10.005 um"),
    ("margins_tm2br_outside", "FAIL TopMetal2 least margin -0.005 um (TM2.bR, space 4.995 um over a run of 50.005 um"),
])
def test_space_one_step_short_fails(run, name, line):
    code, out = run(name)
    assert f"{name}: {line}" in out
    assert f"MARGINS FAIL {name}" in out
    assert code == 1


@pytest.mark.parametrize("name, line", [
    ("margins_m1e_short_run",
     "Metal1 no space below 10.220 um beside a line wider than 0.300 um over a run above 1.000 um"),
    ("margins_m1e_width_at_limit", "Metal1 no line wider than 0.300 um"),
    ("margins_mne_width_at_limit", "Metal3 no line wider than 0.390 um"),
    ("margins_tm2br_short_run",
     "TopMetal2 no space below 15.000 um beside a line wider than 5.000 um over a run above 50.000 um"),
])
def test_run_or_width_at_the_threshold_does_not_count(run, name, line):
    code, out = run(name)
    assert f"{name}: {line}\n" in out
    assert "wide-metal spacing not measured: no wide line has a neighbour in reach" in out
    assert code == 0, out


def test_m1f_short_run_leaves_m1e(run):
    code, out = run("margins_m1f_short_run")
    assert "Metal1 least margin 0.375 um (M1.e, space 0.595 um over a run of 10.000 um" in out
    assert code == 0, out


def test_m1e_picked_over_a_larger_m1f_margin(run):
    code, out = run("margins_m1_rules_order")
    assert "Metal1 least margin 0.010 um (M1.e, space 0.230 um over a run of 3.000 um" in out
    assert code == 0, out


@pytest.mark.parametrize("name, layer, rule", [
    ("margins_two_layers_metal1", "Metal1", "M1.e"),
    ("margins_two_layers_metal2", "Metal2", "Mn.e"),
])
def test_least_margin_over_layers(run, name, layer, rule):
    code, out = run(name)
    assert f"wide-metal spacing least margin 0.020 um on {layer} ({rule})" in out
    assert code == 0, out


@pytest.mark.parametrize("name, y", [("margins_two_spaces_north", 0.525), ("margins_two_spaces_south", -0.125)])
def test_least_space_of_one_line(run, name, y):
    code, out = run(name)
    assert "Metal1 least margin 0.030 um (M1.e, space 0.250 um over a run of 3.000 um" in out
    assert abs(location(out, "Metal1 least")[1] - y) <= GRID, out
    assert code == 0, out


def test_notch_of_one_polygon_counts(run):
    code, out = run("margins_notch")
    assert "FAIL Metal1 least margin -0.005 um (M1.e, space 0.215 um over a run of 2.840 um" in out
    assert code == 1


def test_absent_layers_are_no_failure(run):
    code, out = run("margins_mne_inside")
    for name in ("Metal1", "Metal2", "Metal4", "Metal5", "TopMetal2"):
        assert f"margins_mne_inside: {name} no shapes\n" in out
    assert code == 0, out


# inputs

def test_missing_file_is_refused(tmp_path, capsys):
    path = tmp_path / "absent.gds"
    assert margins.main([str(path)]) == margins.UNREADABLE
    assert capsys.readouterr().out == f"{path}: REFUSED {path} does not exist\nMARGINS REFUSED {path}\n"


def test_garbled_file_fails(tmp_path, capsys):
    path = draw("margins_lub_inside", tmp_path)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(path.read_bytes()[: path.stat().st_size // 2])
    assert margins.main([str(garbled)]) == margins.UNREADABLE
    out = capsys.readouterr().out
    assert f"{garbled}: REFUSED can't read {garbled}: " in out
    assert out.endswith(f"MARGINS REFUSED {garbled}\n")


def test_two_top_cells_fail(tmp_path, capsys):
    layout = db.Layout()
    layout.dbu = DBU
    for name in ("first", "second"):
        layout.create_cell(name)
    path = tmp_path / "two.gds"
    layout.write(str(path))
    assert margins.main([str(path)]) == margins.UNREADABLE
    assert "holds 2 top cells, not one" in capsys.readouterr().out


def test_unreadable_file_outranks_a_broken_rule(tmp_path, capsys):
    broken = draw("margins_m1e_outside", tmp_path)
    assert margins.main([str(broken), str(tmp_path / "absent.gds")]) == margins.UNREADABLE


def test_command_exit_codes(tmp_path, capsys):
    assert cli.main(["margins", str(draw("margins_m1e_inside", tmp_path))]) == 0
    assert cli.main(["margins", str(draw("margins_m1e_outside", tmp_path))]) == 1
    assert cli.main(["margins", str(tmp_path / "absent.gds")]) == 2


def test_margins_that_crash_are_no_broken_rule(tmp_path, monkeypatch, capsys):
    def crash(paths):
        raise KeyError("deliberate crash")

    monkeypatch.setattr(margins, "main", crash)
    assert cli.main(["margins", str(tmp_path / "any.gds")]) == margins.UNREADABLE
    assert "stopped before a verdict" in capsys.readouterr().err


# built cells

def test_collector_strip_of_the_leaf_is_measured(leaf, tmp_path, capsys):
    # the npn13G2 collector contact lies outside pSD and nSD.block, so it is N+ Activ in PWell
    code = margins.main([str(write_cell("hbt_pair", tmp_path))])
    out = capsys.readouterr().out
    assert "hbt_pair: LU.b largest distance from N+ Activ to a substrate tie" in out
    assert code == 0, out


def test_rings_alone_are_not_applicable(leaf, tmp_path, capsys):
    code = margins.main([str(write_cell(name, tmp_path)) for name in ("ptap_ring", "nwell_ring")])
    out = capsys.readouterr().out
    for name in ("ptap_ring", "nwell_ring"):
        assert f"{name}: LU.b not applicable" in out
    assert code == 0, out
