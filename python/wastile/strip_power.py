#!/usr/bin/env python3
import argparse
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wastile import strip_bench as bench  # noqa: E402
from wastile.spice import Failure  # noqa: E402
from wastile.strip_characterise import Runner, commit_line, header_file, label, stated_times  # noqa: E402
from wastile.strip_netlist import capacitors, devices, parameters, strip_elements  # noqa: E402
from wastile.strip_table import simulate_table  # noqa: E402

NS = 1e-9
UA = 1e-6
FF = 1e-15
POINT = ("fs", 1.32, 125)
HELD = bench.BEFORE
GATE_CAPACITANCE = 8.4          # fF/um2 of the 4.1 nm gate oxide
CLOCK_NETS = ("CLK", "CKB")
FREQUENCY = 1 / bench.PERIOD
RATIO_LIMITS = (2 / 3, 3 / 2)   # simulated clock switching over the hand estimate
JOBS = 3
STATES = (("low", 0, HELD), ("high", 1, HELD), ("low_after", 0, bench.AFTER), ("high_after", 1, bench.AFTER))
# The first pattern that matches a net of the extracted strip names its class. The D pins are left
# out, as the bench's sources charge them, not VDD.
CLASSES = (("clock", r"clk|ckb|xreg[0-9]+_ck"),
           ("register", r"q[0-9]+|xreg[0-9]+_[a-z]+"),
           ("decoders", r"[tc][0-9]+|xrow_[a-z0-9]+|xcolumn_[a-z0-9]+"),
           ("cell logic and delays", r"onb?[0-9]+|xlogic[0-9]+_[a-z0-9]+|xdelay[0-9]+_[a-z0-9]+"),
           ("latches", r"xlatch[0-9]+_[a-z0-9]+"),
           ("switch outputs", r"sw[pn]\[[0-9]+\]"))
LEFT_OUT = re.compile(r"vdd|vss|d\[[0-9]+\]")


# NETLISTS

def net_capacitance(found, nets):
    """Sum of the capacitors with an end on any of nets, each once. Every net must have one."""
    wanted = {net.lower() for net in nets}
    for net in sorted(wanted):
        if not any(net in (first, second) for first, second, _ in found):
            raise Failure(f"no capacitor of the extracted strip has an end on net {net}")
    return sum(value for first, second, value in found if first in wanted or second in wanted)


def net_loads(found, transistors):
    """Capacitance (F) of each net: every capacitor at both its ends, the gates on it, and the bench's
    load on each switch output."""
    loads = {}
    for first, second, value in found:
        for net in (first, second):
            loads[net] = loads.get(net, 0.0) + value
    for gate, area in transistors:
        loads[gate] = loads.get(gate, 0.0) + area * GATE_CAPACITANCE * FF
    for net in loads:
        if re.fullmatch(r"sw[pn]\[[0-9]+\]", net):
            loads[net] += bench.LOAD
    return loads


def gate_area(text, nets):
    """Gate area (um2) of the devices whose gates sit on nets of the strip, through its instances and
    the leaf subcircuits of the netlist that wastile::strip writes from cells/."""
    cells = strip_elements(text, "strip's schematic netlist")
    wanted = {net.lower() for net in nets}
    area = 0.0
    seen = set()
    for fields in cells[bench.CELL.lower()][1]:
        nodes = [field for field in fields[1:] if "=" not in field]
        if fields[0][0] not in "Xx" or not nodes:
            continue
        model = nodes[-1].lower()
        if model not in cells:
            raise Failure(f"instance {fields[0]} of {bench.CELL} is of {nodes[-1]}, which the netlist does not define")
        ports, elements = cells[model]
        if len(ports) != len(nodes) - 1:
            raise Failure(f"instance {fields[0]} joins {len(nodes) - 1} nets to the {len(ports)} ports of {model}")
        joined = dict(zip((port.lower() for port in ports), (node.lower() for node in nodes[:-1])))
        for element in elements:
            terminals = [field for field in element[1:] if "=" not in field]
            if element[0][0] not in "Xx" or len(terminals) != 5:
                raise Failure(f"{model}: '{' '.join(element)}' is not a four-terminal fet")
            net = joined.get(terminals[1].lower())
            if net in wanted:
                sizes = parameters(element, f"{model} {element[0]}")
                if "w" not in sizes or "l" not in sizes:
                    raise Failure(f"{model}: {element[0]} has no W and L")
                area += sizes["w"] * sizes["l"]
                seen.add(net)
    missing = sorted(wanted - seen)
    if missing:
        raise Failure(f"no gate of {bench.CELL} sits on net {missing[0]}")
    return area


