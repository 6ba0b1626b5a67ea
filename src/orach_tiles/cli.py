"""The orach-tiles command."""

import argparse
import sys
import traceback
from pathlib import Path


def _gds(arguments):
    from .build import write_cell
    from .primitives import CELLS
    names = arguments.cells or sorted(CELLS)

    # every name before the first file, so that a typo writes nothing
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        print(f"orach-tiles: no cell {', '.join(unknown)}; cells are {', '.join(sorted(CELLS))}", file=sys.stderr)
        return 2

    for name in names:
        try:
            print(write_cell(name, arguments.out))
        except (OSError, ValueError, RuntimeError) as error:
            print(f"orach-tiles: {name} not written: {error}", file=sys.stderr)
            return 1
    return 0


def _check(arguments):
    from .checks.matching import UNREADABLE, main as check_main

    # a crash must not read as exit 1, which means a broken rule
    try:
        return check_main(arguments.gds, table=arguments.table)
    except Exception:
        traceback.print_exc()
        print("orach-tiles: the matching check stopped before a verdict", file=sys.stderr)
        return UNREADABLE


def _margins(arguments):
    from .checks.margins import UNREADABLE, main as margins_main

    try:
        return margins_main(arguments.gds)
    except Exception:
        traceback.print_exc()
        print("orach-tiles: the margin check stopped before a verdict", file=sys.stderr)
        return UNREADABLE


def _size(arguments):
    from .sizing import ptat, tables

    try:
        chosen, others, limits, data, results = ptat.study(arguments.data, arguments.limits)
        text = ptat.tables_text(chosen, others, limits, results)
        design = ptat.design_text(chosen, limits, data)
        document = arguments.document.read_text() if (arguments.write or arguments.check) else None
        datasheet = ptat.with_tables(document, text) if document is not None else None
    except (ptat.SizingError, tables.TableError, OSError) as error:
        print(f"orach-tiles size: {error}", file=sys.stderr)
        return 2

    print(text, end="")
    if arguments.check:
        stale = [str(path) for path, wanted in ((arguments.document, datasheet), (arguments.design, design))
                 if not path.exists() or path.read_text() != wanted]
        if stale:
            print(f"orach-tiles size: {', '.join(stale)} differ from what the study gives; "
                  "run orach-tiles size ptat --write", file=sys.stderr)
            return 1
        print("SIZING MATCHES the committed tables")
    if arguments.write:
        arguments.document.write_text(datasheet)
        arguments.design.write_text(design)
    return 0


CHECK_EXIT = """exit codes:
  0  every file passes
  1  a file breaks a rule
  2  a file is refused (it can't be read or judged), or the command line is wrong"""

GDS_EXIT = """exit codes:
  0  every cell is written
  1  a cell can't be built or written
  2  a cell name is unknown, so nothing is written, or the command line is wrong"""

TOP = """Matched layout primitives for the IHP SG13G2 PDK. gds writes the layout of cells,
check and margins judge built cells, size runs a block's sizing study. Each
command's --help gives its arguments, defaults and exit codes."""

SIZE = """Sizing study of the PTAT front end: sweeps the array (N1, N2), the collector
mirror (m and its unit), the Q1 current and the gain string (unit counts and
rsil share), drops every candidate that breaks a row of the specification or
a design constraint, and prints the chosen design and the next five with every
margin. It reads the committed tables in src/orach_tiles/sizing/data and the
limits in signoff/ptat.limits.toml, and builds the string, mirror and amplifier
cells to measure their area, so the npn13G2 leaf must be built."""

SIZE_EXIT = """exit codes:
  0  the study ran (and with --check, the committed tables match)
  1  with --check, the datasheet or the design file differs from what the study gives
  2  a table, the limits or the datasheet can't be read, or the command line is wrong"""

GDS = """Writes OUT/CELL.gds for each cell named. Every name is checked before the first
file is written. The npn13G2 leaf is read from build/leaf/npn13G2_unit.gds in
the repository that holds the package, or from the file that $ORACH_LEAF names."""

CHECK = """Matching check of each GDS file against a matching table: unit sites and their
terminals, stacks, dummies, rows, orientation, island ends, centroids, ports and
guard rings. Each file ends in MATCHING PASS, MATCHING FAIL or MATCHING REFUSED."""

MARGINS = """Margins of each GDS file against LU.b (tie distance) and the wide-metal spaces
M1.e, M1.f, Mn.e, Mn.f and TM2.bR. Each file ends in MARGINS PASS, MARGINS FAIL or
MARGINS REFUSED."""


def parser():
    formatter = argparse.RawDescriptionHelpFormatter
    top = argparse.ArgumentParser(prog="orach-tiles", formatter_class=formatter, description=TOP,
                                  epilog=f"check and margins {CHECK_EXIT}\n\ngds {GDS_EXIT}")
    commands = top.add_subparsers(dest="command", required=True, metavar="COMMAND")

    gds = commands.add_parser("gds", formatter_class=formatter, help="write the GDS of cells", description=GDS,
                              epilog=GDS_EXIT)
    gds.add_argument("cells", nargs="*", metavar="CELL", help="cell to write (default: every cell)")
    gds.add_argument("--out", default="build/gds", metavar="OUT", help="folder to write to (default: build/gds)")
    gds.set_defaults(run=_gds)

    check = commands.add_parser("check", formatter_class=formatter, help="matching check of built cells",
                                description=CHECK, epilog=CHECK_EXIT)
    check.add_argument("gds", nargs="+", metavar="GDS", help="GDS file of a built cell")
    check.add_argument("--table", metavar="CELL",
                       help="cell whose matching table applies to every file (default: each file's top cell)")
    check.set_defaults(run=_check)

    margins = commands.add_parser("margins", formatter_class=formatter, help="rule margins of built cells",
                                  description=MARGINS, epilog=CHECK_EXIT)
    margins.add_argument("gds", nargs="+", metavar="GDS", help="GDS file of a built cell")
    margins.set_defaults(run=_margins)

    from .sizing import ptat, tables
    size = commands.add_parser("size", formatter_class=formatter, help="sizing study of a block",
                               description=SIZE, epilog=SIZE_EXIT)
    size.add_argument("block", choices=["ptat"], help="block to size")
    size.add_argument("--write", action="store_true", help="write the datasheet's tables and the design file")
    size.add_argument("--check", action="store_true",
                      help="fail when the committed datasheet tables or design file differ")
    size.add_argument("--data", type=Path, default=tables.DATA, metavar="FOLDER",
                      help="folder of the tables (default: the package's sizing/data)")
    size.add_argument("--limits", type=Path, default=ptat.LIMITS, metavar="FILE",
                      help="limits file (default: signoff/ptat.limits.toml)")
    size.add_argument("--document", type=Path, default=ptat.DOCUMENT, metavar="FILE",
                      help="datasheet holding the generated tables (default: doc/ptat_frontend.md)")
    size.add_argument("--design", type=Path, default=ptat.DESIGN, metavar="FILE",
                      help="design file (default: src/orach_tiles/sizing/ptat_design.toml)")
    size.set_defaults(run=_size)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    return arguments.run(arguments)


if __name__ == "__main__":
    sys.exit(main())
