import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from orach_tiles import cli
from orach_tiles.build import write_cell
from orach_tiles.checks import matching

ROOT = Path(__file__).resolve().parents[1]
LEAF_SCRIPT = ROOT / "src" / "orach_tiles" / "devices" / "npn_leaf.py"
KIT_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
TIMEOUT = 120


def run(command, cwd, env=None, drop=()):
    environment = {name: value for name, value in (env or os.environ).items() if name not in drop}
    return subprocess.run(command, cwd=cwd, env=environment, capture_output=True, text=True, timeout=TIMEOUT)


def make(arguments, cwd, env=None, drop=()):
    # a make that runs these tests passes its own level and flags down, which changes what make prints
    inherited = ["MAKEFLAGS", "MAKELEVEL", "MFLAGS", "MAKEOVERRIDES"]
    return run(["make"] + arguments, cwd, env, drop=list(drop) + inherited)


def copy_repo(folder):
    copy = folder / "repo"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(
        ".git", ".venv", "build", "__pycache__", ".pytest_cache", "*.egg-info"))
    return copy


def orach_tiles(*arguments, cwd, env=None):
    script = Path(sys.executable).with_name("orach-tiles")
    command = [str(script)] if script.exists() else [sys.executable, "-m", "orach_tiles.cli"]
    return run(command + list(arguments), cwd, env)


# make

def test_make_without_the_kit_names_its_folder(tmp_path):
    repo = copy_repo(tmp_path)

    # setup counts as done, so that the default goal reaches the leaf without an install
    script = repo / ".venv" / "bin" / "orach-tiles"
    script.parent.mkdir(parents=True)
    script.touch()

    kit = tmp_path / "nokit" / "ihp-sg13g2"
    result = make([], repo, os.environ | {"PDK_ROOT": str(tmp_path / "nokit")}, drop=["KLAYOUT_PATH"])
    assert result.returncode != 0
    assert f"no IHP SG13G2 kit at {kit}" in result.stderr
    assert "klayout" not in result.stdout
    assert not (repo / "build" / "leaf" / "npn13G2_unit.gds").exists()


def test_make_defaults_to_the_machine_kit(tmp_path):
    repo = copy_repo(tmp_path)
    result = make(["-n", "build/leaf/npn13G2_unit.gds"], repo, drop=["PDK_ROOT", "KLAYOUT_PATH"])
    assert result.returncode == 0, result.stderr
    assert "KLAYOUT_PATH=/opt/pdk/ihp-sg13g2/libs.tech/klayout" in result.stdout


def test_make_leaf_with_wrong_klayout_path_leaves_no_leaf(tmp_path):
    assert (KIT_ROOT / "ihp-sg13g2").is_dir(), f"no kit at {KIT_ROOT}/ihp-sg13g2 for this test"
    repo = copy_repo(tmp_path)

    # an empty leaf from an earlier failed run must not count as built
    stale = repo / "build" / "leaf" / "npn13G2_unit.gds"
    stale.parent.mkdir(parents=True)
    stale.touch()
    os.utime(stale, (0, 0))

    wrong = tmp_path / "nokit" / "ihp-sg13g2" / "libs.tech" / "klayout"
    env = os.environ | {"PDK_ROOT": str(KIT_ROOT), "KLAYOUT_PATH": str(wrong)}
    result = make(["leaf"], repo, env)
    assert result.returncode != 0
    assert "npn_leaf: the kit's SG13_dev library is not loaded" in result.stderr
    assert f"KLAYOUT_PATH folder {wrong} does not exist" in result.stderr
    assert not stale.exists()


def test_make_leaf_fails_when_klayout_writes_nothing(tmp_path):
    assert (KIT_ROOT / "ihp-sg13g2").is_dir(), f"no kit at {KIT_ROOT}/ihp-sg13g2 for this test"
    repo = copy_repo(tmp_path)

    # a klayout stand-in that exits 0 and writes nothing
    result = make(["leaf", "KLAYOUT=true"], repo, os.environ | {"PDK_ROOT": str(KIT_ROOT)})
    assert result.returncode != 0
    assert "klayout wrote no leaf to build/leaf/npn13G2_unit.gds" in result.stderr
    assert not (repo / "build" / "leaf" / "npn13G2_unit.gds").exists()


