#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wastile import sizing  # noqa: E402
from wastile import strip_bench as bench  # noqa: E402
from wastile.gradient_study import git  # noqa: E402
from wastile.ngspice import logical_lines, number, run_ngspice  # noqa: E402
from wastile.strip_table import INDICES, simulate_table  # noqa: E402
from wastile.switch_order import Failure  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
BENCH = Path(bench.__file__).resolve()
NS = 1e-9

# (process, VDD, temperature): typical, slowest, fastest
POINTS = (("tt", 1.2, 27), ("ss", 1.08, -40), ("ff", 1.32, -40))
TYPICAL = POINTS[0]

# Brackets in ns after the rising CLK edge. Each search moves one change time and keeps the other
# at SAFE. The latest bracket ends past the falling edge, where a change reaches the open latch a
# period early, because a change before it may pass at a fast point.
SEARCHES = {"earliest": {"bracket": (-4.0, 1.0), "failing": "low"},
            "latest": {"bracket": (0.0, 6.0), "failing": "high"}}
SAFE = 0.5
STEPS = 7
# A late change can leave every sampled state right and still make its pairs cross late, so the
# latest change must also keep the pairs within the strip's skew target.
SKEW_TARGET_PS = 100.0
JOBS = 6
RECORD = "strip_timing.txt"

CLOCK_PIN = "CLK"
SWITCH_OUTPUTS = ("SWP", "SWN")
RAILS = ("VDD", "VSS")
FANOUT = 4
RATIO_LIMITS = (0.5, 2.0)
INVERTER_EDGE = 50e-12
BENCH_LINE = re.compile(r"([a-z_]+) = (\S+)")


class Stopped(Exception):
    """Another task failed first."""


def label(point):
    process, vdd, temp = point
    return f"{process} {vdd:g} V {temp:g} C"


def folder_name(point):
    process, vdd, temp = point
    return f"{process}_{vdd:.2f}V_{temp:+d}C"


# RUNS

class Runner:
    """ngspice runs, at most jobs at a time; the first failure stops the runs that follow."""

    def __init__(self, jobs):
        self.slots = threading.BoundedSemaphore(jobs)
        self.jobs = jobs
        self.lock = threading.Lock()
        self.failed = threading.Event()
        self.runs = 0

    def start(self):
        if self.failed.is_set():
            raise Stopped()
        with self.lock:
            self.runs += 1

    def ngspice(self, folder, deck):
        with self.slots:
            self.start()
            return run_ngspice(folder, deck)

    def command(self, arguments, environment):
        with self.slots:
            self.start()
            try:
                return subprocess.run(arguments, env=environment, cwd=ROOT, stdin=subprocess.DEVNULL,
                                      capture_output=True, text=True)
            except OSError as error:
                raise Failure(f"{arguments[0]} does not start: {error}")

    def all(self, tasks):
        """tasks maps a name to a function of no arguments; every one must succeed."""
        def guarded(task):
            try:
                return task()
            except Failure:
                self.failed.set()
                raise

        with ThreadPoolExecutor(max_workers=len(tasks)) as pool:
            futures = {name: pool.submit(guarded, task) for name, task in tasks.items()}
            results, errors = {}, []
            for name, future in futures.items():
                try:
                    results[name] = future.result()
                except Failure as error:
                    errors.append(f"{name}: {error}")
                except Stopped:
                    pass
        if errors:
            raise Failure("; ".join(errors))
        return results


def header_file(folder, point):
    process, vdd, temp = point
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text("\n".join(sizing.header(label(point), process, temp)) + "\n")
    return path


# BISECTION

def bisect(passes, bracket, failing, steps):
    """(last passing, first failing) time after steps halvings of the bracket; failing names the end
    that must fail, "low" or "high", and the other end must pass."""
    low, high = bracket
    good, bad = (high, low) if failing == "low" else (low, high)
    good_passes, bad_passes = passes(good), passes(bad)
    if not good_passes or bad_passes:
        found = {(True, True): "both pass", (False, False): "both fail"}.get(
            (good_passes, bad_passes), f"{bad:g} passes and {good:g} fails")
        raise Failure(f"the bracket [{low:g}, {high:g}] ns does not straddle pass and fail: {found}")
    for _ in range(steps):
        middle = (good + bad) / 2
        if passes(middle):
            good = middle
        else:
            bad = middle
    return good, bad


