"""Writes xschem/rppd_string.sch: each resistor of the string as a chain of kit rppd units."""

import sys
from pathlib import Path

from orach_tiles.primitives.rppd_string import STRING

HEADER = """v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {written by scripts/string_schematic.py from the counts in primitives/rppd_string.py} 0 -400 0 0 0.4 0.4 {}
"""

SPACING = 80
ROW_SPACING = 200
PIN = 30
WIRE = 30


def instance(name, x, y, width, length, body):
    return (f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name}\n"
            f"w={width}e-6\nl={length}e-6\nmodel=rppd\nbody={body}\nspiceprefix=X\nb=0\nm=1\n}}\n")


def pin_label(number, net, x, y, turn):
    return f"C {{lab_pin.sym}} {x} {y} {turn} 0 {{name=l{number} sig_type=std_logic lab={net}}}\n"


def schematic(string):
    lines = [HEADER]
    ports = list(string.ports) + [string.rail]
    for index, net in enumerate(ports):
        lines.append(f"C {{iopin.sym}} -200 {-300 + 40 * index} 0 0 {{name=p{index + 1} lab={net}}}\n")

    labels = 0
    for number, (letter, count) in enumerate(string.counts.items()):
        start, end = string.ports[number], string.ports[number + 1]
        nets = [start] + [f"R{letter}_{index}" for index in range(1, count)] + [end]
        y = number * ROW_SPACING
        lines.append(f"T {{R{letter}, {count} units}} 0 {y - 100} 0 0 0.4 0.4 {{}}\n")
        for index in range(count):
            x = index * SPACING
            lines.append(instance(f"R{letter}_{index + 1}", x, y, string.width, string.length, string.rail))
            for net, pin, turn in ((nets[index], -PIN, 1), (nets[index + 1], PIN, 3)):
                end_y = y + pin + (-WIRE if pin < 0 else WIRE)
                lines.append(f"N {x} {y + pin} {x} {end_y} {{lab={net}}}\n")
                labels += 1
                lines.append(pin_label(labels, net, x, end_y, turn))
    return "".join(lines)


def main(path="xschem/rppd_string.sch"):
    Path(path).write_text(schematic(STRING))
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
