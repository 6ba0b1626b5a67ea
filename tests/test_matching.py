import klayout.db as db
import pytest

from orach_tiles.build import write_cell
from orach_tiles.checks.matching import (Drawing, Report, agreed_centre, capacitor_sites, grown_inside, main,
                                         table_errors)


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
    assert "REFUSED no shapes on EmWind 33/0" in out
    assert out.endswith("MATCHING REFUSED no_emitter_windows\n")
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


def test_missing_file_is_refused(tmp_path, capsys):
    path = tmp_path / "absent.gds"
    assert main([str(path)]) == 2
    assert capsys.readouterr().out == f"{path}: REFUSED {path} does not exist\nMATCHING REFUSED {path}\n"


def test_garbled_file_fails(case, tmp_path, capsys):
    path, table = case("small_array")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(path.read_bytes()[: path.stat().st_size // 2])
    assert main([str(garbled)], table=table) == 2
    out = capsys.readouterr().out
    assert f"{garbled}: REFUSED can't read {garbled}: " in out
    assert out.endswith(f"MATCHING REFUSED {garbled}\n")


def test_built_cells_pass(leaf, tmp_path, capsys):
    paths = [str(write_cell(name, tmp_path)) for name in ("hbt_pair", "ptap_ring", "nwell_ring")]
    code = main(paths)
    out = capsys.readouterr().out
    assert "MATCHING PASS hbt_pair" in out and "MATCHING PASS ptap_ring" in out and "MATCHING PASS nwell_ring" in out
    assert ("ptap_ring: ring VSS is closed and contacted; the cell holds no unit site, "
            "so enclosure is not judged") in out
    assert code == 0, out


@pytest.mark.parametrize("name", [
    "nmos_diffpair",
    "pmos_diffpair",
    "nmos_mirror",
    "pmos_mirror",
])
def test_built_mos_cell_passes(leaf, tmp_path, capsys, name):
    code = main([str(write_cell(name, tmp_path))])
    out = capsys.readouterr().out
    assert f"MATCHING PASS {name}" in out
    assert code == 0, out


def test_built_stacked_mirror_reads_as_pmos_mirror(leaf, tmp_path, capsys):
    code = main([str(write_cell("nmos_mirror", tmp_path))])
    out = capsys.readouterr().out
    for line in ["5 rows of fingers, 1 end dummy at each end",
                 "REF active centroid (0.000, 17.560) um over 2 units, error 0.000 um",
                 "OUT active centroid (0.000, 17.560) um over 20 units, error 0.000 um",
                 "ring VSS is closed and contacted, and encloses 32 sites"]:
        assert f"nmos_mirror: {line}\n" in out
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
    assert out.splitlines() == ["hbt_pair: REFUSED units are read from leaf instances, so a flattened layout "
                                "can't be judged", "MATCHING REFUSED hbt_pair"]
    assert code == 2


@pytest.mark.parametrize("name, finding", [
    ("own_leaf_window_long", "FAIL emitter window at (11.600, 0.050) is 0.070 x 1.000 um, not the leaf's "
                             "0.070 x 0.900 um, so it is no unit"),
    ("own_leaf_window_one_step", "FAIL emitter window at (11.600, 0.002) is 0.070 x 0.905 um, not the leaf's "
                                 "0.070 x 0.900 um, so it is no unit"),
])
def test_leaf_copy_of_another_size_is_no_unit(case, capsys, name, finding):
    code, out = check(case(name), capsys)
    assert finding in out
    assert "FAIL Q2 dummy count 8, table states 9" in out
    assert code == 1


def test_leaf_sizes_without_a_majority_fail(case, capsys):
    code, out = check(case("own_leaf_window_half"), capsys)
    assert "FAIL the leaf cells draw 2 sizes of emitter window and no size holds a majority" in out
    assert code == 1


@pytest.mark.parametrize("name, finding", [
    ("table_without_base", "REFUSED table entry Q1 has no base"),
    ("table_ring_list", "REFUSED table rings must map each ring net to its tap (ptap or ntap)"),
])
def test_broken_table_cannot_be_judged(case, capsys, name, finding):
    code, out = check(case(name), capsys)
    assert finding in out
    assert out.splitlines()[-1].startswith("MATCHING REFUSED ") and "MATCHING FAIL" not in out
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


def test_ring_side_without_contacts_fails(case, capsys):
    code, out = check(case("ring_side_uncontacted"), capsys)
    assert "FAIL ring VSS: p+ tap at (-7.710, 12.645) is farther than 6.000 um (LU.d1) from a contact" in out
    assert code == 1, out


def test_reach_follows_the_tap_around_a_bend():
    # a U of two 10 um arms 0.4 um apart: the right arm's top is 1 um from the contact straight across,
    # but about 20 um along the tap
    tap = db.Region(db.Box(0, 0, 1600, 600)) + db.Region(db.Box(0, 0, 600, 10600)) + db.Region(db.Box(1000, 0, 1600, 10600))
    contact = db.Region(db.Box(220, 10220, 380, 10380))
    far = tap - grown_inside(contact, tap.merged(), 6000, 210)
    assert far.bbox() == db.Box(0, 0, 1600, 10600)
    assert far.interacting(db.Region(db.Box(1200, 10400, 1400, 10500))).count() == 1
    assert far.interacting(db.Region(db.Box(200, 5000, 400, 5100))).is_empty()


# Uncontacted runs along the left side of each ring, between the facing edges of the contacts either side.
# Each contact reaches 6 um along the tap (LU.d1 for p+, LU.d for n+), so a run passes up to 12 um.


@pytest.mark.parametrize("name, rule", [
    ("ptap_ring_run_inside", "p+ tap lies within 6.000 um (LU.d1)"),
    ("ptap_ring_run_at_limit", "p+ tap lies within 6.000 um (LU.d1)"),
    ("nwell_ring_run_inside", "n+ tap lies within 6.000 um (LU.d)"),
    ("ring_metal_island_inside", "p+ tap lies within 6.000 um (LU.d1)"),
])
def test_ring_run_within_reach_passes(case, capsys, name, rule):
    code, out = check(case(name), capsys)
    assert f"every part of its {rule} of a contact" in out
    assert code == 0, out


@pytest.mark.parametrize("name, finding", [
    ("ptap_ring_run_one_step_past", "FAIL ring VSS: p+ tap at (-7.710, 11.672) is farther than 6.000 um (LU.d1)"),
    ("ptap_ring_run_outside", "FAIL ring VSS: p+ tap at (-7.710, 11.740) is farther than 6.000 um (LU.d1)"),
    ("nwell_ring_run_one_step_past", "FAIL ring VDD: n+ tap at (-65.980, 9.587) is farther than 6.000 um (LU.d)"),
    ("nwell_ring_run_outside", "FAIL ring VDD: n+ tap at (-65.980, 9.660) is farther than 6.000 um (LU.d)"),
    # contacts that reach VSS only through the tap below them count for nothing
    ("ring_metal_island_outside", "FAIL ring VSS: p+ tap at (-7.710, 11.740) is farther than 6.000 um (LU.d1)"),
    ("ring_side_metal_island", "FAIL ring VSS: p+ tap at (-7.710, 12.282) is farther than 6.000 um (LU.d1)"),
    ("ring_side_metal_stripped", "FAIL ring VSS: p+ tap at (-7.710, 12.645) is farther than 6.000 um (LU.d1)"),
])
def test_ring_run_past_reach_fails(case, capsys, name, finding):
    code, out = check(case(name), capsys)
    assert f"{finding} from a contact joined to {finding.split()[2][:-1]} by metal" in out
    assert code == 1, out


# MOS cases
#
# mos_pair is drawn by the device generator with W = 1 um and L = 0.5 um. Along a row the strips are
# 0.34 um at an island's ends (Cnt.a + Cnt.f + Cnt.c) and 0.38 um inside it (Cnt.a + 2 Cnt.f), and the
# islands are Act.b = 0.21 um apart: a dummy island is 1.18 um, the unit island 0.34 + 4 x 0.5 + 3 x 0.38
# + 0.34 = 3.82 um, and the row 2 x 1.18 + 2 x 0.21 + 3.82 = 6.60 um, centred on x = 0. The finger
# centres are -2.71 and 2.71 (dummies) and -1.32, -0.44, 0.44, 1.32, with A on the first two in the bottom
# row and on the last two in the top row. The bottom row spans y = 0 to 1; each row's two gate levels
# reach 0.22 + 0.6 + 0.15 = 0.97 um towards the other row, 0.3 um apart, so the top row starts at
# 1 + 2 x 0.97 + 0.3 = 3.24. Centres y = 0.5 and 3.74, array y = (6 x 0.5 + 6 x 3.74) / 12 = 2.12.


@pytest.mark.parametrize("name", ["mos_pair", "mos_pair_pmos", "mos_mirror_pair", "nmos_diffpair_r90",
                                  "pmos_diffpair_m0"])
def test_mos_pattern_passes(case, capsys, name):
    code, out = check(case(name), capsys)
    assert "2 rows of fingers, 1 end dummy at each end" in out
    assert code == 0, out


def test_mos_centroid_one_step_off_passes(case, capsys):
    # A -1.32 to -1.30 and B 0.44 to 0.42: array x (0.02 - 0.02) / 12 = 0, A 0.02 / 4 = 0.005, B -0.005
    code, out = check(case("mos_centroid_one_step"), capsys)
    assert "array centroid (0.000, 2.120) um over 12 sites" in out
    assert "A active centroid (0.005, 2.120) um over 4 units, error 0.005 um" in out
    assert "B active centroid (-0.005, 2.120) um over 4 units, error 0.005 um" in out
    assert code == 0, out


def test_mos_centroid_two_steps_off_fails(case, capsys):
    # the same gates moved 0.04 um: A 0.04 / 4 = 0.010, B -0.010, array 0
    code, out = check(case("mos_centroid_two_steps"), capsys)
    assert "A active centroid (0.010, 2.120) um over 4 units, error 0.010 um" in out
    assert "FAIL A active centroid is off the array centroid by (0.010, 0.000) um" in out
    assert "FAIL B active centroid is off the array centroid by (-0.010, 0.000) um" in out
    assert code == 1


def test_mos_worst_error_a(case, capsys):
    # A +0.08 and B -0.02: array x 0.06 / 12 = 0.005, A 0.08 / 4 = 0.020, B -0.005
    code, out = check(case("mos_worst_a"), capsys)
    assert "array centroid (0.005, 2.120) um over 12 sites" in out
    assert "A active centroid (0.020, 2.120) um over 4 units, error 0.015 um" in out
    assert "B active centroid (-0.005, 2.120) um over 4 units, error 0.010 um" in out
    assert "worst centroid error 0.015 um (A)" in out
    assert code == 1


def test_mos_worst_error_b(case, capsys):
    # A -0.02 and B +0.08: array x 0.005, A -0.005, B 0.020
    code, out = check(case("mos_worst_b"), capsys)
    assert "A active centroid (-0.005, 2.120) um over 4 units, error 0.010 um" in out
    assert "B active centroid (0.020, 2.120) um over 4 units, error 0.015 um" in out
    assert "worst centroid error 0.015 um (B)" in out
    assert code == 1


def test_mos_swapped_units_fail(case, capsys):
    # BA over BA: A on 0.44 and 1.32 in both rows, so x = 0.88, and B at -0.88
    code, out = check(case("mos_swapped"), capsys)
    assert "FAIL A active centroid is off the array centroid by (0.880, 0.000) um" in out
    assert "FAIL B active centroid is off the array centroid by (-0.880, 0.000) um" in out
    assert code == 1


MOS_MUTANTS = {
    "mos_wrong_gate": "FAIL A unit at (0.440, 3.740): gate on GB, table states GA",
    "mos_end_dummy_missing": "FAIL row at y = 0.000 to 6.000 um: 0 end dummies at the west end, table states 1",
    "mos_end_dummies_2": "FAIL row at y = 0.000 to 1.000 um: 2 end dummies at the west end, table states 1",
    "mos_end_dummy_on_source": "FAIL end dummy at (-1.830, 0.500) is on S, table states VSS",
    "mos_dummy_mid_row": "FAIL dummy count: 1 dummy site on S, which no device of the table owns",
    "mos_dummy_row": "FAIL row at y = 9.560 to 10.560 um holds 1 dummy finger and no active finger",
    "mos_drain_one_way": ("FAIL A has 0 fingers with the drain to the west and 2 to the east, "
                          "where a matched device needs as many each way"),
    "mos_gate_one_step_long": ("is 1.000 um wide and 0.505 um long, not 1.000 by 0.500 um as the others, "
                               "so it is no unit"),
    "mos_turned_finger": ("FAIL finger at (0.000, 7.250) is turned against the others: its gate runs along x, "
                          "where the other gates run along y"),
    "mos_outside_thick_oxide": ("FAIL A unit at (-1.320, 0.500) is drawn as sg13_lv_nmos (no ThickGateOx over it), "
                                "table states sg13_hv_nmos"),
    "mos_partly_thick_oxide": "FAIL finger at (-1.320, 0.500) lies partly under ThickGateOx",
    "mos_pmos_against_nmos": ("FAIL A unit at (-1.320, 0.500) is drawn as sg13_hv_pmos (in pSD and NWell), "
                              "table states sg13_hv_nmos"),
}


@pytest.mark.parametrize("name", sorted(MOS_MUTANTS))
def test_mos_mutant_fails(case, capsys, name):
    code, out = check(case(name), capsys)
    assert MOS_MUTANTS[name] in out
    assert code == 1, out


def test_mos_wrong_gate_leaves_b_alone(case, capsys):
    code, out = check(case("mos_wrong_gate"), capsys)
    assert "FAIL A unit count 3, table states 4" in out
    assert not [line for line in out.splitlines() if "FAIL" in line and "B " in line], out


def test_mos_missing_end_dummy_moves_only_the_array(case, capsys):
    # the devices still agree, so the blame falls on a site outside them
    code, out = check(case("mos_end_dummy_missing"), capsys)
    assert "A active, B active agree on (0.000, 7.120) um" in out
    assert "FAIL the array centroid is off the centroid that every device agrees on" in out
    assert "FAIL A active" not in out and "FAIL B active" not in out


def test_mos_dummies_of_the_other_polarity_fail(case, capsys):
    code, out = check(case("mos_pmos_against_nmos"), capsys)
    assert "FAIL end dummy at (-2.710, 0.500) is drawn as sg13_hv_pmos, table states sg13_hv_nmos" in out


@pytest.mark.parametrize("name, finding", [
    ("mos_no_gate_layer", "REFUSED no shapes on GatPoly 5/0, needed for mos sites"),
    ("mos_no_thick_oxide", "REFUSED no shapes on ThickGateOx 44/0, needed for mos sites"),
    ("mos_table_without_model", "REFUSED table entry A has model None, not one of sg13_hv_nmos, sg13_hv_pmos"),
    ("mos_table_without_end_dummies", "REFUSED table lists MOS devices but no end_dummies count of zero or more"),
    ("mos_table_stack_zero", "REFUSED table entry A has stack 0, not a count of one gate or more"),
    ("mos_table_units_text", "REFUSED table entry A has units '4', not a count of zero or more"),
])
def test_mos_input_cannot_be_judged(case, capsys, name, finding):
    code, out = check(case(name), capsys)
    assert finding in out
    assert out.splitlines()[-1].startswith("MATCHING REFUSED ") and "MATCHING FAIL" not in out
    assert code == 2


# Stacked cases
#
# mos_stack_row is one row of A, two fingers of three gates of L = 0.5 um, 0.25 um apart (STACK_GAP), so a
# stack is 2.0 um long. The unit island is 0.34 + 2.0 + 0.38 + 2.0 + 0.34 = 5.06 um, centred on x = 0, so
# the stacks are centred on -1.19 and 1.19 and the end dummies, 2.68 um islands 0.21 um off, on -4.08 and 4.08.


@pytest.mark.parametrize("name", ["mos_stack_mirror", "mos_stack_row"])
def test_mos_stacks_pass(case, capsys, name):
    code, out = check(case(name), capsys)
    assert "1 end dummy at each end" in out
    assert "FAIL" not in out
    assert code == 0, out


def test_mos_stack_counts_as_one_site(case, capsys):
    code, out = check(case("mos_stack_row"), capsys)
    assert "1 row of fingers, 1 end dummy at each end" in out
    assert "array centroid (0.000, 0.500) um over 4 sites" in out
    assert "A active centroid (0.000, 0.500) um over 2 units, error 0.000 um" in out
    assert code == 0, out


def test_mos_stacks_of_two_against_three_fail(case, capsys):
    code, out = check(case("mos_stack_2_against_3"), capsys)
    assert "FAIL OUT unit at (-2.445, 0.500) is a stack of 2 gates, table states 3" in out
    assert "FAIL REF unit at (0.815, 0.500) is a stack of 2 gates, table states 3" in out
    assert "FAIL end dummy at (-4.075, 0.500) is a stack of 2 gates, table states 3" in out
    assert "FAIL REF unit count 0, table states 4" in out
    assert code == 1


@pytest.mark.parametrize("name, finding", [
    ("mos_stack_short", "FAIL A unit at (-1.190, 0.500) is a stack of 2 gates, table states 3"),
    ("mos_stack_long", "FAIL A unit at (1.190, 0.500) is a stack of 4 gates, table states 3"),
    ("mos_stack_dummy_short", "FAIL end dummy at (4.080, 0.500) is a stack of 2 gates, table states 3"),
    ("mos_stack_inner_labelled", "FAIL finger at (-1.940, 0.500) has no side on a drain net of the table: "
                                 "west on S and east on X"),
])
def test_mos_stack_of_another_count_fails(case, capsys, name, finding):
    code, out = check(case(name), capsys)
    assert finding in out
    assert code == 1, out


def test_garbled_mos_file_fails(case, tmp_path, capsys):
    path, table = case("mos_pair")
    garbled = tmp_path / "garbled_mos.gds"
    garbled.write_bytes(path.read_bytes()[: path.stat().st_size // 2])
    assert main([str(garbled)], table=table) == 2
    assert capsys.readouterr().out.endswith(f"MATCHING REFUSED {garbled}\n")


def test_missing_mos_file_fails(tmp_path, capsys):
    assert main([str(tmp_path / "absent.gds")], table="nmos_diffpair") == 2
    assert capsys.readouterr().out.endswith(f"MATCHING REFUSED {tmp_path / 'absent.gds'}\n")


# Island ends: the unit island of mos_pair rows holds two ends, and the end dummies stand on islands of their own


@pytest.mark.parametrize("name, finding", [
    ("mos_rows_not_mirrored", "FAIL A holds 4 of the 4 fingers at Activ island ends and B holds 0, "
                              "where their units are 8 and 8"),
    ("mos_rows_not_mirrored_a_short", "FAIL A holds 0 of the 4 fingers at Activ island ends and B holds 4, "
                                      "where their units are 8 and 8"),
    ("mos_ends_out_of_proportion", "FAIL A holds 2 of the 4 fingers at Activ island ends and B holds 2, "
                                   "where their units are 4 and 8"),
])
def test_mos_island_ends_out_of_proportion_fail(case, capsys, name, finding):
    code, out = check(case(name), capsys)
    assert finding in out
    assert [line for line in out.splitlines() if ": FAIL" in line] == [f"{name}: {finding}, so their shares "
                                                                       f"of the ends differ"]
    assert code == 1


@pytest.mark.parametrize("name, finding", [
    ("mos_pair", "fingers at Activ island ends: A 2 and B 2, in proportion to their units (4 and 4)"),
    ("mos_ends_in_proportion", "fingers at Activ island ends: A 2 and B 4, in proportion to their units (6 and 12)"),
    ("mos_mirror_pair", "every Activ island of the MOS devices ends in a dummy finger"),
])
def test_mos_island_ends_in_proportion_pass(case, capsys, name, finding):
    code, out = check(case(name), capsys)
    assert finding in out
    assert code == 0, out


# rppd cases
#
# rppd_string draws segments 2 um wide and 6 um long at a pitch of 3 um, so the centres are x = 1, 4, 7,
# 10, 13 and 16 and the array x = 8.5. The heads reach 0.2 + 0.16 + 0.07 = 0.43 um beyond each body. The
# bottom channel holds four tracks (VSS, P, A, B), 2 x 0.3 + 4 x 0.6 = 3.0 um, so the bottom row spans
# y = 3.43 to 9.43 (centre 6.43). The middle channel holds five (VSS, p1, b1, b3, p3), 3.6 um, so the top
# row starts at 9.43 + 0.43 + 3.6 + 0.43 = 13.89 (centre 16.89), and the array y = 11.66. R2 and R3 hold
# two units a row at columns whose mean is 8.5.


@pytest.mark.parametrize("name", ["rppd_string", "rppd_two_units"])
def test_rppd_pattern_passes(case, capsys, name):
    code, out = check(case(name), capsys)
    assert "1 end dummy at each end" in out
    assert code == 0, out


def test_two_series_units_are_one_resistor(case, capsys):
    # R3 runs from A over the unlabelled net b to B, and R2 from P over p to A
    code, out = check(case("rppd_two_units"), capsys)
    assert "R3 active centroid (8.500, 6.430) um over 2 units, error 0.000 um" in out
    assert "R2 active centroid (8.500, 6.430) um over 2 units, error 0.000 um" in out
    assert code == 0, out


def test_four_series_units_over_two_rows_are_one_resistor(case, capsys):
    code, out = check(case("rppd_string"), capsys)
    assert "array centroid (8.500, 11.660) um over 12 sites" in out
    assert "R2 active centroid (8.500, 11.660) um over 4 units, error 0.000 um" in out
    assert "R3 active centroid (8.500, 11.660) um over 4 units, error 0.000 um" in out
    assert "2 rows of segments, 1 end dummy at each end" in out
    assert code == 0, out


def test_port_between_units_keeps_two_resistors(case, capsys):
    code, out = check(case("rppd_port_between"), capsys)
    assert "Ra active centroid (8.500, 6.430) um over 2 units" in out
    assert "Rb active centroid (8.500, 6.430) um over 2 units" in out
    assert code == 0, out


def test_label_named_by_no_device_is_merged_through(case, capsys):
    code, out = check(case("rppd_label_between"), capsys)
    assert "R3 active centroid (8.500, 6.430) um over 4 units" in out
    assert code == 0, out


def test_branching_net_joins_no_units(case, capsys):
    code, out = check(case("rppd_branch"), capsys)
    for x, end in (("4.000", "A"), ("7.000", "B"), ("10.000", "C")):
        assert (f"rppd_branch: FAIL rppd chain of 1 segment at ({x}, 6.430) joins {end} and an unlabelled net, "
                f"which no resistor of the table joins\n") in out
    assert "rppd_branch: FAIL R3 unit count 0, table states 2\n" in out
    assert code == 1


def test_rppd_centroid_one_step_off_passes(case, capsys):
    # R2 at x = 4 to 4.02 and R3 at 7 to 6.98: array (0.02 - 0.02) / 12 = 0, R2 0.02 / 4 = 0.005, R3 -0.005
    code, out = check(case("rppd_centroid_one_step"), capsys)
    assert "array centroid (8.500, 11.660) um over 12 sites" in out
    assert "R2 active centroid (8.505, 11.660) um over 4 units, error 0.005 um" in out
    assert "R3 active centroid (8.495, 11.660) um over 4 units, error 0.005 um" in out
    assert code == 0, out


def test_rppd_centroid_two_steps_off_fails(case, capsys):
    code, out = check(case("rppd_centroid_two_steps"), capsys)
    assert "R2 active centroid (8.510, 11.660) um over 4 units, error 0.010 um" in out
    assert "FAIL R2 active centroid is off the array centroid by (0.010, 0.000) um" in out
    assert "FAIL R3 active centroid is off the array centroid by (-0.010, 0.000) um" in out
    assert code == 1


def test_rppd_worst_error_r2(case, capsys):
    # R2 +0.08 and R3 -0.02: array 0.06 / 12 = 0.005, R2 0.08 / 4 = 0.020, R3 -0.005
    code, out = check(case("rppd_worst_r2"), capsys)
    assert "array centroid (8.505, 11.660) um over 12 sites" in out
    assert "R2 active centroid (8.520, 11.660) um over 4 units, error 0.015 um" in out
    assert "R3 active centroid (8.495, 11.660) um over 4 units, error 0.010 um" in out
    assert "worst centroid error 0.015 um (R2)" in out
    assert code == 1


def test_rppd_worst_error_r3(case, capsys):
    # R2 -0.02 and R3 +0.08: array 0.005, R2 -0.005, R3 0.020
    code, out = check(case("rppd_worst_r3"), capsys)
    assert "R2 active centroid (8.495, 11.660) um over 4 units, error 0.010 um" in out
    assert "R3 active centroid (8.520, 11.660) um over 4 units, error 0.015 um" in out
    assert "worst centroid error 0.015 um (R3)" in out
    assert code == 1


def test_rppd_missing_end_dummy_fails(case, capsys):
    code, out = check(case("rppd_end_dummy_missing"), capsys)
    assert "FAIL row at y = 3.430 to 9.430 um: 0 end dummies at the west end, table states 1" in out
    assert "R2 active, R3 active agree on (8.500, 11.660) um" in out
    assert "FAIL the array centroid is off the centroid that every device agrees on" in out
    assert code == 1


RPPD_MUTANTS = {
    "rppd_outside_salblock": "FAIL rppd body at (4.000, 6.430) lies outside SalBlock, so it is no rppd segment",
    "rppd_segment_one_step_long": ("is 2.000 um wide and 6.005 um long, not 2.000 by 6.000 um as the others, "
                                   "so it is no unit"),
    "rppd_series_via_missing": ("FAIL rppd chain of 1 segment at (10.000, 6.430) joins B and an unlabelled net, "
                                "which no resistor of the table joins"),
    "rppd_loop": "FAIL rppd chain of 2 segments at (4.000, 5.230) closes on itself, so it has no ends",
    "rppd_parallel": "FAIL R3 is drawn as 2 chains between A and B, where a resistor is one series chain",
}


@pytest.mark.parametrize("name", sorted(RPPD_MUTANTS))
def test_rppd_mutant_fails(case, capsys, name):
    code, out = check(case(name), capsys)
    assert RPPD_MUTANTS[name] in out
    assert code == 1, out


# MIM cases
#
# cmim_shared_top draws 5 um plates on Metal5 plates 0.6 um wider each way, 2.8 um apart, so the pitch is
# 9 um and the 4 x 4 array has its centroid at (13.5, 13.5). C1 sits at (18, 9) and (9, 18), C2 at (9, 9)
# and (18, 18), and the twelve other sites are the dummy ring.


def test_shared_top_plate_keeps_two_capacitors(case, capsys):
    built = case("cmim_shared_top")
    path, _ = built
    layout = db.Layout()
    layout.read(str(path))
    drawing = Drawing(layout, layout.top_cells()[0])
    report = Report("cmim_shared_top")
    drawing.trace(report)
    plates = [site for site in capacitor_sites(drawing, report) if not site.is_dummy()]
    assert len(plates) == 4 and len({site.nets["top"] for site in plates}) == 1

    code, out = check(built, capsys)
    assert "C1 active centroid (13.500, 13.500) um over 2 units, error 0.000 um" in out
    assert "C2 active centroid (13.500, 13.500) um over 2 units, error 0.000 um" in out
    assert "12 ring dummies on the outer ring of the array" in out
    assert code == 0, out


def test_cmim_array_without_dummy_ring_passes(case, capsys):
    code, out = check(case("cmim_no_ring"), capsys)
    assert "0 ring dummies on the outer ring of the array" in out
    assert code == 0, out


def test_cmim_centroid_one_step_off_passes(case, capsys):
    # C1 at x = 18 to 18.01 and C2 at 9 to 8.99: array unmoved, C1 0.01 / 2 = 0.005, C2 -0.005
    code, out = check(case("cmim_centroid_one_step"), capsys)
    assert "array centroid (13.500, 13.500) um over 16 sites" in out
    assert "C1 active centroid (13.505, 13.500) um over 2 units, error 0.005 um" in out
    assert "C2 active centroid (13.495, 13.500) um over 2 units, error 0.005 um" in out
    assert code == 0, out


def test_cmim_centroid_two_steps_off_fails(case, capsys):
    code, out = check(case("cmim_centroid_two_steps"), capsys)
    assert "FAIL C1 active centroid is off the array centroid by (0.010, 0.000) um" in out
    assert "FAIL C2 active centroid is off the array centroid by (-0.010, 0.000) um" in out
    assert code == 1


def test_cmim_worst_error_c1(case, capsys):
    # C1 +0.16 and C2 -0.08: array 0.08 / 16 = 0.005, C1 0.08, C2 -0.04
    code, out = check(case("cmim_worst_c1"), capsys)
    assert "array centroid (13.505, 13.500) um over 16 sites" in out
    assert "C1 active centroid (13.580, 13.500) um over 2 units, error 0.075 um" in out
    assert "C2 active centroid (13.460, 13.500) um over 2 units, error 0.045 um" in out
    assert "worst centroid error 0.075 um (C1)" in out
    assert code == 1


def test_cmim_worst_error_c2(case, capsys):
    # C1 -0.08 and C2 +0.16: array 0.005, C1 -0.04, C2 0.08
    code, out = check(case("cmim_worst_c2"), capsys)
    assert "C1 active centroid (13.460, 13.500) um over 2 units, error 0.045 um" in out
    assert "C2 active centroid (13.580, 13.500) um over 2 units, error 0.075 um" in out
    assert "worst centroid error 0.075 um (C2)" in out
    assert code == 1


def test_cmim_ring_dummy_missing_fails(case, capsys):
    code, out = check(case("cmim_ring_dummy_missing"), capsys)
    assert "FAIL 11 ring dummies on the outer ring of the array, table states 12" in out
    assert "C1 active, C2 active agree on (13.500, 13.500) um" in out
    assert code == 1


CMIM_MUTANTS = {
    "cmim_top_without_vmim": "FAIL C1 unit at (18.000, 9.000): top on an unlabelled net, table states S",
    "cmim_unit_on_ring": ("FAIL MIM plate at (0.000, 0.000) on the outer ring of the array is no dummy: "
                          "top on S, bottom on B1"),
    "cmim_plate_one_step_wide": "is 5.000 x 5.005 um, not 5.000 x 5.000 um as the others, so it is no unit",
}


@pytest.mark.parametrize("name", sorted(CMIM_MUTANTS))
def test_cmim_mutant_fails(case, capsys, name):
    code, out = check(case(name), capsys)
    assert CMIM_MUTANTS[name] in out
    assert code == 1, out


@pytest.mark.parametrize("name, finding", [
    ("rppd_no_polyres", "REFUSED no shapes on PolyRes 128/0, needed for resistor sites"),
    ("rppd_table_three_ends", "REFUSED table entry R3 has ends ['A', 'B', 'P'], not two different nets"),
    ("rppd_table_without_end_dummies", "REFUSED table lists resistors but no end_dummies count of zero or more"),
    ("cmim_no_vmim_layer", "REFUSED no shapes on Vmim 129/0, needed for capacitor sites"),
    ("cmim_table_without_ring_dummies", "REFUSED table lists capacitors but no ring_dummies count of zero or more"),
])
def test_passive_input_cannot_be_judged(case, capsys, name, finding):
    code, out = check(case(name), capsys)
    assert finding in out
    assert out.splitlines()[-1].startswith("MATCHING REFUSED ") and "MATCHING FAIL" not in out
    assert code == 2


@pytest.mark.parametrize("name", ["rppd_string", "cmim_shared_top"])
def test_garbled_passive_file_fails(case, tmp_path, capsys, name):
    path, table = case(name)
    garbled = tmp_path / f"garbled_{name}.gds"
    garbled.write_bytes(path.read_bytes()[: path.stat().st_size // 2])
    assert main([str(garbled)], table=table) == 2
    assert capsys.readouterr().out.endswith(f"MATCHING REFUSED {garbled}\n")


@pytest.mark.parametrize("name", ["rppd_string", "cmim_shared_top"])
def test_missing_passive_file_fails(case, tmp_path, capsys, name):
    _, table = case(name)
    assert main([str(tmp_path / "absent.gds")], table=table) == 2
    assert capsys.readouterr().out.endswith(f"MATCHING REFUSED {tmp_path / 'absent.gds'}\n")


# HBT dummy ring cases
#
# hbt_ring draws 6 x 6 leaves at a pitch of 5.8 um by 6.21 um, so the array centroid is (14.5, 15.525). Q2
# holds the inner sites (2, 1), (4, 2), (1, 3) and (3, 4) (column, row), Q1 the other twelve inner sites,
# both point-symmetric about the centroid, and the twenty sites around them are dummies on VSS.


def test_hbt_dummy_ring_passes(case, capsys):
    code, out = check(case("hbt_ring"), capsys)
    assert "hbt_ring: 20 ring dummies on the outer ring of the array\n" in out
    assert "Q1 active centroid (14.500, 15.525) um over 12 units, error 0.000 um" in out
    assert "Q2 active centroid (14.500, 15.525) um over 4 units, error 0.000 um" in out
    assert code == 0, out


def test_hbt_ring_dummy_missing_fails(case, capsys):
    # without (0, 2): x = 36 x 14.5 / 35 = 14.914, y = (36 x 15.525 - 2 x 6.21) / 35 = 15.614
    code, out = check(case("hbt_ring_dummy_missing"), capsys)
    assert "FAIL 19 ring dummies on the outer ring of the array, table states 20" in out
    assert "array centroid (14.914, 15.614) um over 35 sites" in out
    assert "FAIL the array centroid is off the centroid that every device agrees on" in out
    assert "is no dummy" not in out
    assert code == 1


def test_hbt_unit_on_ring_fails(case, capsys):
    # Q2 on rows 0, 2, 3 and 4: y = 9 / 4 x 6.21 = 13.9725, 1.5525 um below the array, printed half to even
    code, out = check(case("hbt_ring_q2_on_ring"), capsys)
    assert ("FAIL npn13G2 unit at (11.600, 0.000) on the outer ring of the array is no dummy: "
            "collector on C2, base on B2, emitter on E") in out
    assert "FAIL 19 ring dummies on the outer ring of the array, table states 20" in out
    assert "FAIL dummy count: 1 dummy site on VSS, which no device of the table owns" in out
    assert ("FAIL Q2 active centroid is off the array centroid by (0.000, -1.552) um, "
            "limit 0.005 um in x and y") in out
    assert "FAIL Q1" not in out
    assert code == 1


def test_hbt_ring_dummy_on_another_net_fails(case, capsys):
    code, out = check(case("hbt_ring_dummy_on_vdd"), capsys)
    assert [line for line in out.splitlines() if ": FAIL" in line] == [
        "hbt_ring_dummy_on_vdd: FAIL ring dummy at (0.000, 18.630) is on VDD, table states VSS"]
    assert code == 1


@pytest.mark.parametrize("name, stated", [("hbt_ring_table_19", 19), ("hbt_ring_table_21", 21)])
def test_hbt_ring_count_one_off_the_table_fails(case, capsys, name, stated):
    code, out = check(case(name), capsys)
    assert [line for line in out.splitlines() if ": FAIL" in line] == [
        f"{name}: FAIL 20 ring dummies on the outer ring of the array, table states {stated}"]
    assert code == 1


@pytest.mark.parametrize("name, finding", [
    ("hbt_ring_table_text", "REFUSED table has ring_dummies 'twenty', not a count of zero or more"),
    ("hbt_ring_table_negative", "REFUSED table has ring_dummies -1, not a count of zero or more"),
    ("hbt_ring_table_owned_dummies", "REFUSED table states ring_dummies and Q2 owns dummies on VSS too, "
                                     "so a dummy on VSS can't be told to the ring or to Q2"),
    ("hbt_ring_table_with_capacitor", "REFUSED table lists HBTs and capacitors, so its ring_dummies count "
                                      "can't be given to one array"),
])
def test_hbt_ring_table_cannot_be_used(case, capsys, name, finding):
    code, out = check(case(name), capsys)
    assert f"{name}: {finding}\n" in out
    assert out.splitlines()[-1] == f"MATCHING REFUSED {name}" and "MATCHING FAIL" not in out
    assert code == 2


HBT_RING_TABLE = {
    "devices": {"Q1": {"kind": "hbt", "collector": "C1", "base": "B1", "emitter": "E", "units": 12, "dummies": 0},
                "Q2": {"kind": "hbt", "collector": "C2", "base": "B2", "emitter": "E", "units": 4, "dummies": 0}},
    "rings": {"VSS": "ptap"}, "dummy_net": "VSS", "ring_dummies": 20}


@pytest.mark.parametrize("changes, errors", [
    ({}, []),
    ({"ring_dummies": 0}, []),
    ({"ring_dummies": True}, ["table has ring_dummies True, not a count of zero or more"]),
    ({"ring_dummies": 20.0}, ["table has ring_dummies 20.0, not a count of zero or more"]),
    ({"dummy_net": None}, ["table asks for ring dummies but names no dummy net"]),
    # dummies that Q2 owns on a net of their own are told from the ring's by their net
    ({"Q2": {"dummies": 4, "dummy_net": "VDUM"}}, []),
    ({"Q2": {"dummies": 4, "dummy_net": "VSS"}}, ["table states ring_dummies and Q2 owns dummies on VSS too, "
                                                  "so a dummy on VSS can't be told to the ring or to Q2"]),
])
def test_hbt_ring_table_rules(changes, errors):
    table = HBT_RING_TABLE | {key: value for key, value in changes.items() if key != "Q2"}
    table["devices"] = HBT_RING_TABLE["devices"] | {"Q2": HBT_RING_TABLE["devices"]["Q2"] | changes.get("Q2", {})}
    assert table_errors(table) == errors


def test_hbt_table_may_leave_out_ring_dummies():
    table = {key: value for key, value in HBT_RING_TABLE.items() if key != "ring_dummies"}
    table["devices"] = HBT_RING_TABLE["devices"] | {"Q2": HBT_RING_TABLE["devices"]["Q2"] | {"dummies": 20}}
    assert table_errors(table) == []


def hbt_array_pattern():
    """26 x 22 sites with hbt_array's counts, rows from the bottom: a ring of dummies around 24 x 20 units.

    Q2 takes the inner sites whose column and row add up to 3 modulo 5, four in each column, which is
    symmetric about the centre of the array, and Q1 the rest. The drawn cell uses another lattice of
    its own; this one is kept apart from the generator, so that the check is tested on a fixed input.
    """
    rows = []
    for row in range(22):
        line = ""
        for column in range(26):
            if row in (0, 21) or column in (0, 25):
                line += "D"
            else:
                line += "B" if (column + row) % 5 == 3 else "A"
        rows.append(line)
    return rows


def replaced(rows, column, row, letter):
    return [line[:column] + letter + line[column + 1:] if number == row else line for number, line in enumerate(rows)]


# hbt_array: array centroid (12.5 x 5.8, 10.5 x 6.21) = (72.5, 65.205) over 572 sites


def test_hbt_array_dummy_ring_passes(case, capsys):
    rows = hbt_array_pattern()
    assert sum(line.count("A") for line in rows) == 384 and sum(line.count("B") for line in rows) == 96
    code, out = check(case("hbt_array", rows), capsys)
    assert "hbt_array: 92 ring dummies on the outer ring of the array\n" in out
    assert "array centroid (72.500, 65.205) um over 572 sites" in out
    assert "Q2 active centroid (72.500, 65.205) um over 96 units, error 0.000 um" in out
    assert code == 0, out


def test_hbt_array_q2_unit_moved_onto_ring_fails(case, capsys):
    # Q2 at (2, 1) swapped with the dummy below it: Q2 y moves by -6.21 / 96 = -0.065 um
    rows = replaced(replaced(hbt_array_pattern(), 2, 1, "D"), 2, 0, "B")
    code, out = check(case("hbt_array", rows), capsys)
    assert [line for line in out.splitlines() if ": FAIL" in line] == [
        "hbt_array: FAIL npn13G2 unit at (11.600, 0.000) on the outer ring of the array is no dummy: "
        "collector on C2, base on B2, emitter on E",
        "hbt_array: FAIL 91 ring dummies on the outer ring of the array, table states 92",
        "hbt_array: FAIL dummy count: 1 dummy site on VSS, which no device of the table owns",
        "hbt_array: FAIL Q2 active centroid is off the array centroid by (0.000, -0.065) um, "
        "limit 0.005 um in x and y"]
    assert code == 1


def test_hbt_array_ring_dummy_missing_fails(case, capsys):
    # the corner dummy gone: the array moves by (72.5, 65.205) / 571 = (0.127, 0.114) um
    rows = replaced(hbt_array_pattern(), 0, 0, ".")
    code, out = check(case("hbt_array", rows), capsys)
    assert [line for line in out.splitlines() if ": FAIL" in line] == [
        "hbt_array: FAIL 91 ring dummies on the outer ring of the array, table states 92",
        "hbt_array: FAIL the array centroid is off the centroid that every device agrees on by (0.127, 0.114) um, "
        "so a site outside the devices moved it"]
    assert code == 1
