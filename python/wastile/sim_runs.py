import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wastile.spice import Failure  # noqa: E402

HEADER_LINE = re.compile(r"\*\s+(\S+)((?:\s+[^\s=]+=\S+)*)\s*")
EXTRACTED_MARK = "extracted by"


def point_of(header):
    """Corner and settings of a run from the title line of its header.spice."""
    try:
        lines = Path(header).read_text().splitlines()
    except OSError as error:
        raise Failure(f"{header}: {error.strerror or error}")
    match = HEADER_LINE.fullmatch(lines[0]) if lines else None
    if not match:
        raise Failure(f"{header} has no title line '* CORNER NAME=VALUE ...'")
    return match.group(1), dict(item.split("=", 1) for item in match.group(2).split())


def at_point(corner, settings, point):
    wanted, temp, vdd = point
    try:
        run_temp, run_vdd = float(settings["temp"]), float(settings["vdd"])
    except (KeyError, ValueError):
        return False
    return corner == wanted and math.isclose(run_temp, temp) and math.isclose(run_vdd, vdd)


def bench_run(folder, script, point):
    """The folder of the run of a command bench at point (corner, temp, vdd) in a 'signoff sim --out'
    folder."""
    found = []
    for command in sorted(Path(folder).glob("spec/*/*/command.log.cmd")):
        if script in command.read_text() and at_point(*point_of(command.parent / "header.spice"), point):
            found.append(command.parent)
    where = f"{point[0]}, {point[1]:g} C, {point[2]:g} V"
    if not found:
        raise Failure(f"{folder} holds no run of {script} at {where}")
    if len(found) > 1:
        raise Failure(f"{folder} holds {len(found)} runs of {script} at {where}")
    return found[0]


def extracted(run):
    """Whether the run simulated an extracted netlist, from the comment lines that open its cells.spice."""
    path = run / "cells.spice"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise Failure(f"{path}: {error.strerror or error}")
    opening = []
    for line in lines:
        if not line.startswith("*"):
            break
        opening.append(line)
    return any(EXTRACTED_MARK in line for line in opening)


def run_output(folder, script, point, kind):
    """The path and text of what the bench printed in its run at point on the kind of netlist."""
    run = bench_run(folder, script, point)
    if extracted(run) != (kind == "extracted"):
        raise Failure(f"{run} is not a run on the {kind} netlist")
    path = run / "command.log"
    try:
        return path, path.read_text()
    except OSError as error:
        raise Failure(f"{path}: {error.strerror or error}")
