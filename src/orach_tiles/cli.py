"""The orach-tiles command."""

import argparse
import sys


def _gds(arguments):
    from .build import write_cell
    from .primitives import CELLS
    names = arguments.cells or sorted(CELLS)
    for name in names:
        if name not in CELLS:
            print(f"orach-tiles: no cell {name}; cells are {', '.join(sorted(CELLS))}", file=sys.stderr)
            return 2
        print(write_cell(name, arguments.out))
    return 0


def _check(arguments):
    from .checks.matching import main as check_main
    return check_main(arguments.gds, table=arguments.table)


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

    arguments = parser.parse_args(argv)
    return arguments.run(arguments)


if __name__ == "__main__":
    sys.exit(main())
