#!/usr/bin/env python3
import sys
from collections import defaultdict, namedtuple
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wastile.gds import display_names, placements  # noqa: E402
from wastile.spice import Failure  # noqa: E402
from wastile.switch_order import (CONDUCTORS, LABEL_LAYERS, OUTPUT_OF, Grid, Nets, label_net,  # noqa: E402
                                  microns, one_net_pins, pin_name, read_layout, read_map, read_rows, run_checks,
                                  where)

LATCH_CELL = "wastile_latch"
TOP_SITE = "wastile_stack_top"
SITE_CELLS = (TOP_SITE, "wastile_stack_tile", "wastile_site_dummy")
STACKS_HEADER = "cell depth step row col"
LVTN = (125, 44)
SIDE_OF = {output: side for side, output in OUTPUT_OF.items()}

Reading = namedtuple("Reading", "source drain reason")


def place_name(place):
    return f"row {place[0]} col {place[1]}"


# READING

# Returns each binary cell's tiles from VSS up.
def read_stacks(path):
    depths = {}
    steps = defaultdict(dict)
    seen = {}
    for number, (cell, depth, step, row, col) in read_rows(path, "stacks", STACKS_HEADER, 5):
        if depths.setdefault(cell, depth) != depth:
            raise Failure(f"stacks {path} line {number} gives cell {cell} depth {depth}, "
                          f"an earlier line {depths[cell]}")
        if step >= depth:
            raise Failure(f"stacks {path} line {number} gives step {step} of cell {cell}, "
                          f"which is {depth} deep")
        if step in steps[cell]:
            raise Failure(f"stacks {path} line {number} repeats step {step} of cell {cell}")
        if (row, col) in seen:
            raise Failure(f"stacks {path} line {number} repeats row {row} col {col} "
                          f"(cell {seen[row, col][0]} step {seen[row, col][1]})")
        steps[cell][step] = (row, col)
        seen[row, col] = (cell, step)
    if not depths:
        raise Failure(f"stacks {path} lists no tiles")
    for cell, depth in sorted(depths.items()):
        missing = sorted(set(range(depth)) - set(steps[cell]))
        if missing:
            raise Failure(f"stacks {path} has no step {missing[0]} of cell {cell}, which is {depth} deep")
    return {cell: [steps[cell][step] for step in range(depth)] for cell, depth in sorted(depths.items())}


# The tile each cell's switch lines must reach: the map's tile for a unary cell, the top of its
# stack for a binary one.
def targets(entries, stacks, map_path, stacks_path):
    unary = len(entries)
    wanted = list(range(unary, unary + len(stacks)))
    if sorted(stacks) != wanted:
        raise Failure(f"stacks {stacks_path} names cells {', '.join(map(str, sorted(stacks)))}; after the "
                      f"{unary} unary cells of map {map_path} they must run {wanted[0]} to {wanted[-1]}")
    mapped = {place: index for index, place in entries.items()}
    for cell, tiles in stacks.items():
        for step, place in enumerate(tiles):
            if place in mapped:
                raise Failure(f"stacks {stacks_path} puts step {step} of cell {cell} at {place_name(place)}, "
                              f"where map {map_path} puts index {mapped[place]}")
    found = dict(entries)
    found.update({cell: tiles[-1] for cell, tiles in stacks.items()})
    return found


# SOURCE ARRAY

