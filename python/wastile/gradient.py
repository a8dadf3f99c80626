#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wastile.signoff_environment import environment  # noqa: E402
from wastile.spice import Failure, logical_lines, number, run_ngspice, split_runs  # noqa: E402
from wastile.switch_order import ACTIVE_CELLS, read_layout, read_map  # noqa: E402

SOURCE_MODEL = "sky130_fd_pr__nfet_01v8"
TAIL_NET = re.compile(r"xr([0-9]+)c([0-9]+)_tail", re.I)
SWITCH_PORT = re.compile(r"SW([PN])\[([0-9]+)\]")
CURRENT_LINE = re.compile(r"v\.x1\.vsense_r([0-9]+)c([0-9]+)#branch\s*=\s*(\S+)")

SPAN = 2e-3             # threshold shift from one edge of the active area to the other (V)
DIRECTIONS = (0, 45, 90)
SHIFT_STEP = 0.5e-3     # uniform shift of the sensitivity runs (V)
OUTPUT_DROP = 0.255     # outputs held at the full-scale swing below the supply (V)
BIAS_CURRENT = 64e-6
BIAS_DEVICE = "sky130_fd_pr__nfet_01v8 L=3 W=8 m=4"


# LAYOUT

def tile_positions(gds_path, rows, cols):
    """Centre-referred position (um) of each active tile by row and column, and the pitch."""
    _, top = read_layout(gds_path)
    origins = []
    for instance in top.each_inst():
        if instance.cell.name in ACTIVE_CELLS:
            transform = instance.dcplx_trans
            origins.append((transform.disp.x, transform.disp.y))
    xs = sorted({round(x, 4) for x, _ in origins})
    ys = sorted({round(y, 4) for _, y in origins})
    if len(origins) != rows * cols or len(xs) != cols or len(ys) != rows:
        raise Failure(f"layout {gds_path} holds {len(origins)} active tiles in {len(ys)} rows and "
                      f"{len(xs)} columns; the map has {rows} x {cols}")
    pitch_x = (xs[-1] - xs[0]) / (cols - 1)
    pitch_y = (ys[-1] - ys[0]) / (rows - 1)
    for values, pitch in ((xs, pitch_x), (ys, pitch_y)):
        if any(abs(b - a - pitch) > 1e-3 for a, b in zip(values, values[1:])):
            raise Failure(f"layout {gds_path}: active tiles are not on one pitch")
    x_mid = (xs[0] + xs[-1]) / 2
    y_mid = (ys[0] + ys[-1]) / 2
    positions = {(r, c): (xs[c] - x_mid, ys[r] - y_mid) for r in range(rows) for c in range(cols)}
    return positions, (pitch_x, pitch_y)


def gradient(angle, rows, cols, pitch):
    """Threshold slope (V/um) along x and y for a gradient of SPAN across the active area."""
    theta = math.radians(angle)
    cos, sin = round(math.cos(theta), 12), round(math.sin(theta), 12)
    extent = cols * pitch[0] * abs(cos) + rows * pitch[1] * abs(sin)
    slope = SPAN / extent
    return slope * cos, slope * sin


# NETLIST

