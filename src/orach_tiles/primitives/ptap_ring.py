"""Substrate guard ring: a closed, contacted p+ ring on VSS."""

from ..devices.taps import ptap_ring

NAME = "ptap_ring"
MATCHING = {"devices": {}, "rings": {"VSS": "ptap"}}


def build(layout, inner):
    """The ring cell whose inner Activ edge is the box inner = (x1, y1, x2, y2) in um."""
    cell = layout.create_cell(NAME)
    ptap_ring(cell, *inner, net="VSS")
    return cell
