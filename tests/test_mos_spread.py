import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from spice import agrees, simulate

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = os.environ.get("PDK_ROOT", "")
MODELS = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

# 250 draws hold a sigma to about 4.5 %, so 30 % is six of those and still catches a factor of 2
SAMPLES = 250
TOLERANCE = 0.30
TERM_SAMPLES = 200

MIRROR_RATIO = 10
PAIR_UNITS = 4


def card_terms(models, polarity):
    """Mismatch terms of sg13_hv_<polarity>: Avt in mV um, factuo in % um, dw and dl in um."""
    values = (models / "sg13g2_moshv_mismatch.lib").read_text(errors="replace")
    terms = {}
    for name in ("delvto", "factuo", "dw", "dl"):
        found = re.search(rf"^\.param\s+sg13g2_hv_{polarity}_{name}_mm\s*=\s*(\S+)\s*$", values, re.M)
        if not found:
            raise ValueError(f"no {name} term for sg13_hv_{polarity} in the mismatch card")
        try:
            terms[name] = float(found.group(1))
        except ValueError:
            raise ValueError(f"the {name} term of sg13_hv_{polarity} reads {found.group(1)!r}") from None

    # the terms only mean this when the card scales them as Pelgrom does
    body = (models / "sg13g2_moshv_mod_mismatch.lib").read_text(errors="replace")
    for name in ("delvto", "factuo"):
        centre = 0 if name == "delvto" else 1
        law = rf"{name}='agauss\({centre}, sg13g2_hv_{polarity}_{name}_mm/sqrt\(m\*l\*w\*1e12\)"
        if not re.search(law, body):
            raise ValueError(f"the card does not scale {name} of sg13_hv_{polarity} by 1/sqrt(W L)")
    for name in ("w", "l"):
        if not re.search(rf"{name}='agauss\({name}, sg13g2_hv_{polarity}_d{name}_mm,", body):
            raise ValueError(f"the card draws no d{name} for sg13_hv_{polarity}")

    return {"avt": 1000 * terms["delvto"], "abeta": 100 * terms["factuo"],
            "dw": 1e6 * terms["dw"], "dl": 1e6 * terms["dl"]}


def unit_sigmas(terms, width, length):
    """Per-unit sigma of VT (mV) and of the current factor (%)."""
    area = width * length
    sigma_vt = terms["avt"] / math.sqrt(area)
    sigma_beta = math.hypot(terms["abeta"] / math.sqrt(area),
                            100 * terms["dw"] / width, 100 * terms["dl"] / length)
    return sigma_vt, sigma_beta


def mirror_ratio_sigma(terms, width, length, idgm_mv, ratio):
    sigma_vt, sigma_beta = unit_sigmas(terms, width, length)
    unit = math.hypot(100 * sigma_vt / idgm_mv, sigma_beta)
    return unit * math.sqrt(1 + 1 / ratio)


def stacked_ratio_sigma(terms, finger_width, gate_length, fingers, shares, idgm_mv, ratio):
    """A 1:ratio mirror whose unit is fingers in parallel, each a series stack of gates, one instance a gate.

    A gate moves the unit current by its share of the stack's gm/ID, so the stack's error is each
    gate's own spread weighted by its share. The current factor term is weighted alike.
    """
    sigma_vt, sigma_beta = unit_sigmas(terms, finger_width, gate_length)
    weight = math.sqrt(sum(share * share for share in shares) / fingers)
    unit = math.hypot(100 * sigma_vt * weight / idgm_mv, sigma_beta * weight)
    return unit * math.sqrt(1 + 1 / ratio)


def pair_offset_sigma(terms, width, length, idgm_mv, units):
    sigma_vt, sigma_beta = unit_sigmas(terms, width, length)
    return math.sqrt(2 / units) * math.hypot(sigma_vt, idgm_mv * sigma_beta / 100)


def netlist(cell, folder):
    environment = dict(os.environ, HOME=str(folder / "home"))
    subprocess.run(["sh", str(ROOT / "scripts" / "netlist.sh"), cell], env=environment, check=True,
                   capture_output=True)
    return ROOT / "build" / "netlist" / f"{cell}.spice"


def bench_circuit(bench):
    """The bench's circuit lines, without its title and its control block."""
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    return "\n".join(lines[1:lines.index(".control")])


