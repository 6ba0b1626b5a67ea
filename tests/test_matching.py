import pytest

from orach_tiles.build import write_cell
from orach_tiles.checks.matching import agreed_centre, main


def check(built, capsys):
    path, table = built
    code = main([str(path)], table=table)
    return code, capsys.readouterr().out


def test_pair_pattern_passes(case, capsys):
    code, out = check(case("pair"), capsys)
    assert code == 0, out


def test_centroid_one_step_off_passes(case, capsys):
    code, out = check(case("centroid_one_step"), capsys)
    assert "Q1 active centroid (11.610, 12.420) um over 10 units, error 0.005 um" in out
    assert code == 0, out


def test_centroid_two_steps_off_fails(case, capsys):
    code, out = check(case("centroid_two_steps"), capsys)
    assert "Q1 active centroid (11.620, 12.420) um over 10 units, error 0.010 um" in out
    assert "FAIL Q1 active centroid" in out
    assert code == 1


def test_q2_on_corner_fails(case, capsys):
    code, out = check(case("q2_corner"), capsys)
    assert "FAIL Q2 active centroid" in out
    assert code == 1


def test_eight_dummies_against_nine_fails(case, capsys):
    code, out = check(case("dummies_8"), capsys)
    assert "FAIL Q2 dummy count 8, table states 9" in out
    assert "FAIL Q2 with dummies centroid" in out
    assert not [line for line in out.splitlines() if "FAIL" in line and "Q1" in line], out
    assert code == 1


def test_small_array_passes(case, capsys):
    code, out = check(case("small_array"), capsys)
    assert "ring VSS is closed and contacted, and encloses 9 sites" in out
    assert code == 0, out


def test_ring_gap_fails(case, capsys):
    code, out = check(case("ring_gap"), capsys)
    assert "FAIL ring VSS is open: the p+ tap contacted on VSS has no closed loop" in out
    assert code == 1


def test_leaf_substrate_rings_are_no_guard_ring(case, capsys):
    code, out = check(case("leaf_rings_only"), capsys)
    assert ("FAIL ring VSS does not enclose the array: no loop of p+ tap contacted on VSS encloses every site "
            "(at most 1 of 9)") in out
    assert code == 1


def test_missing_emitter_layer_fails(case, capsys):
    code, out = check(case("no_emitter_windows"), capsys)
    assert "FAIL no shapes on EmWind 33/0" in out
    assert code == 2


def test_worst_error_q1(case, capsys):
    # array x 52.56 / 9 = 5.84, Q1 23.56 / 4 = 5.89, Q2 5.80
    code, out = check(case("worst_q1"), capsys)
    assert "Q2 active centroid (5.800, 6.210) um over 1 unit, error 0.040 um" in out
    assert "worst centroid error 0.050 um (Q1)" in out

    # Q2 and its dummies still agree, so only Q1 is blamed
    assert "Q2 active, Q2 with dummies agree on (5.800, 6.210) um" in out
    assert [line for line in out.splitlines() if ": FAIL" in line] == [
        "worst_q1: FAIL Q1 active centroid is off the array centroid by (0.050, 0.000) um, limit 0.005 um in x and y"]
    assert code == 1


def test_worst_error_q2(case, capsys):
    # array x 52.38 / 9 = 5.82, Q1 5.80, Q2 5.98
    code, out = check(case("worst_q2"), capsys)
    assert "Q1 active centroid (5.800, 6.210) um over 4 units, error 0.020 um" in out
    assert "worst centroid error 0.160 um (Q2)" in out

    # Q1 5.800, Q2 5.980 and Q2 with dummies 5.836 share no point, so each is held to the array
    assert "agree on" not in out
    assert "FAIL Q1 active centroid" in out and "FAIL Q2 active centroid" in out
    assert code == 1


def test_centroids_by_hand(case, capsys):
    # sites: Q1 (0, 0), dummies (5.8, 0) and (0, 6.21), Q2 (5.84, 6.19)
    # array: x = 11.64 / 4 = 2.91, y = 12.40 / 4 = 3.10
    # Q2 with dummies: x = 11.64 / 3 = 3.88, y = 12.40 / 3 = 4.1333
    # errors: Q1 max(2.91, 3.10), Q2 max(2.93, 3.09), Q2 with dummies max(0.97, 1.0333)
    code, out = check(case("hand_centroids"), capsys)
    for line in [
        "array centroid (2.910, 3.100) um over 4 sites",
        "Q1 active centroid (0.000, 0.000) um over 1 unit, error 3.100 um",
        "Q2 active centroid (5.840, 6.190) um over 1 unit, error 3.090 um",
        "Q2 with dummies centroid (3.880, 4.133) um over 1 unit and 2 dummies, error 1.033 um",
        "worst centroid error 3.100 um (Q1)",
    ]:
        assert f"hand_centroids: {line}\n" in out
    assert code == 1


def test_missing_file_fails(tmp_path, capsys):
    assert main([str(tmp_path / "absent.gds")]) == 2
    assert "MATCHING FAIL absent" in capsys.readouterr().out


