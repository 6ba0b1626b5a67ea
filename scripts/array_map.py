"""Prints the unit map of an npn13G2 array as the matching check reads it from the GDS, north row first."""

import argparse
import sys

import klayout.db as db

from orach_tiles.checks.matching import Drawing, Report, hbt_sites

LETTERS = {"C1": "A", "C2": "B"}


def site_map(path):
    """Rows of letters, north first: A on C1, B on C2, D a dummy, '.' no unit, '?' anything else."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    drawing = Drawing(layout, top)
    report = Report(top.name)
    drawing.trace(report)
    sites = hbt_sites(drawing, report)
    if report.failed or not sites:
        raise ValueError(f"{path}: no unit map, {' '.join(report.lines) or 'no emitter window'}")
    columns = sorted({site.x2 for site in sites})
    rows = sorted({site.y2 for site in sites}, reverse=True)
    grid = [["."] * len(columns) for _ in rows]
    for site in sites:
        if site.is_dummy():
            letter = "D" if drawing.name_of(site.nets["collector"]) == "VSS" else "?"
        elif site.placed:
            letter = LETTERS.get(drawing.name_of(site.nets["collector"]), "?")
        else:
            letter = "?"
        grid[rows.index(site.y2)][columns.index(site.x2)] = letter
    return ["".join(line) for line in grid]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    arguments = parser.parse_args(argv)
    try:
        lines = site_map(arguments.gds)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"array_map: {error}", file=sys.stderr)
        return 2
    for line in lines:
        print(line)
    counts = {letter: sum(line.count(letter) for line in lines) for letter in "ABD?"}
    print(f"A (Q1 on C1) {counts['A']}, B (Q2 on C2) {counts['B']}, D (dummy on VSS) {counts['D']}, "
          f"other {counts['?']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
