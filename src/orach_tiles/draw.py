"""Small drawing helpers shared by the generators: rectangles, vias, labels."""

import klayout.db as db

from .tech import LAYERS, METALS, RULES, VIAS, box, layer, units

STACK_PAD = 0.4


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(cell.layout(), name)).insert(box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(cell, lower, upper, x, y, pad=None):
    """One cut between two metals, centred on (x, y), with endcap enclosure on every side."""
    size = RULES["V1.a"]
    half = size / 2
    pad = (pad or size + 2 * RULES["V1.c1"]) / 2
    rect(cell, VIAS[lower, upper], x - half, y - half, x + half, y + half)
    rect(cell, lower, x - pad, y - pad, x + pad, y + pad)
    rect(cell, upper, x - pad, y - pad, x + pad, y + pad)


def via_stack(cell, lower, upper, x, y):
    """Vias from one metal up to another; the pads between are large enough for the area rules (Mn.d)."""
    start, end = METALS.index(lower), METALS.index(upper)
    for index in range(start, end):
        via(cell, METALS[index], METALS[index + 1], x, y, pad=STACK_PAD)


def label(cell, metal, text, x1, y1, x2, y2):
    """A port: pin shape and text on the metal, in this cell."""
    rect(cell, metal + ".pin", x1, y1, x2, y2)
    centre = db.Point(units((x1 + x2) / 2), units((y1 + y2) / 2))
    cell.shapes(layer(cell.layout(), metal + ".text")).insert(db.Text(text, db.Trans(centre)))


def ensure_layers(layout):
    for name in LAYERS:
        layer(layout, name)
