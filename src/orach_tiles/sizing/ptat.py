"""Sizing of the PTAT front end: array, collector mirror, gain string and their budget."""

import math
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np

try:
    import tomllib
except ModuleNotFoundError:
    import tomli as tomllib

from . import tables
from .design import DESIGN

ROOT = Path(__file__).resolve().parents[3]
LIMITS = ROOT / "signoff" / "ptat.limits.toml"
DOCUMENT = ROOT / "doc" / "ptat_frontend.md"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
ROOM = 27.0

# the npn13G2 card is fitted from 0.4 V of VCE up; the unit table is made at 1.0 V
VCE_FITTED = 0.4
VCE_DESIGN = 1.0

# drain must sit this far above the source for saturation: twice ID/gm, but never under four thermal voltages
SATURATION_IDGM = 2.0
SATURATION_THERMAL = 4.0

# rsil segment of R3; 1 um keeps its mismatch near the rppd units' and is well above Rsil.a
RSIL_WIDTH = 1.0

# sg13_hv_pmos units of the collector mirror that the mos table holds, (W, ng) at L = 10 um
MIRROR_UNITS = ((10.0, 2), (20.0, 2), (30.0, 4), (40.0, 4))
MIRROR_LENGTH = 10.0

# one cascode under each mirror unit and one tail unit for each, all at IC1; they stand in for the schematic's
CASCODE = ("nmos", 40.0, 2.0, 4)
TAIL = ("nmos", 40.0, 2.0, 4)

# the pmos_diffpair of the library senses the collectors
AMPLIFIER_CELL = "pmos_diffpair"

# standing currents besides the core and the string, in uA
SUPPLY_ALLOWANCE = {
    "error amplifier tail": 5.0,
    "output stage standing current": 5.0,
    "cascode and tail bias": 4.0,
    "start-up": 1.0,
}

# area of what the study does not draw, in um2; routing is a share of the drawn sum
AREA_ALLOWANCE = {
    "amplifier load": 1500.0,
    "output stage": 800.0,
    "cascodes": 1500.0,
    "tail sink": 1500.0,
    "start-up": 600.0,
    "compensation": 2400.0,
}
ROUTING_SHARE = 0.10

# 60 start-up runs and their fault's 60 more must fit 40 core-minutes of CI
STARTUP_RUN_LIMIT = 20.0

# the schematic must agree with the study within these, so a slope or linearity margin below them is thin
SLOPE_AGREEMENT = 0.01
LINEARITY_AGREEMENT = 0.05
THIN = {"slope": SLOPE_AGREEMENT, "linearity": LINEARITY_AGREEMENT, "pair_ratio_9": SLOPE_AGREEMENT,
        "r3_plus_10pct": SLOPE_AGREEMENT, "mirror_unit_removed": SLOPE_AGREEMENT}

# sigma is compared in steps of this, finer than the model can tell
SIGMA_STEP = 0.01

# the study aims here, because a 40-sample sigma scatters by about 22 %
SIGMA_AIM = 0.8

FAULTS = ("pair_ratio_9", "r3_plus_10pct", "mirror_unit_removed")

# sweep
N2_UNITS = range(32, 257, 8)
N1_RATIOS = (1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 5.0, 6.0)
MIRROR_OUTPUTS = (4, 6, 8, 10, 12, 14)
Q1_CURRENTS = (2.0, 3.0, 4.0, 5.0, 6.0)
R3_UNITS = (2, 4, 6)
R2_UNITS = (0, 2)
RSIL_SHARES = tuple(round(0.005 * step, 3) for step in range(0, 41))

# the sweep stops once the array term alone, with this share of the best mirror term, passes the sixth design
BOUND_SHARE = 0.9
PICKED = 6

# array sites a side in a common-centroid pattern of four equal quadrants
QUADRANTS = 4
ASPECT_LIMIT = 2.0


class SizingError(Exception):
    """A data file or the limits can't be read."""


def thermal_voltage(temp):
    return BOLTZMANN * (np.asarray(temp) + KELVIN) / CHARGE


@dataclass(frozen=True)
class Limits:
    slope: tuple
    linearity: float
    sigma: float
    supply: float
    area: float
    vce: float
    supplies: tuple
    temps: tuple
    corners: dict

    @property
    def target(self):
        return sum(self.slope) / 2


def read_limits(path=LIMITS):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SizingError(f"limits {path}: {error.strerror or error}") from error
    try:
        limits = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"limits {path}: {error}") from error

    rows = {row.get("name"): row for row in limits.get("spec", [])}
    corners = {}
    for corner in limits.get("corner", []):
        corners[corner["name"]] = {"process": corner["process"], "res": corner.get("res", "typ"),
                                   "hbt": corner.get("hbt", "typ")}
    try:
        return Limits(
            slope=(rows["slope"]["min"], rows["slope"]["max"]),
            linearity=rows["linearity"]["max"],
            sigma=rows["error_3sigma"]["max"],
            supply=rows["supply_current"]["max"],
            area=rows["area"]["max"],
            vce=rows["hbt_vce"]["max"],
            supplies=tuple(rows["hbt_vce"]["at"]["vdd"]),
            temps=tuple(rows["line_sensitivity"]["at"]["temp"]),
            corners=corners,
        )
    except (KeyError, TypeError) as error:
        raise SizingError(f"limits {path}: no row or bound {error}") from error


