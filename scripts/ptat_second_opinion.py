"""Runs the PTAT core's decks at the five corners and over mismatch seeds, and holds them to the sizing study."""

import argparse
import math
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

try:
    import tomllib
except ModuleNotFoundError:
    import tomli as tomllib

from orach_tiles.sizing import ptat
from orach_tiles.spice import MODELS, simulate

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "ptat_second_opinion"
REPORT = ROOT / "doc" / "ptat_second_opinion.md"
BENCHES = ROOT / "benches"

BOLTZMANN = ptat.BOLTZMANN
CHARGE = ptat.CHARGE
READING_SLOPE = 4.00e-3

# the study counts a margin as thin inside the bounds that the core must hold
SLOPE_AGREEMENT = ptat.SLOPE_AGREEMENT
LINEARITY_AGREEMENT = ptat.LINEARITY_AGREEMENT
SIGMA_AGREEMENT = 0.20

# signoff's own header for a run, so that the draws are those of `signoff sim --seed N`
SEED_STEP = 10000


class Failed(Exception):
    pass


def emission_coefficient():
    body = (MODELS / "sg13g2_hbt_mod.lib").read_text(errors="replace").split(".model npn13G2_NX_vbic", 1)[1]
    found = re.search(r"^\+\s*nf\s*=\s*([-+0-9.eE]+)", body.split(".ends", 1)[0], re.M)
    if not found:
        raise Failed("no nf in the kit's npn13G2 card")
    return float(found.group(1))


