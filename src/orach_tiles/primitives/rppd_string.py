"""The front end's gain string: R2, R3 and R4 of equal rppd segments in two interdigitated rows."""

from ..devices.rppd import String

NAME = "rppd_string"

# (R2 + R3 + R4) / R3 = 60 / 4 = 15
STRING = String(
    name=NAME,
    counts={"2": 2, "3": 4, "4": 54},
    ports=["P", "A", "B", "N"],
    width=3.0, length=24.0,
)

MATCHING = {
    "devices": {
        "R2": {"kind": "resistor", "ends": ["P", "A"], "units": 2, "dummies": 0},
        "R3": {"kind": "resistor", "ends": ["A", "B"], "units": 4, "dummies": 0},
        "R4": {"kind": "resistor", "ends": ["B", "N"], "units": 54, "dummies": 0},
    },
    "rings": {"VSS": "ptap"},
    "dummy_net": "VSS",
    "end_dummies": 1,
}


def build(layout):
    return STRING.build(layout)