@dataclass(frozen=True)
class Candidate:
    n1: int
    n2: int
    m: int
    ic1: float
    mirror_w: float
    mirror_ng: int
    r2: int
    r3: int
    r4: int
    rsil_share: float

    @property
    def ratio(self):
        return self.m * self.n1 / self.n2


@dataclass
class Result:
    candidate: Candidate
    rsil_length: float
    slope: dict
    inl: dict
    inl_plain: dict
    vptat: dict
    base_term: dict
    budget: dict
    area: dict
    supply: dict
    headroom: dict
    faults: dict
    run_time: float
    failures: list = field(default_factory=list)
    margins: dict = field(default_factory=dict)
    spread: float = 0.0
    thin: list = field(default_factory=list)
    normalized: dict = field(default_factory=dict)

    @property
    def sigma(self):
        return self.budget["total"]


class Data:
    """The committed tables that the study reads."""

    def __init__(self, folder=tables.DATA):
        folder = Path(folder)
        self.npn = tables.Npn(tables.npn_unit(folder / "npn_unit.csv"))
        self.resistors = tables.Resistors(tables.resistors(folder / "resistors.csv"))
        self.mos = tables.Mos(tables.mos_unit(folder / "mos_unit.csv"))
        self.spread = {(row["device"], float(row["w_um"]), float(row["l_um"])): row["sigma_pct"]
                       for row in tables.resistor_spread(folder / "resistor_spread.csv")}
        self.runtime = tables.runtime(folder / "runtime.toml")
        self.terms = tables.terms(folder / "terms.toml")
        self.temps = self.npn.temps
        self.units = {}
        self.corners = {}

    def unit(self, hbt, current):
        """(VBE, IB) of one unit over temperature, kept for the next candidate at the same current."""
        key = (hbt, current)
        if key not in self.units:
            self.units[key] = (self.npn.vbe(hbt, current), self.npn.base_current(hbt, current))
        return self.units[key]

    def room(self, series):
        """A series over the sweep's temperatures, at 27 C."""
        return float(tables.cubic(self.temps, np.asarray(series), ROOM))

    def rppd(self, corner):
        return self.resistors.value("rppd", self.terms["rppd_width_um"], self.terms["rppd_length_um"], corner)

    def rsil(self, corner, length):
        return self.resistors.rsil(corner, RSIL_WIDTH, length)

    def rsil_sigma(self, length):
        """Relative sigma in % of an rsil segment, from the tabulated ones by its area."""
        shares = [(key[1] * key[2], sigma) for key, sigma in self.spread.items()
                  if key[0] == "rsil" and key[1] == RSIL_WIDTH]
        if not shares:
            raise SizingError(f"the spread table holds no rsil of {RSIL_WIDTH} um")
        coefficient = np.mean([sigma * math.sqrt(area) for area, sigma in shares])
        return coefficient / math.sqrt(RSIL_WIDTH * length)

    def rppd_sigma(self):
        try:
            return self.spread[("rppd", self.terms["rppd_width_um"], self.terms["rppd_length_um"])]
        except KeyError:
            raise SizingError("the spread table holds no rppd unit of the string") from None


def line_fit(temps, values):
    """Least-squares slope over temps and the largest residual, along the last axis."""
    centred = temps - temps.mean()
    slope = (values * centred).sum(axis=-1) / (centred ** 2).sum()
    line = values.mean(axis=-1, keepdims=True) + slope[..., None] * centred
    return slope, np.abs(values - line).max(axis=-1)


@dataclass(frozen=True)
class Core:
    """Array side of a corner: delta VBE and both base currents over temperature."""
    dvbe: np.ndarray
    base1: np.ndarray
    base2: np.ndarray
    vbe1: np.ndarray


def core(data, hbt, n1, n2, m, ic1):
    unit1 = data.unit(hbt, ic1 * 1e-6 / n1)
    unit2 = data.unit(hbt, m * ic1 * 1e-6 / n2)
    return Core(unit2[0] - unit1[0], n1 * unit1[1], n2 * unit2[1], unit1[0])


def vptat(side, unit, rsil, r2, r3, r4, r3_scale=1.0):
    """VPTAT and VB over temperature; arrays of string options broadcast against the temperature axis."""
    upper = np.asarray(r2)[..., None] * unit
    middle = (np.asarray(r3)[..., None] * unit + rsil) * r3_scale
    lower = np.asarray(r4)[..., None] * unit
    current = side.dvbe / middle
    output = (upper + middle + lower) / middle * side.dvbe + side.base2 * upper - side.base1 * lower
    return output, lower * (current - side.base1)


def rsil_length(data, share, r3):
    """Length of the rsil segment that makes share of R3 at the typical corner and 27 C; 0 for none."""
    share = np.asarray(share, dtype=float)
    unit = data.room(data.rppd("typ"))
    target = share / (1 - share) * r3 * unit
    lengths = data.resistors.lengths("rsil", RSIL_WIDTH)
    short = data.room(data.resistors.value("rsil", RSIL_WIDTH, lengths[0], "typ"))
    long = data.room(data.resistors.value("rsil", RSIL_WIDTH, lengths[1], "typ"))
    per_um = (long - short) / (lengths[1] - lengths[0])
    return np.where(share > 0, lengths[0] + (target - short) / per_um, 0.0)