class SourceArray:
    def __init__(self, layout, top):
        name = f"{top.name}_array"
        placed = placements(layout, top, (name,))
        if len(placed) != 1:
            raise Failure(f"the source array {name} is placed {len(placed)} times under {top.name}, not once")
        cell, trans = placed[0]
        sites = [(child.name, child.bbox().transformed(place))
                 for child, place in placements(layout, cell, SITE_CELLS, trans)]
        if not sites:
            raise Failure(f"{name} holds no instance of {' or '.join(SITE_CELLS)}")
        self.name = name
        # the ring of dummies numbers -1 and rows or cols, so the interior counts from 0
        self.grid = Grid([box for _, box in sites], "site", first=-1)
        self.kinds = {self.grid.locate(box): kind for kind, box in sites}
        self.rows, self.cols = self.grid.rows - 2, self.grid.cols - 2
        self.box = db.Box()
        for _, box in sites:
            self.box += box

    def inside(self, place):
        return place is not None and 0 <= place[0] < self.rows and 0 <= place[1] < self.cols

    def require_inside(self, what, place):
        if not self.inside(place):
            raise Failure(f"{what} at {place_name(place)}, outside the {self.rows} x {self.cols} interior "
                          f"of {self.name}")


# LATCHES

def latch_placements(layout, top, count):
    placed = placements(layout, top, (LATCH_CELL,))
    if len(placed) != count:
        raise Failure(f"{top.name} holds {len(placed)} placements of {LATCH_CELL}; "
                      f"the map and the stacks file name {count} cells")
    boxes = [latch.bbox().transformed(trans) for latch, trans in placed]
    return [(trans, box) for (_, trans), box in sorted(zip(placed, boxes), key=lambda pair: pair[1].left)]


# the label of each output and the latch's own shape under it
def latch_pins(layout):
    latch = layout.cell(LATCH_CELL)
    conductors = dict(CONDUCTORS)
    pins = {}
    for side in OUTPUT_OF:
        text = f"SW{side}"
        found = []
        for spec, conductor in LABEL_LAYERS.items():
            index = layout.find_layer(*spec)
            if index is None:
                continue
            for shape in latch.shapes(index).each():
                if shape.is_text() and shape.text.string == text:
                    found.append((shape.text.trans.disp.to_p(), conductor))
        if len(found) != 1:
            raise Failure(f"{LATCH_CELL} has {len(found)} labels {text}, not one")
        point, conductor = found[0]
        metal = layout.find_layer(*conductors[conductor])
        shapes = [] if metal is None else list(latch.shapes(metal).each())
        if not any(shape.polygon is not None and shape.polygon.inside(point) for shape in shapes):
            raise Failure(f"{LATCH_CELL} label {text} at ({microns(point.x)}, {microns(point.y)} um) "
                          f"lies on no {conductor} shape of the latch itself")
        pins[side] = (point, conductor)
    return pins


# CONNECTIVITY

def flat_copy(layout, top):
    flat = layout.dup()
    flat_top = flat.cell(top.name)
    flat_top.flatten(-1, True)
    return flat, flat_top


class Devices:
    def __init__(self, nets, flat, flat_top, array):
        self.nets = nets
        window = db.Region(array.box)
        lvtn = flat.find_layer(*LVTN)
        self.lvtn = db.Region() if lvtn is None else db.Region(flat_top.begin_shapes_rec(lvtn)) & window
        self.sides = db.Region(list(nets.sides.each())) & window
        self.gates = defaultdict(list)
        for gate in (db.Region(list(nets.gate.each())) & window).each():
            self.gates[array.grid.locate(gate.bbox())].append(gate)

    def is_lvt(self, gate):
        return not db.Region(gate).interacting(self.lvtn).is_empty()

    def side_nets(self, gate):
        found = []
        for piece in self.sides.interacting(db.Region(gate)).each():
            net = self.nets.net_of_side(piece)
            found.append(None if net is None else net.cluster_id)
        return found

    # the source device's own source and drain; its drain is the net it shares with the pair
    def read_tile(self, place):
        gates = self.gates.get(place, [])
        source_gates = [gate for gate in gates if not self.is_lvt(gate)]
        if not source_gates:
            return Reading(None, None, "it has no source device")
        source_nets = set()
        for gate in source_gates:
            source_nets.update(self.side_nets(gate))
        pair_nets = set()
        for gate in gates:
            if self.is_lvt(gate):
                pair_nets.update(self.side_nets(gate))
        source_nets.discard(None)
        if len(source_nets) != 2:
            return Reading(None, None, f"its source device has {len(source_nets)} terminal nets, not 2")
        drains = source_nets & pair_nets
        if len(drains) != 1:
            return Reading(None, None, f"{len(drains)} terminals of its source device reach the pair, not 1")
        drain = drains.pop()
        return Reading((source_nets - {drain}).pop(), drain, None)


