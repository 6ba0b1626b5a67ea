import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from orach_tiles.sizing import ptat, tables

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss", "ff", "sf", "fs")


@pytest.fixture(scope="module")
def limits():
    return ptat.read_limits(ROOT / "signoff" / "ptat.limits.toml")


def result(**changes):
    """A candidate's figures that hold every constraint with room, changed as asked."""
    candidate = ptat.Candidate(n1=400, n2=100, m=10, ic1=4.0, mirror_w=20.0, mirror_ng=2, r2=0, r3=4, r4=44,
                               rsil_share=0.08)
    figures = dict(
        candidate=candidate, rsil_length=60.0,
        slope={name: 4.0 for name in CORNERS}, inl={name: 0.2 for name in CORNERS},
        inl_plain={name: 0.9 for name in CORNERS}, vptat={name: 1.2 for name in CORNERS},
        base_term={name: 0.05 for name in CORNERS},
        budget={"array": 0.5, "mirror": 0.2, "amplifier": 0.01, "string": 0.3, "total": 0.6},
        area={"total": 40000.0}, supply={"total": 60.0},
        headroom={"vce_available": 0.5, "tail": 0.05, "emitter_cold": 0.2, "emitter_hot": 1.1, "vsg": 1.0},
        faults={fault: {name: 3.8 for name in CORNERS} for fault in ptat.FAULTS},
        run_time=10.0)
    for name, value in changes.items():
        if isinstance(value, dict) and isinstance(figures[name], dict):
            figures[name] = figures[name] | value
        else:
            figures[name] = value
    return ptat.Result(**figures)


def broken(limits, **changes):
    return ptat.judge(limits, result(**changes)).failures


def test_reference_candidate_holds_everything(limits):
    assert broken(limits) == []


@pytest.mark.parametrize("changes, constraint", [
    ({"area": {"total": 49999.0}}, None),
    ({"area": {"total": 50001.0}}, "area"),
    ({"supply": {"total": 99.9}}, None),
    ({"supply": {"total": 100.1}}, "supply"),
    ({"budget": {"total": 0.999}}, None),
    ({"budget": {"total": 1.001}}, "sigma"),
    ({"headroom": {"vce_available": 0.401}}, None),
    ({"headroom": {"vce_available": 0.399}}, "collector_headroom"),
    ({"headroom": {"tail": 0.001}}, None),
    ({"headroom": {"tail": -0.001}}, "tail_headroom"),
    ({"inl": {"ss": 0.499}}, None),
    ({"inl": {"ss": 0.501}}, "linearity"),
    ({"slope": {"ff": 3.921}}, None),
    ({"slope": {"ff": 3.919}}, "slope"),
    ({"slope": {"fs": 4.079}}, None),
    ({"slope": {"fs": 4.081}}, "slope"),
    ({"run_time": 19.9}, None),
    ({"run_time": 20.1}, "run_time"),
])
def test_constraint_just_inside_and_past(limits, changes, constraint):
    assert broken(limits, **changes) == ([constraint] if constraint else [])


@pytest.mark.parametrize("vce, constraint", [(1.59, None), (1.61, "vce_design")])
def test_design_vce_against_the_card(limits, monkeypatch, vce, constraint):
    monkeypatch.setattr(ptat, "VCE_DESIGN", vce)
    assert broken(limits) == ([constraint] if constraint else [])


@pytest.mark.parametrize("fault", ptat.FAULTS)
def test_fault_must_leave_the_row_at_every_corner(limits, fault):
    caught = {name: 3.919 for name in CORNERS}
    assert broken(limits, faults={fault: caught}) == []
    assert broken(limits, faults={fault: caught | {"sf": 3.921}}) == [fault]

    # a fault that raises the slope is caught above the row
    assert broken(limits, faults={fault: {name: 4.081 for name in CORNERS}}) == []
    assert broken(limits, faults={fault: {name: 4.081 for name in CORNERS} | {"tt": 4.079}}) == [fault]