def bench_netlist(text, tiles):
    """Put a gate shift source and a drain ammeter on the source of every tile.

    Returns the rewritten netlist, the cell name and its ports."""
    lines = logical_lines(text)
    starts = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt ")]
    ends = [i for i, line in enumerate(lines) if line.lower().split()[:1] == [".ends"]]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise Failure(f"the netlist holds {len(starts)} subcircuits and {len(ends)} ends, not one of each")
    header = lines[starts[0]].split()
    cell, ports = header[1], header[2:]

    fingers = {}
    strays = set()
    for i in range(starts[0] + 1, ends[0]):
        fields = lines[i].split()
        # A device with every terminal on VSS carries no current at DC. The kit expands each
        # device into its own set of bin models, at a cost that grows with the square of the
        # count, so the dummies are dropped to cut the load time by about a third.
        if len(fields) >= 6 and fields[0][0] in "Xx" and all(n.upper() == "VSS" for n in fields[1:5]):
            lines[i] = "* dummy dropped: " + lines[i]
            continue
        if len(fields) < 6 or fields[0][0] not in "XxMm" or any("=" in field for field in fields[:6]):
            continue
        drain, gate, source, _, model = fields[1:6]
        if model.lower() != SOURCE_MODEL or gate.upper() != "VB":
            continue
        tail = TAIL_NET.fullmatch(drain) or TAIL_NET.fullmatch(source)
        other = source if tail and tail.string == drain else drain
        if not tail or other.upper() != "VSS":
            raise Failure(f"source device {fields[0]} connects {drain} and {source}, not a tile's tail and VSS")
        tile = (int(tail.group(1)), int(tail.group(2)))
        if tile not in tiles:
            strays.add(tile)
            continue
        name = f"xr{tile[0]}c{tile[1]}"
        fields[1 if tail.string == drain else 3] = f"{name}_gradient_drain"
        fields[2] = f"{name}_gradient_gate"
        lines[i] = " ".join(fields)
        fingers.setdefault(tile, 0)
        fingers[tile] += 1

    if strays:
        r, c = sorted(strays)[0]
        raise Failure(f"the netlist has sources on {len(strays)} tiles that the map does not list, "
                      f"first row {r} col {c}")
    missing = sorted(set(tiles) - set(fingers))
    if missing:
        r, c = missing[0]
        raise Failure(f"no source device found for {len(missing)} of {len(tiles)} tiles, "
                      f"first row {r} col {c} (net xr{r}c{c}_tail)")
    counts = sorted(set(fingers.values()))
    if len(counts) != 1:
        raise Failure(f"tiles have different numbers of source fingers: {counts}")

    added = []
    for (r, c), (x, y) in sorted(tiles.items()):
        name = f"xr{r}c{c}"
        added.append(f"Vshift_r{r}c{c} {name}_gradient_gate VB dc 0")
        added.append(f"Vsense_r{r}c{c} {name}_tail {name}_gradient_drain dc 0")
    lines[ends[0]:ends[0]] = added
    return "\n".join(lines) + "\n", cell, ports


def instance_line(cell, ports, pins):
    nodes = []
    for port in ports:
        switch = SWITCH_PORT.fullmatch(port)
        if switch:
            nodes.append(pins(switch.group(1), int(switch.group(2))))
        elif port.upper() in ("OUTP", "OUTN"):
            nodes.append(port.lower())
        elif port.upper() == "VB":
            nodes.append("vb")
        elif port.upper() == "VSS":
            nodes.append("0")
        else:
            raise Failure(f"port {port} of {cell} is not one that the gradient bench drives")
    words = ["X1"] + nodes + [cell]
    return "\n+ ".join(" ".join(words[i:i + 16]) for i in range(0, len(words), 16))


def runs(rows, cols, pitch):
    """Parameter sets of the operating points: the three directions, then a uniform shift each way."""
    sets = []
    for angle in DIRECTIONS:
        gx, gy = gradient(angle, rows, cols, pitch)
        sets.append((str(angle), gx, gy, 0.0))
    sets.append(("plus", 0.0, 0.0, SHIFT_STEP))
    sets.append(("minus", 0.0, 0.0, -SHIFT_STEP))
    return sets


def deck(header, netlist, cell, ports, tiles, rows, cols, pitch, extra_top="", extra_control="", pins=None):
    pins = pins or (lambda side, index: "on" if side == "P" else "0")
    lines = [
        f"* gradient bench on {cell}",
        f".include {header}",
        f".include {netlist}",
        "Vdd vdd 0 {vdd}",
        f"Voutp outp 0 {{vdd - {OUTPUT_DROP}}}",
        f"Voutn outn 0 {{vdd - {OUTPUT_DROP}}}",
        "Von on 0 {vdd}",
        f"Ibias vdd vb {BIAS_CURRENT}",
        f"Xbias vb vb 0 0 {BIAS_DEVICE}",
        instance_line(cell, ports, pins),
        extra_top,
        ".control",
        "set numdgt=12",
    ]
    names = [f"v.x1.vsense_r{r}c{c}#branch" for r, c in sorted(tiles)]
    for label, gx, gy, shift in runs(rows, cols, pitch):
        for (r, c), (x, y) in sorted(tiles.items()):
            lines.append(f"alter v.x1.vshift_r{r}c{c} dc = {-(shift + gx * x + gy * y):.9e}")
        lines += ["op", f"echo run {label} $curplot"]
        lines += ["print " + " ".join(names[i:i + 16]) for i in range(0, len(names), 16)]
    lines += [extra_control, ".endc", ".end", ""]
    return "\n".join(line for line in lines if line != "")


# SIMULATION