def saturation(idgm, temp):
    return max(SATURATION_IDGM * idgm, SATURATION_THERMAL * float(thermal_voltage(temp)))


@lru_cache(maxsize=None)
def array_geometry():
    """Site pitch, leaf outline and the edge that hbt_pair's trunks and ring add around its array."""
    import klayout.db as db

    from ..devices import npn
    from ..primitives import hbt_pair
    from ..tech import DBU

    layout = db.Layout()
    layout.dbu = DBU
    box = hbt_pair.build(layout).dbbox()
    left, bottom, right, top = hbt_pair.array_box(layout)
    outline = npn.outline(layout)
    return (npn.pitch(layout), (outline[2] - outline[0], outline[3] - outline[1]),
            (left - box.left, box.right - right), (bottom - box.bottom, box.top - top))


def array_grid(active):
    """Columns and rows of active sites, even both, the squarest that holds them within the aspect limit."""
    (pitch_x, pitch_y), _, _, _ = array_geometry()
    best = None
    for columns in range(2, active + 1, 2):
        rows = 2 * math.ceil(active / columns / 2)
        width, height = columns * pitch_x, rows * pitch_y
        if max(width, height) > ASPECT_LIMIT * min(width, height):
            continue
        key = ((columns + 2) * (rows + 2), abs(width - height))
        if best is None or key < best[0]:
            best = (key, columns, rows)
    if best is None:
        raise SizingError(f"no array of {active} sites within an aspect of {ASPECT_LIMIT}")
    return best[1], best[2]


def array_area(active):
    """Area of the array with its ring of dummy units, the ptap ring and hbt_pair's trunk edge."""
    (pitch_x, pitch_y), (leaf_x, leaf_y), edge_x, edge_y = array_geometry()
    columns, rows = array_grid(active)
    width = (columns + 1) * pitch_x + leaf_x + sum(edge_x)
    height = (rows + 1) * pitch_y + leaf_y + sum(edge_y)
    return width * height, (columns + 2) * (rows + 2)


def mirror_rows(outputs):
    """Rows of the collector mirror, the reference unit in the middle of the middle row."""
    half = outputs // 2
    beside = max(1, round(half / 3))
    return ["O" * (half - beside), "O" * beside + "R" + "O" * beside, "O" * (half - beside)]


@lru_cache(maxsize=None)
def mirror_area(outputs, width, fingers):
    import klayout.db as db

    from ..devices.mos import Matched
    from ..tech import DBU

    mirror = Matched(name="collector_mirror", polarity="p", rows=mirror_rows(outputs),
                     devices={"R": ("DREF", "G"), "O": ("DOUT", "G")}, source="VDD", rail="VDD",
                     finger_width=width / fingers, length=MIRROR_LENGTH, fingers=fingers,
                     left_nets=["DREF", "G"], right_nets=["DOUT", "VDD"])
    layout = db.Layout()
    layout.dbu = DBU
    box = mirror.build(layout).dbbox()
    return box.width() * box.height()


@lru_cache(maxsize=None)
def string_area(r2, r3, r4):
    import klayout.db as db

    from ..devices.rppd import String
    from ..primitives.rppd_string import STRING

    counts = {name: count for name, count in (("2", r2), ("3", r3), ("4", r4)) if count}
    layout = db.Layout()
    string = String(name="gain_string", counts=counts, ports=STRING.ports, width=STRING.width,
                    length=STRING.length)
    box = string.build(layout).dbbox()
    return box.width() * box.height()


@lru_cache(maxsize=None)
def amplifier_area():
    import klayout.db as db

    from ..primitives import CELLS
    from ..tech import DBU

    layout = db.Layout()
    layout.dbu = DBU
    box = CELLS[AMPLIFIER_CELL].build(layout).dbbox()
    return box.width() * box.height()


def mirror_sigma(data, width, current):
    """Relative sigma in % of one collector mirror unit at its current, Pelgrom's law with the card's terms."""
    _, idgm, _ = data.mos.at("pmos", width[0], MIRROR_LENGTH, width[1], "tt", ROOM, current)
    gate = math.sqrt(width[0] * MIRROR_LENGTH)
    threshold = data.terms["avt_pmos_mv_um"] / gate / (1000 * idgm) * 100
    factor = data.terms["abeta_pmos_pct_um"] / gate
    return math.hypot(threshold, factor)


def outside(limits, slope):
    """How far a slope lies outside the row, as a share of the target; negative when inside."""
    low, high = limits.slope
    return max(low - slope, slope - high) / limits.target


def solve_r4(data, limits, sides, r2, r3, share):
    """R4 units, continuous, that put the typical corner's fitted slope on the target."""
    typical = limits.corners["tt"]
    side = sides["tt"]
    unit = data.rppd(typical["res"])
    rsil = data.rsil(typical["res"], rsil_length(data, share, r3))
    without, _ = vptat(side, unit, rsil, r2, r3, 0)
    with_one, _ = vptat(side, unit, rsil, r2, r3, 1)
    base, _ = line_fit(data.temps, without)
    step, _ = line_fit(data.temps, with_one - without)
    return (limits.target * 1e-3 - base) / step