def monte_carlo(title, cell, bench, loop, folder):
    return "\n".join([
        f"* {title}",
        ".lib cornerMOShv.lib mos_tt_mismatch",
        ".temp 27",
        ".param vdd=3.3",
        f".include {netlist(cell, folder)}",
        bench_circuit(bench),
        ".control",
        f"let samples = {SAMPLES}",
        "setplot const",
        "let figure = vector(samples)",
        "let idgm = vector(samples)",
        "let start = 0",
        "let slope = 0",
        "let trial = 0",
        "setseed 1",
        "let index = 0",
        "dowhile index < samples",
        "  mc_source",
        loop,
        "  let index = index + 1",
        "  destroy all",
        "end",
        "setplot const",
        "let sigma = stddev(figure)",
        "let idgm_mv = 1000 * mean(idgm)",
        "print samples sigma idgm_mv",
        ".endc",
        ".end",
        "",
    ])


MIRROR_LOOP = """  op
  let const.figure[index] = 100 * (i(Vout) / i(Vref) / 10 - 1)"""

# two chord steps of the pair bench's search, which leave well under 1e-4 of the offset
PAIR_LOOP = """  op
  let const.idgm[index] = @n.x1.xma1.nsg13_hv_pmos[ids] / @n.x1.xma1.nsg13_hv_pmos[gm]
  let const.start = i(VdA) - i(VdB)
  alter Voffset dc = 1m
  op
  let const.slope = (i(VdA) - i(VdB) - const.start) / 1m
  let const.trial = 1m - (i(VdA) - i(VdB)) / const.slope
  alter Voffset dc = const.trial
  op
  let const.figure[index] = 1000 * (const.trial - (i(VdA) - i(VdB)) / const.slope)"""


@pytest.fixture(scope="module")
def card():
    assert PDK_ROOT and MODELS.is_dir(), "the IHP PDK is not under $PDK_ROOT"
    return {polarity: card_terms(MODELS, polarity) for polarity in ("nmos", "pmos")}


def test_nmos_mirror_spread_matches_pelgrom(card, tmp_path):
    deck = monte_carlo("nmos_mirror ratio spread", "nmos_mirror", "nmirror", MIRROR_LOOP, tmp_path)
    figures = simulate(deck, tmp_path)
    assert figures["samples"] == SAMPLES, figures

    # ID/gm and the gate shares of the stacked unit, nominal
    unit = simulate((ROOT / "benches" / "mos_units.sp").read_text(), tmp_path / "units")
    shares = [unit[f"share_{gate}"] for gate in ("drain", "middle", "source")]
    assert sum(shares) == pytest.approx(1, abs=0.01), shares
    expected = stacked_ratio_sigma(card["nmos"], 4, 10, 2, shares, unit["idgm_nmirror_mv"], MIRROR_RATIO)
    assert agrees(figures["sigma"], expected, TOLERANCE), (figures, expected)


def test_pmos_pair_spread_matches_pelgrom(card, tmp_path):
    deck = monte_carlo("pmos_diffpair offset spread", "pmos_diffpair", "pdiff", PAIR_LOOP, tmp_path)
    figures = simulate(deck, tmp_path)
    assert figures["samples"] == SAMPLES, figures

    expected = pair_offset_sigma(card["pmos"], 14, 3.5, figures["idgm_mv"], PAIR_UNITS)
    assert agrees(figures["sigma"], expected, TOLERANCE), (figures, expected)


def test_device_terms_match_card(card, tmp_path):
    deck = (ROOT / "benches" / "mos_terms.sp").read_text()
    assert "let samples = 2000\n" in deck
    figures = simulate(deck.replace("let samples = 2000\n", f"let samples = {TERM_SAMPLES}\n"), tmp_path)
    assert figures.get("samples") == TERM_SAMPLES, figures

    # square devices, so dw and dl add to the current factor as a fixed share at every size
    for polarity, prefix in (("nmos", "n"), ("pmos", "p")):
        terms = card[polarity]
        for side in (4, 10):
            sigma_vt, sigma_beta = unit_sigmas(terms, side, side)
            assert agrees(figures[f"avt_{prefix}{side}_mv_um"], sigma_vt * side, TOLERANCE), (polarity, side)
            assert agrees(figures[f"abeta_{prefix}{side}_pct_um"], sigma_beta * side, TOLERANCE), (polarity, side)


# cases of the comparison and of the card reader