def header(corner, mismatch=False, seed=None):
    tail = "_mismatch" if mismatch else ""
    lines = [f"* run at {corner['name']}", f".lib {MODELS}/cornerMOShv.lib mos_{corner['process']}{tail}",
             f".lib {MODELS}/cornerRES.lib res_{corner['res']}{tail}",
             f".lib {MODELS}/cornerHBT.lib hbt_{corner['hbt']}{tail}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines.append(".param vdd=3.3")
    return "\n".join(lines) + "\n"


def with_header(deck, text):
    title, rest = deck.split("\n", 1)
    return f"{title}\n{text}{rest}"


def run(deck, folder, names):
    try:
        figures = simulate(deck, folder)
    except (RuntimeError, subprocess.TimeoutExpired) as error:
        raise Failed(f"{folder}: {str(error)[:400]}") from error
    missing = [name for name in names if name not in figures]
    if missing:
        raise Failed(f"{folder}: printed no {', '.join(missing)}")
    return figures


# comparisons, each (verdict, text)

def within_share(measured, predicted, share):
    if not (math.isfinite(measured) and math.isfinite(predicted)) or predicted <= 0:
        raise Failed(f"cannot compare {measured} with {predicted}")
    return abs(measured / predicted - 1) <= share


def within(measured, predicted, bound):
    if not (math.isfinite(measured) and math.isfinite(predicted)):
        raise Failed(f"cannot compare {measured} with {predicted}")
    return abs(measured - predicted) <= bound


def terms(samples, nominal, emission):
    """Per sample, the array, mirror and string terms in kelvin of the reading."""
    thermal = BOLTZMANN * (27 + 273.15) / CHARGE
    found = {"array": [], "mirror": [], "string": [], "reading": []}
    for sample in samples:
        mirror = emission * thermal * math.log(1 + sample["mirror_error_pct"] / 100)
        array = sample["dvbe_mv"] / 1000 - nominal["dvbe_mv"] / 1000 - mirror
        found["array"].append(array * nominal["gain"] / READING_SLOPE)
        found["mirror"].append(mirror * nominal["gain"] / READING_SLOPE)
        found["string"].append((sample["gain"] / nominal["gain"] - 1) * nominal["vptat_v"] / READING_SLOPE)
        found["reading"].append(sample["reading_k"])
    return found


def pooled_sigma(values):
    """Sigma about the mean of all samples together."""
    if len(values) < 2:
        raise Failed("fewer than two samples")
    return statistics.pstdev(values) * math.sqrt(len(values) / (len(values) - 1))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("design", nargs="?", type=Path, default=ptat.DESIGN,
                        help="design file (default: src/orach_tiles/sizing/ptat_design.toml)")
    parser.add_argument("--seeds", type=int, nargs="+", default=[1, 2, 3, 4], help="mismatch seeds (default 1 2 3 4)")
    parser.add_argument("--samples", type=int, default=40, help="samples a seed (default 40)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each (default 2)")
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder of the run folders")
    parser.add_argument("--report", type=Path, default=REPORT, help="markdown report to write")
    arguments = parser.parse_args(argv)

    try:
        return second_opinion(arguments)
    except Failed as error:
        print(f"ptat_second_opinion: {error}", file=sys.stderr)
        return 2


def second_opinion(arguments):
    try:
        design = tomllib.loads(arguments.design.read_text())
        predicted = design["predicted"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise Failed(f"{arguments.design}: {error}") from error
    limits = ptat.read_limits()
    corners = [dict(name=name, **corner) for name, corner in limits.corners.items()]
    temperature = (BENCHES / "ptat_core.sp").read_text()
    monte_carlo = (BENCHES / "ptat_core_mc.sp").read_text()
    emission = emission_coefficient()
    rows, misses = [], 0

    # temperature sweep at every corner
    def sweep(corner):
        return corner["name"], run(with_header(temperature, header(corner)), arguments.runs / f"temp_{corner['name']}",
                                   ("crossings_per_temperature", "slope_mv_per_k", "inl_k"))

    with ThreadPoolExecutor(arguments.jobs) as pool:
        swept = dict(pool.map(sweep, corners))
    for name, figures in swept.items():
        if figures["crossings_per_temperature"] != 2:
            raise Failed(f"{name}: the sweep's window missed the loop's answer at some temperature")
        want = predicted[name]
        good = within_share(figures["slope_mv_per_k"], want["slope_mv_per_k"], SLOPE_AGREEMENT)
        rows.append((f"slope at {name} (mV/K)", f"{figures['slope_mv_per_k']:.4f}", f"{want['slope_mv_per_k']:.4f}",
                     f"{100 * (figures['slope_mv_per_k'] / want['slope_mv_per_k'] - 1):+.3f} %", "within 1 %", good))
        good_inl = within(figures["inl_k"], want["inl_k"], LINEARITY_AGREEMENT)
        rows.append((f"deviation at {name} (K)", f"{figures['inl_k']:.4f}", f"{want['inl_k']:.4f}",
                     f"{figures['inl_k'] - want['inl_k']:+.4f} K", "within 0.05 K", good_inl))
        misses += (not good) + (not good_inl)

    # mismatch at tt, 27 C
    typical = next(corner for corner in corners if corner["name"] == "tt")
    names = ("crossings", "reading_k", "vptat_v", "dvbe_mv", "mirror_error_pct", "gain")
    nominal = run(with_header(monte_carlo, header(typical)), arguments.runs / "mc_nominal", names)

    def sample(point):
        seed, index = point
        number = seed * SEED_STEP + index
        return run(with_header(monte_carlo, header(typical, mismatch=True, seed=number)),
                   arguments.runs / f"mc_{number}", names)

    points = [(seed, index) for seed in arguments.seeds for index in range(1, arguments.samples + 1)]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        samples = list(pool.map(sample, points))
    missed = [point for point, figures in zip(points, samples) if figures["crossings"] != 1]
    if nominal["crossings"] != 1 or missed:
        raise Failed(f"the window missed the loop's answer in {len(missed)} samples, first {missed[:1]}")

    found = terms(samples, nominal, emission)
    budget = predicted["budget"]
    for term, judged in (("array", True), ("string", True), ("mirror", False), ("reading", False)):
        sigma = pooled_sigma(found[term])
        want = budget["total_k" if term == "reading" else f"{term}_k"]
        good = within_share(sigma, want, SIGMA_AGREEMENT)
        rows.append((f"sigma of the {term} term (K)" if term != "reading" else "sigma of the reading (K)",
                     f"{sigma:.4f}", f"{want:.4f}", f"{100 * (sigma / want - 1):+.1f} %",
                     "within 20 %" if judged else "reported", good if judged else None))
        misses += judged and not good

    write_report(arguments, rows, nominal, len(samples))
    for row in rows:
        print(f"{row[0]:34} {row[1]:>9} {row[2]:>9} {row[3]:>10}  {row[4]:14} "
              f"{'agrees' if row[5] else 'MISSES' if row[5] is False else ''}")
    print("SECOND OPINION AGREES" if not misses else f"SECOND OPINION MISSES {misses}")
    return 1 if misses else 0


def write_report(arguments, rows, nominal, count):
    try:
        source = arguments.design.resolve().relative_to(ROOT)
    except ValueError:
        source = arguments.design
    lines = [f"<!-- generated by `python3 scripts/ptat_second_opinion.py {source}`; do not edit -->", "",
             "# PTAT core against the sizing study", "",
             f"The decks benches/ptat_core.sp and benches/ptat_core_mc.sp of {source} were run in ngspice at the "
             f"five corners, and at tt and 27 C over {count} mismatch samples (seeds "
             f"{', '.join(str(seed) for seed in arguments.seeds)}, {arguments.samples} each, with signoff's "
             "seed numbering). The nominal run gives VPTAT "
             f"{nominal['vptat_v']:.5f} V, delta VBE {nominal['dvbe_mv']:.4f} mV and a gain of {nominal['gain']:.5f}.",
             "", "| figure | bench | study | difference | bound | verdict |", "|---|---|---|---|---|---|"]
    for label, bench, study, difference, bound, verdict in rows:
        word = "agrees" if verdict else "misses" if verdict is False else "reported"
        lines.append(f"| {label} | {bench} | {study} | {difference} | {bound} | {word} |")
    arguments.report.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    sys.exit(main())
