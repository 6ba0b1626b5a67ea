import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from orach_tiles.devices.rppd import interdigitate, resistance
from orach_tiles.primitives.rppd_string import STRING
from spice import simulate

ROOT = Path(__file__).resolve().parents[1]
MODELS = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def card_value(text, name):
    return float(re.search(rf"^\+?\s*{name}\s*=\s*([-+0-9.eE]+)", text, re.M).group(1))


def kit_unit_ohm(width, length):
    """One rppd segment from the kit's own card, read afresh: sheet over the widened body, plus both heads."""
    card = (MODELS / "resistors_mod.lib").read_text()
    body = card.split(".subckt rppd", 1)[1].split(".ends rppd", 1)[0]
    corner = (MODELS / "cornerRES.lib").read_text().split(".LIB res_typ", 1)[1]
    sheet = card_value(corner, r"\.param rsh_rppd ")
    head = card_value(body, "rzspec")
    # the subcircuit widens w to weff, and the r3_cmc card widens weff again by xw
    widening = float(re.search(r"weff=w\+([0-9.eE+-]+)", body).group(1)) * 1e6 + card_value(body, "xw")
    return sheet * length / (width + widening) + 2 * head / (width * 1e-6)


def run_string(folder):
    environment = dict(os.environ, HOME=str(folder / "home"))
    subprocess.run(["sh", str(ROOT / "scripts" / "netlist.sh"), "rppd_string"], env=environment, check=True,
                   capture_output=True)
    bench = (ROOT / "benches" / "string.sp").read_text().splitlines()
    deck = [bench[0],
            f".lib {MODELS / 'cornerRES.lib'} res_typ",
            f".include {ROOT / 'build' / 'netlist' / 'rppd_string.spice'}",
            *bench[1:]]
    return simulate("\n".join(deck) + "\n", folder)


def test_string_bench_against_the_kit_equation(tmp_path):
    figures = run_string(tmp_path)
    unit = kit_unit_ohm(STRING.width, STRING.length)
    units = sum(STRING.counts.values())

    # the card's field and self-heating terms at 9 uA are far below 0.05 %
    assert figures["r3_kohm"] * 1e3 == pytest.approx(STRING.counts["3"] * unit, rel=5e-4)
    assert figures["total_kohm"] * 1e3 == pytest.approx(units * unit, rel=5e-4)
    assert figures["ratio"] == pytest.approx(units / STRING.counts["3"], rel=1e-4)
    assert figures["ratio_error_pct"] == pytest.approx(0, abs=0.01)


def test_datasheet_equation_is_the_kit_card():
    assert resistance(STRING.width, STRING.length) == pytest.approx(kit_unit_ohm(STRING.width, STRING.length),
                                                                   rel=1e-9)


def test_interdigitated_rows_hold_every_unit_about_the_centre():
    rows = interdigitate(STRING.counts)
    assert rows[1] == rows[0][::-1]
    half = len(rows[0])
    for letter, count in STRING.counts.items():
        columns = [column for row in rows for column, found in enumerate(row) if found == letter]
        assert len(columns) == count
        assert sum(columns) * 2 == count * (half - 1)


def test_odd_count_is_refused():
    with pytest.raises(ValueError, match="even number"):
        interdigitate({"2": 2, "3": 3, "4": 54})


def test_committed_schematic_is_the_generator_output(tmp_path):
    written = tmp_path / "rppd_string.sch"
    subprocess.run([sys.executable, str(ROOT / "scripts" / "string_schematic.py"), str(written)], check=True,
                   cwd=ROOT)
    assert written.read_text() == (ROOT / "xschem" / "rppd_string.sch").read_text(), \
        "xschem/rppd_string.sch is out of date; run scripts/string_schematic.py"
