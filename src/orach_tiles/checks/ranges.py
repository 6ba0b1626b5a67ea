"""The sg13_hv devices of a netlist against the geometry range for which the kit's PSP cards were fitted."""

import argparse
import os
import re
import sys
import traceback
from dataclasses import dataclass
from pathlib import Path

from .matching import UNREADABLE, Report, path_refusal, run

MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
POLARITIES = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}

# the hv parameter file holds the fitted cards and states the range above each of them
MODEL_FILE = Path("ihp-sg13g2", "libs.tech", "ngspice", "models", "sg13g2_moshv_parm.lib")
HEADER = "valid range for model:"

# a bound is widened by this fraction for float rounding only (0.45u reads as 0.44999999999999996 um)
ROUNDING = 1e-9

NUMBER = r"[0-9]+(?:\.[0-9]*)?|\.[0-9]+"
RANGE_LINE = re.compile(rf"([LW])\s*=\s*\(\s*({NUMBER})\s*-\s*({NUMBER})\s*\)\s*um(?:\s+(nmos|pmos))?\s*$", re.I)
LOOSE_RANGE = re.compile(r"^\*\s*[LW]\s*=\s*\(", re.I)

# ngspice would read a letter after the scale factor as a unit and drop it, so such a value is refused
VALUE = re.compile(r"([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|mil|[tgkmunpfa])?", re.I)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}


class ModelError(ValueError):
    pass


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Fitted:
    length: tuple
    width: tuple


# model file

def model_path():
    return Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / MODEL_FILE


def range_blocks(lines):
    """Each header block as a list of (line number, text after the comment mark and header)."""
    blocks = []
    taken = set()
    index = 0
    while index < len(lines):
        start = lines[index].lower().find(HEADER)
        if not lines[index].startswith("*") or start < 0:
            index += 1
            continue
        block = [(index + 1, lines[index][start + len(HEADER):])]
        taken.add(index)
        index += 1
        while index < len(lines) and lines[index].startswith("*") and lines[index].strip("* \t"):
            if HEADER in lines[index].lower():
                break
            block.append((index + 1, lines[index][1:]))
            taken.add(index)
            index += 1
        blocks.append(block)
    return blocks, taken


def read_block(path, block):
    """{(quantity, polarity): (low, high)} from one header block, where a polarity of None stands for both."""
    found = {}
    for number, text in block:
        if not text.strip():
            continue
        match = RANGE_LINE.search(text)
        if match is None or text[:match.start()].strip():
            raise ModelError(f"{path}:{number}: can't read the range in '{text.strip()}'")
        quantity, low, high, polarity = match.groups()
        key = (quantity.upper(), polarity.lower() if polarity else None)
        if key in found:
            raise ModelError(f"{path}:{number}: a second {quantity.upper()} range in one block")
        low, high = float(low), float(high)
        if not 0 < low < high:
            raise ModelError(f"{path}:{number}: range {low:g} to {high:g} um is empty")
        found[key] = (low, high)
    return found


def resolve(path, first_line, found):
    """{model: Fitted} from one block, which must state L and W for both polarities."""
    fitted = {}
    for quantity in ("L", "W"):
        stated = [polarity for polarity in POLARITIES if (quantity, polarity) in found or (quantity, None) in found]
        if not stated:
            raise ModelError(f"{path}:{first_line}: no {quantity} range in the block")
        if len(stated) == 1:
            raise ModelError(f"{path}:{first_line}: {quantity} range for {stated[0]} only")
    for polarity, model in POLARITIES.items():
        length = found.get(("L", polarity), found.get(("L", None)))
        width = found.get(("W", polarity), found.get(("W", None)))
        fitted[model] = Fitted(length, width)
    return fitted


def read_models(path=None):
    """{model: Fitted} in um, with W per finger, from the kit's hv parameter file or the file given."""
    path = Path(path) if path is not None else model_path()
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"can't read the model file {path}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise ModelError(f"can't read the model file {path}: not text") from None

    blocks, taken = range_blocks(lines)
    for index, line in enumerate(lines):
        if index not in taken and LOOSE_RANGE.match(line):
            raise ModelError(f"{path}:{index + 1}: range line outside a 'Valid range for model' block")
    if not blocks:
        raise ModelError(f"{path}: no 'Valid range for model' line")

    # the file states the range above each card, and every statement must agree
    fitted = None
    for block in blocks:
        first_line = block[0][0]
        found = resolve(path, first_line, read_block(path, block))
        if fitted is None:
            fitted, first = found, first_line
        elif found != fitted:
            raise ModelError(f"{path}: the ranges at lines {first} and {first_line} differ")
    return fitted


# netlist

def value(text):
    """A SPICE number with an optional scale factor."""
    match = VALUE.fullmatch(text)
    if match is None:
        raise ValueError(f"not a number: '{text}'")
    number, scale = match.groups()
    return float(number) * (SCALES[scale.lower()] if scale else 1.0)


