#!/usr/bin/env python3
import argparse
import math
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wastile import strip_bench as bench  # noqa: E402
from wastile.spice import Failure, logical_lines, run_ngspice  # noqa: E402
from wastile.strip_characterise import Runner, header_file, label, stated_times  # noqa: E402
from wastile.strip_netlist import capacitors  # noqa: E402
from wastile.strip_table import simulate_table  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "strip.toml"
NS = 1e-9
UA = 1e-6
FF = 1e-15

# instance name without its index: group and leaf
PREFIXES = {"clock": ("clock", "wastile_clock_buffer"),
            "reg": ("flop", "wastile_flop"),
            "row": ("decoder", "wastile_decoder"),
            "column": ("decoder", "wastile_decoder"),
            "logic": ("logic", "wastile_cell_logic"),
            "latch": ("latch", "wastile_latch"),
            "delay": ("delay", "wastile_delay")}
GROUPS = ("clock", "flop", "decoder", "logic", "latch", "delay")
RAILS = ("vdd", "vss", "0")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SUPPLY = (1.08, 1.32)
TEMPERATURES = (-40.0, 125.0)
DRAWN = "as drawn"
DRAWN_FOLDER = "as_drawn"
JOBS = 2
TITLE = ("* dac8_strip with one VDD ammeter per leaf group and the wiring of its top-level nets lumped to VSS, "
         "written by python/wastile/strip_groups.py")


# NAMES

def instance_group(name):
    """(group, leaf) of an instance of the strip by its name without the index: Xlatch12 is a latch."""
    match = re.fullmatch(r"x([a-z]+)[0-9]*", name.lower())
    if not match or match.group(1) not in PREFIXES:
        raise Failure(f"instance {name} of {bench.CELL} is in no leaf group")
    return PREFIXES[match.group(1)]


def probe(group):
    return f"i(v.x1.vm_{group})"


def point_folder(point):
    process, vdd, temp = point
    return f"{process}_{vdd:.2f}V_{temp:+g}C"


def parse_point(text):
    """(process, VDD, temperature) of a point written process,vdd,temp."""
    fields = text.split(",")
    if len(fields) != 3:
        raise Failure(f"point '{text}' is not process,vdd,temp")
    process = fields[0].strip()
    if process not in PROCESSES:
        raise Failure(f"point '{text}': process {process} is not one of {', '.join(PROCESSES)}")
    try:
        vdd, temp = float(fields[1]), float(fields[2])
    except ValueError:
        raise Failure(f"point '{text}': VDD and temperature must be numbers")
    if not math.isfinite(vdd) or not SUPPLY[0] <= vdd <= SUPPLY[1]:
        raise Failure(f"point '{text}': VDD {vdd:g} V is not in {SUPPLY[0]:g} to {SUPPLY[1]:g} V")
    if not math.isfinite(temp) or not TEMPERATURES[0] <= temp <= TEMPERATURES[1]:
        raise Failure(f"point '{text}': {temp:g} C is not in {TEMPERATURES[0]:g} to {TEMPERATURES[1]:g} C")
    return process, vdd, temp


# NETLISTS

def strip_cell(text, what):
    cells = bench.subcircuits(text)
    if bench.CELL.lower() not in cells:
        raise Failure(f"the {what} holds no subcircuit {bench.CELL}")
    return cells


def nodes_of(fields):
    """Indices of the node fields of an element line, its model last for an instance."""
    return [index for index, field in enumerate(fields) if index > 0 and "=" not in field]


def instances(top):
    """(fields, group, leaf) of each instance of the top subcircuit. Any other element fails, as its
    supply current would land in no group."""
    found = []
    for fields in strip_cell(top, "top netlist")[bench.CELL.lower()][1]:
        nodes = nodes_of(fields)
        if fields[0][0] not in "Xx" or len(nodes) < 2:
            raise Failure(f"element {fields[0]} of {bench.CELL} is not an instance of a leaf")
        group, leaf = instance_group(fields[0])
        model = fields[nodes[-1]].lower()
        if model != leaf:
            raise Failure(f"instance {fields[0]} is of {fields[nodes[-1]]}, not of {leaf} like the rest of "
                          f"group {group}")
        found.append((fields, group, leaf))
    if not found:
        raise Failure(f"{bench.CELL} holds no instance")
    return found