def test_garbled_file_fails(case, tmp_path, capsys):
    path, table = case("small_array")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(path.read_bytes()[: path.stat().st_size // 2])
    assert main([str(garbled)], table=table) == 2
    assert "MATCHING FAIL garbled" in capsys.readouterr().out


def test_built_cells_pass(leaf, tmp_path, capsys):
    paths = [str(write_cell(name, tmp_path)) for name in ("hbt_pair", "ptap_ring", "nwell_ring")]
    code = main(paths)
    out = capsys.readouterr().out
    assert "MATCHING PASS hbt_pair" in out and "MATCHING PASS ptap_ring" in out and "MATCHING PASS nwell_ring" in out
    assert ("ptap_ring: ring VSS is closed and contacted; the cell holds no unit site, "
            "so enclosure is not judged") in out
    assert code == 0, out


MUTANTS = {
    "q1_base_slit_metal1": "FAIL Q1 unit at (5.800, 0.000): base on an unlabelled net, table states B1",
    "q1_base_slit_metal2": "FAIL Q1 unit at (5.800, 0.000): base on an unlabelled net, table states B1",
    "q2_base_slit_metal1": "FAIL Q2 unit at (11.600, 12.420): base on an unlabelled net, table states B2",
    "q2_base_slit_metal2": "FAIL Q2 unit at (11.600, 12.420): base on an unlabelled net, table states B2",
    "q1_emitter_floats": "FAIL Q1 unit at (5.800, 0.000): emitter on an unlabelled net, table states E",
    "q2_emitter_floats": "FAIL Q2 unit at (11.600, 12.420): emitter on an unlabelled net, table states E",
    "q1_base_on_b2": "FAIL Q1 unit at (0.000, 12.420): base on B2, table states B1",
    "q2_base_on_b1": "FAIL Q2 unit at (11.600, 12.420): base on B1, table states B2",
    "doubled_window": ("FAIL emitter window at (5.800, 0.450) is 0.070 x 1.800 um, not the leaf's 0.070 x 0.900 um, "
                       "so it is no unit"),
    "turned_unit": ("FAIL Q1 unit at (0.000, 0.000) is turned against the others: collector to the south and base "
                    "to the north, where the other sites have them to the north and the south"),
    "port_e_missing": "FAIL port E (Q1 emitter): no label in the top cell",
    "e_label_on_c1": "FAIL labels C1, E are on one net",
    "label_off_metal": "FAIL label B1 at (11.600, 12.420) lies on no Metal4 shape",
    "nwell_ring_gap": "FAIL ring VDD is open: the n+ tap contacted on VDD has no closed loop",
    "nwell_ring_uncontacted": "FAIL ring VDD: no n+ tap is contacted on VDD",
    "nwell_ring_wrong_net": "FAIL ring VDD: no net is labelled VDD in the top cell",
    "ptap_ring_as_ntap": "FAIL ring VSS: no n+ tap is contacted on VSS",
}


@pytest.mark.parametrize("name", sorted(MUTANTS))
def test_mutant_fails(case, capsys, name):
    code, out = check(case(name), capsys)
    assert MUTANTS[name] in out
    assert code == 1, out


@pytest.mark.parametrize("name", ["pair_m0", "pair_m90", "pair_r90", "pair_r180", "pair_r270", "small_array_r90"])
def test_turned_cell_passes(case, capsys, name):
    code, out = check(case(name), capsys)
    assert code == 0, out


def test_single_units_count_for_their_device(case, capsys):
    # a slit or a floating emitter takes the unit from Q1's count too
    code, out = check(case("q1_emitter_floats"), capsys)
    assert "FAIL Q1 unit count 9, table states 10" in out
    assert "FAIL Q2" not in out


def test_window_one_step_long_fails(case, capsys):
    code, out = check(case("window_one_step"), capsys)
    assert "is 0.070 x 0.905 um, not the leaf's 0.070 x 0.900 um, so it is no unit" in out
    assert code == 1


def test_no_facing_in_majority_fails(case, capsys):
    code, out = check(case("turned_half"), capsys)
    assert "FAIL the unit sites face 2 ways and no way holds a majority" in out
    assert code == 1


def test_flat_cell_cannot_be_judged(case, capsys):
    code, out = check(case("pair_flat"), capsys)
    assert "FAIL the leaf cells draw 0 sizes of emitter window, not one" in out
    assert code == 2


@pytest.mark.parametrize("name, finding", [
    ("table_without_base", "FAIL table entry Q1 has no base"),
    ("table_ring_list", "FAIL table rings must map each ring net to its tap (ptap or ntap)"),
])
def test_broken_table_cannot_be_judged(case, capsys, name, finding):
    code, out = check(case(name), capsys)
    assert finding in out
    assert code == 2


@pytest.mark.parametrize("order", [1, -1])
def test_agreed_centre_takes_the_widest_agreement(order):
    # 0 and 8 each agree with 4 only; 4 agrees with both, so it is the reference in either order
    groups = [("a", (0, 0)), ("b", (4, 0)), ("c", (8, 0))][::order]
    centre, names = agreed_centre(groups, (100, 0), 5)
    assert centre == (4, 0) and sorted(names) == ["a", "b", "c"]


@pytest.mark.parametrize("order", [1, -1])
def test_agreed_centre_breaks_a_tie_towards_the_array(order):
    # all three lie within 2 of each other, so each is agreed by all and the one nearest the array wins
    groups = [("a", (0, 0)), ("b", (2, 0)), ("c", (2, 2))][::order]
    assert agreed_centre(groups, (3, 3), 2)[0] == (2, 2)
    assert agreed_centre(groups, (-1, 0), 2)[0] == (0, 0)


def test_agreed_centre_needs_a_strict_majority():
    assert agreed_centre([("a", (0, 0)), ("b", (10, 0))], (5, 0), 5) is None


@pytest.mark.xfail(strict=True, reason="listed miss: the ring must be contacted somewhere, not along its "
                                       "whole length, so a side without contacts passes")
def test_ring_side_without_contacts_fails(case, capsys):
    code, out = check(case("ring_side_uncontacted"), capsys)
    assert code == 1, out
