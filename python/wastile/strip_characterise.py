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
from wastile.spice import Failure, logical_lines, number, read_values, run_ngspice  # noqa: E402
from wastile.strip_table import INDICES, simulate_table  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
BENCH = Path(bench.__file__).resolve()
NS = 1e-9

# (process, VDD, temperature): typical, slowest, fastest
POINTS = (("tt", 1.2, 27), ("ss", 1.08, -40), ("ff", 1.32, -40))
TYPICAL = POINTS[0]
FASTEST = POINTS[2]

# Brackets in ns. Each search moves one time and keeps the other two at the values that the timing
# bench's command states.
TIMES = ("setup", "hold", "high")
SEARCHES = {"setup": {"bracket": (-1.5, 1.5), "failing": "low", "title": "Setup", "steps": 5},
            "hold": {"bracket": (-1.5, 1.5), "failing": "low", "title": "Hold", "steps": 5},
            "high": {"bracket": (1.0, 6.0), "failing": "low", "title": "Least high", "steps": 6}}
# A passing run must also meet these rows of the strip's limits, named by row and figure.
LIMIT_ROWS = {"skew_ps": ("skew", "timing.skew_ps"), "clk_to_switch_ns": ("clk_to_switch", "timing.clk_to_switch_ns")}
JOBS = 6
CLOCK_LINE = "v(x1.ckb)"

CLOCK_PIN = "CLK"
SWITCH_OUTPUTS = ("SWP", "SWN")
RAILS = ("VDD", "VSS")
FANOUT = 4
RATIO_LIMITS = (0.5, 2.0)
INVERTER_EDGE = 50e-12


class Stopped(Exception):
    """Another task failed first."""


def label(point):
    process, vdd, temp = point
    return f"{process} {vdd:g} V {temp:g} C"


def folder_name(point):
    process, vdd, temp = point
    return f"{process}_{vdd:.2f}V_{temp:+d}C"


def latch_inputs():
    return [f"v(x1.on{i})" for i in range(INDICES)] + [f"v(x1.onb{i})" for i in range(INDICES)]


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
    """(last passing, first failing) value after steps halvings of the bracket, or None when neither
    end passes; failing names the end that must fail, "low" or "high"."""
    low, high = bracket
    good, bad = (high, low) if failing == "low" else (low, high)
    good_passes, bad_passes = passes(good), passes(bad)
    if not good_passes and not bad_passes:
        return None
    if not good_passes or bad_passes:
        found = "both pass" if good_passes else f"{bad:g} passes and {good:g} fails"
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


def judge(figures, limits):
    """Whether a run passes: no code error, and each figure named in limits at most its maximum.
    figures is None for times that leave no data window, which fail."""
    if figures is None:
        return False
    errors = figures.get("code_errors")
    if errors is None:
        raise Failure("the run gives no code_errors")
    if errors != 0:
        return False
    for name, maximum in limits.items():
        value = figures.get(name)
        if value is None:
            raise Failure(f"the run gives no {name}")
        if value > maximum:
            return False
    return True


def best_run(runs, limits):
    """(value, figures) of the run with the fewest code errors, then the least worst figure over its
    limit; the first of equals."""
    def key(run):
        figures = run[1]
        ratios = [math.inf if figures.get(name) is None else figures[name] / maximum
                  for name, maximum in limits.items()]
        return figures["code_errors"], max(ratios, default=0.0)

    done = [run for run in runs if run[1] is not None]
    if not done:
        raise Failure("no run of the search gave figures")
    return min(done, key=key)


def search(run, name, stated, limits, where):
    """Bisection of one time (ns) with the others at stated. run(times) gives the figures of one
    run, or None when the times leave no data window."""
    settings = SEARCHES[name]
    runs = []

    def passes(value):
        times = dict(stated, **{name: value})
        figures = run(times)
        runs.append((value, figures))
        verdict = judge(figures, limits)
        if figures is None:
            said = "no data window"
        else:
            said = ", ".join(f"{figure} {'none' if figures.get(figure) is None else f'{figures[figure]:.4g}'}"
                             for figure in ("code_errors", *limits))
        print(f"{where} {value:+.4f} ns: {said}: {'pass' if verdict else 'fail'}", flush=True)
        return verdict

    found = bisect(passes, settings["bracket"], settings["failing"], settings["steps"])
    if found is None:
        return {"passing": None, "failing": None, "best": best_run(runs, limits), "runs": len(runs)}
    return {"passing": found[0], "failing": found[1], "best": None, "runs": len(runs)}


# TIMING RUNS

