import math
import os
import re
from pathlib import Path

import pytest

from orach_tiles.primitives.cmim_array import ARRAY
from spice import simulate

ROOT = Path(__file__).resolve().parents[1]
MODELS = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def emission_coefficient():
    text = (MODELS / "sg13g2_hbt_mod.lib").read_text(errors="replace")
    body = text.split(".model npn13G2_NX_vbic", 1)[1].split(".ends", 1)[0]
    return float(re.search(r"^\+\s*nf\s*=\s*([-+0-9.eE]+)", body, re.M).group(1))


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    return simulate((ROOT / "benches" / "alpha.sp").read_text(), tmp_path_factory.mktemp("alpha"))


def test_dvbe_is_the_diode_law(figures):
    expected = 1000 * BOLTZMANN / CHARGE * (27 + 273.15) * math.log(20) * emission_coefficient()
    for level in ("10n", "100n", "1u"):
        assert figures[f"dvbe_{level}_mv"] == pytest.approx(expected, rel=0.02), level
    assert figures["ic_1u_na"] == pytest.approx(1000, rel=1e-6)


def test_alpha_of_the_array_lies_in_the_unit_current_range(figures):
    alpha = ARRAY.counts["DVBE"] / ARRAY.counts["VBE"]
    assert alpha == round(alpha)
    assert figures["alpha_100n"] <= alpha <= figures["alpha_1u"]
    assert figures["alpha_10n"] < figures["alpha_100n"] < figures["alpha_1u"]
