#!/usr/bin/env python3
import re
import sys
from bisect import bisect_right
from collections import defaultdict
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wastile.gds import (GdsError, display_names, only_top_cell, placed_boxes, placements,  # noqa: E402
                         read_gds)
from wastile.spice import Failure  # noqa: E402

ACTIVE_CELLS = ("wastile_unit", "wastile_unit_cascode")
MAP_HEADER = "# index row col"
TABLE_LINE = re.compile(r"[0-9]+(?:[ \t]+[0-9]+)*")
TABLE_STRAY_BYTE = re.compile(rb"[^\t\n\r\x20-\x7e]")
SWITCH_LABEL = re.compile(r"SW([PN])\[(0|[1-9][0-9]*)\]")

# conductors, lowest first, with the via above each
CONDUCTORS = (("li1", (67, 20)), ("mcon", (67, 44)), ("met1", (68, 20)), ("via1", (68, 44)),
              ("met2", (69, 20)), ("via2", (69, 44)), ("met3", (70, 20)), ("via3", (70, 44)),
              ("met4", (71, 20)), ("via4", (71, 44)), ("met5", (72, 20)))
LABEL_LAYERS = {(67, 5): "li1", (68, 5): "met1", (69, 5): "met2", (70, 5): "met3", (71, 5): "met4",
                (72, 5): "met5"}
DIFF = (65, 20)
POLY = (66, 20)
LICON = (66, 44)
OUTPUT_OF = {"P": "OUTP", "N": "OUTN"}


def microns(value):
    text = f"{value / 1000:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def where(box):
    return f"({microns(box.center().x)}, {microns(box.center().y)} um)"


def pin_name(side, index):
    return f"SW{side}[{index}]"


# READING