def test_make_ends_with_the_signoff_verdicts(tmp_path):
    repo = copy_repo(tmp_path)
    result = make(["-n", "signoff"], repo)
    assert result.returncode == 0, result.stderr
    recipe = result.stdout
    assert recipe.index("signoff run $config") < recipe.index("sign-off verdicts:")
    last = recipe[recipe.index("sign-off verdicts:"):]
    assert 'echo "$config: ${verdict:-signoff run printed nothing}"' in last
    assert "tail -n 1" in last
    assert last.index("tail -n 1") < last.index("signoff/pending")
    assert last.rstrip().endswith("exit $status")

    # CI ends on the same target
    commands = [line.strip() for line in (ROOT / ".ci" / "run").read_text().splitlines()
                if line.strip() and not line.lstrip().startswith("#")]
    assert commands[-1].startswith("make ") and commands[-1].endswith(" signoff")


# leaf script

@pytest.mark.parametrize("where", ["nokit", "not_the_kit"])
def test_leaf_script_with_wrong_klayout_path(tmp_path, where):
    if where == "nokit":
        folder = tmp_path / "nokit" / "ihp-sg13g2" / "libs.tech" / "klayout"
        said = f"KLAYOUT_PATH folder {folder} does not exist"
    else:
        folder = tmp_path / "klayout"
        folder.mkdir()
        said = f"KLAYOUT_PATH folder {folder} is not the kit's klayout folder"
    out = tmp_path / "leaf" / "npn13G2_unit.gds"
    out.parent.mkdir()
    env = os.environ | {"KLAYOUT_PATH": str(folder), "PDK_ROOT": str(tmp_path / "nokit")}
    result = run(["klayout", "-zz", "-r", str(LEAF_SCRIPT), "-rd", f"out={out}"], tmp_path, env)
    assert result.returncode != 0
    assert said in result.stderr
    assert f"no ihp-sg13g2 kit at {tmp_path / 'nokit' / 'ihp-sg13g2'}" in result.stderr
    assert f"npn_leaf: no leaf written to {out}" in result.stderr
    assert not any(out.parent.iterdir())


# netlist script

@pytest.fixture
def netlist_repo(tmp_path):
    repo = tmp_path / "repo"
    for folder in ("scripts", "xschem"):
        shutil.copytree(ROOT / folder, repo / folder)
    return repo


def netlist(repo, tmp_path, env):
    environment = os.environ | {"HOME": str(tmp_path / "home")} | env
    return run(["sh", "scripts/netlist.sh", "hbt_pair"], repo, environment, drop=[] if "PDK_ROOT" in env else ["PDK_ROOT"])


def test_netlist_without_pdk_root(netlist_repo, tmp_path):
    result = netlist(netlist_repo, tmp_path, {})
    assert result.returncode != 0
    assert "netlist.sh: PDK_ROOT is not set" in result.stderr


def test_netlist_with_nokit(netlist_repo, tmp_path):
    result = netlist(netlist_repo, tmp_path, {"PDK_ROOT": str(tmp_path / "nokit")})
    assert result.returncode != 0
    assert f"netlist.sh: no IHP SG13G2 kit at {tmp_path / 'nokit' / 'ihp-sg13g2'}" in result.stderr
    assert not (netlist_repo / "build" / "netlist" / "hbt_pair.spice").exists()


def test_netlist_with_a_kit_without_xschemrc(netlist_repo, tmp_path):
    (tmp_path / "nokit" / "ihp-sg13g2").mkdir(parents=True)
    result = netlist(netlist_repo, tmp_path, {"PDK_ROOT": str(tmp_path / "nokit")})
    assert result.returncode != 0
    assert f"has no xschemrc at {tmp_path / 'nokit' / 'ihp-sg13g2' / 'libs.tech' / 'xschem' / 'xschemrc'}" in result.stderr


def test_netlist_shows_the_log_when_xschem_fails(netlist_repo, tmp_path):
    assert (KIT_ROOT / "ihp-sg13g2").is_dir(), f"no kit at {KIT_ROOT}/ihp-sg13g2 for this test"
    stand_in = tmp_path / "bin" / "xschem"
    stand_in.parent.mkdir()
    stand_in.write_text("#!/bin/sh\necho 'xschem stand-in: deliberate failure'\nexit 3\n")
    stand_in.chmod(0o755)
    env = {"PDK_ROOT": str(KIT_ROOT), "PATH": f"{stand_in.parent}{os.pathsep}{os.environ['PATH']}"}
    result = netlist(netlist_repo, tmp_path, env)
    assert result.returncode != 0
    assert "netlist.sh: xschem exited with 3" in result.stderr
    assert "xschem stand-in: deliberate failure" in result.stderr
    assert not (netlist_repo / "build" / "netlist" / "hbt_pair.spice").exists()