def planted(data, corner, fault, array, side, unit, rsil, r2, r3, r4):
    """VPTAT over temperature with one planted fault; array is (n1, n2, m, IC1)."""
    n1, n2, m, ic1 = array
    if fault == "pair_ratio_9":
        # a tenth of Q1's units become dummies and carry none of IC1
        side = core(data, corner["hbt"], n1 - round(n1 / 10), n2, m, ic1)
    elif fault == "mirror_unit_removed":
        side = core(data, corner["hbt"], n1, n2, m - 1, ic1)
    return vptat(side, unit, rsil, r2, r3, r4, r3_scale=1.1 if fault == "r3_plus_10pct" else 1.0)[0]


def corners(data, limits, c, length):
    """Slope, linearity and fault figures of the string side at every corner; they do not depend on the mirror unit."""
    key = (c.n1, c.n2, c.m, c.ic1, c.r2, c.r3, c.r4, c.rsil_share)
    if key in data.corners:
        return data.corners[key]

    temps = data.temps
    slope, inl, inl_plain, level, base_term, emitter = {}, {}, {}, {}, {}, {}
    faults = {fault: {} for fault in FAULTS}
    sides = {name: core(data, corner["hbt"], c.n1, c.n2, c.m, c.ic1) for name, corner in limits.corners.items()}
    plain_r4 = float(solve_r4(data, limits, sides, c.r2, c.r3, 0.0))

    for name, corner in limits.corners.items():
        side = sides[name]
        unit = data.rppd(corner["res"])
        rsil = data.rsil(corner["res"], length)
        output, node_b = vptat(side, unit, rsil, c.r2, c.r3, c.r4)
        fitted, residual = line_fit(temps, output)
        slope[name] = 1000 * fitted
        inl[name] = residual / fitted
        level[name] = data.room(output)
        emitter[name] = node_b - side.vbe1
        term = side.base2 * c.r2 * unit - side.base1 * c.r4 * unit
        base_term[name] = float(np.abs(term).max() / (limits.target * 1e-3))

        plain, _ = vptat(side, unit, 0.0, c.r2, c.r3, plain_r4)
        plain_slope, plain_residual = line_fit(temps, plain)
        inl_plain[name] = plain_residual / plain_slope

        for fault in FAULTS:
            output = planted(data, corner, fault, (c.n1, c.n2, c.m, c.ic1), side, unit, rsil, c.r2, c.r3, c.r4)
            faults[fault][name] = 1000 * line_fit(temps, output)[0]

    data.corners[key] = (sides, slope, inl, inl_plain, level, base_term, emitter, faults)
    return data.corners[key]


def assess(data, limits, candidate):
    """Every figure of one candidate, with the constraints that it breaks."""
    c = candidate
    length = float(rsil_length(data, c.rsil_share, c.r3))
    temps = data.temps
    hot = int(np.argmin(np.abs(temps - max(limits.temps))))
    cold = int(np.argmin(np.abs(temps - min(limits.temps))))
    sides, slope, inl, inl_plain, level, base_term, emitter, faults = corners(data, limits, c, length)

    # budget at the typical corner and 27 C, in kelvin of the reading
    typical = limits.corners["tt"]
    side = sides["tt"]
    unit = data.room(data.rppd(typical["res"]))
    rsil = data.room(data.rsil(typical["res"], length))
    r3_ohm = c.r3 * unit + rsil
    total_ohm = (c.r2 + c.r4) * unit + r3_ohm
    gain = total_ohm / r3_ohm
    per_kelvin = limits.target * 1e-3 / gain
    unit2 = c.m * c.ic1 * 1e-6 / c.n2
    log_slope = data.room(data.npn.vbe_per_neper(typical["hbt"], unit2))

    array = data.terms["vbe_sigma_mv"] * 1e-3 * math.sqrt(1 / c.n1 + 1 / c.n2)
    unit_sigma = mirror_sigma(data, (c.mirror_w, c.mirror_ng), c.ic1 * 1e-6) / 100
    mirror = log_slope * unit_sigma * math.sqrt(1 + 1 / c.m)
    _, _, gds = data.mos.at("pmos", c.mirror_w, MIRROR_LENGTH, c.mirror_ng, "tt", ROOM, c.ic1 * 1e-6)
    first_gain = c.ic1 * 1e-6 / (gds * log_slope)
    amplifier = data.terms["amplifier_offset_mv"] * 1e-3 / first_gain
    rppd_sigma = data.rppd_sigma() / 100
    r3_sigma = math.hypot(math.sqrt(c.r3) * unit * rppd_sigma,
                          rsil * data.rsil_sigma(length) / 100 if length else 0.0) / r3_ohm
    rest_sigma = rppd_sigma / math.sqrt(c.r2 + c.r4)
    string = (total_ohm - r3_ohm) / total_ohm * math.hypot(r3_sigma, rest_sigma) * level["tt"]
    budget = {"array": array / per_kelvin, "mirror": mirror / per_kelvin, "amplifier": amplifier / per_kelvin,
              "string": string / (limits.target * 1e-3)}
    budget["total"] = math.sqrt(sum(value ** 2 for value in budget.values()))
    budget["first_gain"] = first_gain
    budget["gain"] = gain

    # area from the drawn cells and the allowances
    array_um2, sites = array_area(c.n1 + c.n2)
    area = {"array": array_um2, "string": string_area(c.r2, c.r3, c.r4),
            "mirror": mirror_area(c.m, c.mirror_w, c.mirror_ng), "amplifier": amplifier_area()}
    area.update(AREA_ALLOWANCE)
    area["routing"] = ROUTING_SHARE * sum(area.values())
    area["total"] = sum(area.values())

    # supply at the typical corner and 27 C
    supply = {"tail": (1 + c.m) * c.ic1 + 1e6 * data.room(side.base1 + side.base2),
              "string": 1e6 * level["tt"] / total_ohm}
    supply.update(SUPPLY_ALLOWANCE)
    supply["total"] = sum(supply.values())

    # collector column at ss, 125 C and the lowest supply; tail at ss and -40 C
    slow = limits.corners["ss"]
    vsg, idgm, _ = data.mos.at("pmos", c.mirror_w, MIRROR_LENGTH, c.mirror_ng, slow["process"], temps[hot],
                               c.ic1 * 1e-6)
    cascode = data.mos.at(*CASCODE, slow["process"], temps[hot], c.ic1 * 1e-6)[1]
    available = (min(limits.supplies) - float(emitter["ss"][hot]) - saturation(cascode, temps[hot])
                 - vsg - saturation(idgm, temps[hot]))
    tail_idgm = data.mos.at(*TAIL, slow["process"], temps[cold], c.ic1 * 1e-6)[1]
    tail = float(emitter["ss"][cold]) - saturation(tail_idgm, temps[cold])
    headroom = {"vce_available": available, "vsg": vsg, "emitter_hot": float(emitter["ss"][hot]),
                "tail": tail, "emitter_cold": float(emitter["ss"][cold])}

    run_time = data.runtime["seconds_fixed"] + data.runtime["seconds_per_instance"] * sites

    result = Result(c, length, slope, inl, inl_plain, level, base_term, budget, area, supply, headroom, faults,
                    run_time)
    judge(limits, result)
    return result


