"""The npn13G2 unit leaf, read from the GDS that the kit's PCell wrote."""

import os
from pathlib import Path

import klayout.db as db

from ..tech import LAYERS, units

LEAF = "npn13G2"
LEAF_FILE = Path("build") / "leaf" / "npn13G2_unit.gds"

# the leaf's TEXT marks on its terminals
MARKS = {"C": "collector", "B": "base", "E": "emitter"}

# decimal places kept of a length in um, finer than the database unit
PLACES = 4


def leaf_path():
    """$ORACH_LEAF, or the leaf under the repository that holds this package."""
    if os.environ.get("ORACH_LEAF"):
        return Path(os.environ["ORACH_LEAF"])
    return Path(__file__).resolve().parents[3] / LEAF_FILE


def _read_leaf():
    path = leaf_path()
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run 'make leaf' first or set ORACH_LEAF")
    source = db.Layout()
    source.read(str(path))
    if not source.has_cell(LEAF):
        raise ValueError(f"{path} holds no cell {LEAF}")
    return source


def leaf(layout):
    """The leaf cell in this layout, copied in from the leaf GDS once."""
    if layout.has_cell(LEAF):
        return layout.cell(LEAF)
    source = _read_leaf()
    target = layout.create_cell(LEAF)
    target.copy_tree(source.cell(LEAF))
    return target


def _reading(layout):
    # the copy in layout if it has one, else the leaf GDS, so that reading never adds a cell
    if layout is not None and layout.has_cell(LEAF):
        return layout, layout.cell(LEAF)
    source = _read_leaf()
    return source, source.cell(LEAF)


def _region(source, cell, name):
    index = source.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def _window(source, cell):
    windows = _region(source, cell, "EmWind").merged()
    if windows.count() != 1:
        raise ValueError(f"leaf {LEAF} has {windows.count()} emitter windows, not one")
    return windows.bbox()


def _um(source, box, centre):
    scale = source.dbu
    return (round((box.left - centre.x) * scale, PLACES), round((box.bottom - centre.y) * scale, PLACES),
            round((box.right - centre.x) * scale, PLACES), round((box.top - centre.y) * scale, PLACES))


def terminals(layout=None):
    """{collector, base, emitter: (x1, y1, x2, y2)} in um from the emitter-window centre.

    Collector and base are the Metal1 pin bars under the leaf's C and B marks, and the
    emitter is the Metal1 over the window under its E mark.
    """
    source, cell = _reading(layout)
    centre = _window(source, cell).center()
    shapes = {
        "collector": _region(source, cell, "Metal1.pin").merged(),
        "base": _region(source, cell, "Metal1.pin").merged(),
        "emitter": _region(source, cell, "Metal1").merged().interacting(_region(source, cell, "EmWind")),
    }
    index = source.find_layer(*LAYERS["TEXT"])
    marks = db.Texts(cell.begin_shapes_rec(index)) if index is not None else db.Texts()
    found = {}
    for text in marks.each():
        terminal = MARKS.get(text.string)
        if terminal is None:
            continue
        under = [polygon.bbox() for polygon in shapes[terminal].each() if polygon.bbox().contains(text.position())]
        if len(under) != 1 or terminal in found:
            raise ValueError(f"leaf {LEAF}: mark {text.string} lies on {len(under)} {terminal} shapes")
        found[terminal] = _um(source, under[0], centre)
    missing = sorted(set(MARKS.values()) - set(found))
    if missing:
        raise ValueError(f"leaf {LEAF}: no {', '.join(missing)} terminal found")
    return found


def outline(layout=None):
    """The leaf's bounding box in um from the emitter-window centre."""
    source, cell = _reading(layout)
    return _um(source, cell.bbox(), _window(source, cell).center())


def tie_frame(layout=None):
    """(outer box, hole box) in um from the emitter-window centre of the leaf's substrate tie.

    The tie is Activ AND pSD (npnG2.a), a closed frame around the transistor.
    """
    source, cell = _reading(layout)
    ties = (_region(source, cell, "Activ") & _region(source, cell, "pSD")).merged()
    frames = [polygon for polygon in ties.each() if polygon.holes() == 1]
    if len(frames) != 1:
        raise ValueError(f"leaf {LEAF} has {len(frames)} closed substrate ties, not one")
    centre = _window(source, cell).center()
    hole = db.Polygon(list(frames[0].each_point_hole(0))).bbox()
    return _um(source, frames[0].bbox(), centre), _um(source, hole, centre)


def pitch(layout=None):
    """(x, y) unit pitch at which neighbouring leaves share one rail of their substrate ties.

    npnG2.f lets the ties of neighbours overlap, so the next unit starts one rail width
    before this one ends.
    """
    outer, hole = tie_frame(layout)
    steps = []
    for near, far in ((hole[2] - outer[0], outer[2] - hole[0]), (hole[3] - outer[1], outer[3] - hole[1])):
        if abs(near - far) > 10 ** -PLACES:
            raise ValueError(f"leaf {LEAF}: the rails of its substrate tie differ in width, so it can't abut itself")
        steps.append(round(near, PLACES))
    return tuple(steps)


def place_leaf(cell, x, y):
    """One unit with its emitter window centred on (x, y), never turned or mirrored."""
    layout = cell.layout()
    unit = leaf(layout)
    centre = _window(layout, unit).center()
    cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(units(x) - centre.x, units(y) - centre.y)))
