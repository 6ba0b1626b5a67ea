"""One module a cell; each has NAME, PORTS, MATCHING and build(layout)."""

from . import hbt_pair, ptap_ring

CELLS = {module.NAME: module for module in (hbt_pair, ptap_ring)}