def judge(limits, result):
    """(figure, limit, margin) of every constraint; a negative margin is a failure."""
    worst_slope = max(result.slope.values(), key=lambda value: outside(limits, value))
    headroom = result.headroom
    margins = {
        "slope": (worst_slope, limits.slope, -outside(limits, worst_slope) * limits.target),
        "linearity": (max(result.inl.values()), limits.linearity, limits.linearity - max(result.inl.values())),
        "sigma": (result.sigma, limits.sigma, limits.sigma - result.sigma),
        "supply": (result.supply["total"], limits.supply, limits.supply - result.supply["total"]),
        "area": (result.area["total"], limits.area, limits.area - result.area["total"]),
        "collector_headroom": (headroom["vce_available"], VCE_FITTED, headroom["vce_available"] - VCE_FITTED),
        "tail_headroom": (headroom["tail"], 0.0, headroom["tail"]),
        "vce_design": (VCE_DESIGN, limits.vce, limits.vce - VCE_DESIGN),
        "run_time": (result.run_time, STARTUP_RUN_LIMIT, STARTUP_RUN_LIMIT - result.run_time),
    }
    for fault, slopes in result.faults.items():
        caught = min(slopes.values(), key=lambda value: outside(limits, value))
        margins[fault] = (caught, limits.slope, outside(limits, caught) * limits.target)
    result.margins = margins
    result.spread = max(abs(value / result.slope["tt"] - 1) for value in result.slope.values())
    scales = {"slope": limits.target, "linearity": limits.linearity, "sigma": limits.sigma,
              "supply": limits.supply, "area": limits.area, "collector_headroom": VCE_FITTED,
              "tail_headroom": headroom["emitter_cold"], "vce_design": limits.vce, "run_time": STARTUP_RUN_LIMIT}
    result.normalized = {name: margin / scales.get(name, limits.target) for name, (_, _, margin) in margins.items()}
    result.failures = [name for name, (_, _, margin) in margins.items() if margin < 0]
    scale = {name: limits.target if name != "linearity" else 1.0 for name in THIN}
    result.thin = [name for name, share in THIN.items() if 0 <= margins[name][2] < share * scale[name]]
    return result