def timing_run(runner, folder, point, netlist, ports, registers, table, times, probes=()):
    """(figures, columns) of one run of the bench's timing deck at times (ns by name), or (None, None)
    when they leave no data window."""
    setup, hold, high = (times[name] * NS for name in TIMES)
    if bench.window_problem(setup, hold):
        return None, None
    header = header_file(folder, point)
    return bench.run_timing(folder, header, netlist, ports, registers, point[1], setup, hold, high, table,
                            probes, ngspice=runner.ngspice)


def point_search(runner, folder, point, netlist, ports, registers, table, stated, limits, name):
    count = 0

    def run(times):
        nonlocal count
        count += 1
        where = folder / folder_name(point) / name / f"{count:02d}_{times[name]:+.4f}ns"
        return timing_run(runner, where, point, netlist, ports, registers, table, times)[0]

    return search(run, name, stated, limits, f"{label(point)} {name}")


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

def read_toml(path):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Failure(f"{path}: {error}")


def stated_times(config):
    """--setup, --hold and --high (ns) of the timing bench of a signoff configuration, by name."""
    settings = read_toml(config)
    commands = [entry.get("command", "") for entry in settings.get("bench", []) if entry.get("name") == "timing"]
    if len(commands) != 1:
        raise Failure(f"{config} does not hold one bench named timing")
    times = {}
    for name in TIMES:
        match = re.search(rf"--{name}[ =](\S+)", commands[0])
        if not match:
            raise Failure(f"{config}: the timing bench states no --{name}")
        times[name] = number(match.group(1), commands[0], "time")
    return times


def row_limits(path):
    """Maximum of each figure of LIMIT_ROWS, from the rows of a limits file."""
    settings = read_toml(path)
    limits = {}
    for figure, (name, full) in LIMIT_ROWS.items():
        rows = [row for row in settings.get("spec", []) if row.get("name") == name]
        if len(rows) != 1:
            raise Failure(f"{path} holds {len(rows)} rows named {name}, not one")
        row = rows[0]
        if row.get("figure") != full:
            raise Failure(f"{path}: the row {name} is of figure {row.get('figure')}, not {full}")
        maximum = row.get("max")
        if isinstance(maximum, bool) or not isinstance(maximum, (int, float)) or not math.isfinite(maximum):
            raise Failure(f"{path}: the row {name} states no finite max")
        limits[figure] = float(maximum)
    return limits


def bench_figures(text):
    """Figures that the bench printed, by name."""
    try:
        figures = read_values(text, ["code_errors", "clk_to_switch_ns"])
    except Failure as error:
        raise Failure(f"strip_bench: {error}") from None
    if figures["code_errors"] != 0:
        raise Failure(f"the reference run has {figures['code_errors']:g} code errors")
    return figures


def reference_run(runner, folder, point, netlist, stated):
    """The bench's own timing mode, as signoff runs it, at one point: its figures and its record."""
    header = header_file(folder, point)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_VDD=f"{point[1]:g}")
    arguments = [sys.executable, str(BENCH), "timing"]
    for name in TIMES:
        arguments += [f"--{name}", f"{stated[name]:g}"]
    result = runner.command(arguments, environment)
    if result.returncode != 0:
        said = [line for line in result.stderr.splitlines() if line.strip()]
        raise Failure(said[-1] if said else f"strip_bench exited with {result.returncode}")
    figures = bench_figures(result.stdout)
    columns = bench.read_timing_record(folder / bench.RECORD, stated["setup"] * NS, stated["hold"] * NS)
    return figures, columns


# HOLD MARGIN AND CLK PIN

def hold_margin(columns, vdd, setup, hold, high):
    """Least time (s) from the fall of the latches' clock line after each capturing rising edge to the
    first 50 % crossing of any latch data input after that edge; positive when the new code reaches
    the latches after they closed."""
    time = columns["time"]
    changes = bench.schedule(setup, hold)
    rising, _ = bench.pin_edges(time, columns["v(clk)"], vdd, high, changes[-1].edge + 2)
    _, closing = bench.half_crossings(time, columns[CLOCK_LINE], vdd / 2)
    moves = np.concatenate([np.concatenate(bench.half_crossings(time, columns[name], vdd / 2))
                            for name in latch_inputs()])
    margins = []
    for change in changes:
        start, stop = rising[change.edge], rising[change.edge + 1]
        after = closing[(closing > start) & (closing < stop)]
        if not after.size:
            raise Failure(f"{CLOCK_LINE} does not fall between rising edges {change.edge} and {change.edge + 1}")
        moved = moves[(moves > start) & (moves < stop)]
        if moved.size:
            margins.append(float(moved.min() - after[0]))
    if not margins:
        raise Failure("no latch data input moves after any capturing edge")
    return min(margins)


