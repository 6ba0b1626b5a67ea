"""Substrate and well taps drawn from the layout rules."""

from ..draw import contacts_along, label, rect
from ..tech import RULES

TAP_WIDTH = 0.62
NTAP_WIDTH = RULES["NBL.a"]

# the pSD of a p+ ring overhangs its active as the npn13G2's own substrate tie does
PSD_MARGIN = RULES["npnG2.c"]


def _contacts_along(cell, x1, y1, x2, y2):
    contacts_along(cell, x1, y1, x2, y2, RULES["Cnt.c"])


def ptap_strip(cell, x1, y1, x2, y2):
    """A contacted p+ strip in the substrate: Activ, pSD, Cont and Metal1."""
    rect(cell, "Activ", x1, y1, x2, y2)
    rect(cell, "Metal1", x1, y1, x2, y2)
    rect(cell, "pSD", x1 - PSD_MARGIN, y1 - PSD_MARGIN, x2 + PSD_MARGIN, y2 + PSD_MARGIN)
    _contacts_along(cell, x1, y1, x2, y2)


def _tap_frame(cell, x1, y1, x2, y2, width):
    """Activ, Metal1 and contacts of a closed ring whose inner edge is the box; returns the outer box."""
    outer = (x1 - width, y1 - width, x2 + width, y2 + width)
    sides = [
        (outer[0], outer[1], outer[2], y1),
        (outer[0], y2, outer[2], outer[3]),
        (outer[0], y1, x1, y2),
        (x2, y1, outer[2], y2),
    ]
    for side in sides:
        rect(cell, "Activ", *side)
        rect(cell, "Metal1", *side)
        _contacts_along(cell, *side)
    return outer


def ptap_ring(cell, x1, y1, x2, y2, net="VSS", width=TAP_WIDTH):
    """A closed ring of p+ tap whose inner edge is the box (x1, y1, x2, y2)."""
    outer = _tap_frame(cell, x1, y1, x2, y2, width)
    rect_ring(cell, "pSD", outer[0] - PSD_MARGIN, outer[1] - PSD_MARGIN, outer[2] + PSD_MARGIN, outer[3] + PSD_MARGIN,
              x1 + PSD_MARGIN, y1 + PSD_MARGIN, x2 - PSD_MARGIN, y2 - PSD_MARGIN)
    if net:
        label(cell, "Metal1", net, outer[0], outer[1], outer[2], y1)
    return outer


def ntap_ring(cell, x1, y1, x2, y2, net="VDD", width=NTAP_WIDTH):
    """A closed ring of n+ tap whose inner edge is the box (x1, y1, x2, y2), in one NWell.

    The NWell covers the ring and everything inside it, so that the devices placed in the
    ring sit in the well that it ties. Active outside pSD takes the n+ implant, so no
    implant layer is drawn.
    """
    outer = _tap_frame(cell, x1, y1, x2, y2, width)
    well = RULES["NW.e"]
    rect(cell, "NWell", outer[0] - well, outer[1] - well, outer[2] + well, outer[3] + well)
    if net:
        label(cell, "Metal1", net, outer[0], outer[1], outer[2], y1)
    return outer


def rect_ring(cell, name, ox1, oy1, ox2, oy2, ix1, iy1, ix2, iy2):
    rect(cell, name, ox1, oy1, ox2, iy1)
    rect(cell, name, ox1, iy2, ox2, oy2)
    rect(cell, name, ox1, iy1, ix1, iy2)
    rect(cell, name, ix2, iy1, ox2, iy2)