def screen(data, limits, sides, array, keep=2):
    """String options (r2, r3, share, r4) whose slope, linearity and fault slopes hold at every corner.

    For each R3 and R2 the few with the fewest thin margins, then the widest least margin, are kept.
    """
    shares = np.array(RSIL_SHARES)
    low, high = limits.slope
    found = []
    for r3 in R3_UNITS:
        lengths = rsil_length(data, shares, r3)
        for r2 in R2_UNITS:
            exact = solve_r4(data, limits, sides, r2, r3, shares)
            lower = 2 * np.floor(exact / 2)
            options = np.concatenate([lower, lower + 2])
            share_of = np.concatenate([shares, shares])
            length_of = np.concatenate([lengths, lengths])

            # margins as a share of the target slope, and in kelvin for the linearity
            inside = np.full_like(options, np.inf)
            caught = {fault: np.full_like(options, np.inf) for fault in FAULTS}
            worst_inl = np.zeros_like(options)
            for name, corner in limits.corners.items():
                unit = data.rppd(corner["res"])
                rsil = data.rsil(corner["res"], length_of)
                output, _ = vptat(sides[name], unit, rsil, r2, r3, options)
                fitted, residual = line_fit(data.temps, output)
                slope = 1000 * fitted
                inside = np.minimum(inside, np.minimum(slope - low, high - slope) / limits.target)
                worst_inl = np.maximum(worst_inl, residual / fitted)
                for fault in FAULTS:
                    output = planted(data, corner, fault, array, sides[name], unit, rsil, r2, r3, options)
                    slope = 1000 * line_fit(data.temps, output)[0]
                    caught[fault] = np.minimum(caught[fault], np.maximum(low - slope, slope - high) / limits.target)

            scaled = [inside / SLOPE_AGREEMENT, (limits.linearity - worst_inl) / LINEARITY_AGREEMENT]
            scaled += [caught[fault] / SLOPE_AGREEMENT for fault in FAULTS]
            scaled = np.array(scaled)
            good = (scaled >= 0).all(axis=0) & (options >= 2)
            thin = (scaled < 1).sum(axis=0)
            least = scaled.min(axis=0)
            order = sorted(np.flatnonzero(good), key=lambda index: (thin[index], -least[index]))
            for index in order[:keep]:
                found.append((r2, r3, float(share_of[index]), int(options[index])))
    return found


def arrays(data, limits):
    """(n1, n2, m, IC1) that pass the cheap constraints, each with a lower bound of its sigma."""
    allowance = sum(AREA_ALLOWANCE.values()) + amplifier_area() + string_area(0, min(R3_UNITS), 2 * min(R3_UNITS))
    best_mirror = min(mirror_sigma_floor(data, unit) for unit in MIRROR_UNITS)
    found = []
    for n2 in N2_UNITS:
        for ratio in N1_RATIOS:
            n1 = n2 * ratio
            if n1 != int(n1) or int(n1) % QUADRANTS or n2 % QUADRANTS:
                continue
            n1 = int(n1)
            array_um2, sites = array_area(n1 + n2)
            if (1 + ROUTING_SHARE) * (array_um2 + allowance) > limits.area:
                continue
            if data.runtime["seconds_fixed"] + data.runtime["seconds_per_instance"] * sites > STARTUP_RUN_LIMIT:
                continue
            for m in MIRROR_OUTPUTS:
                if m * n1 <= n2:
                    continue
                if (1 + ROUTING_SHARE) * (array_um2 + allowance + mirror_area(m, *MIRROR_UNITS[0])) > limits.area:
                    continue
                for ic1 in Q1_CURRENTS:
                    if (1 + m) * ic1 + sum(SUPPLY_ALLOWANCE.values()) > limits.supply:
                        continue
                    if ic1 * 1e-6 / n1 < tables.NPN_CURRENTS[1] or m * ic1 * 1e-6 / n2 > tables.NPN_CURRENTS[-2]:
                        continue

                    # the array and mirror terms alone, with the gain of an uncorrected string
                    side = core(data, limits.corners["tt"]["hbt"], n1, n2, m, ic1)
                    per_kelvin = line_fit(data.temps, side.dvbe)[0]
                    array = data.terms["vbe_sigma_mv"] * 1e-3 * math.sqrt(1 / n1 + 1 / n2) / per_kelvin
                    mirror = float(data.npn.vbe_per_neper("typ", m * ic1 * 1e-6 / n2)[0]) * best_mirror / 100
                    found.append((math.hypot(array, BOUND_SHARE * mirror / per_kelvin), n1, n2, m, ic1))
    return sorted(found)


def mirror_sigma_floor(data, unit):
    """The least relative sigma in % of a mirror unit over the table's currents."""
    return min(mirror_sigma(data, unit, current) for current in (1e-6 * ic1 for ic1 in Q1_CURRENTS))


def sweep(data, limits, keep=PICKED):
    """Candidates in order of their sigma's lower bound, until that bound passes the keep-th best design."""
    results = []
    best = []
    for bound, n1, n2, m, ic1 in arrays(data, limits):
        if len(best) >= keep and bound > best[keep - 1]:
            break
        sides = {name: core(data, corner["hbt"], n1, n2, m, ic1) for name, corner in limits.corners.items()}
        assessed = []
        drawn = array_area(n1 + n2)[0] + sum(AREA_ALLOWANCE.values()) + amplifier_area()
        for r2, r3, share, r4 in screen(data, limits, sides, (n1, n2, m, ic1)):
            for width, fingers in MIRROR_UNITS:
                least = drawn + string_area(r2, r3, r4) + mirror_area(m, width, fingers)
                if (1 + ROUTING_SHARE) * least > limits.area:
                    continue
                candidate = Candidate(n1, n2, m, ic1, width, fingers, r2, r3, r4, share)
                assessed.append(assess(data, limits, candidate))
        results.extend(assessed)
        passing = [result.sigma for result in assessed if not result.failures and not result.thin]
        if passing:
            best = sorted(best + [min(passing)])
    return results


def rank(result):
    """Fewest broken constraints, fewest thin margins, the lowest sigma to SIGMA_STEP, then the widest margins.

    Margins are compared least first, each as a share of its own scale, so that a design with room everywhere
    wins over one that is equal in sigma but tight in one place.
    """
    margins = tuple(-round(value, 6) for value in sorted(result.normalized.values()))
    return (len(result.failures), len(result.thin), round(result.sigma / SIGMA_STEP), margins)