def statements(path):
    """(line number, text) of every statement, continuation lines joined, comments and blanks left out."""
    path = Path(path)
    refusal = path_refusal(path, "netlist")
    if refusal:
        raise NetlistError(refusal)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise NetlistError(f"can't read the file: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise NetlistError("can't read the file: not text") from None
    if not any(line.strip() for line in lines):
        raise NetlistError("the file holds only blank lines")

    found = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not found:
                raise NetlistError(f"line {number}: continuation line with no statement before it")
            found[-1] = (found[-1][0], f"{found[-1][1]} {text[1:]}")
            continue
        found.append((number, text))
    return found


def check_subcircuits(found):
    depth = 0
    opened = 0
    for number, text in found:
        word = text.split()[0].lower()
        if word == ".subckt":
            depth += 1
            opened += 1
        elif word == ".ends":
            if depth == 0:
                raise NetlistError(f"line {number}: .ends with no .subckt open")
            depth -= 1
    if not opened:
        raise NetlistError("no .subckt in the file")
    if depth:
        raise NetlistError("the file ends inside a .subckt (no .ends)")


@dataclass
class Device:
    name: str
    model: str
    line: int
    length: float
    width: float
    fingers: int


def read_device(number, text):
    """The Device of an element line that calls an sg13_hv model, or None for any other line."""
    if text[0].lower() not in "xm":
        return None
    tokens = re.sub(r"\s*=\s*", "=", text).split()
    named = [index for index, token in enumerate(tokens) if token.lower() in MODELS]
    if not named:
        return None
    where = f"line {number}: {tokens[0]}"
    index = named[-1]
    if index == 0 or any("=" in token for token in tokens[:index]):
        raise NetlistError(f"{where} names {tokens[index]} where no model can stand")

    parameters = {}
    for token in tokens[index + 1:]:
        key, equals, text_value = token.partition("=")
        if not equals or not key or not text_value:
            raise NetlistError(f"{where} {tokens[index]}: can't read '{token}' as a parameter")
        key = key.lower()
        if key in parameters:
            raise NetlistError(f"{where} {tokens[index]}: {key} given twice")
        parameters[key] = text_value

    numbers = {}
    for key in ("w", "l", "ng"):
        if key not in parameters:
            if key == "ng":
                continue
            raise NetlistError(f"{where} {tokens[index]} has no {key}")
        try:
            numbers[key] = value(parameters[key])
        except ValueError:
            raise NetlistError(f"{where} {tokens[index]}: can't read {key}={parameters[key]}") from None

    # Magic writes one instance per finger and no ng
    fingers = numbers.get("ng", 1.0)
    if fingers != int(fingers) or fingers < 1:
        raise NetlistError(f"{where} {tokens[index]}: ng={parameters['ng']} is not a whole number of fingers")
    fingers = int(fingers)
    return Device(tokens[0], tokens[index].lower(), number, numbers["l"] * 1e6, numbers["w"] * 1e6 / fingers,
                  fingers)


def outside(figure, bounds):
    """'below' or 'above' when figure lies outside the inclusive bounds, less the rounding allowance."""
    low, high = bounds
    if figure < low * (1 - ROUNDING):
        return "below"
    if figure > high * (1 + ROUNDING):
        return "above"
    return ""


def um(figure):
    return f"{figure:.9g}"


def judge(device, fitted):
    """What of one device lies outside its model's fitted range, as a phrase, or ''."""
    bounds = fitted[device.model]
    found = []
    side = outside(device.length, bounds.length)
    if side:
        low, high = bounds.length
        found.append(f"l {um(device.length)} um {side} the fitted {um(low)} to {um(high)} um")
    side = outside(device.width, bounds.width)
    if side:
        low, high = bounds.width
        total = "" if device.fingers == 1 else f" (w {um(device.width * device.fingers)} um, ng {device.fingers})"
        found.append(f"w per finger {um(device.width)} um{total} {side} the fitted {um(low)} to {um(high)} um")
    return " and ".join(found)


def devices(path):
    found = statements(path)
    check_subcircuits(found)
    return [device for device in (read_device(number, text) for number, text in found) if device]


def check_file(path, fitted):
    report = Report(str(path))
    try:
        found = devices(path)
    except NetlistError as error:
        report.cannot_read(str(error))
        return report

    broken = 0
    for device in found:
        text = judge(device, fitted)
        if text:
            broken += 1
            report.fail(f"{device.name} ({device.model}, line {device.line}) {text}")
    report.note(f"{len(found)} sg13_hv devices, {broken} outside the fitted range")
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m orach_tiles.checks.ranges", formatter_class=argparse.RawDescriptionHelpFormatter,
        description="Holds every sg13_hv device of each SPICE netlist to the L and W per finger for which the\n"
                    "kit's hv MOS card states it was fitted. Each file ends in RANGES PASS, RANGES FAIL or\n"
                    "RANGES REFUSED.",
        epilog="exit codes:\n  0  every device of every file is inside the range\n  1  a device is outside it\n"
               "  2  a file or the model file can't be read, or the command line is wrong")
    parser.add_argument("netlists", nargs="+", metavar="NETLIST", help="schematic or extracted SPICE netlist")
    parser.add_argument("--models", metavar="FILE",
                        help=f"model file that states the ranges (default: $PDK_ROOT/{MODEL_FILE})")
    arguments = parser.parse_args(argv)

    # a crash would leave Python's exit code 1, which means a device out of range
    try:
        fitted = read_models(arguments.models)
        return run(arguments.netlists, lambda path: check_file(path, fitted), "RANGES")
    except ModelError as error:
        print(f"ranges: {error}", file=sys.stderr)
        return UNREADABLE
    except Exception:
        traceback.print_exc()
        print("ranges: the range check stopped before a verdict", file=sys.stderr)
        return UNREADABLE


if __name__ == "__main__":
    sys.exit(main())
