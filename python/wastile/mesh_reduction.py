#!/usr/bin/env python3
import argparse
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wastile.spice import Failure  # noqa: E402

# Magic's resistance extraction, as signoff runs it (tolerance 1e-6, no simplification), joins
# every pair of contacts in a wide region: the extracted dac8 holds 335,529 resistors among 5,417
# VSS nodes, and their fill-in makes each matrix factorisation five times slower. A resistor whose
# conductance is below RATIO of the total conductance at either of its nodes carries a negligible
# share of that node's current, so it is left out; the strongest spanning tree of every net is
# always kept, so that no piece of a net is cut off.
RATIO = 1e-3


class Resistor:
    __slots__ = ("index", "a", "b", "conductance")

    def __init__(self, index, a, b, conductance):
        self.index = index
        self.a = a
        self.b = b
        self.conductance = conductance


def read_resistors(lines):
    resistors = []
    for index, line in enumerate(lines):
        if not line[:1] in ("R", "r"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise Failure(f"resistor line {index + 1} is garbled: '{line.strip()}'")
        try:
            ohms = float(fields[3])
        except ValueError:
            raise Failure(f"resistor line {index + 1} has no value in ohms: '{line.strip()}'")
        if not math.isfinite(ohms) or ohms <= 0:
            raise Failure(f"resistor line {index + 1} has a value that is not a finite positive resistance: "
                          f"'{line.strip()}'")
        resistors.append(Resistor(index, fields[1], fields[2], 1 / ohms))
    return resistors


def spanning_forest(resistors):
    """Indices of the resistors of the strongest spanning forest (Kruskal on conductance)."""
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    kept = set()
    for resistor in sorted(resistors, key=lambda r: (-r.conductance, r.index)):
        a = root(resistor.a)
        b = root(resistor.b)
        if a != b:
            parent[a] = b
            kept.add(resistor.index)
    return kept


def reduce_resistors(text, ratio=RATIO):
    """The netlist text without the weak resistors, and the counts before and after."""
    if not 0 < ratio < 1:
        raise Failure(f"ratio {ratio} is not between 0 and 1")
    lines = text.split("\n")
    if any(line.startswith("+") for line in lines):
        raise Failure("the netlist continues lines with '+'; the reduction reads one element a line")
    resistors = read_resistors(lines)
    if not resistors:
        raise Failure("the netlist holds no resistor")
    total = defaultdict(float)
    for resistor in resistors:
        total[resistor.a] += resistor.conductance
        total[resistor.b] += resistor.conductance
    kept = spanning_forest(resistors)
    dropped = set()
    for resistor in resistors:
        if resistor.index in kept:
            continue
        if resistor.conductance < ratio * min(total[resistor.a], total[resistor.b]):
            dropped.add(resistor.index)
    reduced = "\n".join(line for index, line in enumerate(lines) if index not in dropped)
    return reduced, len(resistors), len(resistors) - len(dropped)


def collapse_nets(text, nets):
    """The netlist text with every piece of each net (NET__*) joined to NET and the resistors between
    its pieces left out, and the number of resistors left out."""
    pieces = re.compile(r"(?<![^\s=(])(" + "|".join(re.escape(net) for net in nets) + r")__\S+")
    lines = text.split("\n")
    if any(line.startswith("+") for line in lines):
        raise Failure("the netlist continues lines with '+'; the reduction reads one element a line")
    kept = []
    dropped = 0
    for line in lines:
        if line[:1] in ("R", "r"):
            fields = line.split()
            if len(fields) < 4:
                raise Failure(f"resistor line is garbled: '{line.strip()}'")
            ends = [pieces.sub(r"\1", node) for node in fields[1:3]]
            if ends[0] == ends[1] and ends[0] in nets:
                dropped += 1
                continue
        kept.append(pieces.sub(r"\1", line))
    return "\n".join(kept), dropped


def main(argv=None):
    parser = argparse.ArgumentParser(description="leave the weak resistors out of an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("--ratio", type=float, default=RATIO)
    arguments = parser.parse_args(argv)
    try:
        text = Path(arguments.netlist).read_text()
        reduced, before, after = reduce_resistors(text, arguments.ratio)
        Path(arguments.output).write_text(reduced)
    except (OSError, Failure) as error:
        print(f"mesh_reduction: {error}", file=sys.stderr)
        return 1
    print(f"resistors = {before} before, {after} after")
    return 0


if __name__ == "__main__":
    sys.exit(main())
