"""Writes build/gds/CELL.gds for each cell."""

import os
from pathlib import Path

import klayout.db as db

from .draw import ensure_layers
from .primitives import build
from .tech import DBU


def write_atomic(cell, path, options):
    """Writes through a file in the same folder, so that a failed write leaves the old file as it was."""
    path = Path(path)
    temporary = path.with_name(f".{path.stem}.{os.getpid()}{path.suffix}")
    try:
        cell.write(str(temporary), options)
        os.replace(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)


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
    write_atomic(cell, path, options)
    return path