def resolution(bracket, steps):
    return (bracket[1] - bracket[0]) / 2 ** steps


# SEARCH DECKS

def search_changes(kind, moment):
    """Changes of one search run, in seconds; moment (ns) is the time under test."""
    if kind == "earliest":
        changes = bench.schedule(moment * NS, SAFE * NS)
    else:
        changes = bench.schedule(SAFE * NS, moment * NS)
    times = [change[0] for change in changes]
    if times[0] < bench.EDGE or any(b - a < bench.EDGE for a, b in zip(times, times[1:])):
        raise Failure(f"the {kind} change at {moment:g} ns does not keep the D edges apart and in order")
    return changes


def search_deck(header, netlist, ports, vdd, changes):
    """The bench's timing deck with one quiet period more, and its stop time. The bench counts a change
    past a falling edge in the next period, whose edges the bench's own record does not reach."""
    quiet = (changes[-1][0] + bench.PERIOD, changes[-1][2], changes[-1][2])
    padded = changes + [quiet]
    return bench.timing_deck(header, netlist, ports, vdd, padded, RECORD), bench.stop_time(padded)


def search_errors(runner, folder, point, netlist, ports, table, kind, moment):
    folder.mkdir(parents=True, exist_ok=True)
    changes = search_changes(kind, moment)
    deck, stop = search_deck(header_file(folder, point), netlist, ports, point[1], changes)
    (folder / RECORD).unlink(missing_ok=True)
    (folder / "strip_timing.sp").write_text(deck)
    bench.check_finished(runner.ngspice(folder, "strip_timing.sp"))
    names = ["time", "v(clk)"] + [f"v({node})" for node in bench.output_nodes()] + ["i(vdd)"]
    columns = bench.read_record(folder / RECORD, names, int(stop / bench.STEP))
    if columns["time"][-1] < stop * (1 - 1e-9):
        raise Failure(f"the record ends at {columns['time'][-1] * 1e9:g} ns, before {stop * 1e9:g} ns")
    swp = np.array([columns[f"v(swp{i})"] for i in range(INDICES)])
    swn = np.array([columns[f"v(swn{i})"] for i in range(INDICES)])
    figures = bench.timing_figures(columns["time"], columns["v(clk)"], swp, swn, columns["i(vdd)"],
                                   point[1], changes, table)
    return figures


def change_passes(name, figures, where):
    errors = figures.get("code_errors")
    skew = figures.get("skew_ps")
    if errors is None or (name == "latest" and skew is None):
        raise Failure(f"{where}: the run gives no code_errors or skew_ps")
    print(f"{where}: {errors:g} code errors, skew {skew if skew is None else f'{skew:.0f} ps'}", flush=True)
    if name == "latest":
        return errors == 0 and skew <= SKEW_TARGET_PS
    return errors == 0


def search(runner, folder, point, netlist, ports, table, name):
    settings = SEARCHES[name]
    count = 0

    def passes(moment):
        nonlocal count
        count += 1
        run = folder / folder_name(point) / name / f"{count:02d}_{moment:+.4f}ns"
        figures = search_errors(runner, run, point, netlist, ports, table, name, moment)
        return change_passes(name, figures, f"{label(point)} {name} {moment:+.4f} ns")

    return bisect(passes, settings["bracket"], settings["failing"], STEPS)


# STAGES

