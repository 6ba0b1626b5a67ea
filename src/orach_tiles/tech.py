"""IHP SG13G2 layers and the drawing rules that the generators use (lengths in um)."""

import math

import klayout.db as db

DBU = 0.001
GRID = 0.005

LAYERS = {
    "Activ": (1, 0),
    "Activ.mask": (1, 20),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "TRANS": (26, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "EmWind": (33, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "TEXT": (63, 0),
    "ThickGateOx": (44, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "SalBlock": (28, 0),
    "MIM": (36, 0),
    "EXTBlock": (111, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
    "PolyRes": (128, 0),
    "Vmim": (129, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "TopMetal2.pin": (134, 2),
    "TopMetal2.text": (134, 25),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2",
        ("Metal3", "Metal4"): "Via3", ("Metal4", "Metal5"): "Via4"}

# rules of each cut: width, endcap enclosure by the metal below and by the metal above
# (Via2 to Via4 share the Via(n) rules of the layout rules)
CUT_RULES = {
    "Via1": ("V1.a", "V1.c1", "Mn.c1"),
    "Via2": ("Vn.a", "Vn.c1", "Mn.c1"),
    "Via3": ("Vn.a", "Vn.c1", "Mn.c1"),
    "Via4": ("Vn.a", "Vn.c1", "Mn.c1"),
}

# space between cuts of one via array of three rows or fewer
SPACE_RULES = {"Via1": "V1.b", "Via2": "Vn.b", "Via3": "Vn.b", "Via4": "Vn.b"}

# rule values, named after the layout rules
RULES = {
    "NW.a": 0.62, "NW.c1": 0.62, "NW.e": 0.24,
    "NBL.a": 1.00,
    "Act.a": 0.15, "Act.b": 0.21, "Act.c": 0.23,
    "TGO.a": 0.27, "TGO.b": 0.27, "TGO.c": 0.34, "TGO.f": 0.86,
    "Gat.a3": 0.45, "Gat.a4": 0.40, "Gat.b": 0.18, "Gat.b1": 0.25, "Gat.c": 0.18,
    "Cnt.a": 0.16, "Cnt.b": 0.18, "Cnt.b1": 0.20, "Cnt.c": 0.07, "Cnt.d": 0.07, "Cnt.e": 0.14,
    "Cnt.f": 0.11, "Cnt.g2": 0.09,
    "pSD.a": 0.31, "pSD.c": 0.18, "pSD.c1": 0.03, "pSD.i1": 0.40, "pSD.j1": 0.40,
    "M1.a": 0.16, "M1.b": 0.18, "M1.c1": 0.05, "M1.d": 0.09, "M1.e": 0.22,
    "Mn.a": 0.20, "Mn.b": 0.21, "Mn.c1": 0.05, "Mn.d": 0.144, "Mn.e": 0.24,
    "V1.a": 0.19, "V1.b": 0.22, "V1.c1": 0.05,
    "Vn.a": 0.19, "Vn.b": 0.22, "Vn.c1": 0.05,
    "npnG2.c": 0.20, "npnG2.e": 0.27,
    "LU.b": 20.0, "LU.d": 6.0, "LU.d1": 6.0,
    "Sal.a": 0.42, "Sal.b": 0.42, "Sal.c": 0.20, "Sal.d": 0.20, "Sal.e": 0.20,
    "Rppd.a": 0.50, "Rppd.b": 0.18, "Rppd.c": 0.20, "Rppd.d": 0.18, "Rppd.e": 0.50,
    "Rsil.a": 0.50,
    "Gat.e": 0.09,
    "M1.f": 0.60, "Mn.f": 0.60,
    "MIM.a": 1.14, "MIM.b": 0.60, "MIM.c": 0.60, "MIM.d": 0.36, "MIM.e": 0.60, "MIM.f": 1.30, "MIM.g": 5625.0,
    "TV1.a": 0.42, "TV1.b": 0.42, "TV1.c": 0.10, "TV1.d": 0.42,
    "TM1.a": 1.64, "TM1.b": 1.64,
    "TV2.a": 0.90, "TV2.b": 1.06, "TV2.c": 0.50, "TV2.d": 0.50,
    "TM2.a": 2.00, "TM2.b": 2.00, "TM2.bR": 5.00,
}


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def snap(value):
    """The nearest point of the manufacturing grid, in um."""
    return round(value / GRID) * GRID


def snap_up(value):
    """The next point of the manufacturing grid at or above value, in um."""
    return math.ceil(value / GRID - 1e-6) * GRID


def units(value):
    """um to database units, on the manufacturing grid."""
    steps = round(value / GRID)
    return steps * round(GRID / DBU)


def box(x1, y1, x2, y2):
    return db.Box(units(x1), units(y1), units(x2), units(y2))
