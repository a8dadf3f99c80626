#!/usr/bin/env python3
import argparse
import math
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wastile import gradient as bench  # noqa: E402
from wastile.spice import Failure  # noqa: E402
from wastile.switch_order import read_map  # noqa: E402

SWEEP_ANGLE = 90
TABLE_HEADER = "run,row,col,index,x_um,y_um,current_a"


# CLOSED FORM

def closed_form_raster(rows, cols, pitch, angle, gm_id, span=bench.SPAN):
    """Signed endpoint INL of raster order after each step, for a linear threshold gradient.

    The shift runs over span across the active area along the angle. A tile's current moves by
    -gm_id times its shift, so a row step is a = -gm_id dV_row and a column step b = -gm_id dV_col.
    After r full rows and j tiles of row r the INL is
    C a r (r - R) / 2 + j a (r - (R - 1) / 2) + b j (j - C) / 2."""
    width, height = cols * pitch[0], rows * pitch[1]
    along_x = math.cos(math.radians(angle))
    along_y = math.sin(math.radians(angle))
    extent = width * abs(along_x) + height * abs(along_y)
    a = -gm_id * span * pitch[1] * along_y / extent
    b = -gm_id * span * pitch[0] * along_x / extent
    curve = []
    for k in range(rows * cols + 1):
        r, j = divmod(k, cols)
        curve.append(cols * a * r * (r - rows) / 2 + j * a * (r - (rows - 1) / 2) + b * j * (j - cols) / 2)
    return np.array(curve)


# RECORD OF A RUN