def read_subcircuit(path):
    """Name, ports and devices of the one subcircuit of a leaf netlist. A device is a dict of its
    name, drain, gate, source, model, kind ("nfet" or "pfet"), W and L."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise Failure(f"netlist {path}: {error.strerror or error}")
    name, ports, devices = None, [], []
    for line in logical_lines(text):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            if name is not None:
                raise Failure(f"{path} holds more than one subcircuit")
            name, ports = fields[1], [field for field in fields[2:] if "=" not in field]
        elif fields[0][0] in "Xx" and name is not None:
            model = next((field for field in fields if field.startswith("sky130_fd_pr__")), None)
            kind = next((kind for kind in ("nfet", "pfet") if model and kind in model), None)
            parameters = dict(field.lower().split("=", 1) for field in fields if "=" in field)
            if kind is None or fields.index(model) != 5:
                raise Failure(f"{path}: {fields[0]} is not a four-terminal fet")
            try:
                w, l = float(parameters["w"]), float(parameters["l"])
            except (KeyError, ValueError):
                raise Failure(f"{path}: {fields[0]} has no readable W and L")
            devices.append({"name": fields[0], "drain": fields[1], "gate": fields[2], "source": fields[3],
                            "model": model, "kind": kind, "w": w, "l": l})
    if name is None:
        raise Failure(f"{path} holds no subcircuit")
    if not devices:
        raise Failure(f"{path} holds no devices")
    return {"name": name, "ports": ports, "devices": devices}


def channel_paths(net, devices, stops):
    """Each channel path from net to a net in stops, as (devices, end), through nets that are in
    neither stops nor the gate of any device."""
    gates = {device["gate"] for device in devices}
    paths = []

    def walk(current, taken, seen):
        for device in devices:
            if device in taken or current not in (device["drain"], device["source"]):
                continue
            other = device["source"] if current == device["drain"] else device["drain"]
            if other in stops:
                paths.append((taken + [device], other))
            elif other not in gates and other not in seen:
                walk(other, taken + [device], seen | {other})

    walk(net, [], {net})
    return paths


def input_ports(subcircuit):
    """Ports that no channel path joins to a rail."""
    return [port for port in subcircuit["ports"]
            if port not in RAILS and not channel_paths(port, subcircuit["devices"], set(RAILS))]


def node_paths(subcircuit):
    """Channel paths to a rail or an input of each node: a gate or a port that is neither."""
    devices = subcircuit["devices"]
    inputs = input_ports(subcircuit)
    gates = {device["gate"] for device in devices}
    nodes = (gates | set(subcircuit["ports"])) - set(RAILS) - set(inputs)
    return {node: channel_paths(node, devices, set(RAILS) | set(inputs)) for node in sorted(nodes)}


def clock_stages(buffer_path, latch_path):
    """Stages from the CLK pin to a crossing of the switch outputs, as rows of (stage, cell, nodes,
    role), and their count. A stage is one gate, from a gate net to the nodes whose channel paths
    run through it. The falling output adds one when its pull-down holds the rising output."""
    cells = [read_subcircuit(buffer_path), read_subcircuit(latch_path)]
    buffer, latch = cells
    if CLOCK_PIN not in buffer["ports"]:
        raise Failure(f"{buffer_path}: {buffer['name']} has no port {CLOCK_PIN}")
    missing = [port for port in SWITCH_OUTPUTS if port not in latch["ports"]]
    if missing:
        raise Failure(f"{latch_path}: {latch['name']} has no port {missing[0]}")
    shared = {port for port in buffer["ports"] if port in latch["ports"] and port not in RAILS}

    def key(index, net):
        return (0, net) if index == 1 and net in shared else (index, net)

    paths = [node_paths(cell) for cell in cells]
    following = {}
    for index in range(len(cells)):
        for node, found in paths[index].items():
            for chain, _ in found:
                for device in chain:
                    following.setdefault(key(index, device["gate"]), set()).add(key(index, node))
    distance = {(0, CLOCK_PIN): 0}
    frontier = [(0, CLOCK_PIN)]
    while frontier:
        reached = []
        for net in frontier:
            for node in sorted(following.get(net, ())):
                if node not in distance:
                    distance[node] = distance[net] + 1
                    reached.append(node)
        frontier = reached
    outputs = [(1, port) for port in SWITCH_OUTPUTS]
    if not all(output in distance for output in outputs):
        raise Failure(f"no chain of gates leads from {CLOCK_PIN} of {buffer['name']} to both switch "
                      f"outputs of {latch['name']}")
    rising = min(distance[output] for output in outputs)
    waits = any(device["gate"] == other
                for port, other in zip(SWITCH_OUTPUTS, reversed(SWITCH_OUTPUTS))
                for chain, end in paths[1][port] if end == "VSS" for device in chain)

    # back from the outputs along the shortest chains
    chains = {rising: {output for output in outputs if distance[output] == rising}}
    for stage in range(rising - 1, 0, -1):
        chains[stage] = {net for net, value in distance.items()
                         if value == stage and following.get(net, set()) & chains[stage + 1]}
    rows = []
    for stage in range(1, rising + 1):
        for index, cell in enumerate(cells):
            nets = sorted(net for owner, net in chains[stage] if owner == index)
            if nets:
                rows.append((stage, cell["name"], nets, "rising output" if stage == rising else ""))
    if waits:
        rows.append((rising + 1, latch["name"], list(SWITCH_OUTPUTS),
                     "falling output, whose pull-down holds the rising one"))
    return rows, rising + int(waits)


# INVERTER AT FAN-OUT FOUR

def clock_finger(buffer_path):
    """The pfet and nfet of one finger of the clock buffer; every finger must be alike."""
    buffer = read_subcircuit(buffer_path)
    finger = {}
    for kind in ("pfet", "nfet"):
        sizes = {(device["model"], device["w"], device["l"]) for device in buffer["devices"] if device["kind"] == kind}
        if len(sizes) != 1:
            raise Failure(f"{buffer_path}: the {kind}s of {buffer['name']} are not of one size")
        model, w, l = sizes.pop()
        finger[kind] = {"model": model, "w": w, "l": l}
    return finger


def inverter_deck(finger, point):
    process, vdd, temp = point
    pfet, nfet = finger["pfet"], finger["nfet"]
    lines = sizing.header(f"one finger of the clock buffer at fan-out {FANOUT}, {label(point)}", process, temp)
    lines += [".subckt finger in out vdd",
              f"XP out in vdd vdd {pfet['model']} W={pfet['w']:g} L={pfet['l']:g}",
              f"XN out in 0 0 {nfet['model']} W={nfet['w']:g} L={nfet['l']:g}",
              ".ends",
              f"Vdd vdd 0 {vdd}",
              f"Vin in 0 pulse(0 {vdd} 0.5n {INVERTER_EDGE * 1e12:g}p {INVERTER_EDGE * 1e12:g}p 3n 6n)"]
    # a first stage at the same fan-out shapes the edge at the input of the one under test
    lines += ["Xshape in a vdd finger"] + [f"Xshape{k} a shape{k} vdd finger" for k in range(FANOUT - 1)]
    lines += ["Xtest a b vdd finger"] + [f"Xload{k} b load{k} vdd finger" for k in range(FANOUT)]
    half = vdd / 2
    lines += [".control", "tran 1p 7n",
              f"meas tran fall_delay trig v(a) val={half:g} rise=1 targ v(b) val={half:g} fall=1",
              f"meas tran rise_delay trig v(a) val={half:g} fall=1 targ v(b) val={half:g} rise=1",
              "echo run inverter $curplot", "print rise_delay fall_delay", ".endc", ".end", ""]
    return "\n".join(lines)


def inverter_delays(text):
    """Rise and fall delays (s) of the inverter run's output."""
    values = sizing.read_values(text, ["inverter"])["inverter"]
    rise, fall = sizing.need(values, ["rise_delay", "fall_delay"], "the inverter run")
    for name, value in (("rise", rise), ("fall", fall)):
        if value <= 0:
            raise Failure(f"the inverter's {name} delay of {value:g} s is not a delay")
    return {"rise": rise, "fall": fall}


