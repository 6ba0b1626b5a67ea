"""NMOS differential pair, two inputs in ABBA order, rows mirrored (cross-coupled common centroid)."""

from ..devices.mos import Matched

NAME = "nmos_diffpair"

PAIR = Matched(
    name=NAME, polarity="n",
    rows=["ABBA", "BAAB"],
    devices={"A": ("DA", "GA"), "B": ("DB", "GB")},
    source="S", rail="VSS",
    finger_width=6.0, length=5.0, fingers=4,
    left_nets=["DA", "GA", "S"], right_nets=["DB", "GB", "VSS"],
)

MATCHING = {
    "devices": {
        "A": {"kind": "mos", "model": "sg13_hv_nmos", "drain": "DA", "gate": "GA", "source": "S",
              "units": 16, "dummies": 0},
        "B": {"kind": "mos", "model": "sg13_hv_nmos", "drain": "DB", "gate": "GB", "source": "S",
              "units": 16, "dummies": 0},
    },
    "rings": {"VSS": "ptap"},
    "dummy_net": "VSS",
    "end_dummies": 1,
}


def footprint(layout=None):
    return PAIR.footprint()


def build(layout):
    return PAIR.build(layout)
