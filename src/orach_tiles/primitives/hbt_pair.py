"""Ratioed npn13G2 pair, 10:1, in a common-centroid array with dummy emitters."""

from ..devices.npn_array import NpnArray

NAME = "hbt_pair"

# rows from the bottom; A is a Q1 unit, B is Q2's single unit, D a dummy, '.' no site
PATTERN = [
    ".ADA.",
    "DADAD",
    "ADBDA",
    ".ADA.",
    "AD.DA",
]

MATCHING = {
    "devices": {
        "Q1": {"kind": "hbt", "collector": "C1", "base": "B1", "emitter": "E", "units": 10, "dummies": 0},
        "Q2": {"kind": "hbt", "collector": "C2", "base": "B2", "emitter": "E", "units": 1, "dummies": 9},
    },
    "rings": {"VSS": "ptap"},
    "dummy_net": "VSS",
}

ARRAY = NpnArray(NAME, PATTERN)
sites, array_box, footprint, build = ARRAY.sites, ARRAY.array_box, ARRAY.footprint, ARRAY.build