def pick(results, count=PICKED):
    """The chosen design and the next ones, one for each array and current."""
    chosen, seen = [], set()
    for result in sorted(results, key=rank):
        c = result.candidate
        key = (c.n1, c.n2, c.m, c.ic1)
        if key in seen:
            continue
        seen.add(key)
        chosen.append(result)
        if len(chosen) == count:
            break
    return chosen


LABELS = {
    "slope": ("slope at the worst corner", "mV/K", 3),
    "linearity": ("deviation from the line at the worst corner", "K", 3),
    "sigma": ("sigma of the reading at 27 C", "K", 3),
    "supply": ("supply current at 27 C", "uA", 1),
    "area": ("area", "um2", 0),
    "collector_headroom": ("VCE left at ss, 125 C, 3.0 V", "V", 3),
    "tail_headroom": ("tail sink headroom at ss, -40 C", "V", 3),
    "vce_design": ("VCE of every npn13G2 as designed", "V", 2),
    "run_time": ("one 2 ms start-up transient", "s", 1),
    "pair_ratio_9": ("pair_ratio_9, slope at its nearest corner", "mV/K", 3),
    "r3_plus_10pct": ("r3_plus_10pct, slope at its nearest corner", "mV/K", 3),
    "mirror_unit_removed": ("mirror_unit_removed, slope at its nearest corner", "mV/K", 3),
}


def _number(value, digits):
    return f"{value:.{digits}f}"


def _limit(name, limit, digits):
    if name in FAULTS:
        return f"outside {_number(limit[0], digits)} to {_number(limit[1], digits)}"
    if isinstance(limit, tuple):
        return f"{_number(limit[0], digits)} to {_number(limit[1], digits)}"
    if name in ("collector_headroom", "tail_headroom"):
        return f"at least {_number(limit, digits)}"
    return f"at most {_number(limit, digits)}"


def describe(result):
    c = result.candidate
    return {
        "Q1 units (N1)": str(c.n1),
        "Q2 units (N2)": str(c.n2),
        "mirror output units (m)": str(c.m),
        "r = m N1 / N2": f"{c.ratio:.2f}",
        "Q1 collector current, all units (IC1)": f"{c.ic1:g} uA",
        "Q1 unit current": f"{1000 * c.ic1 / c.n1:.2f} nA",
        "Q2 unit current": f"{1000 * c.m * c.ic1 / c.n2:.2f} nA",
        "collector mirror unit": f"sg13_hv_pmos W {c.mirror_w:g} um, L {MIRROR_LENGTH:g} um, {c.mirror_ng} fingers",
        "R2, R3, R4 in rppd units": f"{c.r2}, {c.r3}, {c.r4}",
        "rsil in R3": (f"W {RSIL_WIDTH:g} um, L {result.rsil_length:.2f} um, {100 * c.rsil_share:.1f} % of R3"
                       if c.rsil_share else "none"),
        "gain (R2 + R3 + R4) / R3 at 27 C": f"{result.budget['gain']:.4f}",
        "array grid, active sites and with the dummy ring": "{0} x {1}, {2} x {3}".format(
            *array_grid(c.n1 + c.n2), *(side + 2 for side in array_grid(c.n1 + c.n2))),
    }


def markdown(rows, header):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def margin_rows(result, limits):
    rows = []
    for name, (figure, limit, margin) in result.margins.items():
        label, unit, digits = LABELS[name]
        verdict = "fails" if margin < 0 else "thin" if name in result.thin else "holds"
        rows.append((label, f"{_number(figure, digits)} {unit}", f"{_limit(name, limit, digits)} {unit}",
                     f"{_number(margin, digits)} {unit}", verdict))
    return rows


