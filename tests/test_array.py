import subprocess
import sys

import pytest

from orach_tiles.devices.npn_array import NpnArray
from orach_tiles.primitives import hbt_array

from conftest import ROOT


def neighbours(pattern, column, row):
    for dx in (-1, 0, 1):
        for dy in (-1, 0, 1):
            x, y = column + dx, row + dy
            if (dx, dy) != (0, 0) and 0 <= y < len(pattern) and 0 <= x < len(pattern[y]):
                yield pattern[y][x]


def test_counts_follow_the_sizing_design(leaf):
    n1, n2 = hbt_array.design_counts()
    table = hbt_array.MATCHING
    assert (table["devices"]["Q1"]["units"], table["devices"]["Q2"]["units"]) == (n1, n2) == (384, 96)
    assert table["ring_dummies"] == 92
    assert len(hbt_array.PATTERN) == 22 and {len(line) for line in hbt_array.PATTERN} == {26}


def test_ring_is_all_dummies_and_the_inside_has_none(leaf):
    pattern = hbt_array.PATTERN
    assert set(pattern[0]) == set(pattern[-1]) == {"D"}
    assert all(line[0] == line[-1] == "D" and "D" not in line[1:-1] for line in pattern[1:-1])


def test_pattern_is_its_own_half_turn(leaf):
    pattern = hbt_array.PATTERN
    assert [line[::-1] for line in reversed(pattern)] == pattern


def test_q2_is_spread_and_never_a_block(leaf):
    pattern = hbt_array.PATTERN
    inner = [line[1:-1] for line in pattern[1:-1]]
    for row, line in enumerate(pattern):
        for column, letter in enumerate(line):
            if letter == "B":
                assert "B" not in set(neighbours(pattern, column, row)), (column, row)
    assert {line.count("B") for line in inner} == {4, 5}
    assert {column.count("B") for column in map("".join, zip(*inner))} == {4}


def test_lattice_of_the_chosen_grid():
    assert hbt_array.lattice(24, 20, 96) == (5, 2, 3)


@pytest.mark.parametrize("columns, rows, n2, words", [
    (24, 20, 97, "97 units of Q2 can't be spread evenly over 480 sites"),
    (24, 20, 0, "0 units of Q2 can't be spread evenly over 480 sites"),
    (4, 4, 8, "no even lattice spreads 8 units of Q2 over 4 x 4 sites"),
])
def test_lattice_refuses(columns, rows, n2, words):
    with pytest.raises(ValueError, match=words):
        hbt_array.lattice(columns, rows, n2)


def test_unfilled_grid_is_refused(leaf):
    with pytest.raises(ValueError, match="383 \\+ 96 units leave 1 sites of a 24 x 20 grid empty"):
        hbt_array.pattern(383, 96)


def test_design_counts_need_the_design(tmp_path):
    missing = tmp_path / "ptat_design.toml"
    with pytest.raises(FileNotFoundError):
        hbt_array.design_counts(missing)
    missing.write_text("[design]\nn1 = 384\n")
    with pytest.raises(KeyError):
        hbt_array.design_counts(missing)


@pytest.mark.parametrize("pattern, ties, words", [
    (["AB", "A"], False, "equally long"),
    (["AX", "AB"], False, "hold only"),
    (["AB.", "BAD"], True, "without empty sites"),
])
def test_array_generator_refuses(pattern, ties, words):
    with pytest.raises(ValueError, match=words):
        NpnArray("nocell", pattern, ties=ties)


def test_map_from_the_gds_is_the_pattern(leaf, tmp_path):
    from orach_tiles.build import write_cell

    path = write_cell("hbt_array", tmp_path)
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "array_map.py"), str(path)], capture_output=True,
                         text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert lines[:-1] == list(reversed(hbt_array.PATTERN))
    assert lines[-1] == "A (Q1 on C1) 384, B (Q2 on C2) 96, D (dummy on VSS) 92, other 0"


def test_map_refuses_a_file_without_units(leaf, tmp_path):
    from orach_tiles.build import write_cell

    path = write_cell("ptap_ring", tmp_path)
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "array_map.py"), str(path)], capture_output=True,
                         text=True, timeout=300)
    assert run.returncode == 2
    assert "no unit map" in run.stderr
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "array_map.py"), str(tmp_path / "absent.gds")],
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 2