def test_netlist_fails_on_missing_symbols(netlist_repo, tmp_path):
    rcfile = tmp_path / "nokit" / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"
    rcfile.parent.mkdir(parents=True)
    rcfile.write_text("# no symbol paths\n")
    result = netlist(netlist_repo, tmp_path, {"PDK_ROOT": str(tmp_path / "nokit")})
    assert result.returncode != 0
    assert "netlist.sh: xschem found no symbol for" in result.stderr
    assert "npn13G2  IS MISSING" in result.stderr
    assert not (netlist_repo / "build" / "netlist" / "hbt_pair.spice").exists()


# orach-tiles gds

def test_gds_with_an_unknown_cell_writes_nothing(tmp_path):
    result = orach_tiles("gds", "hbt_pair", "nocell", "--out", "out", cwd=tmp_path)
    assert result.returncode != 0
    assert ("no cell nocell; cells are cmim_array, hbt_array, hbt_pair, nmos_diffpair, nmos_mirror, nwell_ring, pmos_diffpair, "
            "pmos_mirror, ptap_ring, rppd_string") in result.stderr
    assert not any(tmp_path.iterdir())


def test_gds_without_the_leaf_says_so(tmp_path):
    missing = tmp_path / "leaf" / "npn13G2_unit.gds"
    result = orach_tiles("gds", "hbt_pair", "--out", "out", cwd=tmp_path, env=os.environ | {"ORACH_LEAF": str(missing)})
    assert result.returncode == 1
    assert f"hbt_pair not written: {missing} is missing" in result.stderr
    assert not (tmp_path / "out" / "hbt_pair.gds").exists()


def broken_write(cell, filename, options):
    Path(filename).write_bytes(b"partial")
    raise RuntimeError("deliberate write failure")


def test_failed_write_keeps_the_old_file(leaf, tmp_path, monkeypatch, capsys):
    old = tmp_path / "ptap_ring.gds"
    old.write_bytes(b"old layout")
    monkeypatch.setattr(db.Cell, "write", broken_write)
    assert cli.main(["gds", "ptap_ring", "--out", str(tmp_path)]) == 1
    assert "ptap_ring not written: deliberate write failure" in capsys.readouterr().err
    assert old.read_bytes() == b"old layout"
    assert list(tmp_path.iterdir()) == [old]


def test_failed_write_leaves_no_file(leaf, tmp_path, monkeypatch):
    monkeypatch.setattr(db.Cell, "write", broken_write)
    with pytest.raises(RuntimeError):
        write_cell("hbt_pair", tmp_path)
    assert not any(tmp_path.iterdir())


# orach-tiles check, from a folder that holds nothing of the repo