def tables_text(chosen, others, limits, results):
    """The generated part of the datasheet."""
    result = chosen
    corners = list(limits.corners)
    parts = []

    holding = [each for each in results if not each.failures]
    units = sorted({each.candidate.n1 + each.candidate.n2 for each in holding})
    rows = [("candidates assessed in full", len(results)),
            ("without a broken constraint", len(holding)),
            ("of those, without a thin margin", sum(not each.thin for each in holding)),
            ("active array units of those without a broken constraint",
             f"{units[0]} to {units[-1]}" if units else "none")]
    parts.append("### Sweep result\n\n" + markdown(rows, ("count", "value")))

    parts.append("### Chosen design\n\n" + markdown(describe(result).items(), ("quantity", "value")))

    rows = []
    for name in corners:
        rows.append((name, f"{result.slope[name]:.4f}", f"{result.inl[name]:.3f}", f"{result.inl_plain[name]:.3f}",
                     f"{result.vptat[name]:.4f}", f"{result.base_term[name]:.3f}"))
    parts.append("### Slope and linearity\n\n" + markdown(
        rows, ("corner", "slope (mV/K)", "deviation (K)", "without rsil (K)", "VPTAT at 27 C (V)",
               "largest IB2 R2 - IB1 R4 (K)")))

    budget = result.budget
    rows = [(term, f"{budget[term]:.3f}") for term in ("array", "mirror", "amplifier", "string", "total")]
    rows.append(("the study's aim", f"{SIGMA_AIM:.3f}"))
    parts.append("### Error budget at 27 C\n\n" + markdown(rows, ("term", "sigma (K)")))

    rows = [(part, f"{value:.0f}") for part, value in result.area.items()]
    parts.append("### Area\n\n" + markdown(rows, ("part", "um2")))

    rows = [(part, f"{value:.2f}") for part, value in result.supply.items()]
    parts.append("### Supply current at 27 C\n\n" + markdown(rows, ("part", "uA")))

    headroom = result.headroom
    rows = [("VE at ss, 125 C", f"{headroom['emitter_hot']:.3f}"),
            ("VSG of the mirror unit at ss, 125 C", f"{headroom['vsg']:.3f}"),
            ("VCE left for the npn13G2 at ss, 125 C, 3.0 V", f"{headroom['vce_available']:.3f}"),
            ("VE at ss, -40 C", f"{headroom['emitter_cold']:.3f}"),
            ("VE less the tail's saturation voltage at ss, -40 C", f"{headroom['tail']:.3f}")]
    parts.append("### Headroom\n\n" + markdown(rows, ("point", "V")))

    rows = []
    for fault, slopes in result.faults.items():
        shift = 100 * (slopes["tt"] / result.slope["tt"] - 1)
        rows.append((fault, f"{slopes['tt']:.4f}", f"{shift:+.2f}", f"{100 * (0.02 + result.spread):.2f}",
                     " ".join(f"{slopes[name]:.3f}" for name in corners)))
    parts.append("### Planted faults\n\n" + markdown(
        rows, ("fault", "slope at tt (mV/K)", "shift (%)", "2 % plus corner spread (%)",
               "slope at " + ", ".join(corners) + " (mV/K)")))

    parts.append("### Margins\n\n" + markdown(margin_rows(result, limits),
                                               ("constraint", "figure", "limit", "margin", "verdict")))

    rows = []
    for rank_number, other in enumerate([chosen] + others):
        c = other.candidate
        rows.append((rank_number or "chosen", c.n1, c.n2, c.m, f"{c.ic1:g}", f"{c.mirror_w:g}",
                     f"{c.r2}/{c.r3}/{c.r4}", f"{100 * c.rsil_share:.1f}", f"{other.sigma:.3f}",
                     f"{other.area['total']:.0f}", f"{other.supply['total']:.1f}",
                     f"{max(other.inl.values()):.3f}", ", ".join(other.failures) or "none",
                     ", ".join(other.thin) or "none"))
    parts.append("### Candidates\n\n" + markdown(
        rows, ("rank", "N1", "N2", "m", "IC1 (uA)", "mirror W (um)", "R2/R3/R4", "rsil (%)", "sigma (K)",
               "area (um2)", "supply (uA)", "deviation (K)", "broken", "thin")))
    return "\n\n".join(parts) + "\n"


def design_text(result, limits, data):
    c = result.candidate
    lines = ["# generated by `orach-tiles size ptat --write`; do not edit", "", "[design]",
             f"n1 = {c.n1}", f"n2 = {c.n2}", f"m = {c.m}", f"ic1_ua = {c.ic1:g}", f"vce_v = {VCE_DESIGN}",
             f"mirror_w_um = {c.mirror_w:.1f}", f"mirror_l_um = {MIRROR_LENGTH:.1f}", f"mirror_ng = {c.mirror_ng}",
             f"rppd_w_um = {data.terms['rppd_width_um']:.1f}", f"rppd_l_um = {data.terms['rppd_length_um']:.1f}",
             f"r2_units = {c.r2}", f"r3_units = {c.r3}", f"r4_units = {c.r4}",
             f"rsil_w_um = {RSIL_WIDTH:.1f}", f"rsil_l_um = {result.rsil_length:.2f}"]
    for name in limits.corners:
        lines += ["", f"[predicted.{name}]", f"slope_mv_per_k = {result.slope[name]:.4f}",
                  f"inl_k = {result.inl[name]:.4f}", f"vptat_27_v = {result.vptat[name]:.5f}"]
    budget = result.budget
    lines += ["", "[predicted.budget]"] + [f"{term}_k = {budget[term]:.4f}"
                                           for term in ("array", "mirror", "string", "amplifier", "total")]
    return "\n".join(lines) + "\n"


BEGIN = "<!-- generated by `orach-tiles size ptat --write` from the committed tables; do not edit below -->"
END = "<!-- end of the generated tables -->"


def with_tables(document, text):
    """The datasheet with its generated part replaced by text."""
    if document.count(BEGIN) != 1 or document.count(END) != 1 or document.index(BEGIN) > document.index(END):
        raise SizingError("the datasheet has no single generated part between its two markers")
    head, rest = document.split(BEGIN)
    _, tail = rest.split(END)
    return f"{head}{BEGIN}\n\n{text}\n{END}{tail}"


def study(data_folder=tables.DATA, limits_path=LIMITS):
    """The chosen design, the next ones and the limits."""
    limits = read_limits(limits_path)
    data = Data(data_folder)
    results = sweep(data, limits)
    if not results:
        raise SizingError("no candidate passed the screen of slope and linearity")
    chosen = pick(results)
    return chosen[0], chosen[1:], limits, data, results