def net_class(net):
    if LEFT_OUT.fullmatch(net):
        return None
    for name, pattern in CLASSES:
        if re.fullmatch(pattern, net):
            return name
    raise Failure(f"net {net} of the extracted strip is in no class")


def probe_name(net):
    """ngspice's name of the voltage of a net of the strip under instance X1."""
    ports = {port.lower(): port for port in bench.strip_port_names()}
    if net in ports:
        return f"v({bench.node_of(ports[net])})"
    return f"v(x1.{net})"


# ARITHMETIC

def finite(**values):
    for name, value in values.items():
        if value is None or isinstance(value, bool) or not math.isfinite(value):
            raise Failure(f"the {name} of {value} is not a number")


def leakage(low, high, high_time, period=bench.PERIOD):
    """Mean of the supply currents with CLK held low and held high, weighted by the time CLK spends
    at each level."""
    finite(low=low, high=high, high_time=high_time, period=period)
    if low <= 0 or high <= 0:
        raise Failure(f"a held clock draws {min(low, high) / UA:g} uA, not a supply current")
    if not 0 < high_time < period:
        raise Failure(f"a high time of {high_time / NS:g} ns is not within the period of {period / NS:g} ns")
    return (high * high_time + low * (period - high_time)) / period


def code_share(setup, hold, code, start, stop):
    """Share of the time from start to stop in which the register holds code, each code from the
    nominal rising edge that captures it."""
    if not stop > start:
        raise Failure(f"no time from {start / NS:g} to {stop / NS:g} ns")
    changes = bench.schedule(setup, hold)
    held = 0.0
    for k in range(-1, changes[-1].edge + 1):
        captured = [change.new for change in changes if change.edge <= k]
        value = captured[-1] if captured else changes[0].old
        begin = bench.rising_edge(k) if k > -1 else -math.inf
        end = bench.rising_edge(k + 1) if k < changes[-1].edge else math.inf
        if value == code:
            held += max(0.0, min(end, stop) - max(begin, start))
    return held / (stop - start)


def split(idd, held, static):
    """Leakage, clock switching and data switching of idd (A), from the mean current with D held and
    the time-weighted leakage."""
    finite(idd=idd, held=held, leakage=static)
    if static <= 0:
        raise Failure(f"a leakage of {static / UA:g} uA is not a supply current")
    if held <= static:
        raise Failure(f"the run with D held draws {held / UA:g} uA, not more than the leakage of "
                      f"{static / UA:g} uA")
    return {"leakage": static, "clock": held - static, "data": idd - held}


def clock_estimate(wiring, area, vdd, frequency=FREQUENCY):
    """(capacitance in F, current in A) of the clock lines: the wiring plus the gates at
    GATE_CAPACITANCE, charged to vdd once a period."""
    finite(wiring=wiring, area=area, vdd=vdd, frequency=frequency)
    if wiring <= 0 or area <= 0 or vdd <= 0 or frequency <= 0:
        raise Failure("the clock estimate takes a positive wiring capacitance, gate area, VDD and frequency")
    capacitance = wiring + area * GATE_CAPACITANCE * FF
    return capacitance, capacitance * vdd * frequency


def agreement(simulated, estimate):
    """Ratio of the simulated clock switching over the hand estimate, and whether it lies within
    RATIO_LIMITS."""
    finite(simulated=simulated, estimate=estimate)
    if simulated <= 0 or estimate <= 0:
        raise Failure(f"cannot compare a clock current of {simulated / UA:g} uA with an estimate of "
                      f"{estimate / UA:g} uA")
    ratio = simulated / estimate
    return ratio, RATIO_LIMITS[0] <= ratio <= RATIO_LIMITS[1]


