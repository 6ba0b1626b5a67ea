"""PMOS current mirror, one reference unit and ten output units in a common-centroid array."""

from ..devices.mos import Matched

NAME = "pmos_mirror"

# rows from the bottom; R is the reference unit, O an output unit
MIRROR = Matched(
    name=NAME, polarity="p",
    rows=["OOO", "OOROO", "OOO"],
    devices={"R": ("DREF", "G"), "O": ("DOUT", "G")},
    source="VDD", rail="VDD",
    finger_width=5.0, length=10.0,
    left_nets=["DREF", "G"], right_nets=["DOUT", "VDD"],
)

MATCHING = {
    "devices": {
        "REF": {"kind": "mos", "model": "sg13_hv_pmos", "drain": "DREF", "gate": "G", "source": "VDD",
                "units": 2, "dummies": 0},
        "OUT": {"kind": "mos", "model": "sg13_hv_pmos", "drain": "DOUT", "gate": "G", "source": "VDD",
                "units": 20, "dummies": 0},
    },
    "rings": {"VDD": "ntap"},
    "dummy_net": "VDD",
    "end_dummies": 1,
}


def footprint(layout=None):
    return MIRROR.footprint()


def build(layout):
    return MIRROR.build(layout)
