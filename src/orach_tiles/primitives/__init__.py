"""One module a cell; each has NAME, MATCHING and build(layout), or build(layout, inner) for a ring."""

from . import hbt_pair, nwell_ring, ptap_ring

CELLS = {module.NAME: module for module in (hbt_pair, nwell_ring, ptap_ring)}

# what each ring cell is drawn around, as a box in um
ENCLOSES = {
    "ptap_ring": hbt_pair.footprint,
    "nwell_ring": nwell_ring.room,
}


def build(name, layout):
    """The named cell, drawn into layout."""
    module = CELLS[name]
    if name in ENCLOSES:
        return module.build(layout, ENCLOSES[name](layout))
    return module.build(layout)