def margin_run(runner, folder, point, netlist, ports, registers, table, stated):
    figures, columns = timing_run(runner, folder, point, netlist, ports, registers, table, stated,
                                  [CLOCK_LINE] + latch_inputs())
    if figures is None:
        raise Failure("the stated setup and hold leave no data window")
    return hold_margin(columns, point[1], *(stated[name] * NS for name in TIMES))


def clock_capacitance(columns, vdd, high):
    """Charge into the CLK pin over its first rising edge, from half way to it from the start of the
    record to half the high time after it, over VDD (F)."""
    start, stop = bench.FIRST_EDGE / 2, bench.FIRST_EDGE + high / 2
    charge = bench.charge(columns["time"], columns["i(vpin)"], start, stop)
    if charge <= 0:
        raise Failure(f"the CLK pin takes a charge of {charge:g} C over its first rising edge")
    return charge / vdd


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


def unfound(result):
    """(point, name) of each search in which no value passes."""
    return [(point, name) for point in POINTS for name in SEARCHES
            if result["searches"][point][name]["passing"] is None]


def document(result):
    searches = result["searches"]
    stated = result["stated"]
    limits = result["limits"]
    kept = ", ".join(f"{name} {stated[name]:g} ns" for name in TIMES)
    lines = [
        "# Timing of the digital strip",
        "",
        f"Generated by `make characterise-strip` (python/wastile/strip_characterise.py) at commit {result['commit']}.",
        "Change the generator, not this file.",
        "",
        f"We bisect the setup time, the hold time and the least CLK high time of {result['netlist']}, with the",
        "deck of the strip bench's timing mode at 100 MHz across the major carry. All times are at the pins: the",
        "bench calibrates its clock source so that the CLK pin rises at the nominal times and stays high for the",
        "high time. A setup time is the time by which D changes before the rising edge that captures it, and a hold",
        "time the time by which the next change follows that edge.",
        f"Each search moves one time and keeps the other two at the values of the timing bench in signoff/strip.toml ({kept}).",
        f"A run passes when code_errors is 0, skew_ps is at most {limits['skew_ps']:g} and clk_to_switch_ns at most "
        f"{limits['clk_to_switch_ns']:g}, the",
        "rows skew and clk_to_switch of signoff/strip.limits.toml. A setup and hold that leave D at one code for less",
        "than its edge are not run, and fail. Each search first runs both ends of its bracket, which must pass at the",
        "high end and fail at the low one, and then halves the bracket. Where the high end fails too, no value passes,",
        "and the table below gives the figures of the search's best run.",
        f"The {result['runs']} ngspice runs, {result['jobs']} at a time with one thread each, took "
        f"{result['seconds']:.0f} s of wall time.",
        "",
        "## Setup, hold and least high time",
        "",
        "| Point | " + " | ".join(f"{SEARCHES[name]['title']} (ns) | Fails at (ns)" for name in SEARCHES) + " |",
        "|---|" + "---|---|" * len(SEARCHES),
    ]
    for point in POINTS:
        cells = []
        for name in SEARCHES:
            found = searches[point][name]
            if found["passing"] is None:
                cells += ["none passes", "-"]
            else:
                cells += [f"{found['passing']:+.3f}", f"{found['failing']:+.3f}"]
        lines.append(f"| {label(point)} | " + " | ".join(cells) + " |")
    lines += ["", "| Search | Bracket (ns) | Failing end | Steps | Resolution (ps) |", "|---|---|---|---|---|"]
    for name, settings in SEARCHES.items():
        low, high = settings["bracket"]
        lines.append(f"| {name} | {low:g} to {high:g} | {settings['failing']} | {settings['steps']} "
                     f"| {resolution(settings['bracket'], settings['steps']) * 1e3:.1f} |")
    missing = unfound(result)
    if missing:
        lines += ["", "Searches in which no value passes, with their best run:", "",
                  "| Point | Search | Best run at (ns) | code_errors | clk_to_switch_ns | skew_ps |",
                  "|---|---|---|---|---|---|"]
        for point, name in missing:
            value, figures = searches[point][name]["best"]
            shown = [figures.get(figure) for figure in ("code_errors", "clk_to_switch_ns", "skew_ps")]
            lines.append(f"| {label(point)} | {name} | {value:+.3f} | "
                         + " | ".join("none" if figure is None else f"{figure:g}" for figure in shown) + " |")
    lines += [
        "",
        "## Hold margin and CLK pin",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| Hold margin at {label(FASTEST)} (ps) | {result['margin'] * 1e12:.0f} |",
        f"| CLK input capacitance at {label(TYPICAL)} (fF) | {result['capacitance'] * 1e15:.1f} |",
        "",
        f"The hold margin is the least time, in the run at the stated times at {label(FASTEST)}, from the fall of",
        "the latches' clock line CKB after each capturing rising edge to the first 50 % crossing of any latch data",
        "input (ON and ONB of the 19 cells) after that edge. It is positive when the new code reaches the latches",
        "only after they closed. The capacitance is the charge through the ammeter into the CLK pin over the",
        f"first rising edge of the bench's reference run at {label(TYPICAL)}, over VDD.",
    ]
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
        f"| clk_to_switch_ns of the bench at {kept} | {result['simulated']:.3f} |",
        f"| Simulated over estimate | {result['ratio']:.2f} |",
        "",
        f"The ratio {verdict} {RATIO_LIMITS[0]:g} to {RATIO_LIMITS[1]:g}, where we take the hand estimate to agree.",
        "",
    ]
    return "\n".join(lines)