# SWITCH LINES

# the steering pairs that a line reaches, each with the sides of the gates it drives there
def check_line(devices, array, name, net, own_box, outputs, failures):
    steering = defaultdict(list)
    strays = []
    for gate in devices.nets.in_top(net, devices.nets.gate):
        box = gate.bbox()
        if box.inside(own_box):
            continue
        place = array.grid.locate(box)
        if array.inside(place) and array.kinds[place] == TOP_SITE and devices.is_lvt(gate):
            steering[place].append(gate)
        else:
            strays.append(box)
    if strays:
        first = min(strays, key=lambda box: (box.left, box.bottom))
        count = "a gate" if len(strays) == 1 else f"{len(strays)} gates"
        failures.append(f"{name} drives {count} outside its latch and the steering pairs of {array.name}, "
                        f"the first at {where(first)}")
    if not steering:
        failures.append(f"{name} reaches no steering gate")
    if len(steering) > 1:
        failures.append(f"{name} drives steering gates in {len(steering)} tiles: "
                        f"{', '.join(place_name(place) for place in sorted(steering))}")
    reached = {}
    for place, gates in sorted(steering.items()):
        sides = set()
        for gate in gates:
            found = sorted(outputs[n] for n in devices.side_nets(gate) if n in outputs)
            if len(found) != 1:
                shown = " and ".join(found) or "no output"
                failures.append(f"{name} drives a gate at {where(gate.bbox())} in the pair at "
                                f"{place_name(place)} with {shown} on its sides, not one output")
                continue
            sides.add(SIDE_OF[found[0]])
        reached[place] = sorted(sides)
    return reached


# STACK CHAINS

def check_chain(cell, tiles, readings, vss, failures):
    drains = defaultdict(list)
    for place, reading in readings.items():
        if reading.reason is None:
            drains[reading.drain].append(place)
    top = tiles[-1]
    if readings[top].reason:
        failures.append(f"the chain of cell {cell} cannot start at its top tile, {place_name(top)}: "
                        f"{readings[top].reason}")
        return
    path = [top]
    while readings[path[-1]].source != vss:
        below = sorted(drains.get(readings[path[-1]].source, []))
        if not below:
            failures.append(f"the chain of cell {cell} breaks below the tile at {place_name(path[-1])}: "
                            "its source reaches neither VSS nor the drain of another tile")
            return
        if len(below) > 1:
            failures.append(f"the chain of cell {cell} forks below the tile at {place_name(path[-1])}: "
                            f"its source reaches the drains of {', '.join(map(place_name, below))}")
            return
        if below[0] in path:
            failures.append(f"the chain of cell {cell} runs in a loop through {place_name(below[0])}")
            return
        path.append(below[0])
    traced = path[::-1]
    if len(traced) != len(tiles):
        count = f"{len(traced)} tile{'' if len(traced) == 1 else 's'}"
        failures.append(f"the chain of cell {cell} is {count} deep from VSS to its top tile; "
                        f"the stacks file gives depth {len(tiles)}")
    for step, (found, wanted) in enumerate(zip(traced, tiles)):
        if found != wanted:
            failures.append(f"step {step} of the chain of cell {cell} is the tile at {place_name(found)}; "
                            f"the stacks file puts {place_name(wanted)} there")
            break


# CONVERTER

def top_nets(nets, layout, top):
    own = nets.read_labels(layout, top, recursive=False)
    found = {}
    for name in ("OUTP", "OUTN", "VSS"):
        if name not in own:
            raise Failure(f"the top cell {top.name} has no label {name}")
        found[name] = label_net(own, name)
    if len(set(found.values())) != 3:
        raise Failure("two of OUTP, OUTN and VSS are one net")
    return found


