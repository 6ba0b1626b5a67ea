"""Well tie ring: a closed, contacted n+ ring on VDD in the NWell that it encloses."""

from ..devices.taps import ntap_ring

NAME = "nwell_ring"
MATCHING = {"devices": {}, "rings": {"VDD": "ntap"}}

# room for pmos_mirror until it is drawn: width and height in um, gap to the ring included
PMOS_MIRROR_ROOM = (36.0, 22.0)


def room(layout=None):
    """The box in um that the signed-off ring encloses, centred on the origin (the layout is not read)."""
    width, height = PMOS_MIRROR_ROOM
    return (-width / 2, -height / 2, width / 2, height / 2)


def build(layout, inner):
    """The ring cell whose inner Activ edge is the box inner = (x1, y1, x2, y2) in um."""
    cell = layout.create_cell(NAME)
    ntap_ring(cell, *inner, net="VDD")
    return cell
