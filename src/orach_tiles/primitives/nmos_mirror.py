"""NMOS current mirror, one reference unit and ten output units in a common-centroid array.

Every finger is three gates of 10 um in series, because the card is fitted up to L = 10 um.
"""

from ..devices.mos import Matched

NAME = "nmos_mirror"

# rows from the bottom; R is the reference unit, O an output unit
MIRROR = Matched(
    name=NAME, polarity="n",
    rows=["OO", "OO", "ORO", "OO", "OO"],
    devices={"R": ("DREF", "G"), "O": ("DOUT", "G")},
    source="VSS", rail="VSS",
    finger_width=4.0, length=10.0, stack=3,
    left_nets=["DREF", "G"], right_nets=["DOUT", "VSS"],
)

MATCHING = {
    "devices": {
        "REF": {"kind": "mos", "model": "sg13_hv_nmos", "drain": "DREF", "gate": "G", "source": "VSS",
                "stack": 3, "units": 2, "dummies": 0},
        "OUT": {"kind": "mos", "model": "sg13_hv_nmos", "drain": "DOUT", "gate": "G", "source": "VSS",
                "stack": 3, "units": 20, "dummies": 0},
    },
    "rings": {"VSS": "ptap"},
    "dummy_net": "VSS",
    "end_dummies": 1,
}


def footprint(layout=None):
    return MIRROR.footprint()


def build(layout):
    return MIRROR.build(layout)
