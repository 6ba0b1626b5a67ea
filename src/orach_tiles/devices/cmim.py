"""cap_cmim drawn from the layout rules: a square MIM over its Metal5 bottom plate, TopMetal1 on top."""

import klayout.db as db

from ..draw import cut_array, rect
from ..tech import RULES, layer, units

MODEL = "cap_cmim"
CELL = "cmim_unit"

# 25 um a side, about 0.94 pF with the kit's area and perimeter terms
SIDE = 25.0

# The top plate is the MIM's own outline. Its Vmim cuts keep MIM.d from the MIM edge and TV1.d
# from the plate edge, so the larger of the two sets their inset.
PLATE_MARGIN = RULES["MIM.c"]
CUT_INSET = max(RULES["MIM.d"], RULES["TV1.d"])


def plate_half(side=SIDE):
    """Half the side of the Metal5 bottom plate."""
    return side / 2 + PLATE_MARGIN


def pitch(side=SIDE):
    """Unit pitch: bottom plates at the wide-metal space (Mn.f), top plates at TM1.b, MIMs at MIM.b."""
    return max(2 * plate_half(side) + RULES["Mn.f"], side + RULES["TM1.b"], side + RULES["MIM.b"])


def unit(layout, side=SIDE):
    """The unit cell, centred on its origin, made once in a layout."""
    if layout.has_cell(CELL):
        cell = layout.cell(CELL)
        drawn = cell.bbox_per_layer(layer(layout, "MIM")).width()
        if drawn != 2 * units(side / 2):
            raise ValueError(f"this layout already holds a {CELL} of another side")
        return cell
    if side * side > RULES["MIM.g"] or side < RULES["MIM.a"]:
        raise ValueError(f"a {side} um MIM is outside MIM.a and MIM.g")
    cell = layout.create_cell(CELL)
    half = side / 2
    rect(cell, "MIM", -half, -half, half, half)
    rect(cell, "Metal5", -plate_half(side), -plate_half(side), plate_half(side), plate_half(side))
    rect(cell, "TopMetal1", -half, -half, half, half)
    inner = half - CUT_INSET
    cut_array(cell, "Vmim", -inner, -inner, inner, inner, RULES["TV1.a"], RULES["TV1.b"])
    return cell


def place(cell, x, y, side=SIDE):
    """One unit centred on (x, y)."""
    cell.insert(db.CellInstArray(unit(cell.layout(), side).cell_index(), db.Trans(units(x), units(y))))