# MAIN

def characterise(folder, netlist, cells, config, limits_path, jobs):
    folder = Path(folder).resolve()
    commit = commit_line()
    copy, _, ports, registers = bench.netlist_copy(folder, netlist)
    buffer_path = Path(cells) / "wastile_clock_buffer.spice"
    rows, count = clock_stages(buffer_path, Path(cells) / "wastile_latch.spice")
    finger = clock_finger(buffer_path)
    stated = stated_times(config)
    limits = row_limits(limits_path)
    table = simulate_table()
    runner = Runner(jobs)
    tasks = {"inverter": lambda: inverter_run(runner, folder / "inverter", finger, TYPICAL),
             "reference": lambda: reference_run(runner, folder / folder_name(TYPICAL) / "reference", TYPICAL,
                                                copy, stated),
             "margin": lambda: margin_run(runner, folder / folder_name(FASTEST) / "margin", FASTEST, copy, ports,
                                          registers, table, stated)}
    for point in POINTS:
        for name in SEARCHES:
            tasks[f"{label(point)} {name}"] = (lambda point=point, name=name:
                                               point_search(runner, folder, point, copy, ports, registers, table,
                                                            stated, limits, name))
    start = time.monotonic()
    found = runner.all(tasks)
    seconds = time.monotonic() - start
    inverter = found["inverter"]
    estimate = count * (inverter["rise"] + inverter["fall"]) / 2 / NS
    figures, columns = found["reference"]
    simulated = figures["clk_to_switch_ns"]
    ratio, agreement = agrees(simulated, estimate)
    return {"commit": commit, "netlist": str(netlist), "runs": runner.runs, "jobs": jobs,
            "seconds": seconds, "finger": finger, "inverter": inverter,
            "stages": {"rows": rows, "count": count}, "estimate": estimate, "simulated": simulated,
            "stated": stated, "limits": limits, "ratio": ratio, "agrees": agreement, "margin": found["margin"],
            "capacitance": clock_capacitance(columns, TYPICAL[1], stated["high"] * NS),
            "searches": {point: {name: found[f"{label(point)} {name}"] for name in SEARCHES} for point in POINTS}}


def main(argv):
    parser = argparse.ArgumentParser(description="setup, hold and least CLK high time of dac8_strip, its hold "
                                                 "margin and CLK capacitance, and a hand estimate of its CLK to "
                                                 "switch delay")
    parser.add_argument("--folder", required=True, help="folder for the decks and records")
    parser.add_argument("--doc", required=True, help="markdown file to write")
    parser.add_argument("--netlist", default="build/extracted/dac8_strip.spice", help="extracted strip")
    parser.add_argument("--cells", default="cells", help="folder of the leaf netlists")
    parser.add_argument("--config", default="signoff/strip.toml", help="signoff configuration of the strip")
    parser.add_argument("--limits", default="signoff/strip.limits.toml", help="limits of the strip")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at a time")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= JOBS:
        print(f"strip_characterise: --jobs must be 1 to {JOBS}", file=sys.stderr)
        return 1
    try:
        result = characterise(arguments.folder, arguments.netlist, arguments.cells, arguments.config,
                              arguments.limits, arguments.jobs)
    except Failure as error:
        print(f"strip_characterise: {error}", file=sys.stderr)
        return 1
    Path(arguments.doc).write_text(document(result))
    print(f"strip_characterise: wrote {arguments.doc}")
    status = 0
    for point, name in unfound(result):
        print(f"strip_characterise: no {name} in its bracket passes at {label(point)}", file=sys.stderr)
        status = 1
    if not result["agrees"]:
        print(f"strip_characterise: the simulated clk_to_switch_ns is {result['ratio']:.2f} times the hand "
              f"estimate, outside {RATIO_LIMITS[0]:g} to {RATIO_LIMITS[1]:g}", file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