def leaf_models(top):
    return sorted({leaf for _, _, leaf in instances(top)})


def read_leaves(cells, models):
    """Text of the netlist of each leaf in the folder cells, by name."""
    leaves = {}
    for model in models:
        path = Path(cells) / f"{model}.spice"
        try:
            leaves[model] = path.read_text()
        except OSError as error:
            raise Failure(f"leaf netlist {path}: {error.strerror or error}")
    return leaves


def top_nets(top):
    """Spelling of each net of the top subcircuit, ports included, by lower-case name."""
    cells = strip_cell(top, "top netlist")
    ports, elements = cells[bench.CELL.lower()]
    nets = {port.lower(): port for port in ports}
    for fields in elements:
        for index in nodes_of(fields)[:-1]:
            nets.setdefault(fields[index].lower(), fields[index])
    return nets


def wire_capacitance(extracted, nets, names):
    """Wiring capacitance (F) of each of nets by lower-case name: the capacitors of the extracted strip
    with an end on the net, a coupling capacitor counted at both its ends. Ends on VDD and VSS and on
    nets inside one of the instances names (xlatch7_s inside Xlatch7) are left out. An end on any other
    net fails, and so does a net without a capacitor."""
    wanted = {net.lower() for net in nets} - set(RAILS)
    inside = tuple(f"{name.lower()}_" for name in names)
    found = dict.fromkeys(sorted(wanted), 0.0)
    counted = set()
    for first, second, value in capacitors(extracted):
        for net in (first, second):
            if net in RAILS or net.startswith(inside):
                continue
            if net not in wanted:
                raise Failure(f"net {net} of the extracted strip is neither a net of the top netlist nor "
                              "inside one of its instances")
            found[net] += value
            counted.add(net)
    missing = sorted(wanted - counted)
    if missing:
        raise Failure(f"no capacitor of the extracted strip has an end on net {missing[0]} "
                      f"({len(missing)} nets without one)")
    return found


def subcircuit_line(text):
    for line in logical_lines(text):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == bench.CELL.lower():
            return line
    raise Failure(f"the top netlist holds no subcircuit {bench.CELL}")


def grouped_netlist(top, leaves, extracted):
    """(netlist text, groups) of the strip with the leaf subcircuits of leaves (leaf name -> netlist
    text) and the top subcircuit of the top netlist, whose own copies of the leaves are left out. The
    VDD port of every instance goes through the zero-volt ammeter of its group, and the wiring
    capacitance of every net of the top subcircuit, from the extracted netlist, is lumped to VSS. A
    leaf whose ports differ from the top netlist's copy fails, as the top subcircuit would no longer
    fit it."""
    embedded = strip_cell(top, "top netlist")
    nets = top_nets(top)
    for rail in ("vdd", "vss"):
        if rail not in nets or nets[rail] not in embedded[bench.CELL.lower()][0]:
            raise Failure(f"{bench.CELL} in the top netlist has no port {rail.upper()}")
    supply, ground = nets["vdd"], nets["vss"]
    found = instances(top)
    defined = {}
    for model in sorted({leaf for _, _, leaf in found}):
        if model not in leaves:
            raise Failure(f"no leaf netlist of {model} is given")
        cells = bench.subcircuits(leaves[model])
        if model not in cells:
            raise Failure(f"the leaf netlist of {model} defines no subcircuit {model}")
        if model not in embedded:
            raise Failure(f"the top netlist holds no copy of {model} to check its ports against")
        ports = [port.upper() for port in cells[model][0]]
        drawn = [port.upper() for port in embedded[model][0]]
        if ports != drawn:
            raise Failure(f"{model} has ports {' '.join(ports)} in its leaf netlist but {' '.join(drawn)} in the "
                          "top netlist; a change of a leaf's ports is outside this study")
        if "VDD" not in ports:
            raise Failure(f"{model} has no port VDD")
        defined[model] = ports
    lines = [TITLE, ""]
    for model in sorted(defined):
        lines += [leaves[model].rstrip("\n"), ""]
    lines.append(subcircuit_line(top))
    groups = set()
    for fields, group, leaf in found:
        nodes = nodes_of(fields)
        ports = defined[leaf]
        if len(nodes) - 1 != len(ports):
            raise Failure(f"instance {fields[0]} joins {len(nodes) - 1} nets to the {len(ports)} ports of {leaf}")
        index = nodes[ports.index("VDD")]
        if fields[index].lower() != "vdd":
            raise Failure(f"instance {fields[0]} ties the VDD port of {leaf} to {fields[index]}, not to VDD")
        fields = list(fields)
        fields[index] = f"vdd_{group}"
        lines.append(" ".join(fields))
        groups.add(group)
    ordered = [group for group in GROUPS if group in groups]
    lines += [f"Vm_{group} {supply} vdd_{group} 0" for group in ordered]
    wiring = wire_capacitance(extracted, nets, [fields[0] for fields, _, _ in found])
    lines += [f"Cwire{k} {nets[net]} {ground} {value:.6e}" for k, (net, value) in enumerate(sorted(wiring.items()))]
    lines += [f".ends {bench.CELL}", ""]
    return "\n".join(lines), ordered


