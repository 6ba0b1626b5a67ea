import math
import os
import re
from pathlib import Path

import pytest

from spice import simulate

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = os.environ.get("PDK_ROOT", "")
MODELS = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# 200 values hold sigma to about 5 %, so 25 % is five of those and still catches a factor of 2
SMALL_RUN = 100
SIGMA_TOLERANCE = 0.25


def card_text(name):
    assert PDK_ROOT and MODELS.is_dir(), "the IHP PDK is not under $PDK_ROOT"
    text = (MODELS / name).read_text(errors="replace")
    return text.split(".subckt npn13G2 ", 1)[1].split(".ends", 1)[0]


def emission_voltage_mv():
    body = card_text("sg13g2_hbt_mod_mismatch.lib")
    nf = float(re.search(r"^\+\s*nf\s*=\s*([-+0-9.eE]+)", body, re.M).group(1))
    assert float(re.search(r"^\+\s*tnom\s*=\s*([-+0-9.eE]+)", body, re.M).group(1)) == 27
    return 1000 * nf * BOLTZMANN / CHARGE * (27 + 273.15)


def area_sigma():
    body = card_text("sg13g2_hbt_mod_mismatch.lib")
    draws = re.findall(r"agauss\(\s*1\s*,\s*([0-9.eE+-]+)\s*,", body)
    assert len(draws) == 1, f"expected one mismatch draw per npn13G2 instance, found {draws}"
    return float(draws[0])


def test_unit_spread_matches_area_term(tmp_path):
    deck = (ROOT / "benches" / "unit_spread.sp").read_text()
    assert "let samples = 2000\n" in deck
    figures = simulate(deck.replace("let samples = 2000\n", f"let samples = {SMALL_RUN}\n"), tmp_path)
    assert figures.get("samples") == SMALL_RUN, figures

    # VBE = nf VT ln(IC / (area IS)), so a small area spread gives nf VT times its sigma
    expected_mv = emission_voltage_mv() * area_sigma()
    assert figures["sigma_vbe_mv"] == pytest.approx(expected_mv, rel=SIGMA_TOLERANCE)

    # each instance draws its own area
    assert figures["sigma_diff_mv"] == pytest.approx(figures["sigma_vbe_mv"], rel=SIGMA_TOLERANCE)


def test_area_acts_through_saturation_current(tmp_path):
    figures = simulate((ROOT / "benches" / "unit_area.sp").read_text(), tmp_path)
    ideal_mv = -emission_voltage_mv() * math.log(1.1)

    # the reverse Early voltage (ver = 5.3 V) adds about 0.6 % to the ideal law
    assert figures["area_shift_mv"] == pytest.approx(ideal_mv, rel=0.02)
    assert figures["vbic_is_shift_mv"] == pytest.approx(ideal_mv, rel=0.02)
    for name in ("vbic_ibei", "vbic_re", "vbic_rbx", "vbic_rcx", "vbic_cje", "vbic_cjc"):
        assert abs(figures[f"{name}_shift_mv"]) < 0.01, name
