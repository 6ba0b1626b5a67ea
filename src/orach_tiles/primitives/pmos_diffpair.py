"""PMOS differential pair, two inputs in ABBA order, rows mirrored (cross-coupled common centroid)."""

from ..devices.mos import Matched

NAME = "pmos_diffpair"

PAIR = Matched(
    name=NAME, polarity="p",
    rows=["ABBA", "BAAB"],
    devices={"A": ("DA", "GA"), "B": ("DB", "GB")},
    source="S", rail="VDD",
    finger_width=7.0, length=3.5,
    left_nets=["DA", "GA", "S"], right_nets=["DB", "GB", "VDD"],
)

MATCHING = {
    "devices": {
        "A": {"kind": "mos", "model": "sg13_hv_pmos", "drain": "DA", "gate": "GA", "source": "S",
              "units": 8, "dummies": 0},
        "B": {"kind": "mos", "model": "sg13_hv_pmos", "drain": "DB", "gate": "GB", "source": "S",
              "units": 8, "dummies": 0},
    },
    "rings": {"VDD": "ntap"},
    "dummy_net": "VDD",
    "end_dummies": 1,
}


def footprint(layout=None):
    return PAIR.footprint()


def build(layout):
    return PAIR.build(layout)
