import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = os.environ.get("PDK_ROOT", "")
KIT = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19



def test_tools_are_there():
    assert PDK_ROOT and KIT.is_dir(), "the IHP PDK is not under $PDK_ROOT"
    assert shutil.which("ngspice") and shutil.which("xschem")


def model_parameter(name, card="npn13G2_NX_vbic"):
    text = (KIT / "ngspice" / "models" / "sg13g2_hbt_mod.lib").read_text(errors="replace")
    body = text.split(f".model {card}", 1)[1].split(".ends", 1)[0]
    return float(re.search(rf"^\+\s*{name}\s*=\s*([-+0-9.eE]+)", body, re.M).group(1))


def simulate(folder):
    environment = dict(os.environ, HOME=str(folder / "home"), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    subprocess.run([str(ROOT / "scripts" / "netlist.sh"), "hbt_pair"], env=environment, check=True)

    # ngspice reads .spiceinit from the working folder, and the kit's copy needs PDK set
    shutil.copy(KIT / "ngspice" / ".spiceinit", folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as spiceinit:
        spiceinit.write("set num_threads=1\n")

    bench = (ROOT / "benches" / "pair.sp").read_text().splitlines()
    deck = [
        bench[0],
        f".lib {KIT / 'ngspice' / 'models' / 'cornerHBT.lib'} hbt_typ",
        ".temp 27",
        f".include {ROOT / 'build' / 'netlist' / 'hbt_pair.spice'}",
        *bench[1:],
    ]
    (folder / "pair.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "pair.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.M))
    return {name: float(value) for name, value in figures.items() if name in ("dvbe_mv", "vce1_v", "vce2_v", "ic1_ua", "ic2_ua")}


def test_dvbe_matches_ideal_diode_law(tmp_path):
    figures = simulate(tmp_path)
    assert "dvbe_mv" in figures, "the bench printed no dvbe_mv"

    # at tnom the emission coefficient is nf itself
    assert model_parameter("tnom") == 27
    thermal_voltage = BOLTZMANN / CHARGE * (27 + 273.15)
    expected_mv = 1000 * thermal_voltage * math.log(10) * model_parameter("nf")

    # the model's reverse Early voltage (ver = 5.3 V) adds about 0.3 mV to the ideal law
    assert figures["dvbe_mv"] == pytest.approx(expected_mv, rel=0.02)
    assert figures["vce1_v"] == pytest.approx(1.0, abs=1e-4)
    assert figures["vce2_v"] == pytest.approx(1.0, abs=1e-4)
    assert figures["ic1_ua"] == pytest.approx(1.0, rel=1e-6)
    assert figures["ic2_ua"] == pytest.approx(1.0, rel=1e-6)
