"""Plain ngspice runs on the IHP SG13G2 kit's model cards."""

import os
import re
import resource
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


@dataclass
class Run:
    figures: dict
    stdout: str
    cpu_seconds: float


def simulate(deck_text, folder, full=False, timeout=None):
    """Runs a plain ngspice deck on one thread in folder; returns every 'name = value' it printed.

    With full, returns a Run that also holds ngspice's stdout and the CPU time (user and system) of
    the ngspice process.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = MODELS.parent / ".spiceinit"
    if not spiceinit.is_file():
        raise RuntimeError(f"no ngspice .spiceinit of the IHP SG13G2 kit at {spiceinit} (PDK_ROOT is {PDK_ROOT})")
    environment = dict(os.environ, HOME=str(folder), PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2",
                       OMP_NUM_THREADS="1")

    # the decks find the kit's libraries through the sourcepath of its .spiceinit
    shutil.copy(spiceinit, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as copy:
        copy.write("set num_threads=1\n")

    (folder / "deck.sp").write_text(deck_text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise RuntimeError(f"ngspice is not on the path: {error}") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr

    # a figure's name, such as ratio_error_pct, is no message
    messages = re.sub(r"^\w+\s*=\s*\S+\s*$", "", log, flags=re.M)
    # ngspice drops a line it can't read with no more than a warning
    if result.returncode or re.search(r"\berror\b|too small|aborted|not a valid .* line", messages, re.I):
        raise RuntimeError(f"ngspice failed:\n{log[-2000:]}")
    figures = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.M)}
    if not figures:
        raise RuntimeError(f"ngspice printed no figure:\n{log[-2000:]}")
    if not full:
        return figures
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return Run(figures, result.stdout, cpu)
