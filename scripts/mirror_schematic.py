"""Writes xschem/nmos_mirror.sch: every finger of the mirror as a series stack of kit sg13_hv_nmos devices."""

import sys
from pathlib import Path

from orach_tiles.primitives.nmos_mirror import MIRROR

HEADER = """v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {written by scripts/mirror_schematic.py from the rows and sizes in primitives/nmos_mirror.py} 0 -500 0 0 0.4 0.4 {}
"""

COLUMN = 160
STEP = 140
ROW = 600

# pin ends of the kit's symbol against its origin: drain, gate, source, bulk, with the label turn and flip
PINS = {"d": (20, -30, 20, -60, 1, 0), "g": (-20, 0, -50, 0, 0, 0), "s": (20, 30, 20, 60, 3, 0),
        "b": (20, 0, 50, 0, 0, 1)}


def device(name, x, y, mirror):
    return (f"C {{sg13g2_pr/sg13_hv_nmos.sym}} {x} {y} 0 0 {{name={name}\n"
            f"l={mirror.length:g}u\nw={mirror.finger_width:g}u\nng=1\nm=1\nmodel=sg13_hv_nmos\nspiceprefix=X\n}}\n")


def pins(nets, x, y, first):
    lines = []
    for number, (pin, net) in enumerate(nets.items()):
        x1, y1, x2, y2, turn, flip = PINS[pin]
        lines.append(f"N {x + x1} {y + y1} {x + x2} {y + y2} {{lab={net}}}\n")
        lines.append(f"C {{lab_pin.sym}} {x + x2} {y + y2} {turn} {flip} "
                     f"{{name=l{first + number} sig_type=std_logic lab={net}}}\n")
    return lines


def stacks(mirror):
    """(instance prefix, drain net, gate net, title) of every finger, dummies last."""
    units = {}
    for letters in mirror.rows:
        for letter in letters:
            units[letter] = units.get(letter, 0) + 1
    names = {"R": "REF", "O": "OUT"}
    fingers = []
    for letter in sorted(units, key=lambda letter: names[letter] != "REF"):
        drain, gate = mirror.devices[letter]
        for finger in range(units[letter] * mirror.fingers):
            fingers.append((f"{names[letter]}{finger + 1}", drain, gate))
    for finger in range(2 * len(mirror.rows)):
        fingers.append((f"DUMMY{finger + 1}", mirror.rail, mirror.rail))
    return fingers


def schematic(mirror):
    lines = [HEADER]
    ports = list(dict.fromkeys(mirror.left_nets + mirror.right_nets))
    for index, net in enumerate(ports):
        lines.append(f"C {{iopin.sym}} -200 {-400 + 40 * index} 0 0 {{name=p{index + 1} lab={net}}}\n")

    # gate 1 at the drain end, the last at the source end; a dummy's ends are both on the rail
    labels = 1
    for column, (prefix, drain, gate) in enumerate(stacks(mirror)):
        x = (column % 24) * COLUMN
        top = (column // 24) * ROW
        nets = [drain] + [f"{prefix}_{index}" for index in range(1, mirror.stack)] + [mirror.source]
        for index in range(mirror.stack):
            y = top + index * STEP
            lines.append(device(f"M{prefix}_{index + 1}", x, y, mirror))
            lines += pins({"d": nets[index], "g": gate, "s": nets[index + 1], "b": mirror.rail}, x, y, labels)
            labels += 4
    return "".join(lines)


def main(path="xschem/nmos_mirror.sch"):
    Path(path).write_text(schematic(MIRROR))
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
