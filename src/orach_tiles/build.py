"""Writes build/gds/CELL.gds for each cell."""

from pathlib import Path

import klayout.db as db

from .draw import ensure_layers
from .primitives import build
from .tech import DBU


def write_cell(name, folder):
    layout = db.Layout()
    layout.dbu = DBU
    ensure_layers(layout)
    cell = build(name, layout)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.gds"
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.keep_instances = False
    cell.write(str(path), options)
    return path