def rises(time, wave, level, start, stop):
    rising, _ = bench.half_crossings(time, wave, level)
    return int(np.sum((rising >= start) & (rising < stop)))


def switching(columns, loads, vdd):
    """Per class: (nets, capacitance in F, rises, current in A) of the charge that the rising edges of
    the probed nets take from VDD over the whole periods of the record, C V for each."""
    time = columns["time"]
    start, stop = bench.current_window(time)
    found = {name: [0, 0.0, 0, 0.0] for name, _ in CLASSES}
    for net, capacitance in loads.items():
        kind = net_class(net)
        if kind is None:
            continue
        name = probe_name(net)
        if name not in columns:
            raise Failure(f"the record has no column {name}")
        count = rises(time, columns[name], vdd / 2, start, stop)
        entry = found[kind]
        entry[0] += 1
        entry[1] += capacitance
        entry[2] += count
        entry[3] += capacitance * vdd * count / (stop - start)
    return {name: tuple(entry) for name, entry in found.items()}


# RUNS

def static_run(runner, folder, netlist, ports, registers):
    folder.mkdir(parents=True, exist_ok=True)
    header = header_file(folder, POINT)
    deck = bench.static_deck(header, netlist, ports, POINT[1], registers, bench.read_driver(), STATES)
    (folder / "strip_static.sp").write_text(deck)
    return bench.read_static(runner.ngspice(folder, "strip_static.sp"), STATES, registers, POINT[1])


def timing_run(runner, folder, netlist, ports, registers, stated, probes, codes):
    folder.mkdir(parents=True, exist_ok=True)
    header = header_file(folder, POINT)
    setup, hold, high = stated
    columns = bench.timing_record(folder, header, netlist, ports, registers, POINT[1], setup, hold, high, probes,
                                  runner.ngspice, codes)
    changes = bench.schedule(setup, hold)
    bench.pin_edges(columns["time"], columns["v(clk)"], POINT[1], high, changes[-1].edge + 2)
    return columns


def measure(folder, netlist, schematic, config, jobs):
    folder = Path(folder).resolve()
    commit = commit_line()
    try:
        schematic_text = Path(schematic).read_text()
    except OSError as error:
        raise Failure(f"netlist {schematic}: {error.strerror or error}")
    copy, text, ports, registers = bench.netlist_copy(folder, netlist)
    found = capacitors(text)
    transistors = devices(text)
    loads = net_loads(found, transistors)
    probes = sorted({probe_name(net) for net in loads if net_class(net)} - set(bench.record_names()))
    times = stated_times(config)
    stated = tuple(times[name] * NS for name in ("setup", "hold", "high"))
    runner = Runner(jobs)
    started = time.monotonic()
    runs = runner.all({
        "static": lambda: static_run(runner, folder / "static", copy, ports, registers),
        "held": lambda: timing_run(runner, folder / "held", copy, ports, registers, stated, probes, (HELD,) * 5),
        "carry": lambda: timing_run(runner, folder / "carry", copy, ports, registers, stated, probes, bench.CARRY)})
    seconds = time.monotonic() - started
    vdd = POINT[1]
    figures = bench.timing_figures(runs["carry"], vdd, *stated, simulate_table())
    idd = bench.supply_current(runs["carry"])
    held = bench.supply_current(runs["held"])
    currents = runs["static"]
    static = leakage(currents["low"][0], currents["high"][0], stated[2])
    parts = split(idd, held, static)
    after = leakage(currents["low_after"][0], currents["high_after"][0], stated[2])
    start, stop = bench.current_window(runs["carry"]["time"])
    shift = code_share(stated[0], stated[1], bench.AFTER, start, stop) * (after - static)
    wiring = net_capacitance(found, CLOCK_NETS)
    area = gate_area(schematic_text, CLOCK_NETS)
    capacitance, estimate = clock_estimate(wiring, area, vdd)
    ratio, agrees = agreement(parts["clock"], estimate)
    extracted_area = sum(size for gate, size in transistors if gate in {net.lower() for net in CLOCK_NETS})
    return {"commit": commit, "netlist": str(netlist), "schematic": str(schematic), "times": times,
            "seconds": seconds, "jobs": jobs, "figures": figures, "idd": idd, "held": held, "static": currents,
            "leakage": static, "after": after, "shift": shift, "parts": parts, "wiring": wiring, "area": area,
            "extracted_area": extracted_area,
            "capacitance": capacitance, "estimate": estimate, "ratio": ratio, "agrees": agrees,
            "carry_classes": switching(runs["carry"], loads, vdd), "held_classes": switching(runs["held"], loads, vdd)}