def test_agreement_limit_both_sides():
    assert agrees(1.29, 1.0, TOLERANCE)
    assert not agrees(1.31, 1.0, TOLERANCE)
    assert agrees(0.71, 1.0, TOLERANCE)
    assert not agrees(0.69, 1.0, TOLERANCE)
    assert not agrees(2.0, 1.0, TOLERANCE)
    assert not agrees(0.5, 1.0, TOLERANCE)


def test_agreement_refuses_nonsense():
    for measured, expected in ((float("nan"), 1.0), (1.0, 0.0), (1.0, float("inf"))):
        with pytest.raises(ValueError):
            agrees(measured, expected, TOLERANCE)


def test_pelgrom_scales_with_area():
    terms = {"avt": 7.0, "abeta": 0.5, "dw": 0.0, "dl": 0.0}
    small = pair_offset_sigma(terms, 10, 10, 50, 1)
    large = pair_offset_sigma(terms, 20, 20, 50, 1)
    assert small == pytest.approx(2 * large)
    assert small == pytest.approx(math.sqrt(2) * math.hypot(0.7, 50 * 0.0005))
    assert mirror_ratio_sigma(terms, 10, 10, 200, 10) == pytest.approx(
        math.sqrt(1.1) * math.hypot(100 * 0.7 / 200, 0.05))


def test_stack_weights():
    terms = {"avt": 7.0, "abeta": 0.5, "dw": 0.0, "dl": 0.0}

    # even shares over three gates are one device three times as long
    even = stacked_ratio_sigma(terms, 10, 10, 1, [1 / 3] * 3, 200, 10)
    assert even == pytest.approx(mirror_ratio_sigma(terms, 10, 30, 200, 10))

    # one gate carrying it all is that gate alone, and two fingers halve the variance
    assert stacked_ratio_sigma(terms, 10, 10, 1, [1, 0, 0], 200, 10) == pytest.approx(
        mirror_ratio_sigma(terms, 10, 10, 200, 10))
    assert stacked_ratio_sigma(terms, 10, 10, 2, [1, 0, 0], 200, 10) == pytest.approx(
        mirror_ratio_sigma(terms, 20, 10, 200, 10))
    assert stacked_ratio_sigma(terms, 10, 10, 1, [0.5, 0.3, 0.2], 200, 10) > even


@pytest.fixture
def card_copy(tmp_path):
    assert PDK_ROOT and MODELS.is_dir(), "the IHP PDK is not under $PDK_ROOT"
    for name in ("sg13g2_moshv_mismatch.lib", "sg13g2_moshv_mod_mismatch.lib"):
        shutil.copy(MODELS / name, tmp_path / name)
    return tmp_path


def test_card_reader_reads_the_kit(card_copy):
    terms = card_terms(card_copy, "nmos")
    assert terms["avt"] > 0 and terms["abeta"] > 0 and terms["dw"] > 0 and terms["dl"] > 0


def test_missing_card_fails(card_copy):
    (card_copy / "sg13g2_moshv_mismatch.lib").unlink()
    with pytest.raises(FileNotFoundError):
        card_terms(card_copy, "nmos")


def test_garbled_term_fails(card_copy):
    card_file = card_copy / "sg13g2_moshv_mismatch.lib"
    text = card_file.read_text()
    card_file.write_text(re.sub(r"(sg13g2_hv_pmos_delvto_mm\s*=\s*)\S+", r"\g<1>0.0o45", text))
    with pytest.raises(ValueError, match="delvto"):
        card_terms(card_copy, "pmos")


def test_missing_term_fails(card_copy):
    card_file = card_copy / "sg13g2_moshv_mismatch.lib"
    card_file.write_text(re.sub(r".*sg13g2_hv_nmos_factuo_mm.*\n", "", card_file.read_text()))
    with pytest.raises(ValueError, match="factuo"):
        card_terms(card_copy, "nmos")


def test_unscaled_card_fails(card_copy):
    body = card_copy / "sg13g2_moshv_mod_mismatch.lib"
    body.write_text(body.read_text().replace("sg13g2_hv_nmos_delvto_mm/sqrt(m*l*w*1e12)", "sg13g2_hv_nmos_delvto_mm"))
    with pytest.raises(ValueError, match="delvto"):
        card_terms(card_copy, "nmos")


def test_silent_simulation_fails(tmp_path):
    assert PDK_ROOT and MODELS.is_dir(), "the IHP PDK is not under $PDK_ROOT"
    with pytest.raises(RuntimeError, match="no figure"):
        simulate("* prints nothing\nR1 a 0 1k\nV1 a 0 1\n.control\nop\n.endc\n.end\n", tmp_path)
