import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from orach_tiles.checks import ranges

try:
    import tomllib
except ModuleNotFoundError:
    import tomli as tomllib

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).with_name("cases")
CONFIG = ROOT / "signoff" / "tiles.toml"


@pytest.fixture(scope="session")
def fitted():
    return ranges.read_models()


@pytest.fixture
def run(fitted, capsys):
    def check(*paths):
        code = ranges.run([str(path) for path in paths], lambda path: ranges.check_file(path, fitted), "RANGES")
        return code, capsys.readouterr().out
    return check


def case(name):
    return CASES / f"{name}.spice"


# built cells

@pytest.fixture(scope="session")
def extracted():
    started = time.time()
    try:
        result = subprocess.run(["signoff", "extract", str(CONFIG.relative_to(ROOT))], cwd=ROOT,
                                capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        pytest.fail("no signoff command on the path")
    if result.returncode:
        pytest.fail(f"signoff extract failed ({result.returncode}):\n{result.stdout}{result.stderr}")
    return started


def test_built_netlists_within_the_fitted_range(fitted, extracted):
    cells = tomllib.loads(CONFIG.read_text())["library"]["cells"]
    paths, absent = [], []
    for cell in cells:
        for folder in ("netlist", "extracted"):
            path = ROOT / "build" / folder / f"{cell}.spice"
            if not path.is_file():
                absent.append(str(path.relative_to(ROOT)))
            elif folder == "extracted" and path.stat().st_mtime < extracted - 1:
                absent.append(f"{path.relative_to(ROOT)} (not rewritten by signoff extract)")
            else:
                paths.append(path.relative_to(ROOT))
    if absent:
        pytest.fail("no netlist for " + ", ".join(absent) + " (make netlists, signoff extract)")

    reports = [ranges.check_file(path, fitted) for path in paths]
    unread = [line for report in reports if report.unreadable for line in report.lines]
    if unread:
        pytest.fail("\n".join(unread))
    broken = [line for report in reports for line in report.lines if ": FAIL " in line]
    if broken:
        pytest.fail(f"{len(broken)} sg13_hv devices outside the fitted range:\n" + "\n".join(broken))


# bounds

BOUNDS = [
    ("nmos_l_low", "X0 (sg13_hv_nmos, line 3) l 0.449 um below the fitted 0.45 to 10 um"),
    ("nmos_l_high", "X0 (sg13_hv_nmos, line 3) l 10.001 um above the fitted 0.45 to 10 um"),
    ("pmos_l_low", "XM1 (sg13_hv_pmos, line 3) l 0.399 um below the fitted 0.4 to 10 um"),
    ("pmos_l_high", "XM1 (sg13_hv_pmos, line 3) l 10.001 um above the fitted 0.4 to 10 um"),
    ("w_low", "X0 (sg13_hv_nmos, line 3) w per finger 0.299 um below the fitted 0.3 to 10 um"),
    ("w_high", "X0 (sg13_hv_pmos, line 3) w per finger 10.001 um above the fitted 0.3 to 10 um"),
    ("fingers_low", "XM1 (sg13_hv_nmos, line 3) w per finger 0.299 um (w 0.598 um, ng 2) below the fitted 0.3 to 10"),
    ("fingers_high", "XM1 (sg13_hv_nmos, line 3) w per finger 10.05 um (w 20.1 um, ng 2) above the fitted 0.3 to 10"),
]


@pytest.mark.parametrize("bound", [bound for bound, _ in BOUNDS])
def test_device_on_the_bound_passes(run, bound):
    path = case(f"ranges_{bound}_inside")
    code, out = run(path)
    assert f"{path}: 1 sg13_hv devices, 0 outside the fitted range" in out
    assert "FAIL" not in out
    assert f"RANGES PASS {path}" in out
    assert code == 0, out


@pytest.mark.parametrize("bound, line", BOUNDS)
def test_device_just_past_the_bound_fails(run, bound, line):
    path = case(f"ranges_{bound}_past")
    code, out = run(path)
    assert f"{path}: FAIL {line}" in out
    assert f"RANGES FAIL {path}" in out
    assert code == 1


def test_continuation_lines_are_read(run):
    code, out = run(case("ranges_continuation_inside"))
    assert "1 sg13_hv devices, 0 outside" in out
    assert code == 0, out

    path = case("ranges_continuation_past")
    code, out = run(path)
    assert f"{path}: FAIL XM1 (sg13_hv_nmos, line 3) l 10.001 um above" in out
    assert "XM2" not in out
    assert "2 sg13_hv devices, 1 outside" in out
    assert code == 1


def test_other_devices_are_left_alone(run):
    code, out = run(case("ranges_other_devices"))
    assert "0 sg13_hv devices, 0 outside" in out
    assert code == 0, out


# unreadable netlists

@pytest.mark.parametrize("name, message", [
    ("ranges_garbled_w", "REFUSED line 3: XM1 sg13_hv_nmos: can't read w=8uu"),
    ("ranges_no_l", "REFUSED line 3: XM1 sg13_hv_nmos has no l"),
    ("ranges_empty", "REFUSED {path} is empty"),
    ("ranges_blank", "REFUSED the file holds only blank lines"),
    ("ranges_no_subckt", "REFUSED no .subckt in the file"),
    ("ranges_no_ends", "REFUSED the file ends inside a .subckt"),
])
def test_unreadable_netlist_is_refused(run, name, message):
    code, out = run(case(name))
    assert f"{case(name)}: {message.format(path=case(name))}" in out
    assert out.endswith(f"RANGES REFUSED {case(name)}\n") and "RANGES FAIL" not in out
    assert code == ranges.UNREADABLE


def test_missing_netlist_is_refused(run, tmp_path):
    code, out = run(tmp_path / "absent.spice")
    assert f"{tmp_path / 'absent.spice'}: REFUSED {tmp_path / 'absent.spice'} does not exist" in out
    assert out.endswith(f"RANGES REFUSED {tmp_path / 'absent.spice'}\n")
    assert code == ranges.UNREADABLE


def test_unreadable_file_outweighs_a_broken_range(run):
    code, out = run(case("ranges_nmos_l_low_past"), case("ranges_no_l"))
    assert code == ranges.UNREADABLE


@pytest.mark.parametrize("text, expected", [
    ("8u", 8e-6), ("300n", 300e-9), ("5p", 5e-12), ("2m", 2e-3), ("1meg", 1e6), ("1MEG", 1e6), ("10", 10.0),
    ("10e-6", 10e-6), ("1.5E-6", 1.5e-6), (".5u", 0.5e-6), ("1e-6u", 1e-12), ("-2k", -2e3),
])
def test_spice_values(text, expected):
    assert ranges.value(text) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u", "8uu", "8x", "1.2.3", "1e", "{wf}", "'2*wf'"])
def test_garbled_values_are_refused(text):
    with pytest.raises(ValueError):
        ranges.value(text)


# model file

def test_ranges_of_the_kit(fitted):
    assert fitted["sg13_hv_nmos"] == ranges.Fitted((0.45, 10.0), (0.30, 10.0))
    assert fitted["sg13_hv_pmos"] == ranges.Fitted((0.40, 10.0), (0.30, 10.0))


def edited_models(tmp_path, old, new):
    text = ranges.model_path().read_text()
    assert old in text
    path = tmp_path / "sg13g2_moshv_parm.lib"
    path.write_text(text.replace(old, new))
    return path


NMOS_LINE = "* Valid range for model:                L = (0.45 - 10)um   nmos\n"
PMOS_LINE = "*                                       L = (0.40 - 10)um   pmos\n"
WIDTH_LINE = "*                                       W = (0.30 - 10)um\n"


@pytest.mark.parametrize("old, new, message", [
    (NMOS_LINE, "", "range line outside a 'Valid range for model' block"),
    (NMOS_LINE + PMOS_LINE + WIDTH_LINE, "", "no 'Valid range for model' line"),
    (PMOS_LINE, "", "L range for nmos only"),
    (WIDTH_LINE, "", "no W range in the block"),
    ("(0.45 - 10)um", "(0.45 - lO)um", "can't read the range in 'L = (0.45 - lO)um   nmos'"),
    ("W = (0.30 - 10)um", "W = 0.30 to 10 um", "can't read the range in 'W = 0.30 to 10 um'"),
    ("(0.40 - 10)um", "(10 - 0.40)um", "range 10 to 0.4 um is empty"),
])
def test_edited_model_file_fails(tmp_path, old, new, message):
    with pytest.raises(ranges.ModelError, match=re.escape(message)):
        ranges.read_models(edited_models(tmp_path, old, new))


def test_model_blocks_that_disagree_fail(tmp_path):
    text = ranges.model_path().read_text()
    head, tail = text.split(NMOS_LINE, 1)
    path = tmp_path / "sg13g2_moshv_parm.lib"
    path.write_text(head + NMOS_LINE.replace("0.45", "0.50") + tail)
    with pytest.raises(ranges.ModelError, match="differ"):
        ranges.read_models(path)


def test_model_file_from_pdk_root(tmp_path, monkeypatch):
    kit = tmp_path / ranges.MODEL_FILE
    kit.parent.mkdir(parents=True)
    shutil.copy(ranges.model_path(), kit)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert ranges.model_path() == kit
    assert ranges.read_models()["sg13_hv_pmos"].length == (0.40, 10.0)

    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ranges.ModelError, match="can't read the model file .*nokit"):
        ranges.read_models()


