"""Well tie ring: a closed, contacted n+ ring on VDD in the NWell that it encloses."""

from ..devices.taps import ntap_ring

NAME = "nwell_ring"
MATCHING = {"devices": {}, "rings": {"VDD": "ntap"}}


def build(layout, inner):
    """The ring cell whose inner Activ edge is the box inner = (x1, y1, x2, y2) in um."""
    cell = layout.create_cell(NAME)
    ntap_ring(cell, *inner, net="VDD")
    return cell
