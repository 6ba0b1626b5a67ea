"""Prints the headline figures of the PTAT sizing study's tables, read from src/orach_tiles/sizing/data/."""

import math
import sys

from orach_tiles.sizing import tables

NEAR_27 = (20, 25, 30, 35)


def lagrange(xs, ys, x, derivative=False):
    """Cubic Lagrange value at x of the four points, or its slope there."""
    total = 0.0
    for j, (x_j, y_j) in enumerate(zip(xs, ys)):
        others = [x_k for k, x_k in enumerate(xs) if k != j]
        denominator = math.prod(x_j - x_k for x_k in others)
        if derivative:
            numerator = sum(math.prod(x - x_m for x_m in others if x_m != x_k) for x_k in others)
        else:
            numerator = math.prod(x - x_k for x_k in others)
        total += y_j * numerator / denominator
    return total


def four_around(grid, value):
    """The four grid points around value, two each side where the grid allows."""
    index = min(max(sum(point < value for point in grid) - 2, 0), len(grid) - 4)
    return grid[index:index + 4]


def in_current(series, current):
    """A quantity at current from {grid current: value}, cubic in ln(current)."""
    points = four_around(sorted(series), current)
    return lagrange([math.log(point) for point in points], [series[point] for point in points], math.log(current))


def in_temperature(values, temp):
    """A quantity at temp from {temp: value}, cubic over the four grid temperatures around it."""
    if temp in values:
        return values[temp]
    points = four_around(sorted(values), temp)
    return lagrange(points, [values[point] for point in points], temp)


def main():
    npn = tables.npn_unit()
    print("npn13G2 unit, VCE 1.0 V: beta = IC/IB")
    for corner in tables.HBT_CORNERS:
        for temp in (-40, 27, 125):
            betas = []
            for current in (5e-9, 50e-9):
                base = {}
                around = [temp] if temp in tables.SWEEP_TEMPS else four_around(tables.SWEEP_TEMPS, temp)
                for grid_temp in around:
                    series = {row["ic_a"]: math.log(row["ib_a"]) for row in npn
                              if row["corner"] == corner and row["temp_c"] == grid_temp}
                    base[grid_temp] = in_current(series, current)
                betas.append(current / math.exp(in_temperature(base, temp)))
            print(f"  {corner} {temp:4d} C: {betas[0]:7.1f} at 5 nA, {betas[1]:7.1f} at 50 nA")

    print("npn13G2 unit, VBE = 0: collector leakage at 125 C")
    for row in tables.npn_leakage():
        if row["temp_c"] == 125:
            print(f"  {row['corner']} VCS {row['vcs_v']:.1f} V: {row['ileak_a'] * 1e12:.2f} pA")

    print("sg13_hv_pmos W 20 L 10 ng 2, diode-connected: |VGS| at 4 uA")
    mos = tables.mos_unit()
    for process, temp in (("tt", 27), ("ss", 125), ("ss", -40)):
        series = {row["id_a"]: row["vgs_v"] for row in mos
                  if (row["device"], row["w_um"], row["l_um"], row["ng"], row["process"], row["temp_c"])
                  == ("pmos", 20, 10, 2, process, temp)}
        print(f"  {process} {temp:4d} C: {in_current(series, 4e-6):.4f} V")

    print("resistors at typ: value and first-order temperature coefficient at 27 C")
    resistors = tables.resistors()
    for device, width, length in tables.RESISTORS:
        values = {row["temp_c"]: row["r_ohm"] for row in resistors
                  if (row["device"], row["w_um"], row["l_um"], row["corner"]) == (device, width, length, "typ")}
        value = lagrange(NEAR_27, [values[temp] for temp in NEAR_27], 27)
        slope = lagrange(NEAR_27, [values[temp] for temp in NEAR_27], 27, derivative=True)
        print(f"  {device} {width} x {length} um: {value:.2f} ohm, {1e6 * slope / value:.0f} ppm/K")

    print("resistor mismatch at 27 C")
    for row in tables.resistor_spread():
        print(f"  {row['device']} {row['w_um']} x {row['l_um']} um: sigma {row['sigma_pct']:.4f} %, "
              f"mean shift {row['mean_shift_pct']:+.4f} % ({int(row['samples'])} draws, seed {int(row['seed'])})")

    runtime = tables.runtime()
    print(f"transient run time: {runtime['seconds_per_instance'] * 1e3:.2f} ms per npn13G2 instance, "
          f"{runtime['seconds_fixed']:+.2f} s fixed ({runtime['cpu_model']}, {runtime['ngspice']})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