# PATCHES

def patch_title(path):
    """What a patch changes, from its first line, which must be a comment."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise Failure(f"patch {path}: {error.strerror or error}")
    first = lines[0] if lines else ""
    if not first.startswith("# ") or not first[2:].strip():
        raise Failure(f"patch {path} does not open with a comment line that says what it changes")
    return first[2:].strip()


def patched_cells(cells, patch, folder):
    """A copy of the folder cells as folder/cells, with patch applied by patch -p1 in folder, or as it
    is without patch. The patch must apply without fuzz or offset."""
    folder = Path(folder)
    target = folder / "cells"
    if target.exists():
        shutil.rmtree(target)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        shutil.copytree(cells, target)
    except OSError as error:
        raise Failure(f"cells {cells}: {error.strerror or error}")
    if patch is None:
        return target
    command = ["patch", "-p1", "--batch", "--forward", "--fuzz=0", "--no-backup-if-mismatch", "-i",
               str(Path(patch).resolve())]
    try:
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except OSError as error:
        raise Failure(f"patch does not start: {error}")
    said = " ".join((result.stdout + result.stderr).split())
    if result.returncode != 0 or "Hunk" in said:
        raise Failure(f"patch {patch} does not apply cleanly to a copy of {cells}: {said}")
    return target


# RUNS

def group_currents(columns, groups):
    """Mean current (A) from VDD into each group over the whole periods of idd, and that of the
    bench's clock driver as idd less the sum of the groups."""
    for name in ["time", "i(vdd)"] + [probe(group) for group in groups]:
        if name not in columns:
            raise Failure(f"the record has no column {name}")
    time_axis = columns["time"]
    start, _ = bench.current_window(time_axis)
    currents = {group: bench.mean_current(time_axis, columns[probe(group)], start) for group in groups}
    currents["driver"] = bench.supply_current(columns) - sum(currents.values())
    return currents


class TimedRunner(Runner):
    """A Runner that keeps the wall time of each ngspice run by folder, from when it has its slot."""

    def __init__(self, jobs):
        super().__init__(jobs)
        self.seconds = {}

    def ngspice(self, folder, deck):
        with self.slots:
            self.start()
            begun = time.monotonic()
            text = run_ngspice(folder, deck)
            with self.lock:
                self.seconds[Path(folder)] = time.monotonic() - begun
            return text


def design_run(runner, folder, netlist, groups, point, stated):
    folder.mkdir(parents=True, exist_ok=True)
    text = netlist.read_text()
    ports = bench.strip_ports(text)
    registers = bench.register_nodes(text)
    header = header_file(folder, point)
    setup, hold, high = (stated[name] * NS for name in ("setup", "hold", "high"))
    figures, columns = bench.run_timing(folder, header, netlist, ports, registers, point[1], setup, hold, high,
                                        simulate_table(), probes=[probe(group) for group in groups],
                                        ngspice=runner.ngspice)
    return figures, group_currents(columns, groups), runner.seconds[folder]


