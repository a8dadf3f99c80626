import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wastile import strip_bench as bench  # noqa: E402
from wastile.spice import Failure  # noqa: E402

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([fpnum]?)", re.I)


def spice_value(text, where):
    match = VALUE.fullmatch(text)
    if not match:
        raise Failure(f"{where}: '{text}' is not a value")
    value = float(match.group(1)) * SUFFIXES.get(match.group(2).lower(), 1.0)
    if not math.isfinite(value):
        raise Failure(f"{where}: '{text}' is not finite")
    return value


def strip_elements(text, what):
    cells = bench.subcircuits(text)
    if bench.CELL.lower() not in cells:
        raise Failure(f"the {what} holds no subcircuit {bench.CELL}")
    return cells


def parameters(fields, where):
    found = {}
    for field in fields:
        if "=" in field:
            key, value = field.split("=", 1)
            found[key.lower()] = spice_value(value, where)
    return found


def capacitors(text):
    """(net, net, value in F) of each capacitor of the extracted strip, nets in lower case."""
    found = []
    for fields in strip_elements(text, "extracted netlist")[bench.CELL.lower()][1]:
        if fields[0][0] not in "Cc":
            continue
        if len(fields) != 4:
            raise Failure(f"capacitor line is garbled: '{' '.join(fields)}'")
        value = spice_value(fields[3], f"capacitor {fields[0]}")
        if value < 0:
            raise Failure(f"capacitor {fields[0]} is negative")
        found.append((fields[1].lower(), fields[2].lower(), value))
    if not found:
        raise Failure("the extracted netlist holds no capacitors")
    return found


def devices(text):
    """(gate net, gate area in um2) of each transistor of the extracted strip."""
    found = []
    for fields in strip_elements(text, "extracted netlist")[bench.CELL.lower()][1]:
        if fields[0][0] not in "Xx":
            continue
        nodes = [field for field in fields[1:] if "=" not in field]
        sizes = parameters(fields, f"device {fields[0]}")
        if len(nodes) != 5 or not nodes[4].startswith("sky130_fd_pr__") or "w" not in sizes or "l" not in sizes:
            raise Failure(f"device line is garbled: '{' '.join(fields)}'")
        found.append((nodes[1].lower(), sizes["w"] * sizes["l"]))
    return found
