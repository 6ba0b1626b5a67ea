"""Small drawing helpers shared by the generators: rectangles, vias, labels."""

import klayout.db as db

from .tech import CUT_RULES, GRID, LAYERS, METALS, RULES, SPACE_RULES, VIAS, box, layer, units

# via stack pads, square and large enough for Mn.d
STACK_PAD = 0.4

# Contacts in a row are spread at Cnt.b1, the array spacing, rather than Cnt.b, so that
# snapping each one to the grid can't bring two closer than Cnt.b.
CONTACT_PITCH = RULES["Cnt.a"] + RULES["Cnt.b1"]


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(cell.layout(), name)).insert(box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pad_half(lower, upper):
    """Half the side of the smallest square pads on both metals of a cut."""
    width, below, above = (RULES[name] for name in CUT_RULES[VIAS[lower, upper]])
    return width / 2 + max(below, above)


def via(cell, lower, upper, x, y, pad=None):
    """One cut between two metals, centred on (x, y), with endcap enclosure on every side."""
    cut = VIAS[lower, upper]
    width, below, above = (RULES[name] for name in CUT_RULES[cut])
    half = width / 2
    rect(cell, cut, x - half, y - half, x + half, y + half)
    for metal, enclosure in ((lower, below), (upper, above)):
        side = pad / 2 if pad else half + enclosure
        rect(cell, metal, x - side, y - side, x + side, y + side)


def via_array(cell, lower, upper, x, y, columns, rows):
    """A block of cuts at the plain via space, centred on (x, y), with endcap enclosure all round.

    Keep columns or rows at three or fewer, because a larger array needs the wider array space.
    """
    cut = VIAS[lower, upper]
    width, below, above = (RULES[name] for name in CUT_RULES[cut])
    space = RULES[SPACE_RULES[cut]]
    span_x, span_y = columns * (width + space) - space, rows * (width + space) - space
    x0, y0 = x - span_x / 2, y - span_y / 2
    cut_array(cell, cut, x0, y0, x0 + span_x, y0 + span_y, width, space)
    for metal, enclosure in ((lower, below), (upper, above)):
        rect(cell, metal, x0 - enclosure, y0 - enclosure, x0 + span_x + enclosure, y0 + span_y + enclosure)


def array_side(lower, upper, cuts):
    """Side of the metal pad that via_array() draws for a line of this many cuts."""
    cut = VIAS[lower, upper]
    width, below, above = (RULES[name] for name in CUT_RULES[cut])
    return cuts * (width + RULES[SPACE_RULES[cut]]) - RULES[SPACE_RULES[cut]] + 2 * max(below, above)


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


def contacts_along(cell, x1, y1, x2, y2, inset):
    """A single row of contacts along the longer side of a box, spread evenly, inset from its ends."""
    size = RULES["Cnt.a"]
    horizontal = (x2 - x1) >= (y2 - y1)
    start, stop = (x1, x2) if horizontal else (y1, y2)
    centre = (y1 + y2) / 2 if horizontal else (x1 + x2) / 2
    usable = stop - start - 2 * inset - size
    count = max(1, int(usable / CONTACT_PITCH) + 1)
    step = usable / (count - 1) if count > 1 else 0
    for index in range(count):
        along = start + inset + size / 2 + index * step
        along = round(along / GRID) * GRID
        if horizontal:
            rect(cell, "Cont", along - size / 2, centre - size / 2, along + size / 2, centre + size / 2)
        else:
            rect(cell, "Cont", centre - size / 2, along - size / 2, centre + size / 2, along + size / 2)


def cut_array(cell, name, x1, y1, x2, y2, size, space):
    """As many square cuts as fit in the box at the given space, centred in it; returns their count."""
    counts, starts = [], []
    for low, high in ((x1, x2), (y1, y2)):
        count = int((high - low + space) / (size + space) + 1e-6)
        if count < 1:
            raise ValueError(f"no {name} cut of {size} um fits in a box {high - low:.3f} um across")
        used = count * size + (count - 1) * space
        counts.append(count)
        starts.append(round((low + (high - low - used) / 2) / GRID) * GRID)
    pitch = size + space
    for column in range(counts[0]):
        for row in range(counts[1]):
            x = starts[0] + column * pitch
            y = starts[1] + row * pitch
            rect(cell, name, x, y, x + size, y + size)
    return counts[0] * counts[1]


def ensure_layers(layout):
    for name in LAYERS:
        layer(layout, name)
