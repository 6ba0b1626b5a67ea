"""Substrate guard ring: a closed, contacted p+ ring on VSS."""

from ..devices.taps import ptap_ring as draw_ring

NAME = "ptap_ring"
PORTS = ["VSS"]
MATCHING = {"devices": {}, "rings": {"VSS": "ptap"}}


def make_ring(layout, inner, name=NAME, net="VSS"):
    """A ring cell whose inner Activ edge is the box inner = (x1, y1, x2, y2) in um."""
    cell = layout.create_cell(name)
    draw_ring(cell, *inner, net=net)
    return cell


def build(layout):
    # the signed-off ring is the one that hbt_pair places
    from .hbt_pair import ring_box
    return make_ring(layout, ring_box())