def test_check_exit_codes_from_another_folder(case, tmp_path):
    good = write_cell("hbt_pair", tmp_path)
    broken, table = case("dummies_8")
    assert table == "hbt_pair"
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(good.read_bytes()[: good.stat().st_size // 2])

    result = orach_tiles("check", good.name, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "MATCHING PASS hbt_pair" in result.stdout

    result = orach_tiles("check", broken.name, "--table", table, cwd=tmp_path)
    assert result.returncode == 1, result.stdout + result.stderr
    assert "FAIL Q2 dummy count 8, table states 9" in result.stdout

    for name in ("absent.gds", garbled.name):
        result = orach_tiles("check", name, cwd=tmp_path)
        assert result.returncode == 2, result.stdout + result.stderr
        assert result.stdout.endswith(f"MATCHING REFUSED {name}\n")

    # an unreadable file outranks a broken rule in the same call
    result = orach_tiles("check", broken.name, "absent.gds", "--table", table, cwd=tmp_path)
    assert result.returncode == 2


def test_check_that_crashes_is_no_broken_rule(tmp_path, monkeypatch, capsys):
    def crash(paths, table=None):
        raise KeyError("deliberate crash")

    monkeypatch.setattr(matching, "main", crash)
    assert cli.main(["check", str(tmp_path / "any.gds")]) == matching.UNREADABLE
    assert "stopped before a verdict" in capsys.readouterr().err


def test_check_that_crashes_on_one_file_refuses_it_and_goes_on(leaf, tmp_path, monkeypatch, capsys):
    good = write_cell("ptap_ring", tmp_path)
    real = matching.check_file

    def crash_on_any(path, table=None):
        if Path(path).name == "any.gds":
            raise KeyError("deliberate crash")
        return real(path, table)

    monkeypatch.setattr(matching, "check_file", crash_on_any)
    assert matching.main([str(tmp_path / "any.gds"), str(good)]) == matching.UNREADABLE
    captured = capsys.readouterr()
    assert f"MATCHING REFUSED {tmp_path / 'any.gds'}\n" in captured.out
    assert "MATCHING PASS ptap_ring" in captured.out
    assert f"stopped on {tmp_path / 'any.gds'} before a verdict" in captured.err


# refusals, named by what the path is

def refusals(tmp_path):
    empty = tmp_path / "empty.gds"
    empty.touch()
    folder = tmp_path / "folder"
    folder.mkdir()
    text = tmp_path / "text.gds"
    text.write_text("not a layout\n")
    return [(empty, f"{empty} is empty"), (folder, f"{folder} is a folder, not a GDS file"),
            (tmp_path / "absent.gds", f"{tmp_path / 'absent.gds'} does not exist"),
            (text, f"can't read {text}: it is in no layout format that KLayout reads")]


@pytest.mark.parametrize("command, verdict", [("check", "MATCHING"), ("margins", "MARGINS")])
def test_unreadable_paths_are_refused_by_name(tmp_path, capsys, command, verdict):
    for path, reason in refusals(tmp_path):
        assert cli.main([command, str(path)]) == 2
        out = capsys.readouterr().out
        assert out == f"{path}: REFUSED {reason}\n{verdict} REFUSED {path}\n"
        assert "Stream has unknown format" not in out and "FAIL" not in out


def test_unknown_table_names_the_tables(leaf, tmp_path, capsys):
    good = write_cell("ptap_ring", tmp_path)
    assert cli.main(["check", str(good), "--table", "nocell"]) == 2
    out = capsys.readouterr().out
    assert ("ptap_ring: REFUSED no matching table named nocell; the tables are cmim_array, hbt_array, hbt_pair, nmos_diffpair, "
            "nmos_mirror, nwell_ring, pmos_diffpair, pmos_mirror, ptap_ring, rppd_string\n") in out
    assert out.endswith("MATCHING REFUSED ptap_ring\n")


def test_cell_without_a_table_names_the_tables(tmp_path, capsys):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.create_cell("stranger")
    path = tmp_path / "stranger.gds"
    layout.write(str(path))
    assert cli.main(["check", str(path)]) == 2
    out = capsys.readouterr().out
    assert "stranger: REFUSED no matching table for cell stranger; the tables are cmim_array, " in out
    assert out.endswith("MATCHING REFUSED stranger\n")


@pytest.mark.parametrize("arguments, words", [
    ([], ["COMMAND", "gds", "check", "margins", "0  every file passes", "1  a file breaks a rule",
          "2  a file is refused", "0  every cell is written"]),
    (["gds"], ["CELL", "(default: every cell)", "--out OUT", "(default: build/gds)", "$ORACH_LEAF",
               "0  every cell is written", "1  a cell can't be built or written", "2  a cell name is unknown"]),
    (["check"], ["GDS", "--table CELL", "(default: each file's top cell)", "MATCHING REFUSED",
                 "0  every file passes", "1  a file breaks a rule", "2  a file is refused"]),
    (["margins"], ["GDS", "LU.b", "MARGINS REFUSED", "0  every file passes", "1  a file breaks a rule",
                   "2  a file is refused"]),
])
def test_help_gives_arguments_defaults_and_exit_codes(capsys, arguments, words):
    with pytest.raises(SystemExit) as stop:
        cli.main(arguments + ["--help"])
    assert stop.value.code == 0
    out = " ".join(capsys.readouterr().out.split())
    for word in words:
        assert " ".join(word.split()) in out, word
