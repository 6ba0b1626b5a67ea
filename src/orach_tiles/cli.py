"""The orach-tiles command."""

import argparse
import sys
import traceback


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="orach-tiles")
    commands = parser.add_subparsers(dest="command", required=True)

    gds = commands.add_parser("gds", help="write build/gds/CELL.gds")
    gds.add_argument("cells", nargs="*")
    gds.add_argument("--out", default="build/gds")
    gds.set_defaults(run=_gds)

    check = commands.add_parser("check", help="matching check of a built cell")
    check.add_argument("gds", nargs="+")
    check.add_argument("--table", help="cell whose matching table applies (default: the GDS's top cell)")
    check.set_defaults(run=_check)

    margins = commands.add_parser("margins", help="margins of a built cell against LU.b and the wide-metal spaces")
    margins.add_argument("gds", nargs="+")
    margins.set_defaults(run=_margins)

    arguments = parser.parse_args(argv)
    return arguments.run(arguments)


if __name__ == "__main__":
    sys.exit(main())
