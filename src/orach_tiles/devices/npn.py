"""The npn13G2 unit leaf, read from the GDS that the kit's PCell wrote."""

import os
from pathlib import Path

import klayout.db as db

from ..tech import units

LEAF = "npn13G2"
LEAF_GDS = Path(os.environ.get("ORACH_LEAF", "build/leaf/npn13G2_unit.gds"))


def leaf(layout):
    """The leaf cell in this layout, copied in from the leaf GDS once."""
    if layout.has_cell(LEAF):
        return layout.cell(LEAF)
    if not LEAF_GDS.exists():
        raise FileNotFoundError(f"{LEAF_GDS} is missing; run 'make leaf' first")
    source = db.Layout()
    source.read(str(LEAF_GDS))
    if not source.has_cell(LEAF):
        raise ValueError(f"{LEAF_GDS} holds no cell {LEAF}")
    target = layout.create_cell(LEAF)
    target.copy_tree(source.cell(LEAF))
    return target


def place_leaf(cell, x, y):
    """One unit with its emitter window centred on (x, y), never turned or mirrored."""
    unit = leaf(cell.layout())
    cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(units(x), units(y))))
