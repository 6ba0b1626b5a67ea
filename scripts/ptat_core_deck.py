"""Writes the decks of the PTAT core's second opinion (benches/ptat_core.sp, benches/ptat_core_mc.sp) from a design file."""

import argparse
import sys
from pathlib import Path

try:
    import tomllib
except ModuleNotFoundError:
    import tomli as tomllib

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "src" / "orach_tiles" / "sizing" / "ptat_design.toml"
BENCHES = ROOT / "benches"

KEYS = ("n1", "n2", "m", "ic1_ua", "vce_v", "mirror_w_um", "mirror_l_um", "mirror_ng", "rppd_w_um", "rppd_l_um",
        "r2_units", "r3_units", "r4_units", "rsil_w_um", "rsil_l_um")
WHOLE = ("n1", "n2", "m", "mirror_ng", "r2_units", "r3_units", "r4_units")

# VPTAT is swept as a share of the study's typical line, and the loop's answer is where the currents meet
TEMPERATURE_WINDOW = (0.975, 1.025, 0.0005)
MONTE_CARLO_WINDOW = (0.98, 1.02, 0.001)


class DesignError(Exception):
    pass


def read_design(path):
    try:
        values = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise DesignError(f"{path}: {error.strerror or error}") from error
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: {error}") from error
    design = values.get("design")
    predicted = values.get("predicted", {}).get("tt")
    if not isinstance(design, dict) or not isinstance(predicted, dict):
        raise DesignError(f"{path}: no [design] or [predicted.tt] table")
    missing = [key for key in KEYS if key not in design]
    extra = [key for key in design if key not in KEYS]
    if missing or extra:
        raise DesignError(f"{path}: {'missing ' + ', '.join(missing) if missing else ''}"
                          f"{'; ' if missing and extra else ''}{'unknown ' + ', '.join(extra) if extra else ''}")
    for key in KEYS:
        value = design[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0 and key != "r2_units":
            raise DesignError(f"{path}: {key} = {value!r} is not a positive number")
        if key in WHOLE and value != int(value):
            raise DesignError(f"{path}: {key} = {value!r} is not a whole count")
    for key in ("slope_mv_per_k", "vptat_27_v"):
        if not isinstance(predicted.get(key), (int, float)) or isinstance(predicted.get(key), bool):
            raise DesignError(f"{path}: [predicted.tt] has no number {key}")
    return design, predicted


def core(design, predicted, share):
    """The core's netlist, shared by both decks."""
    d = design
    rppd = f"rppd w={d['rppd_w_um']}e-6 l={d['rppd_l_um']}e-6 b=0"
    pmos = f"sg13_hv_pmos w={d['mirror_w_um']}u l={d['mirror_l_um']}u ng={int(d['mirror_ng'])}"
    tail = (1 + d["m"]) * d["ic1_ua"]
    # Self-heating is off in every unit (selft=0). With it on, the solver loses the array at some step of the
    # sweep (singular matrix, pivot not found), and at these currents it warms a Q2 unit by under 10 mK.
    lines = [f"* Q1, {int(d['n1'])} units on B"]
    lines += [f"XQ1_{index} c1 b e 0 npn13G2 Nx=1 selft=0" for index in range(1, int(d["n1"]) + 1)]
    lines += ["", f"* Q2, {int(d['n2'])} units on A"]
    lines += [f"XQ2_{index} c2 a e 0 npn13G2 Nx=1 selft=0" for index in range(1, int(d["n2"]) + 1)]
    lines += ["", "* tail, (1 + m) IC1", f"Itail e 0 {tail:g}u", "",
              f"* collectors held {d['vce_v']} V above the emitters, as ideal cascodes",
              "Ec1 c1x 0 e 0 1", f"Vc1 c1 c1x {d['vce_v']}", "Ec2 c2x 0 e 0 1", f"Vc2 c2 c2x {d['vce_v']}", "",
              "* mirror reference, diode-connected, carrying Q1's collector current",
              "Vdd vdd 0 {vdd}", f"XMREF dref dref vdd vdd {pmos}", "Fref dref 0 Vc1 -1", "",
              f"* {int(d['m'])} output units, drain at the reference's drain voltage"]
    lines += [f"XMOUT_{index} dout dref vdd vdd {pmos}" for index in range(1, int(d["m"]) + 1)]
    lines += ["Eout dcopy 0 dref 0 1", "Vout dout dcopy 0", ""]

    # string, each resistor's current sensed on its own
    line = f"({predicted['vptat_27_v']} + {predicted['slope_mv_per_k'] / 1000:.7g} * (temper - 27))"
    lines += [f"* VPTAT, a share of the study's typical line: {share}", "Vx x 0 0", f"Bp vptat 0 V = {share} * {line}",
              "",
              f"* R2 of {int(d['r2_units'])}, R3 of {int(d['r3_units'])} and an rsil of "
              f"{d['rsil_w_um']} x {d['rsil_l_um']} um, R4 of {int(d['r4_units'])}, rppd {d['rppd_w_um']} x "
              f"{d['rppd_l_um']} um"]
    node = "r2_0"
    lines.append("Vr2 vptat r2_0 0")
    for index in range(1, int(d["r2_units"]) + 1):
        lines.append(f"XR2_{index} {node} r2_{index} 0 {rppd}")
        node = f"r2_{index}"
    lines += [f"Va {node} a 0", "Vr3 a r3_0 0"]
    node = "r3_0"
    for index in range(1, int(d["r3_units"]) + 1):
        lines.append(f"XR3_{index} {node} r3_{index} 0 {rppd}")
        node = f"r3_{index}"
    lines += [f"XRSIL {node} b 0 rsil w={d['rsil_w_um']}e-6 l={d['rsil_l_um']}e-6 b=0", "Vr4 b r4_0 0"]
    node = "r4_0"
    for index in range(1, int(d["r4_units"]) + 1):
        after = "0" if index == int(d["r4_units"]) else f"r4_{index}"
        lines.append(f"XR4_{index} {node} {after} 0 {rppd}")
        node = after
    return lines


def temperature_deck(design, predicted, source):
    low, high, step = TEMPERATURE_WINDOW
    steps = round((high - low) / step)

    # x runs 0 to 2 and the share goes up and back down, so every temperature starts where the last one ended
    share = f"({low} + {high - low:g} * (1 - abs(v(x) - 1)))"
    points = 2 * steps + 1
    lines = ["* ptat_core: VPTAT of the chosen core from -40 to 125 C",
             f"* generated by `python3 scripts/ptat_core_deck.py {source}`; do not edit",
             "* gmin stays at 1e-12 S and every node has 1e12 ohm to ground, which move VBE of a unit at a few nA by",
             "* a few uV. With less, the solver lost the array at some temperature steps (singular matrix).",
             ".option gmin=1e-12 rshunt=1e12 reltol=1e-6 itl1=1000 itl2=500", ""]
    lines += core(design, predicted, share)
    lines += ["", ".control",
              "* VPTAT is swept up and down through a window about the study's line at each temperature, and the",
              "* loop settles where the two collector currents meet. The sweep keeps every solve next to the last",
              "* one, where a behavioural loop solved from scratch fails the first solve of the large array.",
              f"dc Vx 0 2 {1 / steps:.6g} temp -40 125 5",
              "let err = i(Vout) + i(Vc2)", "let vpt = v(vptat)", "let dvv = v(a) - v(b)",
              "setplot const", "let vp = vector(34)", "let dv = vector(34)", "let celsius = -40 + 5 * vector(34)",
              "let crossings = 0", "let t = 0",
              "dowhile t < 34", "  let k = 0", "  let vp[t] = 0", "  let dv[t] = 0",
              f"  dowhile k < {points - 1}",
              f"    let j = t * {points} + k",
              "    let e0 = dc1.err[j]", "    let e1 = dc1.err[j + 1]",
              "    if e0 * e1 <= 0",
              "      let w = e0 / (e0 - e1)",
              "      let vp[t] = vp[t] + (dc1.vpt[j] + w * (dc1.vpt[j + 1] - dc1.vpt[j])) / 2",
              "      let dv[t] = dv[t] + (dc1.dvv[j] + w * (dc1.dvv[j + 1] - dc1.dvv[j])) / 2",
              "      let crossings = crossings + 1",
              "    end", "    let k = k + 1", "  end", "  let t = t + 1", "end",
              "* two crossings a temperature, one going up and one coming down, or the window missed the answer",
              "let crossings_per_temperature = crossings / 34",
              "let offset = celsius - mean(celsius)",
              "let slope = mean(offset * (vp - mean(vp))) / mean(offset * offset)",
              "let residual = vp - mean(vp) - slope * offset",
              "let slope_mv_per_k = 1000 * slope",
              "let inl_k = vecmax(abs(residual)) / slope",
              "let vptat_27_v = vp[13] + 0.4 * (vp[14] - vp[13])",
              "let dvbe_27_mv = 1000 * (dv[13] + 0.4 * (dv[14] - dv[13]))",
              "print crossings_per_temperature slope_mv_per_k inl_k vptat_27_v dvbe_27_mv",
              ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def monte_carlo_deck(design, predicted, source):
    low, high, step = MONTE_CARLO_WINDOW
    points = round((high - low) / step) + 1
    m = int(design["m"])
    lines = ["* ptat_core_mc: the chosen core at 27 C, for its mismatch spread",
             f"* generated by `python3 scripts/ptat_core_deck.py {source}`; do not edit",
             ".option gmin=1e-12 rshunt=1e12 reltol=1e-6 itl1=1000 itl2=500", ".temp 27", ""]
    lines += core(design, predicted, f"({low} + {high - low:g} * v(x))")
    lines += ["", ".control",
              "* VPTAT is swept through a window about the study's value, and the loop settles where the two",
              "* collector currents meet; every figure is taken there by linear interpolation",
              f"dc Vx 0 1 {step / (high - low):.6g}",
              "let err = i(Vout) + i(Vc2)",
              "let vpt = v(vptat)",
              "let dvv = v(a) - v(b)",
              f"let mirror = i(Vout) / ({m} * -i(Vc1))",
              "let upper = (v(vptat) - v(a)) / i(Vr2)" if int(design["r2_units"]) else "let upper = 0 * v(a)",
              "let middle = (v(a) - v(b)) / i(Vr3)",
              "let lower = v(b) / i(Vr4)",
              "let ratio = (upper + middle + lower) / middle",
              "setplot const", "let crossings = 0", "let k = 0",
              f"dowhile k < {points - 1}",
              "  let e0 = dc1.err[k]", "  let e1 = dc1.err[k + 1]",
              "  if e0 * e1 <= 0",
              "    let w = e0 / (e0 - e1)",
              "    let vptat_v = dc1.vpt[k] + w * (dc1.vpt[k + 1] - dc1.vpt[k])",
              "    let dvbe_mv = 1000 * (dc1.dvv[k] + w * (dc1.dvv[k + 1] - dc1.dvv[k]))",
              "    let mirror_error_pct = 100 * (dc1.mirror[k] + w * (dc1.mirror[k + 1] - dc1.mirror[k]) - 1)",
              "    let gain = dc1.ratio[k] + w * (dc1.ratio[k + 1] - dc1.ratio[k])",
              "    let crossings = crossings + 1",
              "  end", "  let k = k + 1", "end",
              "let reading_k = vptat_v / 4.00e-3",
              "print crossings reading_k vptat_v dvbe_mv mirror_error_pct gain",
              ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("design", nargs="?", type=Path, default=DESIGN,
                        help="design file (default: src/orach_tiles/sizing/ptat_design.toml)")
    parser.add_argument("--out", type=Path, default=BENCHES, help="folder of the decks (default: benches)")
    arguments = parser.parse_args(argv)
    try:
        design, predicted = read_design(arguments.design)
    except DesignError as error:
        print(f"ptat_core_deck: {error}", file=sys.stderr)
        return 2
    try:
        source = arguments.design.resolve().relative_to(ROOT)
    except ValueError:
        source = arguments.design
    arguments.out.mkdir(parents=True, exist_ok=True)
    (arguments.out / "ptat_core.sp").write_text(temperature_deck(design, predicted, source))
    (arguments.out / "ptat_core_mc.sp").write_text(monte_carlo_deck(design, predicted, source))
    return 0


if __name__ == "__main__":
    sys.exit(main())
