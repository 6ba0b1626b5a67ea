"""The PTAT front end's ratioed npn13G2 array: Q1 and Q2 dispersed in common centroid inside a ring of dummies."""

from functools import lru_cache

from ..devices.npn_array import DUMMY, Q1, Q2, NpnArray
from ..sizing.design import DESIGN, read_design

NAME = "hbt_array"


def design_counts(path=DESIGN):
    """(N1, N2) of the sizing study's chosen design."""
    design, _ = read_design(path)
    return int(design["n1"]), int(design["n2"])


def lattice(columns, rows, n2):
    """(step, skew, residue): Q2 stands where (column + skew * row) % step == residue.

    The residue is the one that maps the set onto itself under a half turn about the grid's
    centre, so Q2, and Q1 with it, share the array's centroid exactly. The skew keeps any two
    Q2 units from touching, side by side or corner to corner.
    """
    active = columns * rows
    if n2 < 1 or active % n2:
        raise ValueError(f"{n2} units of Q2 can't be spread evenly over {active} sites")
    step = active // n2
    for skew in range(1, step):
        if any((dx + skew * dy) % step == 0 for dx, dy in ((1, 0), (0, 1), (1, 1), (1, -1))):
            continue
        for residue in range(step):
            if (columns - 1 + skew * (rows - 1) - 2 * residue) % step:
                continue
            count = sum((column + skew * row) % step == residue for row in range(rows) for column in range(columns))
            if count == n2:
                return step, skew, residue
    raise ValueError(f"no even lattice spreads {n2} units of Q2 over {columns} x {rows} sites")


def pattern(n1, n2):
    """Rows from the bottom, the ring of dummies included."""
    from ..sizing.ptat import array_grid

    columns, rows = array_grid(n1 + n2)
    if columns * rows != n1 + n2:
        raise ValueError(f"{n1} + {n2} units leave {columns * rows - n1 - n2} sites of a {columns} x {rows} grid empty")
    step, skew, residue = lattice(columns, rows, n2)
    inner = ["".join(Q2 if (column + skew * row) % step == residue else Q1 for column in range(columns))
             for row in range(rows)]
    ring = DUMMY * (columns + 2)
    return [ring] + [DUMMY + line + DUMMY for line in inner] + [ring]


@lru_cache(maxsize=None)
def array():
    """The drawn array and its matching table, made on first use, because the grid needs the leaf's pitch."""
    n1, n2 = design_counts()
    rows = pattern(n1, n2)
    table = {
        "devices": {
            "Q1": {"kind": "hbt", "collector": "C1", "base": "B1", "emitter": "E", "units": n1, "dummies": 0},
            "Q2": {"kind": "hbt", "collector": "C2", "base": "B2", "emitter": "E", "units": n2, "dummies": 0},
        },
        "rings": {"VSS": "ptap"},
        "dummy_net": "VSS",
        "ring_dummies": sum(line.count(DUMMY) for line in rows),
    }
    return NpnArray(NAME, rows, ties=True), table


def __getattr__(name):
    if name == "PATTERN":
        return array()[0].pattern
    if name == "MATCHING":
        return array()[1]
    raise AttributeError(f"module {__name__} has no attribute {name}")


def sites():
    return array()[0].sites()


def array_box(layout=None):
    return array()[0].array_box(layout)


def footprint(layout=None):
    return array()[0].footprint(layout)


def build(layout):
    return array()[0].build(layout)
