from orach_tiles.build import write_cell
from orach_tiles.checks.matching import main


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
    assert code == 1


def test_small_array_passes(case, capsys):
    code, out = check(case("small_array"), capsys)
    assert "ring VSS is closed and contacted, and encloses 9 sites" in out
    assert code == 0, out


def test_ring_gap_fails(case, capsys):
    code, out = check(case("ring_gap"), capsys)
    assert "FAIL ring closure: the tap active contacted on VSS has no closed loop" in out
    assert code == 1


def test_leaf_substrate_rings_are_no_guard_ring(case, capsys):
    code, out = check(case("leaf_rings_only"), capsys)
    assert "FAIL ring closure: no loop of tap active contacted on VSS encloses every site (at most 1 of 9)" in out
    assert code == 1


def test_missing_emitter_layer_fails(case, capsys):
    code, out = check(case("no_emitter_windows"), capsys)
    assert "FAIL no shapes on EmWind 33/0" in out
    assert code == 1


def test_worst_error_q1(case, capsys):
    # array x 52.56 / 9 = 5.84, Q1 23.56 / 4 = 5.89, Q2 5.80
    code, out = check(case("worst_q1"), capsys)
    assert "Q2 active centroid (5.800, 6.210) um over 1 unit, error 0.040 um" in out
    assert "worst centroid error 0.050 um (Q1)" in out
    assert code == 1


def test_worst_error_q2(case, capsys):
    # array x 52.38 / 9 = 5.82, Q1 5.80, Q2 5.98
    code, out = check(case("worst_q2"), capsys)
    assert "Q1 active centroid (5.800, 6.210) um over 4 units, error 0.020 um" in out
    assert "worst centroid error 0.160 um (Q2)" in out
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
    paths = [str(write_cell(name, tmp_path)) for name in ("hbt_pair", "ptap_ring")]
    code = main(paths)
    out = capsys.readouterr().out
    assert "MATCHING PASS hbt_pair" in out and "MATCHING PASS ptap_ring" in out
    assert code == 0, out
