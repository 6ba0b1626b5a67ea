"""Writes the npn13G2 unit leaf from the kit's SG13_dev PCell.

Run under `klayout -zz -r npn_leaf.py -rd out=PATH` with KLAYOUT_PATH set to the
kit's klayout folder, so that the SG13_dev library is registered.
"""

import klayout.db as db

LEAF = "npn13G2"


def make_leaf(path):
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    if db.Library.library_by_name("SG13_dev") is None:
        raise SystemExit("npn_leaf: the SG13_dev library is not loaded (is KLAYOUT_PATH the kit's klayout folder?)")
    variant = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 1, "le": "0.9u", "we": "0.07u"})
    if variant is None:
        raise SystemExit("npn_leaf: SG13_dev has no npn13G2 PCell")

    # a plain cell, so that readers without the kit's libraries see the same shapes
    leaf = layout.create_cell(LEAF + "_static")
    leaf.copy_shapes(variant)
    layout.delete_cell(variant.cell_index())
    leaf.name = LEAF
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(path, options)


if __name__ == "__main__":
    make_leaf(globals().get("out", "build/leaf/npn13G2_unit.gds"))
