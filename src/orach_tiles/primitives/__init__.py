"""One module a cell; each has NAME, MATCHING and build(layout), or build(layout, inner) for a ring."""

from . import (cmim_array, hbt_array, hbt_pair, nmos_diffpair, nmos_mirror, nwell_ring, pmos_diffpair, pmos_mirror, ptap_ring,
               rppd_string)

CELLS = {module.NAME: module for module in
         (hbt_pair, hbt_array, nmos_mirror, pmos_mirror, nmos_diffpair, pmos_diffpair, rppd_string, cmim_array, nwell_ring,
          ptap_ring)}

# what each ring cell is drawn around, as a box in um
ENCLOSES = {
    "ptap_ring": hbt_pair.footprint,
    "nwell_ring": pmos_mirror.footprint,
}


def build(name, layout):
    """The named cell, drawn into layout."""
    module = CELLS[name]
    if name in ENCLOSES:
        return module.build(layout, ENCLOSES[name](layout))
    return module.build(layout)
