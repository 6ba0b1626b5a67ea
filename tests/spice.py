import math
import os
import re
import shutil
import subprocess
from pathlib import Path

MODELS = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def simulate(deck_text, folder):
    """Runs a plain ngspice deck on one thread in folder; returns every 'name = value' it printed."""
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, HOME=str(folder), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")

    # the decks find the kit's libraries through the sourcepath of its .spiceinit
    shutil.copy(MODELS.parent / ".spiceinit", folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as spiceinit:
        spiceinit.write("set num_threads=1\n")

    (folder / "deck.sp").write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr

    # a figure's name, such as ratio_error_pct, is no message
    messages = re.sub(r"^\w+\s*=\s*\S+\s*$", "", log, flags=re.M)
    if result.returncode or re.search(r"\berror\b|too small|aborted", messages, re.I):
        raise RuntimeError(f"ngspice failed:\n{log[-2000:]}")
    figures = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.M)}
    if not figures:
        raise RuntimeError(f"ngspice printed no figure:\n{log[-2000:]}")
    return figures


def agrees(measured, expected, tolerance):
    """Whether a measured figure lies within a relative tolerance of the expected one."""
    if not (math.isfinite(measured) and math.isfinite(expected)) or expected <= 0:
        raise ValueError(f"cannot compare {measured} with {expected}")
    return abs(measured / expected - 1) <= tolerance