def check(gds, map_path, stacks_path):
    entries = read_map(map_path)
    stacks = read_stacks(stacks_path)
    wanted = targets(entries, stacks, map_path, stacks_path)
    layout, top = read_layout(gds)
    array = SourceArray(layout, top)
    for index, place in entries.items():
        array.require_inside(f"map {map_path} puts index {index}", place)
    for cell, tiles in stacks.items():
        for step, place in enumerate(tiles):
            array.require_inside(f"stacks {stacks_path} puts step {step} of cell {cell}", place)
    latches = latch_placements(layout, top, len(wanted))
    pins = latch_pins(layout)

    flat, flat_top = flat_copy(layout, top)
    nets = Nets(flat, flat_top)
    named = top_nets(nets, layout, top)
    outputs = {named[output]: output for output in OUTPUT_OF.values()}
    devices = Devices(nets, flat, flat_top, array)
    failures = []

    # switch lines
    lines = {}
    for index, (trans, _) in enumerate(latches):
        for side, (point, conductor) in pins.items():
            placed = trans * point
            net = nets.l2n.probe_net(nets.conductors[conductor], placed)
            if net is None:
                raise Failure(f"the {pin_name(side, index)} pin of latch {index} at "
                              f"({microns(placed.x)}, {microns(placed.y)} um) touches no {conductor}")
            lines[side, index] = net
    for group in one_net_pins(lines):
        failures.append(f"{' and '.join(pin_name(side, index) for side, index in group)} are one net")
    drivers = defaultdict(list)
    for index, (_, own_box) in enumerate(latches):
        for side in OUTPUT_OF:
            name = f"{pin_name(side, index)} from latch {index}"
            reached = check_line(devices, array, name, lines[side, index], own_box, outputs, failures)
            for place, sides in reached.items():
                for found in sides:
                    drivers[place, found].append(pin_name(side, index))
            if len(reached) != 1:
                continue
            (place, sides), = reached.items()
            if len(sides) == 2:
                failures.append(f"{name} drives both sides of the pair at {place_name(place)}")
            elif sides and sides != [side]:
                failures.append(f"{name} drives the {sides[0]} side of the pair at {place_name(place)}, "
                                f"not its {side} side")
            if place != wanted[index]:
                expected = place_name(wanted[index])
                if index in entries:
                    source = f"the map puts index {index} at {expected}"
                else:
                    source = f"the stacks file puts the top of the stack of cell {index} at {expected}"
                failures.append(f"{name} drives the tile at {place_name(place)}; {source}")
    for place, kind in sorted(array.kinds.items()):
        if kind != TOP_SITE or not array.inside(place):
            continue
        for side in OUTPUT_OF:
            found = drivers.get((place, side), [])
            if not found:
                failures.append(f"the {side} side of the pair at {place_name(place)} is driven by no "
                                "switch line")
            elif len(found) > 1:
                failures.append(f"the {side} side of the pair at {place_name(place)} is driven by "
                                f"{' and '.join(found)}")

    # stack chains
    readings = {(row, col): devices.read_tile((row, col))
                for row in range(array.rows) for col in range(array.cols)}
    for cell, tiles in stacks.items():
        check_chain(cell, tiles, readings, named["VSS"], failures)
    return len(wanted), failures


def main(arguments):
    if not arguments or len(arguments) % 3:
        print("usage: dac8_order.py GDS MAP STACKS [GDS MAP STACKS ...]", file=sys.stderr)
        return 2
    layouts = arguments[::3]
    return run_checks(zip(display_names(layouts), zip(layouts, arguments[1::3], arguments[2::3])), check,
                      lambda count: f"{count} cells traced from their latches, "
                                    "tiles and stack chains match the map and the stacks file")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
