"""Writes the npn13G2 unit leaf from the kit's SG13_dev PCell.

Run under `klayout -zz -r npn_leaf.py -rd out=PATH` with KLAYOUT_PATH set to the
kit's klayout folder, so that the SG13_dev library is registered.
"""

import os
import sys
from pathlib import Path

import klayout.db as db

LEAF = "npn13G2"
KIT = "ihp-sg13g2"
KIT_KLAYOUT = Path("libs.tech", "klayout")


class KitMissing(Exception):
    pass


def where_looked():
    """Lines that name the folders the SG13_dev library was looked for in."""
    lines = []
    folders = [folder for folder in os.environ.get("KLAYOUT_PATH", "").split(os.pathsep) if folder]
    if not folders:
        lines.append("KLAYOUT_PATH is not set")
    for folder in folders:
        if not Path(folder).is_dir():
            lines.append(f"KLAYOUT_PATH folder {folder} does not exist")
        elif not Path(folder, "tech", "pymacros").is_dir():
            lines.append(f"KLAYOUT_PATH folder {folder} is not the kit's klayout folder (it has no tech/pymacros)")
        else:
            lines.append(f"KLAYOUT_PATH folder {folder} did not register SG13_dev")

    root = os.environ.get("PDK_ROOT")
    if not root:
        lines.append("PDK_ROOT is not set, so the kit's klayout folder is not known")
    elif not Path(root, KIT).is_dir():
        lines.append(f"no {KIT} kit at {Path(root, KIT)} (PDK_ROOT is {root})")
    else:
        lines.append(f"KLAYOUT_PATH must be {Path(root, KIT, KIT_KLAYOUT)}")
    return lines


def make_leaf(path):
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    if db.Library.library_by_name("SG13_dev") is None:
        raise KitMissing("the kit's SG13_dev library is not loaded", *where_looked())
    variant = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 1, "le": "0.9u", "we": "0.07u"})
    if variant is None:
        raise KitMissing("SG13_dev has no npn13G2 PCell", *where_looked())

    # a plain cell, so that readers without the kit's libraries see the same shapes
    leaf = layout.create_cell(LEAF + "_static")
    leaf.copy_shapes(variant)
    layout.delete_cell(variant.cell_index())
    leaf.name = LEAF
    options = db.SaveLayoutOptions()
    options.write_context_info = False

    # through a file next to the target, so that a failed write leaves no partial leaf
    path = Path(path)
    temporary = path.with_name(f".{path.stem}.{os.getpid()}{path.suffix}")
    try:
        layout.write(str(temporary), options)
        os.replace(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)


def main(path):
    try:
        make_leaf(path)
    except KitMissing as error:
        for line in error.args:
            print(f"npn_leaf: {line}", file=sys.stderr)
        print(f"npn_leaf: no leaf written to {path}", file=sys.stderr)
        return 1
    return 0


# klayout -zz -r reports exit 0 for SystemExit with a message, so the code is passed as a number
if __name__ == "__main__":
    sys.exit(main(globals().get("out", "build/leaf/npn13G2_unit.gds")))