def inverter_run(runner, folder, finger, point):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "inverter.sp").write_text(inverter_deck(finger, point))
    return inverter_delays(runner.ngspice(folder, "inverter.sp"))


# REFERENCE RUN

def stated_times(config):
    """--earliest and --latest (ns) of the timing bench of a signoff configuration."""
    try:
        with open(config, "rb") as file:
            settings = tomllib.load(file)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Failure(f"{config}: {error}")
    commands = [entry.get("command", "") for entry in settings.get("bench", []) if entry.get("name") == "timing"]
    if len(commands) != 1:
        raise Failure(f"{config} does not hold one bench named timing")
    times = []
    for option in ("--earliest", "--latest"):
        match = re.search(rf"{option}[ =](\S+)", commands[0])
        if not match:
            raise Failure(f"{config}: the timing bench states no {option}")
        times.append(number(match.group(1), commands[0], "time"))
    return tuple(times)


def bench_figures(text):
    """Figures that the bench printed, by name."""
    figures = {}
    for line in text.splitlines():
        match = BENCH_LINE.fullmatch(line.strip())
        if not match:
            raise Failure(f"strip_bench output line is garbled: '{line}'")
        figures[match.group(1)] = number(match.group(2), line, match.group(1))
    for name in ("code_errors", "clk_to_switch_ns"):
        if name not in figures:
            raise Failure(f"strip_bench printed no {name}")
    if figures["code_errors"] != 0:
        raise Failure(f"the reference run has {figures['code_errors']:g} code errors")
    return figures