# The map format, shared with wastile::read_map in tcl/wastile/order.tcl (doc/array.md, Map
# files): ASCII, lines split on LF only, CRs at a line's end dropped, line 1 the header, then one
# line of decimal fields per entry with no blank or comment line between. The converter's stacks
# file is written to the same rules.
def read_rows(path, kind, header, width):
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise Failure(f"{kind} {path}: {error.strerror or error}")
    stray = TABLE_STRAY_BYTE.search(data)
    if stray:
        raise Failure(f"{kind} {path} holds the byte 0x{stray.group()[0]:02x} at offset {stray.start()}, "
                      "which is not printable ASCII, tab, CR or LF")
    lines = data.decode("ascii").split("\n")
    if lines[-1] == "":
        lines.pop()
    if not lines:
        raise Failure(f"{kind} {path} is empty")
    if lines[0].rstrip("\r") != header:
        raise Failure(f"{kind} {path} line 1 is '{lines[0]}', not '{header}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.strip(" \t\r")
        if not TABLE_LINE.fullmatch(fields) or len(fields.split()) != width:
            raise Failure(f"{kind} {path} line {number} is garbled: '{line}'")
        rows.append((number, tuple(int(field) for field in fields.split())))
    return rows


def read_map(path):
    entries = {}
    seen_tiles = {}
    for number, (index, row, col) in read_rows(path, "map", MAP_HEADER, 3):
        if index in entries:
            raise Failure(f"map {path} line {number} repeats index {index}")
        if (row, col) in seen_tiles:
            raise Failure(f"map {path} line {number} repeats row {row} col {col} "
                          f"(index {seen_tiles[row, col]})")
        entries[index] = (row, col)
        seen_tiles[row, col] = index
    if not entries:
        raise Failure(f"map {path} lists no tiles")
    missing = sorted(set(range(len(entries))) - set(entries))
    if missing:
        raise Failure(f"map {path} has no index {missing[0]}; indices must run 0 to {len(entries) - 1}")
    return entries


def read_layout(path):
    try:
        layout = read_gds(path)
        top = only_top_cell(layout)
    except GdsError as error:
        raise Failure(f"GDS {path} {error}")
    # the rest of the check counts in nm
    if abs(layout.dbu - 0.001) > 1e-9:
        raise Failure(f"GDS {path} has a database unit of {layout.dbu} um, not 0.001")
    return layout, top


# TILE GRID

# Rows and columns count from first, so that a grid with a ring of dummies can number its interior
# from 0.
class Grid:
    def __init__(self, boxes, kind="active tile", first=0):
        self.first = first
        self.lefts = sorted({box.left for box in boxes})
        self.bottoms = sorted({box.bottom for box in boxes})
        self.tiles = {}
        for box in boxes:
            place = (self.bottoms.index(box.bottom) + first, self.lefts.index(box.left) + first)
            if place in self.tiles:
                raise Failure(f"two {kind}s start at ({microns(box.left)}, {microns(box.bottom)} um)")
            self.tiles[place] = box
        self.rows, self.cols = len(self.bottoms), len(self.lefts)
        if len(self.tiles) != self.rows * self.cols:
            raise Failure(f"the {len(self.tiles)} {kind}s do not fill a grid of "
                          f"{self.rows} rows and {self.cols} columns")

    def locate(self, box):
        row = bisect_right(self.bottoms, box.bottom) - 1 + self.first
        col = bisect_right(self.lefts, box.left) - 1 + self.first
        tile = self.tiles.get((row, col))
        if tile is not None and box.inside(tile):
            return row, col
        return None


# CONNECTIVITY

class Nets:
    def __init__(self, layout, top):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        l2n = self.l2n

        def layer(spec, name):
            return l2n.make_polygon_layer(layout.layer(*spec), name)

        diff = layer(DIFF, "diff")
        poly = layer(POLY, "poly")
        licon = layer(LICON, "licon")
        conductors = {name: layer(spec, name) for name, spec in CONDUCTORS}
        # diff alone would short source to drain under every gate
        self.gate = poly & diff
        self.sides = diff - poly
        l2n.register(self.gate, "gate")
        l2n.register(self.sides, "sides")
        for region in (self.gate, self.sides, poly, licon, *conductors.values()):
            l2n.connect(region)
        l2n.connect(self.gate, poly)
        l2n.connect(poly, licon)
        l2n.connect(self.sides, licon)
        l2n.connect(licon, conductors["li1"])
        stack = list(conductors.values())
        for lower, upper in zip(stack, stack[1:]):
            l2n.connect(lower, upper)
        l2n.extract_netlist()
        self.layout, self.top = layout, top
        self.conductors = conductors
        self.labels = self.read_labels(layout, top)

    # every label at any depth, or the cell's own only
    def read_labels(self, layout, top, recursive=True):
        labels = defaultdict(list)
        for spec, conductor in LABEL_LAYERS.items():
            index = layout.find_layer(*spec)
            if index is None:
                continue
            shapes = top.begin_shapes_rec(index)
            if not recursive:
                shapes.max_depth = 0
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_text():
                    text = shape.text.transformed(shapes.trans())
                    point = text.trans.disp.to_p()
                    net = self.l2n.probe_net(self.conductors[conductor], point)
                    labels[text.string].append((point, conductor, net))
                shapes.next()
        return labels

    def in_top(self, net, layer):
        # the shapes of a net in a subcircuit come in that cell's own coordinates; the circuit's cell
        # index counts in the extractor's own layout, so the cell is found by name
        cell = self.layout.cell(net.circuit().name)
        if cell is None:
            raise Failure(f"net {net.expanded_name()} lives in circuit {net.circuit().name}, "
                          "which is no cell")
        if cell.cell_index() == self.top.cell_index():
            trans = db.ICplxTrans()
        else:
            placed = placements(self.layout, self.top, (cell.name,))
            if len(placed) != 1:
                raise Failure(f"net {net.expanded_name()} lives in cell {cell.name}, which is placed "
                              f"{len(placed)} times")
            trans = placed[0][1]
        return [polygon.transformed(trans) for polygon in self.l2n.shapes_of_net(net, layer, True).each()]

    def sides_of(self, gate_polygon):
        return list(self.sides.interacting(db.Region(gate_polygon)).each())

    def net_of_side(self, polygon):
        # the vertex mean of a trapezoid lies inside it, the bbox centre of an L-shape need not
        trapezoid = polygon.decompose_trapezoids()[0]
        points = list(trapezoid.each_point())
        inner = db.DPoint(sum(p.x for p in points) / len(points) * 0.001,
                          sum(p.y for p in points) / len(points) * 0.001)
        return self.l2n.probe_net(self.sides, inner)


# TRACING

def label_net(labels, name):
    entries = labels.get(name, [])
    if not entries:
        raise Failure(f"label {name} is missing")
    for point, conductor, net in entries:
        if net is None:
            raise Failure(f"label {name} at ({microns(point.x)}, {microns(point.y)} um) "
                          f"touches no {conductor}")
    ids = {net.cluster_id for _, _, net in entries}
    if len(ids) != 1:
        raise Failure(f"labels {name} sit on {len(ids)} separate nets")
    return ids.pop()


def output_nets(labels):
    found = {name: label_net(labels, name) for name in OUTPUT_OF.values()}
    if found["OUTP"] == found["OUTN"]:
        raise Failure("OUTP and OUTN are one net")
    return found


def switch_labels(nets, entries, failures):
    pins = {}
    for text, placed in nets.labels.items():
        if not text.startswith(("SWP", "SWN")):
            continue
        match = SWITCH_LABEL.fullmatch(text)
        if not match:
            failures.append(f"label {text} is not SWP[i] or SWN[i]")
            continue
        side, index = match.group(1), int(match.group(2))
        if index not in entries:
            failures.append(f"label {text} has index {index}, which the map does not list")
            continue
        if len(placed) > 1:
            failures.append(f"label {text} appears {len(placed)} times")
            continue
        point, conductor, net = placed[0]
        if net is None:
            failures.append(f"label {text} at ({microns(point.x)}, {microns(point.y)} um) "
                            f"touches no {conductor}")
            continue
        pins[side, index] = net
    for index in sorted(entries):
        for side in OUTPUT_OF:
            if (side, index) not in pins and pin_name(side, index) not in nets.labels:
                failures.append(f"label {pin_name(side, index)} is missing")
    return pins


def one_net_pins(pins):
    def order(pin):
        side, index = pin
        return index, "PN".index(side)
    groups = defaultdict(list)
    for pin, net in pins.items():
        groups[net.cluster_id].append(pin)
    shorted = [sorted(group, key=order) for group in groups.values() if len(group) > 1]
    return sorted(shorted, key=lambda group: order(group[0]))


class Trace:
    def __init__(self, place, gates):
        self.place = place
        self.gates = gates


# the gates of one pin, all in one active tile, with the nets on their two sides
def trace_pin(nets, grid, name, net, failures):
    gates = nets.in_top(net, nets.gate)
    if not gates:
        failures.append(f"{name} drives no gate")
        return None
    places = set()
    for gate in gates:
        place = grid.locate(gate.bbox())
        if place is None:
            failures.append(f"{name} drives a gate at {where(gate.bbox())} outside the active tiles")
            return None
        places.add(place)
    if len(places) > 1:
        spread = ", ".join(f"row {r} col {c}" for r, c in sorted(places))
        failures.append(f"{name} drives gates in {len(places)} tiles: {spread}")
        return None
    traced = []
    for gate in gates:
        side_nets = [nets.net_of_side(piece) for piece in nets.sides_of(gate)]
        if len(side_nets) != 2 or None in side_nets:
            count = f"{len(side_nets)} source/drain {'side' if len(side_nets) == 1 else 'sides'}"
            failures.append(f"{name} gate at {where(gate.bbox())} has {count}, not 2")
            return None
        traced.append((gate, [side.cluster_id for side in side_nets]))
    return Trace(places.pop(), traced)


def check_steering(index, traces, outputs, failures):
    names = {cluster: label for label, cluster in outputs.items()}
    reached = {side: [sorted(names[n] for n in side_nets if n in names)
                      for _, side_nets in traces[side].gates]
               for side in OUTPUT_OF}
    if (all(found == ["OUTN"] for found in reached["P"])
            and all(found == ["OUTP"] for found in reached["N"])):
        failures.append(f"SWP[{index}] and SWN[{index}] are swapped: "
                        f"SWP[{index}] steers OUTN and SWN[{index}] steers OUTP")
    else:
        for side, output in OUTPUT_OF.items():
            for (gate, _), found in zip(traces[side].gates, reached[side]):
                if found != [output]:
                    shown = " and ".join(found) or "no output"
                    failures.append(f"{pin_name(side, index)} gate at {where(gate.bbox())} has "
                                    f"{shown} on its sides, not {output} on one side")
    tails = set()
    for side in OUTPUT_OF:
        for (_, side_nets), found in zip(traces[side].gates, reached[side]):
            # only a gate with one side on an output has a tail side to compare
            if len(found) == 1:
                tails.update(n for n in side_nets if n not in names)
    if len(tails) > 1:
        failures.append(f"SWP[{index}] and SWN[{index}] gates have their other sides on "
                        f"{len(tails)} nets, not one tail")


def check(gds, map_path):
    entries = read_map(map_path)
    layout, top = read_layout(gds)
    boxes = [box for _, box in placed_boxes(layout, top, ACTIVE_CELLS)]
    if not boxes:
        raise Failure(f"no instance of {' or '.join(ACTIVE_CELLS)} under the top cell {top.name}")
    grid = Grid(boxes)
    nets = Nets(layout, top)
    outputs = output_nets(nets.labels)
    failures = []
    pins = switch_labels(nets, entries, failures)
    shorted = set()
    for names in one_net_pins(pins):
        failures.append(f"{' and '.join(pin_name(side, index) for side, index in names)} are one net")
        shorted.update(index for _, index in names)
    drivers = defaultdict(set)
    for index in sorted(entries):
        traces = {}
        for side in OUTPUT_OF:
            if (side, index) in pins:
                traces[side] = trace_pin(nets, grid, pin_name(side, index), pins[side, index], failures)
        expected = entries[index]
        for side, trace in traces.items():
            if trace is None:
                continue
            drivers[trace.place].add(index)
            if trace.place != expected:
                failures.append(f"{pin_name(side, index)} drives the tile at row {trace.place[0]} "
                                f"col {trace.place[1]}, the map says row {expected[0]} col {expected[1]}")
        # a pin shorted to another has no side of its own to compare
        if len(traces) == 2 and None not in traces.values() and index not in shorted:
            check_steering(index, traces, outputs, failures)
    for place, indices in sorted(drivers.items()):
        if len(indices) > 1:
            shown = " and ".join(str(i) for i in sorted(indices))
            failures.append(f"indices {shown} drive the same tile at row {place[0]} col {place[1]}")
    for place in sorted(set(grid.tiles) - set(drivers)):
        failures.append(f"the active tile at row {place[0]} col {place[1]} is driven by no index")
    return len(entries), failures


def main(arguments):
    if not arguments or len(arguments) % 2:
        print("usage: switch_order.py GDS MAP [GDS MAP ...]", file=sys.stderr)
        return 2
    layouts, maps = arguments[::2], arguments[1::2]
    return run_checks(zip(display_names(layouts), zip(layouts, maps)), check,
                      lambda count: f"{count} indices traced, order matches the map")


def run_checks(jobs, check, passed):
    """Runs check(*arguments) for each (name, arguments), prints a line for each failure or one for
    a pass, and returns the exit status."""
    status = 0
    for name, arguments in jobs:
        try:
            count, failures = check(*arguments)
        except Failure as error:
            failures = [str(error)]
        except Exception as error:
            # a crash is a failure of the check, and the other layouts are still checked
            failures = [f"check crashed: {error!r}"]
        for failure in failures:
            print(f"FAIL {name}: {failure}")
        if failures:
            status = 1
        else:
            print(f"ok   {name}: {passed(count)}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