def commit_phrase():
    """The commit of HEAD, or the work tree on top of it when any file differs or is new."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise Failure(f"git cannot name the commit: {error}")
    return f"the work tree on top of commit {head}" if status else f"commit {head}"


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise Failure(f"{what} {path}: {error.strerror or error}")


def measure(cells, top_path, extracted_path, points, patches, folder, jobs):
    folder = Path(folder).resolve()
    commit = commit_phrase()
    top = read_text(top_path, "top netlist")
    extracted = read_text(extracted_path, "extracted netlist")
    models = leaf_models(top)
    stated = stated_times(CONFIG)
    designs = [{"name": DRAWN, "patch": None, "title": None, "folder": folder / DRAWN_FOLDER}]
    for patch in patches:
        designs.append({"name": Path(patch).name, "patch": str(patch), "title": patch_title(patch),
                        "folder": folder / Path(patch).stem})
    places = [design["folder"] for design in designs]
    if len(set(places)) != len(places):
        raise Failure("two designs would share a folder; give the patches distinct names")
    if len(set(points)) != len(points):
        raise Failure("a point is given twice")

    # every patch applies before any run
    for design in designs:
        copy = patched_cells(cells, design["patch"], design["folder"])
        text, groups = grouped_netlist(top, read_leaves(copy, models), extracted)
        design["netlist"] = design["folder"] / "strip.spice"
        design["netlist"].write_text(text)
        design["groups"] = groups
    wiring = wire_capacitance(extracted, top_nets(top), [fields[0] for fields, _, _ in instances(top)])

    runner = TimedRunner(jobs)
    tasks = {}
    for design in designs:
        for point in points:
            tasks[f"{design['name']} at {label(point)}"] = (
                lambda design=design, point=point:
                design_run(runner, design["folder"] / point_folder(point), design["netlist"], design["groups"],
                           point, stated))
    begun = time.monotonic()
    found = runner.all(tasks)
    seconds = time.monotonic() - begun
    rows = []
    for design in designs:
        for point in points:
            figures, currents, spent = found[f"{design['name']} at {label(point)}"]
            rows.append({"design": design["name"], "point": point, "figures": figures, "currents": currents,
                         "seconds": spent})
    members = {}
    for fields, group, leaf in instances(top):
        members.setdefault(group, (leaf, []))[1].append(fields[0])
    return {"commit": commit, "cells": str(cells), "top": str(top_path), "extracted": str(extracted_path),
            "designs": designs, "rows": rows, "groups": designs[0]["groups"], "members": members,
            "stated": stated, "jobs": jobs, "seconds": seconds, "wiring": sum(wiring.values()),
            "nets": len(wiring)}


# DOCUMENT

def shown(value, form):
    return "none" if value is None else form.format(value)


def document(result, command):
    stated = result["stated"]
    groups = result["groups"]
    spent = [row["seconds"] for row in result["rows"]]
    lines = [
        "# Supply current of the digital strip by leaf group",
        "",
        f"Generated by `{command}` on {result['commit']}. `make strip-attempts` runs it on a fresh extraction "
        "with every patch of benches/strip_attempts. Change the generator or the patches, not this file.",
        "",
        "We split the mean supply current idd of the strip bench's timing run between the leaf groups of "
        f"{bench.CELL}, for the strip as drawn and for each design attempt. Each attempt is a patch of the "
        "leaf netlists, which we apply with `patch -p1` to a copy of the cells folder. A patch that does not "
        "apply cleanly, or that changes the ports of a leaf, stops the study.",
        "",
        "## Method",
        "",
        f"Every run is on a schematic strip. Its leaf subcircuits come from the leaf netlists in {result['cells']} "
        f"(or the patched copy), and its top subcircuit, with the instances and the nets between them, comes from "
        f"{result['top']}. The VDD port of every instance goes through a zero-volt ammeter of its group. The "
        f"wiring capacitance of each of the {result['nets']} nets of the top subcircuit is the sum of the "
        f"capacitors with an end on it in {result['extracted']}, a coupling capacitor counted at both its ends, "
        f"and we lump it to VSS ({result['wiring'] / FF:.0f} fF in all).",
        "",
        "The wiring of the nets inside the leaves (xlatch7_s, for instance) is not added, so this schematic strip "
        "runs faster than the extracted strip. The figures compare the designs with one another, not with the "
        "rows of the sign-off.",
        "",
        "Each run is the deck of the bench's timing mode across the major carry, with setup "
        f"{stated['setup']:g} ns, hold {stated['hold']:g} ns and CLK high for {stated['high']:g} ns, the times "
        "that signoff/strip.toml states. idd is the mean current out of VDD over the whole clock periods of "
        "the record from a quarter period before rising edge 1, and the current of each group is the mean "
        "through its ammeter over the same periods. The driver column is idd less the sum of the groups, "
        "which is the current of the inverter that drives CLK in the bench.",
        "",
        "| Group | Leaf | Instances |",
        "|---|---|---|",
    ]
    for group in groups:
        leaf, names = result["members"][group]
        lines.append(f"| {group} | {leaf} | {len(names)} ({', '.join(names)}) |")
    lines += ["", "## Designs", "", "| Design | Change |", "|---|---|"]
    for design in result["designs"]:
        lines.append(f"| {design['name']} | {design['title'] or 'the leaf netlists as they are'} |")
    lines += [
        "",
        "## Currents",
        "",
        "The currents are in uA.",
        "",
        "| Design | Point | code_errors | clk_to_switch_ns | skew_ps | crossing | idd_ua | "
        + " | ".join(groups) + " | driver |",
        "|---|---|---|---|---|---|---|" + "---|" * (len(groups) + 1),
    ]
    for row in result["rows"]:
        figures, currents = row["figures"], row["currents"]
        entries = [row["design"], label(row["point"]), str(figures["code_errors"]),
                   shown(figures["clk_to_switch_ns"], "{:.3f}"), shown(figures["skew_ps"], "{:.1f}"),
                   shown(figures["crossing"], "{:.3f}"), f"{figures['idd_ua']:.1f}"]
        entries += [f"{currents[name] / UA:.1f}" for name in (*groups, "driver")]
        lines.append("| " + " | ".join(entries) + " |")
    if len(spent) == 1:
        timing = f"The ngspice run took {spent[0]:.0f} s."
    else:
        timing = (f"The {len(spent)} ngspice runs, {result['jobs']} at a time, took {result['seconds']:.0f} s, "
                  f"from {min(spent):.0f} to {max(spent):.0f} s each.")
    lines += ["", timing, ""]
    return "\n".join(lines)


# MAIN

def main(argv):
    parser = argparse.ArgumentParser(description=f"supply current of {bench.CELL} by leaf group, as drawn and "
                                                 "with each patch of the leaf netlists")
    parser.add_argument("--cells", default="cells", help="folder of the leaf netlists")
    parser.add_argument("--top", default="build/spice/dac8_strip.spice",
                        help="netlist of the strip that the layout build writes")
    parser.add_argument("--extracted", default="build/extracted/dac8_strip.spice", help="extracted strip")
    parser.add_argument("--point", action="append", required=True, help="process,vdd,temp; repeatable")
    parser.add_argument("--patch", action="append", default=[],
                        help="patch of the cells folder, one design attempt; repeatable")
    parser.add_argument("--folder", required=True, help="folder for the copies, decks and records")
    parser.add_argument("--doc", required=True, help="markdown file to write")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at a time")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        print("strip_groups: --jobs must be at least 1", file=sys.stderr)
        return 1
    try:
        points = [parse_point(text) for text in arguments.point]
        result = measure(arguments.cells, arguments.top, arguments.extracted, points, arguments.patch,
                         arguments.folder, arguments.jobs)
    except Failure as error:
        print(f"strip_groups: {error}", file=sys.stderr)
        return 1
    command = " ".join(["python/wastile/strip_groups.py"] + argv)
    Path(arguments.doc).write_text(document(result, command))
    print(f"strip_groups: wrote {arguments.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