def read_currents(text, tiles, labels):
    """Tile currents (A) of each run from ngspice's printout."""
    currents = {}
    for label, lines in split_runs(text).items():
        if label is not None:
            currents[label] = {}
        for line in lines:
            if not line.lower().startswith("v.x1.vsense_"):
                continue
            match = CURRENT_LINE.fullmatch(line.lower())
            if not match or label is None:
                raise Failure(f"ngspice output line is garbled: '{line}'")
            value = number(match.group(3), line, "current")
            currents[label][int(match.group(1)), int(match.group(2))] = value
    for label in labels:
        got = currents.get(label, {})
        if set(got) != set(tiles):
            raise Failure(f"ngspice output holds {len(got)} of {len(tiles)} tile currents for run {label}")
    return currents


# FIGURES

def inl_curve(currents, order):
    """Endpoint INL after each step, in mean tile currents, when the tiles switch in the given order."""
    values = np.array([currents[tile] for tile in order], dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise Failure("tile currents are missing or not finite")
    mean = values.mean()
    if not mean > 0:
        raise Failure(f"mean tile current is {mean}, not positive")
    return np.concatenate(([0.0], np.cumsum(values))) / mean - np.arange(values.size + 1)


def worst_inl(currents, order):
    return float(np.max(np.abs(inl_curve(currents, order))))


def orders(entries):
    centroid = [entries[index] for index in sorted(entries)]
    raster = sorted(entries.values())
    return centroid, raster


def figures(entries, by_direction):
    """centroid_ratio and both worst INLs over the directions given."""
    if not by_direction:
        raise Failure("no gradient direction was simulated")
    centroid, raster = orders(entries)
    worst_centroid = max(worst_inl(currents, centroid) for currents in by_direction.values())
    worst_raster = max(worst_inl(currents, raster) for currents in by_direction.values())
    if not worst_raster > 0:
        raise Failure("the raster order shows no INL, so the ratio is undefined")
    ratio = worst_centroid / worst_raster
    if not math.isfinite(ratio):
        raise Failure("centroid_ratio is not finite")
    return {"centroid_ratio": ratio, "inl_centroid_lsb": worst_centroid, "inl_raster_lsb": worst_raster}


def sensitivity(currents):
    """gm/Id of the mean tile (1/V), from the uniform shifts."""
    plus = sum(currents["plus"].values())
    minus = sum(currents["minus"].values())
    return -(plus - minus) / (2 * SHIFT_STEP) / ((plus + minus) / 2)


def write_table(path, entries, positions, currents):
    index_of = {tile: index for index, tile in entries.items()}
    with open(path, "w") as table:
        table.write("run,row,col,index,x_um,y_um,current_a\n")
        for label, values in currents.items():
            for (r, c), value in sorted(values.items()):
                x, y = positions[r, c]
                table.write(f"{label},{r},{c},{index_of[r, c]},{x:.4f},{y:.4f},{value:.12e}\n")


# BENCH

def simulate(folder, header, netlist_path, gds, map_path, behaviour="hs", **deck_options):
    """Write and run the bench deck; returns the map, positions, pitch and currents of every run."""
    entries = read_map(map_path)
    rows = max(r for r, _ in entries.values()) + 1
    cols = max(c for _, c in entries.values()) + 1
    positions, pitch = tile_positions(gds, rows, cols)
    if set(entries.values()) != set(positions):
        raise Failure(f"map {map_path} lists tiles that are not in a full {rows} x {cols} grid")
    try:
        text = Path(netlist_path).read_text()
    except OSError as error:
        raise Failure(f"netlist {netlist_path}: {error.strerror or error}")
    netlist, cell, ports = bench_netlist(text, positions)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "gradient_cells.spice").write_text(netlist)
    (folder / "gradient.sp").write_text(
        deck(header, "gradient_cells.spice", cell, ports, positions, rows, cols, pitch, **deck_options))
    output = run_ngspice(folder, "gradient.sp", behaviour)
    labels = [label for label, *_ in runs(rows, cols, pitch)]
    currents = read_currents(output, positions, labels)
    write_table(folder / "tiles.csv", entries, positions, currents)
    return entries, positions, pitch, currents, output


def main(argv):
    parser = argparse.ArgumentParser(description="linear-gradient bench of a tiled array")
    parser.add_argument("gds")
    parser.add_argument("map")
    arguments = parser.parse_args(argv)
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        entries, _, _, currents, _ = simulate(folder, environment("SIGNOFF_HEADER"),
                                              environment("SIGNOFF_NETLIST"), arguments.gds, arguments.map)
        result = figures(entries, {angle: currents[str(angle)] for angle in DIRECTIONS})
    except Failure as error:
        print(f"gradient: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