@pytest.mark.parametrize("changes, thin", [
    ({"slope": {"ss": 3.961}}, []),
    ({"slope": {"ss": 3.959}}, ["slope"]),
    ({"inl": {"fs": 0.449}}, []),
    ({"inl": {"fs": 0.451}}, ["linearity"]),
    ({"faults": {"pair_ratio_9": {name: 3.879 for name in CORNERS}}}, []),
    ({"faults": {"pair_ratio_9": {name: 3.881 for name in CORNERS}}}, ["pair_ratio_9"]),
])
def test_margin_inside_the_agreement_is_thin(limits, changes, thin):
    judged = ptat.judge(limits, result(**changes))
    assert judged.failures == [] and judged.thin == thin


def test_worst_corner_is_found_in_either_order(limits):
    for first, second in (("tt", "ss"), ("ss", "tt")):
        judged = ptat.judge(limits, result(inl={first: 0.3, second: 0.45}))
        assert judged.margins["linearity"][0] == 0.45
        judged = ptat.judge(limits, result(slope={first: 3.95, second: 4.06}))
        assert judged.margins["slope"][0] == 4.06


def test_pick_prefers_fewer_failures_then_thin_margins_then_sigma_then_room(limits):
    # thin margins rank between the two
    thin = ptat.judge(limits, result(budget={"total": 0.6}, slope={"ss": 3.93}, candidate=ptat.Candidate(
        400, 100, 4, 4.0, 20.0, 2, 0, 4, 44, 0.08)))
    plain = ptat.judge(limits, result(budget={"total": 0.9}))
    for order in ([thin, plain], [plain, thin]):
        assert [each.candidate.m for each in ptat.pick(order)] == [10, 4]

    low = ptat.judge(limits, result(budget={"total": 0.70}))
    high = ptat.judge(limits, result(budget={"total": 0.75}, candidate=ptat.Candidate(
        400, 100, 8, 4.0, 20.0, 2, 0, 4, 44, 0.08)))
    failing = ptat.judge(limits, result(budget={"total": 0.5}, area={"total": 60000.0}, candidate=ptat.Candidate(
        400, 100, 6, 4.0, 20.0, 2, 0, 4, 44, 0.08)))
    for order in ([low, high, failing], [failing, high, low]):
        assert [each.candidate.m for each in ptat.pick(order)] == [10, 8, 6]

    # equal in sigma to its step, the wider least margin wins
    roomy = ptat.judge(limits, result(budget={"total": 0.701}, area={"total": 30000.0}, candidate=ptat.Candidate(
        400, 100, 12, 4.0, 20.0, 2, 0, 4, 44, 0.08)))
    tight = ptat.judge(limits, result(budget={"total": 0.699}, supply={"total": 99.0}, candidate=ptat.Candidate(
        400, 100, 14, 4.0, 20.0, 2, 0, 4, 44, 0.08)))
    for order in ([roomy, tight], [tight, roomy]):
        assert ptat.pick(order)[0].candidate.m == 12


def test_pick_keeps_one_design_an_array(limits):
    first = ptat.judge(limits, result(budget={"total": 0.70}))
    second = ptat.judge(limits, result(budget={"total": 0.71}, candidate=ptat.Candidate(
        400, 100, 10, 4.0, 10.0, 2, 0, 4, 44, 0.08)))
    assert ptat.pick([second, first]) == [first]


def test_line_fit_finds_slope_and_worst_residual():
    temps = tables.np.array([0.0, 10.0, 20.0, 30.0])
    slope, residual = ptat.line_fit(temps, 2.0 * temps + tables.np.array([0.0, 1.0, -1.0, 0.0]))
    assert slope == pytest.approx(1.98)
    assert residual == pytest.approx(0.9)


def test_markers_are_required():
    with pytest.raises(ptat.SizingError):
        ptat.with_tables("no markers here", "table")
    document = f"head\n{ptat.BEGIN}\nold\n{ptat.END}\ntail\n"
    assert ptat.with_tables(document, "new\n") == f"head\n{ptat.BEGIN}\n\nnew\n\n{ptat.END}\ntail\n"
    with pytest.raises(ptat.SizingError):
        ptat.with_tables(document + ptat.END, "table")


