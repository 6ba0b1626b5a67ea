import math
from pathlib import Path

import pytest

from conftest import script
from orach_tiles.sizing.design import DESIGN

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def deck():
    return script("ptat_core_deck")


@pytest.fixture(scope="module")
def opinion():
    return script("ptat_second_opinion")


def test_committed_decks_are_the_generators(deck, tmp_path):
    assert deck.main([str(DESIGN), "--out", str(tmp_path)]) == 0
    for name in ("ptat_core.sp", "ptat_core_mc.sp"):
        assert (tmp_path / name).read_text() == (ROOT / "benches" / name).read_text(), name


def test_decks_hold_the_design(deck):
    design, _ = deck.read_design(DESIGN)
    text = (ROOT / "benches" / "ptat_core.sp").read_text()
    assert text.count(" npn13G2 Nx=1 selft=0") == design["n1"] + design["n2"]
    assert text.count("XQ1_") == design["n1"] and text.count("XQ2_") == design["n2"]
    assert text.count("XMOUT_") == design["m"]
    assert text.count(" rppd w=") == design["r2_units"] + design["r3_units"] + design["r4_units"]
    assert text.count(" rsil w=") == 1


@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace("n1 = ", "# n1 = "), "missing n1"),
    (lambda text: text.replace("[design]\n", "[design]\nspare = 1\n"), "unknown spare"),
    (lambda text: text.replace("m = 14", 'm = "14"'), "m = '14'"),
    (lambda text: text.replace("m = 14", "m = 14.5"), "whole count"),
    (lambda text: text.replace("[predicted.tt]", "[predicted.typical]"), "no [design] or [predicted.tt]"),
    (lambda text: "[design\n" + text, ""),
])
def test_a_bad_design_is_refused(deck, tmp_path, edit, words, capsys):
    (tmp_path / "design.toml").write_text(edit(DESIGN.read_text()))
    assert deck.main([str(tmp_path / "design.toml"), "--out", str(tmp_path)]) == 2
    assert words in capsys.readouterr().err
    assert not (tmp_path / "ptat_core.sp").exists()


def test_a_missing_design_is_refused(deck, tmp_path):
    assert deck.main([str(tmp_path / "none.toml"), "--out", str(tmp_path)]) == 2


@pytest.mark.parametrize("measured, agrees", [(3.9499 * 1.0099, True), (3.9499 * 1.0101, False),
                                              (3.9499 * 0.9901, True), (3.9499 * 0.9899, False)])
def test_slope_agreement_both_sides(opinion, measured, agrees):
    assert opinion.within_share(measured, 3.9499, opinion.SLOPE_AGREEMENT) is agrees


@pytest.mark.parametrize("measured, agrees", [(0.449, True), (0.451, False), (0.351, True), (0.349, False)])
def test_linearity_agreement_both_sides(opinion, measured, agrees):
    assert opinion.within(measured, 0.4, opinion.LINEARITY_AGREEMENT) is agrees


@pytest.mark.parametrize("measured, agrees", [(1.19, True), (1.21, False), (0.81, True), (0.79, False)])
def test_sigma_agreement_both_sides(opinion, measured, agrees):
    assert opinion.within_share(measured, 1.0, opinion.SIGMA_AGREEMENT) is agrees


def test_comparison_refuses_what_is_not_a_number(opinion):
    with pytest.raises(opinion.Failed):
        opinion.within_share(float("nan"), 1.0, 0.2)
    with pytest.raises(opinion.Failed):
        opinion.within_share(1.0, 0.0, 0.2)
    with pytest.raises(opinion.Failed):
        opinion.within(float("inf"), 1.0, 0.05)


def test_terms_split_a_sample(opinion):
    nominal = {"dvbe_mv": 100.0, "gain": 12.0, "vptat_v": 1.2}
    thermal = opinion.BOLTZMANN * 300.15 / opinion.CHARGE
    mirror = 1.0 * thermal * math.log(1.001)

    # 0.1 % of mirror error and 10 uV of array offset, and a gain 0.1 % high
    sample = {"dvbe_mv": 100.0 + 1000 * mirror + 0.01, "mirror_error_pct": 0.1, "gain": 12.012, "reading_k": 300.0}
    found = opinion.terms([sample], nominal, 1.0)
    assert found["array"][0] == pytest.approx(10e-6 * 12 / 4e-3)
    assert found["mirror"][0] == pytest.approx(mirror * 12 / 4e-3)
    assert found["string"][0] == pytest.approx(0.001 * 1.2 / 4e-3)


def test_pooled_sigma(opinion):
    assert opinion.pooled_sigma([1.0, 3.0]) == pytest.approx(math.sqrt(2))
    with pytest.raises(opinion.Failed):
        opinion.pooled_sigma([1.0])


def test_a_run_that_fails_or_prints_too_little_stops_the_opinion(opinion, monkeypatch, tmp_path):
    monkeypatch.setattr(opinion, "simulate", lambda deck, folder: {"slope_mv_per_k": 4.0})
    with pytest.raises(opinion.Failed, match="inl_k"):
        opinion.run("* deck\n", tmp_path, ("slope_mv_per_k", "inl_k"))

    def broken(deck, folder):
        raise RuntimeError("ngspice failed")
    monkeypatch.setattr(opinion, "simulate", broken)
    with pytest.raises(opinion.Failed, match="ngspice failed"):
        opinion.run("* deck\n", tmp_path, ("slope_mv_per_k",))


def test_a_garbled_design_gives_exit_two(opinion, tmp_path):
    (tmp_path / "design.toml").write_text("[predicted\n")
    assert opinion.main([str(tmp_path / "design.toml"), "--runs", str(tmp_path)]) == 2