def reference_run(runner, folder, point, netlist, earliest, latest):
    """The bench's own timing mode, as signoff runs it, at one point."""
    header = header_file(folder, point)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_VDD=f"{point[1]:g}")
    result = runner.command([sys.executable, str(BENCH), "timing", "--earliest", f"{earliest:g}",
                             "--latest", f"{latest:g}"], environment)
    if result.returncode != 0:
        said = [line for line in result.stderr.splitlines() if line.strip()]
        raise Failure(said[-1] if said else f"strip_bench exited with {result.returncode}")
    return bench_figures(result.stdout)


# COMPARISON

def agrees(simulated, estimate):
    """Ratio of the simulated delay over the hand estimate, and whether it lies within the limits."""
    if not (math.isfinite(simulated) and math.isfinite(estimate)) or simulated <= 0 or estimate <= 0:
        raise Failure(f"cannot compare {simulated:g} ns with a hand estimate of {estimate:g} ns")
    ratio = simulated / estimate
    return ratio, RATIO_LIMITS[0] <= ratio <= RATIO_LIMITS[1]


# DOCUMENT

def commit_line():
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    if git("status", "--porcelain"):
        return f"{commit}, with a work tree that differed from it"
    return f"{commit}, with a work tree that did not differ from it"


def document(result):
    falling = bench.PERIOD / 2 / NS
    searches = result["searches"]
    lines = [
        "# Timing of the digital strip",
        "",
        f"Generated by `make characterise-strip` (python/wastile/strip_characterise.py) at commit {result['commit']}.",
        "Change the generator, not this file.",
        "",
        f"We bisect the time at which D may change after the rising CLK edge on {result['netlist']}, with the deck of",
        "the strip bench's timing mode at 100 MHz across the major carry. An earliest change passes when code_errors is 0,",
        f"and a latest change when code_errors is 0 and skew_ps is at most {SKEW_TARGET_PS:g}.",
        f"Each search moves one change time and keeps the other at {SAFE:g} ns. It first runs both ends of its",
        "bracket, which must pass at one end and fail at the other, and then halves the bracket.",
        f"The {result['runs']} ngspice runs, {result['jobs']} at a time with one thread each, took "
        f"{result['seconds']:.0f} s of wall time.",
        "",
        "## Earliest and latest D change",
        "",
        "| Point | Earliest (ns) | Fails at (ns) | Latest (ns) | Fails at (ns) |",
        "|---|---|---|---|---|",
    ]
    for point in POINTS:
        found = searches[point]
        lines.append(f"| {label(point)} | {found['earliest'][0]:+.3f} | {found['earliest'][1]:+.3f} "
                     f"| {found['latest'][0]:+.3f} | {found['latest'][1]:+.3f} |")
    lines += ["", "| Search | Bracket (ns) | Failing end | Steps | Resolution (ps) |", "|---|---|---|---|---|"]
    for name, settings in SEARCHES.items():
        low, high = settings["bracket"]
        lines.append(f"| {name} | {low:g} to {high:g} | {settings['failing']} | {STEPS} "
                     f"| {resolution(settings['bracket'], STEPS) * 1e3:.0f} |")
    at_edge = [label(point) for point in POINTS if searches[point]["latest"][1] > falling >= searches[point]["latest"][0]]
    if at_edge:
        lines += ["", f"At {' and '.join(at_edge)} the latest change is the falling CLK edge at {falling:g} ns. "
                      "The latch is open after it,",
                  "so a later change reaches the switches a period early."]
    stages = result["stages"]
    inverter = result["inverter"]
    mean = (inverter["rise"] + inverter["fall"]) / 2
    pfet, nfet = result["finger"]["pfet"], result["finger"]["nfet"]
    lines += [
        "",
        "## Hand estimate of clk_to_switch_ns",
        "",
        f"One finger of the clock buffer drives {FANOUT} copies of itself at {label(TYPICAL)}. We multiply its mean",
        "delay by the stages from the CLK pin to the crossing of a switch pair, which we read from",
        "cells/wastile_clock_buffer.spice and cells/wastile_latch.spice.",
        "",
        "| Stage | Cell | Nodes | Role |",
        "|---|---|---|---|",
    ]
    lines += [f"| {stage} | {cell} | {', '.join(nets)} | {role} |" for stage, cell, nets, role in stages["rows"]]
    verdict = "lies within" if result["agrees"] else "lies outside"
    lines += [
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| Finger | {pfet['model']} W={pfet['w']:g} L={pfet['l']:g}, {nfet['model']} W={nfet['w']:g} "
        f"L={nfet['l']:g} |",
        f"| Rise delay at fan-out {FANOUT} (ps) | {inverter['rise'] * 1e12:.1f} |",
        f"| Fall delay at fan-out {FANOUT} (ps) | {inverter['fall'] * 1e12:.1f} |",
        f"| Mean delay (ps) | {mean * 1e12:.1f} |",
        f"| Stages | {stages['count']} |",
        f"| Hand estimate (ns) | {result['estimate']:.3f} |",
        f"| clk_to_switch_ns of the bench at earliest {result['stated'][0]:g} ns and latest {result['stated'][1]:g} ns "
        f"| {result['simulated']:.3f} |",
        f"| Simulated over estimate | {result['ratio']:.2f} |",
        "",
        f"The ratio {verdict} {RATIO_LIMITS[0]:g} to {RATIO_LIMITS[1]:g}, where we take the hand estimate to agree.",
        "",
    ]
    return "\n".join(lines)


