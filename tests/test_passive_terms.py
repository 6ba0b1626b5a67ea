import math
import os
import re
from pathlib import Path

import pytest

from spice import agrees, simulate

ROOT = Path(__file__).resolve().parents[1]
MODELS = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
SAMPLES = 300

# a 300-draw sigma of two pooled devices scatters by about 3 %
AGREEMENT = 0.15


def mismatch_card():
    rppd = (MODELS / "resistors_mod_mismatch.lib").read_text()
    rppd = rppd.split(".subckt rppd", 1)[1].split(".ends rppd", 1)[0]
    terms = {name: float(re.search(rf"^\+{name}=([0-9.eE+-]+)", rppd, re.M).group(1))
             for name in ("smm_rsh", "smm_w", "smm_l")}
    cmim = (MODELS / "capacitors_mod_mismatch.lib").read_text()
    cmim = cmim.split(".subckt cap_cmim", 1)[1].split(".ends cap_cmim", 1)[0]
    terms["cmim"] = 100 * float(re.search(r"agauss\(1,\s*([0-9.eE+-]+)", cmim).group(1))
    return terms


def rppd_sigma_pct(terms, width, length):
    """Per-device sigma of an rppd body in %: sheet over the area, width and length over the other side."""
    return math.sqrt(terms["smm_rsh"] ** 2 / (width * length)
                     + (100 * terms["smm_w"] / width) ** 2 / length
                     + (100 * terms["smm_l"] / length) ** 2 / width)


def cmim_sigma_pct(terms, side):
    return terms["cmim"] / side


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    deck = (ROOT / "benches" / "passive_terms.sp").read_text()
    assert "let samples = 1000\n" in deck
    return simulate(deck.replace("let samples = 1000\n", f"let samples = {SAMPLES}\n"),
                    tmp_path_factory.mktemp("passive_terms"))


def test_rppd_terms_match_card(figures):
    terms = mismatch_card()
    assert figures["samples"] == SAMPLES
    assert agrees(figures["sigma_r24_pct"], rppd_sigma_pct(terms, 3, 24), AGREEMENT)
    assert agrees(figures["sigma_r8_pct"], rppd_sigma_pct(terms, 1, 8), AGREEMENT)


def test_cmim_terms_match_card(figures):
    terms = mismatch_card()
    assert agrees(figures["sigma_c25_pct"], cmim_sigma_pct(terms, 25), AGREEMENT)
    assert agrees(figures["sigma_c10_pct"], cmim_sigma_pct(terms, 10), AGREEMENT)


def test_unit_values_are_the_kit_figures(figures):
    # 1.5 fF/um2 over the plate, and the unit segment within the mismatch library's one-sigma offset
    assert figures["c25_pf"] == pytest.approx(1.5e-3 * 625, rel=0.01)
    assert figures["r24_ohm"] == pytest.approx(2095, rel=0.005)


def test_agreement_limit_both_sides():
    assert agrees(1.14, 1.0, AGREEMENT)
    assert not agrees(1.16, 1.0, AGREEMENT)
    assert agrees(0.86, 1.0, AGREEMENT)
    assert not agrees(0.84, 1.0, AGREEMENT)
    assert not agrees(2.0, 1.0, AGREEMENT)
    assert not agrees(0.5, 1.0, AGREEMENT)


def test_sigma_falls_with_size():
    terms = {"smm_rsh": 1.5, "smm_w": 0.01, "smm_l": 0.01, "cmim": 1.0}
    assert rppd_sigma_pct(terms, 3, 24) < rppd_sigma_pct(terms, 1, 8)
    assert cmim_sigma_pct(terms, 25) == pytest.approx(0.04)