def read_table(path):
    """Tile currents by run from a tiles.csv, with the pitch and size recovered from the positions."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    except OSError as error:
        raise Failure(f"table {path}: {error.strerror or error}")
    if not lines or lines[0] != TABLE_HEADER:
        raise Failure(f"table {path} does not start with '{TABLE_HEADER}'")
    currents, entries, positions = {}, {}, {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        try:
            label = fields[0]
            r, c, index = (int(field) for field in fields[1:4])
            x, y, value = (float(field) for field in fields[4:7])
        except (ValueError, IndexError):
            raise Failure(f"table {path} line {number} is garbled: '{line}'")
        if len(fields) != 7 or not all(math.isfinite(v) for v in (x, y, value)):
            raise Failure(f"table {path} line {number} is garbled: '{line}'")
        currents.setdefault(label, {})[r, c] = value
        entries[index] = (r, c)
        positions[r, c] = (x, y)
    rows = max(r for r, _ in positions) + 1
    cols = max(c for _, c in positions) + 1
    if len(entries) != rows * cols or len(positions) != rows * cols:
        raise Failure(f"table {path} does not hold a full {rows} x {cols} array")
    for label, values in currents.items():
        if set(values) != set(positions):
            raise Failure(f"table {path} run {label} holds {len(values)} of {rows * cols} tiles")
    pitch = ((positions[0, cols - 1][0] - positions[0, 0][0]) / (cols - 1),
             (positions[rows - 1, 0][1] - positions[0, 0][1]) / (rows - 1))
    return entries, currents, rows, cols, pitch


def compare_closed_form(entries, currents, rows, cols, pitch):
    """Bench against closed form for raster order in each direction: signed peak and worst deviation."""
    gm_id = bench.sensitivity(currents)
    _, raster = bench.orders(entries)
    rows_out = []
    for angle in bench.DIRECTIONS:
        measured = bench.inl_curve(currents[str(angle)], raster)
        expected = closed_form_raster(rows, cols, pitch, angle, gm_id)
        peak = int(np.argmax(np.abs(expected)))
        rows_out.append({
            "angle": angle,
            "bench_peak": float(measured[peak]),
            "closed_peak": float(expected[peak]),
            "step": peak,
            "deviation": float(np.max(np.abs(measured - expected)) / np.max(np.abs(expected))),
        })
    return gm_id, rows_out


# PIN-DRIVEN SWEEP

def sweep_options(entries, positions, rows, cols, pitch):
    count = len(entries)
    rank_raster = {tile: k for k, tile in enumerate(sorted(entries.values()))}
    top = [f"Vk k 0 dc {count}", "Vsel sel 0 dc 0"]
    for index, tile in sorted(entries.items()):
        top.append(f"Bp{index} swp{index} 0 V = {{vdd}} * u(v(k) - (v(sel) * {rank_raster[tile]} "
                   f"+ (1 - v(sel)) * {index}) - 0.5)")
        top.append(f"Bn{index} swn{index} 0 V = {{vdd}} - v(swp{index})")
    gx, gy = bench.gradient(SWEEP_ANGLE, rows, cols, pitch)
    control = [f"alter v.x1.vshift_r{r}c{c} dc = {-(gx * x + gy * y):.9e}"
               for (r, c), (x, y) in sorted(positions.items())]
    for selector, name in ((0, "centroid"), (1, "raster")):
        control += [f"alter vsel dc = {selector}", f"dc vk 0 {count} 1",
                    "let ip = -i(voutp)", f"wrdata sweep_{name}.txt ip"]
    return {"extra_top": "\n".join(top), "extra_control": "\n".join(control),
            "pins": lambda side, index: f"sw{side.lower()}{index}"}


def read_sweep(path, count):
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
        values = np.array([[float(field) for field in row] for row in rows])
    except (OSError, ValueError) as error:
        raise Failure(f"sweep {path} does not read: {error}")
    if values.shape != (count + 1, 2) or not np.all(np.isfinite(values)):
        raise Failure(f"sweep {path} holds {values.shape[0] if values.ndim else 0} points, not {count + 1}")
    if not np.allclose(values[:, 0], np.arange(count + 1)):
        raise Failure(f"sweep {path} does not step the index 0 to {count}")
    return values[:, 1]


def compare_sweep(folder, entries, currents):
    """Pin-driven output current against the ammeter sum, in mean tile currents."""
    count = len(entries)
    tiles = currents[str(SWEEP_ANGLE)]
    mean = sum(tiles.values()) / count
    results = []
    for name, order in zip(("centroid", "raster"), bench.orders(entries)):
        measured = read_sweep(folder / f"sweep_{name}.txt", count)
        predicted = np.concatenate(([0.0], np.cumsum([tiles[tile] for tile in order])))
        step = (measured[-1] - measured[0]) / count
        pin_inl = (measured - measured[0]) / step - np.arange(count + 1)
        ammeter_inl = bench.inl_curve(tiles, order)
        results.append({
            "order": name,
            "offset": measured[0] / mean,
            "current_error": float(np.max(np.abs(measured - measured[0] - predicted)) / mean),
            "pin_inl": float(np.max(np.abs(pin_inl))),
            "ammeter_inl": float(np.max(np.abs(ammeter_inl))),
            "inl_difference": float(np.max(np.abs(pin_inl - ammeter_inl))),
        })
    return results


# REPORT

def git(*arguments):
    return subprocess.run(["git", *arguments], capture_output=True, text=True).stdout.strip()


def mode_difference(currents, reference):
    """Largest relative difference of the tile currents of two runs of the same deck."""
    if set(currents) != set(reference) or any(set(currents[k]) != set(reference[k]) for k in currents):
        raise Failure("the two runs do not hold the same runs and tiles")
    return max(abs(currents[k][tile] - reference[k][tile]) / abs(reference[k][tile])
               for k in currents for tile in currents[k])


def write_doc(path, layout, point, figures, gm_id, closed, sweep, modes, seconds):
    commit = git("rev-parse", "--short", "HEAD")
    if git("status", "--porcelain", "--untracked-files=no"):
        commit += " (with uncommitted changes in the work tree)"
    lines = [
        "# Linear-gradient bench: second methods",
        "",
        f"Generated by `make gradient-study` (python/wastile/gradient_study.py) at commit {commit}, on the",
        f"netlist that signoff extracted from {layout}, at {point}. The target rewrites",
        "this file; it is not edited.",
        "",
        "The bench of signoff/array.toml gives these figures at this point:",
        "",
        "| Figure | Value |",
        "|---|---|",
    ]
    lines += [f"| {name} | {value:.4g} |" for name, value in figures.items()]
    lines += [
        "",
        "## Closed form for raster order",
        "",
        "A tile's current moves by -gm/Id times its threshold shift, so a linear gradient gives a fixed",
        "step per row and per column, and the raster INL after r full rows and j further tiles is",
        "C a r (r - R) / 2 + j a (r - (R - 1) / 2) + b j (j - C) / 2, with a and b the row and column steps",
        f"in mean tile currents. gm/Id = {gm_id:.3f} /V comes from the bench's two uniform shifts of",
        f"+-{bench.SHIFT_STEP * 1e3:g} mV. The table gives the signed INL at the step where the closed form peaks,",
        "and the largest deviation over all steps relative to that peak. tests/python/test_gradient.py",
        "repeats the comparison on tests/cases/gradient_tt.csv and fails above 10 %.",
        "",
        "| Direction | Step | Bench (LSB) | Closed form (LSB) | Largest deviation |",
        "|---|---|---|---|---|",
    ]
    lines += [f"| {row['angle']} deg | {row['step']} | {row['bench_peak']:+.4f} | {row['closed_peak']:+.4f} "
              f"| {100 * row['deviation']:.2f} % |" for row in closed]
    lines += [
        "",
        "## Switching through the pins",
        "",
        f"With the {SWEEP_ANGLE} degree gradient applied, a DC sweep of the switching index k drives",
        "SWP and SWN of the tiles whose rank is below k high and low, first in the map's centroid order",
        "and then in raster order, and records the current into OUTP. The ammeters of the same run",
        "predict that current as the sum of the tile currents switched so far. Currents are in mean tile",
        "currents (LSB).",
        "",
        "| Order | OUTP at k = 0 | Largest current error | Worst INL, pins | Worst INL, ammeters "
        "| Largest INL difference |",
        "|---|---|---|---|---|---|",
    ]
    lines += [f"| {row['order']} | {row['offset']:.2e} | {row['current_error']:.2e} | {row['pin_inl']:.4f} "
              f"| {row['ammeter_inl']:.4f} | {row['inl_difference']:.2e} |" for row in sweep]
    lines += [
        "",
        "## Simulator mode",
        "",
        "The bench runs ngspice with ngbehavior=hs, which loads the kit's bin models about three times",
        "faster. The study runs the same deck in ngspice's default mode, and its tile currents differ",
        f"from those of the bench's own run at this point (`signoff sim`) by at most {modes:.1e} (relative).",
        f"The study's run took {seconds:.0f} s.",
        "",
    ]
    Path(path).write_text("\n".join(lines))


def main(argv):
    parser = argparse.ArgumentParser(description="second methods of the gradient bench")
    parser.add_argument("--point", required=True, help="a signoff sim folder holding header.spice and cells.spice")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--map", required=True)
    parser.add_argument("--folder", required=True)
    parser.add_argument("--doc", required=True)
    parser.add_argument("--record", required=True)
    arguments = parser.parse_args(argv)
    point = Path(arguments.point)
    folder = Path(arguments.folder)
    try:
        header = point / "header.spice"
        title = header.read_text().splitlines()[0].lstrip("* ").strip() if header.exists() else ""
        if not title:
            raise Failure(f"{header} is missing or has no title line")
        entries = read_map(arguments.map)
        rows = max(r for r, _ in entries.values()) + 1
        cols = max(c for _, c in entries.values()) + 1
        positions, pitch = bench.tile_positions(arguments.gds, rows, cols)
        options = sweep_options(entries, positions, rows, cols, pitch)
        start = time.monotonic()
        entries, positions, pitch, currents, _ = bench.simulate(
            folder, str(header.resolve()), point / "cells.spice", arguments.gds, arguments.map,
            behaviour=None, **options)
        seconds = time.monotonic() - start
        figures = bench.figures(entries, {angle: currents[str(angle)] for angle in bench.DIRECTIONS})
        gm_id, closed = compare_closed_form(entries, currents, rows, cols, pitch)
        sweep = compare_sweep(folder, entries, currents)
        modes = mode_difference(currents, read_table(point / "tiles.csv")[1])
    except Failure as error:
        print(f"gradient study: {error}", file=sys.stderr)
        return 1
    table = (folder / "tiles.csv").read_text()
    Path(arguments.record).write_text(
        f"# Tile currents of the gradient bench at {title}, written by `make gradient-study`\n"
        f"# (python/wastile/gradient_study.py) from {folder}/tiles.csv at commit {git('rev-parse', '--short', 'HEAD')}.\n"
        + table)
    write_doc(arguments.doc, arguments.gds, title, figures, gm_id, closed, sweep, modes, seconds)
    for row in closed:
        print(f"closed form {row['angle']} deg: bench {row['bench_peak']:+.4f}, closed {row['closed_peak']:+.4f}, "
              f"deviation {100 * row['deviation']:.2f} %")
    for row in sweep:
        print(f"pins {row['order']}: current error {row['current_error']:.2e} LSB, "
              f"INL difference {row['inl_difference']:.2e} LSB")
    print(f"modes: largest relative difference {modes:.1e}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