# MAIN

def characterise(folder, netlist, cells, config, jobs):
    folder = Path(folder).resolve()
    commit = commit_line()
    # a copy, as the extraction may be written again while the runs go on
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise Failure(f"netlist {netlist}: {error.strerror or error}")
    ports = bench.strip_ports(text)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / Path(netlist).name
    copy.write_text(text)
    buffer_path = Path(cells) / "wastile_clock_buffer.spice"
    rows, count = clock_stages(buffer_path, Path(cells) / "wastile_latch.spice")
    finger = clock_finger(buffer_path)
    stated = stated_times(config)
    table = simulate_table()
    runner = Runner(jobs)
    tasks = {"inverter": lambda: inverter_run(runner, folder / "inverter", finger, TYPICAL),
             "reference": lambda: reference_run(runner, folder / folder_name(TYPICAL) / "reference", TYPICAL,
                                                copy, *stated)}
    for point in POINTS:
        for name in SEARCHES:
            tasks[f"{label(point)} {name}"] = (lambda point=point, name=name:
                                               search(runner, folder, point, copy, ports, table, name))
    start = time.monotonic()
    found = runner.all(tasks)
    seconds = time.monotonic() - start
    inverter = found["inverter"]
    estimate = count * (inverter["rise"] + inverter["fall"]) / 2 / NS
    simulated = found["reference"]["clk_to_switch_ns"]
    ratio, agreement = agrees(simulated, estimate)
    return {"commit": commit, "netlist": str(netlist), "runs": runner.runs, "jobs": jobs,
            "seconds": seconds, "finger": finger, "inverter": inverter,
            "stages": {"rows": rows, "count": count}, "estimate": estimate, "simulated": simulated,
            "stated": stated, "ratio": ratio, "agrees": agreement,
            "searches": {point: {name: found[f"{label(point)} {name}"] for name in SEARCHES} for point in POINTS}}


def main(argv):
    parser = argparse.ArgumentParser(description="earliest and latest D change of dac8_strip, and a hand "
                                                 "estimate of its CLK to switch delay")
    parser.add_argument("--folder", required=True, help="folder for the decks and records")
    parser.add_argument("--doc", required=True, help="markdown file to write")
    parser.add_argument("--netlist", default="build/extracted/dac8_strip.spice", help="extracted strip")
    parser.add_argument("--cells", default="cells", help="folder of the leaf netlists")
    parser.add_argument("--config", default="signoff/strip.toml", help="signoff configuration of the strip")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at a time")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= JOBS:
        print(f"strip_characterise: --jobs must be 1 to {JOBS}", file=sys.stderr)
        return 1
    try:
        result = characterise(arguments.folder, arguments.netlist, arguments.cells, arguments.config, arguments.jobs)
    except Failure as error:
        print(f"strip_characterise: {error}", file=sys.stderr)
        return 1
    Path(arguments.doc).write_text(document(result))
    print(f"strip_characterise: wrote {arguments.doc}")
    if not result["agrees"]:
        print(f"strip_characterise: the simulated clk_to_switch_ns is {result['ratio']:.2f} times the hand "
              f"estimate, outside {RATIO_LIMITS[0]:g} to {RATIO_LIMITS[1]:g}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