# DOCUMENT

def document(result, command):
    vdd = POINT[1]
    parts, idd = result["parts"], result["idd"]
    times = result["times"]
    static = result["static"]
    spread = max(abs(start - end) for start, end in static.values())
    lines = [
        "# Supply current of the digital strip",
        "",
        f"Generated by `{command}` at commit {result['commit']}. `make strip-power` runs it on a fresh extraction.",
        "Change the generator, not this file.",
        "",
        f"We split the mean supply current idd of the strip bench's timing run at {label(POINT)} into leakage,",
        f"clock switching and data switching, on {result['netlist']}. idd is the mean current out of VDD over",
        "the whole clock periods of the record from a quarter period before rising edge 1, and it includes the",
        f"inverter of the clock driver. Both timing runs keep setup {times['setup']:g} ns, hold {times['hold']:g} ns",
        f"and CLK high for {times['high']:g} ns of the {bench.PERIOD / NS:g} ns period. The three ngspice runs,",
        f"{result['jobs']} at a time, took {result['seconds']:.0f} s.",
        "",
        "- Leakage is the supply current at operating points with CLK held low and held high through the clock",
        f"  driver, D at 0x{HELD:02X} and the register held at 0x{HELD:02X} by .ic on its nodes, weighted by the",
        "  time CLK spends at each level.",
        f"- Clock switching is the mean current of the timing run with D held at 0x{HELD:02X} throughout, less",
        "  the leakage.",
        "- Data switching is idd less the mean current of that run.",
        "",
        "## Split",
        "",
        "| Part | Current (uA) | Share of idd |",
        "|---|---|---|",
    ]
    for name, title in (("leakage", "Leakage"), ("clock", "Clock switching"), ("data", "Data switching")):
        lines.append(f"| {title} | {parts[name] / UA:.1f} | {parts[name] / idd * 100:.1f} % |")
    lines += [
        f"| idd | {idd / UA:.1f} | 100 % |",
        "",
        f"The run across the major carry gives code_errors {result['figures']['code_errors']}. Its register holds",
        f"0x{bench.AFTER:02X} for part of the periods, where the leakage is {result['after'] / UA:.1f} uA rather than",
        f"{result['leakage'] / UA:.1f} uA, so {result['shift'] / UA:.1f} uA of the data switching is a change of",
        "leakage with the code.",
        "",
        "## Leakage",
        "",
        "| CLK | D and register | At the operating point (uA) | 2 ns later (uA) |",
        "|---|---|---|---|",
    ]
    for name, clock, code in STATES:
        start, end = static[name]
        lines.append(f"| {'high' if clock else 'low'} | 0x{code:02X} | {start / UA:.1f} | {end / UA:.1f} |")
    lines += [
        "",
        "While .ic holds a node at the operating point, ngspice replaces the node's equation, so the leakage of",
        "the devices on the register's nodes need not come from VDD there. The last column is the end of a",
        "transient after .ic has let go, with the register holding its state by itself. The two columns differ",
        f"by at most {spread / UA:.2f} uA, and we split idd with the first.",
        "",
        "## Hand estimate of the clock switching",
        "",
        "We charge the clock lines CLK and CKB to VDD once a period. Their capacitance is the sum of the",
        "capacitors of the extracted netlist with an end on either net, each counted once, and the gates on",
        f"them at {GATE_CAPACITANCE:g} fF/um2. We take the gate area from {result['schematic']}, whose leaf",
        "subcircuits wastile::strip writes from cells/.",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| Wiring capacitance on CLK and CKB (fF) | {result['wiring'] / FF:.1f} |",
        f"| Gate area on CLK and CKB (um2) | {result['area']:.2f} |",
        f"| Gate area on CLK and CKB in the extracted netlist (um2) | {result['extracted_area']:.2f} |",
        f"| Capacitance (fF) | {result['capacitance'] / FF:.1f} |",
        f"| C VDD f at {vdd:g} V and {FREQUENCY / 1e6:g} MHz (uA) | {result['estimate'] / UA:.1f} |",
        f"| Simulated clock switching (uA) | {parts['clock'] / UA:.1f} |",
        f"| Simulated over estimate | {result['ratio']:.2f} |",
        "",
        f"The ratio {'lies within' if result['agrees'] else 'lies outside'} {RATIO_LIMITS[0]:.2f} to "
        f"{RATIO_LIMITS[1]:.2f}, where we take the estimate to agree.",
        "The estimate leaves out the drain junctions on both nets, the local clock of each register bit and the",
        "current through the clock buffer while both its devices conduct.",
        "",
        "## Where the switching goes",
        "",
        "We count the rising edges through half VDD of every net of the extracted strip over the whole periods",
        "of each record. Each takes C VDD from the supply, where C is the sum of the capacitors at the net, a",
        f"coupling capacitor counted at both its ends, and the gates on it at {GATE_CAPACITANCE:g} fF/um2; the switch",
        f"outputs also carry the bench's {bench.LOAD / FF:g} fF. The D pins are left out, as the bench's sources",
        "charge them. The estimate misses the drain junctions, edges that stop short of half VDD and the current",
        "through gates that switch.",
        "",
        "| Class | Nets | Capacitance (fF) | Rises, D held | Rises, carry | Estimate, D held (uA) "
        "| Estimate, carry (uA) | Data part (uA) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    held_total = carry_total = 0.0
    for name, _ in CLASSES:
        nets, capacitance, held_rises, held_current = result["held_classes"][name]
        _, _, carry_rises, carry_current = result["carry_classes"][name]
        held_total += held_current
        carry_total += carry_current
        lines.append(f"| {name} | {nets} | {capacitance / FF:.0f} | {held_rises} | {carry_rises} | "
                     f"{held_current / UA:.1f} | {carry_current / UA:.1f} | "
                     f"{(carry_current - held_current) / UA:.1f} |")
    lines += [f"| all | | | | | {held_total / UA:.1f} | {carry_total / UA:.1f} | "
              f"{(carry_total - held_total) / UA:.1f} |",
              "", f"The simulated data switching is {parts['data'] / UA:.1f} uA.", ""]
    return "\n".join(lines)


# MAIN

def main(argv):
    parser = argparse.ArgumentParser(description="split of the mean supply current of dac8_strip into leakage, "
                                                 "clock switching and data switching")
    parser.add_argument("--folder", required=True, help="folder for the decks and records")
    parser.add_argument("--doc", required=True, help="markdown file to write")
    parser.add_argument("--netlist", default="build/extracted/dac8_strip.spice", help="extracted strip")
    parser.add_argument("--schematic", default="build/spice/dac8_strip.spice",
                        help="netlist of the strip written from the leaf cells")
    parser.add_argument("--config", default="signoff/strip.toml", help="signoff configuration of the strip")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at a time")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= JOBS:
        print(f"strip_power: --jobs must be 1 to {JOBS}", file=sys.stderr)
        return 1
    try:
        result = measure(arguments.folder, arguments.netlist, arguments.schematic, arguments.config, arguments.jobs)
    except Failure as error:
        print(f"strip_power: {error}", file=sys.stderr)
        return 1
    command = " ".join(["python/wastile/strip_power.py"] + argv)
    Path(arguments.doc).write_text(document(result, command))
    print(f"strip_power: wrote {arguments.doc}")
    if not result["agrees"]:
        print(f"strip_power: the simulated clock switching is {result['ratio']:.2f} times the hand estimate, "
              f"outside {RATIO_LIMITS[0]:.2f} to {RATIO_LIMITS[1]:.2f}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