def test_limits_without_a_row_are_refused(tmp_path):
    text = (ROOT / "signoff" / "ptat.limits.toml").read_text().replace('name = "linearity"', 'name = "nonlinearity"')
    (tmp_path / "limits.toml").write_text(text)
    with pytest.raises(ptat.SizingError, match="linearity"):
        ptat.read_limits(tmp_path / "limits.toml")
    with pytest.raises(ptat.SizingError):
        ptat.read_limits(tmp_path / "missing.toml")
    (tmp_path / "garbled.toml").write_text("[[spec]\nname = ")
    with pytest.raises(ptat.SizingError):
        ptat.read_limits(tmp_path / "garbled.toml")


def command(*arguments):
    return subprocess.run([sys.executable, "-m", "orach_tiles.cli", "size", "ptat", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)


@pytest.mark.parametrize("name", ["npn_unit.csv", "resistors.csv", "mos_unit.csv", "resistor_spread.csv",
                                  "runtime.toml", "terms.toml"])
def test_missing_empty_or_garbled_table_stops_the_command(tmp_path, name):
    folder = tmp_path / "data"
    shutil.copytree(tables.DATA, folder)
    (folder / name).unlink()
    run = command("--data", str(folder))
    assert run.returncode == 2 and name in run.stderr, run.stderr

    (folder / name).write_text("")
    run = command("--data", str(folder))
    assert run.returncode == 2 and name in run.stderr, run.stderr

    shutil.copy(tables.DATA / name, folder / name)
    lines = (folder / name).read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace(".", "x", 1).replace("=", "= x", 1)
    (folder / name).write_text("\n".join(lines) + "\n")
    run = command("--data", str(folder))
    assert run.returncode == 2 and name in run.stderr, run.stderr


# hand calculations at one point, from the committed tables and the card's emission coefficients

NF, TNF = 1.018, 1.5e-4
THERMAL_27 = 1.380649e-23 * 300.15 / 1.602176634e-19
THERMAL_125 = 1.380649e-23 * 398.15 / 1.602176634e-19


def table_rows(name):
    text = (tables.DATA / name).read_text().splitlines()
    lines = [line.split(",") for line in text if not line.startswith("#")]
    return [dict(zip(lines[0], line)) for line in lines[1:]]


def between_25_and_30(rows, **match):
    """A resistance at 27 C, by a straight line between the rows at 25 and 30 C."""
    found = {float(row["temp_c"]): float(row["r_ohm"]) for row in rows
             if all(row[key] == value for key, value in match.items())}
    return found[25.0] + 0.4 * (found[30.0] - found[25.0])


def test_budget_by_hand(limits):
    data = ptat.Data()
    candidate = ptat.Candidate(n1=384, n2=96, m=8, ic1=4.0, mirror_w=20.0, mirror_ng=2, r2=2, r3=4, r4=44,
                               rsil_share=0.08)
    assessed = ptat.assess(data, limits, candidate)
    budget = assessed.budget

    unit = between_25_and_30(table_rows("resistors.csv"), device="rppd", corner="typ")
    rsil = 0.08 / 0.92 * 4 * unit
    r3 = 4 * unit + rsil
    total = 50 * unit + rsil
    gain = total / r3
    assert budget["gain"] == pytest.approx(gain, rel=1e-3)

    # array: 2.661 mV per instance, over sqrt(1/N1 + 1/N2), times the gain, per 4.00 mV/K
    array = 2.6609e-3 * (1 / 384 + 1 / 96) ** 0.5 * gain / 4.00e-3
    assert budget["array"] == pytest.approx(array, rel=0.01)

    # mirror: Pelgrom at the table's ID/gm of 3.98 uA, then nf VT of the output side's unit, m = 8
    row = next(row for row in table_rows("mos_unit.csv") if row["device"] == "pmos" and row["w_um"] == "20"
               and row["process"] == "tt" and row["temp_c"] == "27" and abs(float(row["id_a"]) - 3.981e-6) < 1e-9)
    idgm = float(row["id_a"]) / float(row["gm_s"])
    unit_sigma = ((4.5513e-3 / 200 ** 0.5 / idgm) ** 2 + (0.5798e-2 / 200 ** 0.5) ** 2) ** 0.5
    mirror = NF * THERMAL_27 * unit_sigma * (1 + 1 / 8) ** 0.5 * gain / 4.00e-3
    assert budget["mirror"] == pytest.approx(mirror, rel=0.03)

    # string: R3's four units and its rsil against the other 46 units, times this candidate's VPTAT at 27 C
    spread = {(row["device"], row["l_um"]): float(row["sigma_pct"]) / 100 for row in table_rows("resistor_spread.csv")}
    rsil_length = float(ptat.rsil_length(data, 0.08, 4))
    rsil_sigma = spread[("rsil", "50")] * (50 / rsil_length) ** 0.5
    r3_sigma = ((4 * (unit * spread[("rppd", "24")]) ** 2 + (rsil * rsil_sigma) ** 2) ** 0.5) / r3
    rest_sigma = spread[("rppd", "24")] / 46 ** 0.5
    assert 0.9 < assessed.vptat["tt"] < 1.3
    string = (total - r3) / total * (r3_sigma ** 2 + rest_sigma ** 2) ** 0.5 * assessed.vptat["tt"] / 4.00e-3
    assert budget["string"] == pytest.approx(string, rel=0.03)


def test_leakage_term_by_hand():
    """At 3.2 nA a Q1 unit and r = 44, the 87 pA of collector leakage at 125 C raises delta VBE by nf VT IL / I1."""
    data = ptat.Data()
    hot = list(data.temps).index(125.0)
    leakage = next(float(row["ileak_a"]) for row in table_rows("npn_leakage.csv")
                   if row["corner"] == "typ" and row["temp_c"] == "125" and row["vcs_v"] == "1.0")

    def excess(unit1):
        """delta VBE at 125 C beyond the 27 C value scaled by T and the card's tnf."""
        dvbe = data.npn.vbe("typ", 44 * unit1) - data.npn.vbe("typ", unit1)
        return dvbe[hot] - data.room(dvbe) * 398.15 / 300.15 * (1 + TNF * 98)

    def hand(unit1):
        return NF * (1 + TNF * 98) * THERMAL_125 * (-math.log(1 - leakage / unit1)
                                                    + math.log(1 - leakage / (44 * unit1)))

    # ten times the current takes the rest of the card's bend out of the difference
    measured = excess(3.2e-9) - excess(3.2e-8)
    expected = hand(3.2e-9) - hand(3.2e-8)
    assert 0.8e-3 < expected < 0.9e-3
    assert measured == pytest.approx(expected, rel=0.05)


def test_check_fails_on_stale_tables_and_passes_after_write(tmp_path, monkeypatch, capsys):
    from orach_tiles import cli

    # a narrow sweep keeps the run short; its result differs from the committed one
    monkeypatch.setattr(ptat, "N2_UNITS", range(96, 97))
    monkeypatch.setattr(ptat, "N1_RATIOS", (4.0,))
    monkeypatch.setattr(ptat, "MIRROR_OUTPUTS", (12, 14))
    monkeypatch.setattr(ptat, "Q1_CURRENTS", (3.0,))
    document, design = tmp_path / "ptat_frontend.md", tmp_path / "ptat_design.toml"
    shutil.copy(ptat.DOCUMENT, document)
    shutil.copy(ptat.DESIGN, design)
    arguments = ["size", "ptat", "--document", str(document), "--design", str(design)]

    assert cli.main(arguments + ["--check"]) == 1
    assert "differ" in capsys.readouterr().err
    assert cli.main(arguments + ["--write"]) == 0
    assert cli.main(arguments + ["--check"]) == 0
    assert "SIZING MATCHES" in capsys.readouterr().out

    # an edit inside the generated part is found
    document.write_text(document.read_text().replace("| tt |", "| tt  |", 1))
    assert cli.main(arguments + ["--check"]) == 1