# command

def command(*arguments, **environment):
    return subprocess.run([sys.executable, "-m", "orach_tiles.checks.ranges", *arguments], capture_output=True,
                          text=True, timeout=60, env={**os.environ, **environment})


def test_command_exit_codes(tmp_path):
    inside, past = case("ranges_fingers_high_inside"), case("ranges_fingers_high_past")
    result = command(str(inside))
    assert result.stdout.splitlines()[-1] == f"RANGES PASS {inside}"
    assert result.returncode == 0, result.stdout + result.stderr

    result = command(str(inside), str(past))
    assert f"RANGES FAIL {past}" in result.stdout
    assert result.returncode == 1, result.stdout + result.stderr

    result = command(str(case("ranges_garbled_w")))
    assert result.returncode == 2, result.stdout + result.stderr

    result = command(str(inside), PDK_ROOT=str(tmp_path / "nokit"))
    assert "ranges: can't read the model file" in result.stderr
    assert result.returncode == 2, result.stdout + result.stderr

    garbled = edited_models(tmp_path, "(0.30 - 10)um", "(0.30 - )um")
    result = command(str(inside), "--models", str(garbled))
    assert "can't read the range" in result.stderr
    assert result.returncode == 2, result.stdout + result.stderr


def test_help_gives_arguments_default_and_exit_codes():
    result = command("--help")
    out = " ".join(result.stdout.split())
    for word in ["NETLIST", "--models FILE", "(default: $PDK_ROOT/", "sg13g2_moshv_parm.lib)", "RANGES REFUSED",
                 "0 every device of every file is inside the range", "1 a device is outside it", "2 a file or"]:
        assert word in out, word
    assert result.returncode == 0


def test_folder_is_refused_as_a_folder(run, tmp_path):
    code, out = run(tmp_path)
    assert out.startswith(f"{tmp_path}: REFUSED {tmp_path} is a folder, not a netlist file\n")
    assert code == ranges.UNREADABLE
