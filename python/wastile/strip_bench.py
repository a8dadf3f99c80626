#!/usr/bin/env python3
import argparse
import math
import re
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wastile.signoff_environment import environment, supply_voltage  # noqa: E402
from wastile.spice import Failure, logical_lines, number, read_values, run_ngspice, split_runs  # noqa: E402
from wastile.strip_table import BINARY, INDICES, simulate_table  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
CELL = "dac8_strip"
BITS = 8
DRIVER = ROOT / "benches" / "strip_clock_driver.spice"
DRIVER_CELL = "strip_clock_driver"
DRIVER_PORTS = ["IN", "OUT", "VDD", "VSS"]

# 39.5 fF is the largest wiring capacitance of a switch track (SWP[178]) in the extracted
# array_16x16, and 7.5 fF the gate charge of one steering pair (nfet_01v8_lvt, 2 x 4/0.15) over a
# 1.2 V swing with its source held, both at tt
LOAD = 47e-15

HIGH = 0.9              # of VDD
LOW = 0.1
PERIOD = 10e-9
EDGE = 50e-12           # ideal CLK and D edges, 0 to 100 %
SAMPLE_LEAD = 100e-12   # state samples ahead of a CLK edge
BEFORE = 0x7F           # either side of the major carry
AFTER = 0x80
CARRY = (BEFORE, AFTER, BEFORE, AFTER, BEFORE)
# The clock runs one period before the loading edge, as the first rising edge after the operating
# point comes early when the low time is short (92 ps at ss, 1.08 V, -40 C with 1 ns low).
FIRST_EDGE = 2e-9       # nominal 50 % point of that first rising edge at the CLK pin
# The record runs this far past the rising edge that closes the last window, so that the edge is whole.
MARGIN = 0.5e-9
# The calibration runs end this long after the falling pin edge that they measure, before D first moves.
CALIBRATION_TAIL = 0.3e-9
TOLERANCE = 5e-12       # pin edges and high times against their nominal values
SHORTEST_PHASE = 0.2e-9
# Each clock period of the mean current starts and ends a quarter period before a rising edge, where
# CLK does not move and D only moves for a setup beyond 2.5 ns.
CURRENT_LEAD = PERIOD / 4
# Largest time step of the timing runs, checked by `make strip-step-study` against 10 ps. The
# truncation error tolerance trtol of 1 (default 7) keeps the steps short on every edge, so that
# the record holds about 900 points whatever the largest step; bypass skips the devices whose
# terminals did not move between iterations. The clock calibration runs at the same tolerance: at
# trtol 2 its loading edge came 5.3 ps off the full run's at ss, 1.08 V, -40 C with CLK high 1 ns.
STEP = 500e-12
TIMING_OPTIONS = "klu bypass=1 noinit trtol=1"
# The truth run goes to dynamic gmin stepping at once: from its cold start the plain Newton
# iteration failed on 17 of the 24 codes at tt and spent 100 iterations on each first.
TRUTH_OPTIONS = "klu noopiter bypass=1 noinit"

SETTLE = 2e-9          # the static deck's transient, after whose first point .ic lets go

RECORD = "strip_timing.txt"
INDEX = re.compile(r"\[([0-9]+)\]")
VALUE_LINE = re.compile(r"v\(([a-z0-9_.]+)\)(?:\[0\])?\s*=\s*(\S+)", re.I)
ELAPSED_LINE = re.compile(r"Total elapsed time \(seconds\) = (\S+)")
FINISHED = "strip timing finished"
CALIBRATION = "strip clock calibration"
ELAPSED = "strip truth elapsed"

# capturing edge counts from the loading edge 0; kind is "setup" or "hold"
Change = namedtuple("Change", "time old new edge kind")


# CODES

def truth_codes():
    """Every value of D[7:4] with D[3:0] = 0, then a walking one on D[3:0] under D[7:4] = 0 and 15."""
    codes = [level << BINARY for level in range(2 ** (BITS - BINARY))]
    for level in (0, 2 ** (BITS - BINARY) - 1):
        codes += [(level << BINARY) | (1 << bit) for bit in range(BINARY)]
    return codes


def rising_edge(k):
    """Nominal time of rising pin edge k; edge 0 loads the first code, and edge -1 is the first."""
    return FIRST_EDGE + (k + 1) * PERIOD


def schedule(setup, hold, codes=CARRY):
    """D changes, in seconds: two at setup before their capturing edges 1 and 2, then two at hold
    after edges 2 and 3, captured by edges 3 and 4. D holds codes[0] from the start, and edge 0 loads
    it; the codes default to the major carry and back."""
    if len(codes) != 5:
        raise Failure(f"the schedule takes five codes, not {len(codes)}")
    times = (rising_edge(1) - setup, rising_edge(2) - setup, rising_edge(2) + hold, rising_edge(3) + hold)
    kinds = ("setup", "setup", "hold", "hold")
    return [Change(moment, codes[k], codes[k + 1], k + 1, kind)
            for k, (moment, kind) in enumerate(zip(times, kinds))]


def stop_time(changes):
    # one period after the last capturing edge
    return rising_edge(changes[-1].edge + 1) + MARGIN


def window_problem(setup, hold):
    """Why D cannot hold the code of edge 2 between its setup and hold changes, or None."""
    if setup + hold < EDGE:
        return (f"--setup {setup * 1e9:g} ns and --hold {hold * 1e9:g} ns leave D at one code for "
                f"{(setup + hold) * 1e9:g} ns, less than its {EDGE * 1e9:g} ns edge")
    return None


def check_times(setup, hold, high):
    for name, value in (("setup", setup), ("hold", hold), ("high", high)):
        if not math.isfinite(value):
            raise Failure(f"--{name} {value * 1e9:g} ns is not a time")
    if not SHORTEST_PHASE <= high <= PERIOD - SHORTEST_PHASE:
        raise Failure(f"--high {high * 1e9:g} ns is not in {SHORTEST_PHASE * 1e9:g} to "
                      f"{(PERIOD - SHORTEST_PHASE) * 1e9:g} ns")
    latest = PERIOD - high - CALIBRATION_TAIL - EDGE / 2
    if setup > latest:
        raise Failure(f"--setup {setup * 1e9:g} ns moves D before the clock calibration ends; at "
                      f"--high {high * 1e9:g} ns it may be at most {latest * 1e9:g} ns")
    if hold > PERIOD - EDGE:
        raise Failure(f"--hold {hold * 1e9:g} ns moves D after the next rising edge")
    problem = window_problem(setup, hold)
    if problem:
        raise Failure(problem)


# NETLIST

def strip_ports(text):
    for line in logical_lines(text):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == CELL:
            return [field for field in fields[2:] if "=" not in field]
    raise Failure(f"the netlist holds no subcircuit {CELL}")


def subcircuits(text):
    """Ports and element lines (as fields) of each subcircuit, by lower-case name."""
    found = {}
    current = None
    for line in logical_lines(text):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        word = fields[0].lower()
        if word == ".subckt" and len(fields) >= 2:
            current = fields[1].lower()
            found[current] = ([field for field in fields[2:] if "=" not in field], [])
        elif word.startswith(".ends"):
            current = None
        elif current is not None and not word.startswith("."):
            found[current][1].append(fields)
    return found


def net_names(ports, elements):
    names = {port.lower() for port in ports}
    for fields in elements:
        names.update(field.lower() for field in fields[1:] if "=" not in field)
    return names


def register_nodes(text):
    """(output, slave node) of each register bit inside the strip, as ngspice names them under its
    instance: q<k> and xreg<k>_s in the flat extraction, q<k> and xreg<k>.s in the hierarchical
    schematic netlist."""
    cells = subcircuits(text)
    if CELL.lower() not in cells:
        raise Failure(f"the netlist holds no subcircuit {CELL}")
    ports, elements = cells[CELL.lower()]
    names = net_names(ports, elements)
    instances = {fields[0].lower(): fields for fields in elements if fields[0][0] in "Xx"}
    found, missing = [], []
    for bit in range(BITS):
        slave = None
        if f"xreg{bit}_s" in names:
            slave = f"xreg{bit}_s"
        elif f"xreg{bit}" in instances:
            model = [field for field in instances[f"xreg{bit}"][1:] if "=" not in field][-1].lower()
            if model in cells and "s" in net_names(*cells[model]):
                slave = f"xreg{bit}.s"
        if slave and f"q{bit}" in names:
            found.append((f"q{bit}", slave))
        else:
            missing.append(bit)
    if len(missing) == BITS:
        raise Failure(f"the netlist holds no register nodes in {CELL}: no net q<k> with a node xreg<k>_s "
                      "or an instance xreg<k> with a node s, for any bit k")
    if missing:
        raise Failure(f"the netlist holds no register nodes for bit {missing[0]} of {CELL} "
                      f"({len(missing)} bits missing)")
    return found


def register_lines(directive, registers, vdd, code=None):
    """.nodeset or .ic lines that set each register bit to code, or to the parameters b<k> when code
    is None."""
    settings = []
    for bit, (output, slave) in enumerate(registers):
        if code is None:
            level, inverse = f"{{b{bit}*{vdd:g}}}", f"{{(1-b{bit})*{vdd:g}}}"
        else:
            on = (code >> bit) & 1
            level, inverse = f"{vdd * on:g}", f"{vdd * (1 - on):g}"
        settings += [f"v(x1.{output})={level}", f"v(x1.{slave})={inverse}"]
    return [f"{directive} " + " ".join(settings[i:i + 4]) for i in range(0, len(settings), 4)]


def read_driver(path=DRIVER):
    """Lines of the clock driver's netlist, which must define strip_clock_driver IN OUT VDD VSS."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise Failure(f"clock driver {path}: {error.strerror or error}")
    ports = subcircuits(text).get(DRIVER_CELL)
    if ports is None or ports[0] != DRIVER_PORTS:
        raise Failure(f"{path} defines no subcircuit {DRIVER_CELL} {' '.join(DRIVER_PORTS)}")
    return text.splitlines()


def strip_port_names():
    return ([f"D[{k}]" for k in range(BITS)] + ["CLK"] + [f"SWP[{i}]" for i in range(INDICES)]
            + [f"SWN[{i}]" for i in range(INDICES)] + ["VDD", "VSS"])


def node_of(port):
    return "0" if port == "VSS" else INDEX.sub(r"\1", port).lower()


def instance_line(ports):
    wanted = strip_port_names()
    unknown = [port for port in ports if port not in wanted]
    if unknown:
        raise Failure(f"port {unknown[0]} of {CELL} is not one that the strip bench drives")
    missing = [port for port in wanted if port not in ports]
    if missing:
        raise Failure(f"{CELL} has no port {missing[0]} ({len(missing)} ports missing)")
    if len(set(ports)) != len(ports):
        raise Failure(f"{CELL} names a port twice")
    words = ["X1"] + [node_of(port) for port in ports] + [CELL]
    return "\n+ ".join(" ".join(words[i:i + 16]) for i in range(0, len(words), 16))


def output_nodes():
    return [f"swp{i}" for i in range(INDICES)] + [f"swn{i}" for i in range(INDICES)]


def circuit(title, header, netlist, ports, vdd):
    lines = [f"* {title}", f".include {header}", f".include {netlist}", f"Vdd vdd 0 {vdd}",
             instance_line(ports)]
    lines += [f"Cload_{node} {node} 0 {LOAD * 1e15:g}f" for node in output_nodes()]
    return lines


def print_lines(names, width=16):
    return ["print " + " ".join(names[i:i + width]) for i in range(0, len(names), width)]


# DECKS

def holder_lines(registers, vdd, code=0):
    """Ideal sources on the register's nodes (output and slave of each bit), set to code."""
    lines = []
    for bit, (output, slave) in enumerate(registers):
        on = (code >> bit) & 1
        lines += [f"Vq{bit} x1.{output} 0 {vdd * on:g}", f"Vs{bit} x1.{slave} 0 {vdd * (1 - on):g}"]
    return lines


def holder_alters(registers, vdd, code):
    lines = []
    for bit in range(len(registers)):
        on = (code >> bit) & 1
        lines += [f"alter vq{bit} dc={vdd * on:g}", f"alter vs{bit} dc={vdd * (1 - on):g}"]
    return lines


def truth_deck(header, netlist, ports, vdd, codes, registers):
    """One load and one operating point per code. Ideal sources on the register's nodes hold the code
    while ngspice solves, gmin stepping included, as .ic did: for a node without a branch current
    ngspice replaces the node's equation by v = value during the operating point, and a source on the
    node gives the same node voltages. Unlike .ic, whose values changed only through alterparam and a
    reset of about 2 s per code, the sources take alter."""
    lines = circuit(f"{CELL} truth table, CLK low", header, netlist, ports, vdd)
    lines += ["Vclk clk 0 0"] + [f"Vd{k} d{k} 0 0" for k in range(BITS)]
    lines += holder_lines(registers, vdd)
    lines.append(f".option {TRUTH_OPTIONS}")
    lines += [".control", "set numdgt=8", f"echo {ELAPSED} loaded", "rusage"]
    names = [f"v({node})" for node in output_nodes()] + [f"v(x1.{output})" for output, _ in registers]
    for code in codes:
        lines += [f"alter vd{k} dc={vdd * ((code >> k) & 1):g}" for k in range(BITS)]
        lines += holder_alters(registers, vdd, code)
        lines += ["op", f"echo run code{code} $curplot"] + print_lines(names)
    lines += [f"echo {ELAPSED} end", "rusage", ".endc", ".end", ""]
    return "\n".join(lines)


def nanoseconds(value):
    return f"{value * 1e9:.4f}n"


def data_source(bit, changes, vdd):
    def level(code):
        return f"{vdd:g}" if (code >> bit) & 1 else "0"

    points = [f"0 {level(changes[0].old)}"]
    for change in changes:
        if level(change.old) != level(change.new):
            points += [f"{nanoseconds(change.time - EDGE / 2)} {level(change.old)}",
                       f"{nanoseconds(change.time + EDGE / 2)} {level(change.new)}"]
    return f"Vd{bit} d{bit} 0 pwl({' '.join(points)})"


def record_names(probes=()):
    return (["time", "v(clk)"] + [f"v(d{k})" for k in range(BITS)] + [f"v({node})" for node in output_nodes()]
            + ["i(vdd)", "i(vpin)"] + list(probes))


def timing_deck(header, netlist, ports, vdd, setup, hold, high, registers, driver, record, probes=(),
                codes=CARRY, step=STEP, options=TIMING_OPTIONS):
    """The transient across the major carry, or through other codes. The ideal clock source drives
    the CLK pin through the inverter of the clock driver and the ammeter Vpin. Two short runs, through
    the first edge and through the loading edge, with D held, calibrate the source's delay and width
    so that the pin rises at the nominal times and stays high for high, and the full run follows
    once."""
    changes = schedule(setup, hold, codes)
    lines = circuit(f"{CELL} timing across the major carry", header, netlist, ports, vdd)
    lines += driver
    lines += ["Xdriver clkin clkdrive vdd 0 strip_clock_driver", "Vpin clkdrive clk 0"]
    # the source is inverted: its 50 % points before calibration are the nominal pin times
    delay, width = rising_edge(-1) - EDGE / 2, high - EDGE
    lines.append(f"Vclk clkin 0 pulse({vdd:g} 0 {nanoseconds(delay)} {nanoseconds(EDGE)} {nanoseconds(EDGE)} "
                 f"{nanoseconds(width)} {nanoseconds(PERIOD)})")
    lines += [data_source(bit, changes, vdd) for bit in range(BITS)]
    lines += register_lines(".nodeset", registers, vdd, codes[0])
    lines.append(f".option {options}")
    source = (f"alter @vclk[pulse] = [ {vdd:g} 0 $clock_delay {nanoseconds(EDGE)} {nanoseconds(EDGE)} "
              f"$clock_width {nanoseconds(PERIOD)} ]")

    def measured(stop, k):
        # run to stop, then correct the source by the pin's rising edge k and its high time
        nominal, pin_high = nanoseconds(rising_edge(k - 2)), nanoseconds(high)
        return [source, f"tran {nanoseconds(step)} {nanoseconds(stop)}",
                f"meas tran pin_rise when v(clk)={vdd / 2:g} rise={k}",
                f"meas tran pin_fall when v(clk)={vdd / 2:g} fall={k}",
                f"let clock_miss = abs({nominal} - pin_rise) + abs({pin_high} - (pin_fall - pin_rise))",
                f"let next_delay = $clock_delay + ({nominal} - pin_rise)",
                f"let next_width = $clock_width + ({pin_high} - (pin_fall - pin_rise))",
                'set clock_delay = "$&next_delay"', 'set clock_width = "$&next_width"',
                f"echo {CALIBRATION} $&clock_miss $clock_delay $clock_width"]

    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              "save " + " ".join(record_names(probes)[1:]),
              f"set clock_delay = {delay:.6e}", f"set clock_width = {width:.6e}"]
    # The first pass measures the first edge, which moves the source by about 350 ps. That edge
    # follows the operating point, not a low phase, so the second pass measures the loading edge:
    # corrected once from a start 350 ps off, it left the high time 4 ps off at ss, 1.08 V, -40 C
    # with CLK high 1 ns. A source that still misses fails in pin_edges, which allows TOLERANCE.
    lines += measured(rising_edge(-1) + high + CALIBRATION_TAIL, 1)
    lines += measured(rising_edge(0) + high + CALIBRATION_TAIL, 2)
    lines += [source, f"tran {nanoseconds(step)} {nanoseconds(stop_time(changes))}"]
    lines += [f"wrdata {record} " + " ".join(record_names(probes)[1:]), f"echo {FINISHED}", ".endc", ".end", ""]
    return "\n".join(lines)


def static_names(registers):
    return ["supply_start", "supply_end", "clock_pin"] + [f"register{bit}" for bit in range(len(registers))]


def static_deck(header, netlist, ports, vdd, registers, driver, states):
    """Supply current with CLK held through the clock driver and D and the register at a code, for
    each (label, clock level 0 or 1, code) of states. alterparam and reset set the clock source, D
    and the register's .ic for each state. The first point of the transient is the operating point
    while .ic holds the register, and its last point, SETTLE later, the state that the register then
    holds by itself."""
    lines = circuit(f"{CELL} supply current, CLK held", header, netlist, ports, vdd)
    lines += driver
    lines += ["Xdriver clkin clkdrive vdd 0 strip_clock_driver", "Vpin clkdrive clk 0"]
    lines.append(".param clock=0 " + " ".join(f"b{k}=0" for k in range(BITS)))
    lines += [f"Vclk clkin 0 {{(1-clock)*{vdd:g}}}"] + [f"Vd{k} d{k} 0 {{b{k}*{vdd:g}}}" for k in range(BITS)]
    lines += register_lines(".ic", registers, vdd)
    lines.append(".option klu noinit")
    lines += [".control", "set numdgt=8"]
    names = static_names(registers)
    for label, clock, code in states:
        lines += [f"alterparam clock={int(clock)}"] + [f"alterparam b{k}={(code >> k) & 1}" for k in range(BITS)]
        lines += ["reset", f"tran {nanoseconds(SETTLE / 100)} {nanoseconds(SETTLE)}", f"echo run {label} $curplot",
                  "let last = length(time) - 1", "let supply_start = -i(vdd)[0]", "let supply_end = -i(vdd)[$&last]",
                  "let clock_pin = v(clk)[$&last]"]
        lines += [f"let register{bit} = v(x1.{output})[$&last]" for bit, (output, _) in enumerate(registers)]
        lines += print_lines(names)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# NGSPICE OUTPUT

def read_truth(text, codes, registers=(), vdd=None):
    """Output voltages of each code's operating point: code -> (SWP, SWN) arrays. With registers, the
    register outputs that the run printed must hold each code."""
    found = {}
    for label, lines in split_runs(text).items():
        values = {}
        for line in lines:
            if not line.lower().startswith("v("):
                continue
            match = VALUE_LINE.fullmatch(line)
            if not match or label is None:
                raise Failure(f"ngspice output line is garbled: '{line}'")
            values[match.group(1).lower()] = number(match.group(2), line, "voltage")
        if label is not None:
            found[label] = values
    levels = {}
    for code in codes:
        values = found.get(f"code{code}")
        if values is None:
            raise Failure(f"ngspice output holds no operating point for code {code}")
        missing = [f"v({node})" for node in output_nodes() if node not in values]
        if missing:
            raise Failure(f"the operating point of code {code} has no {missing[0]} ({len(missing)} values missing)")
        levels[code] = (np.array([values[f"swp{i}"] for i in range(INDICES)]),
                        np.array([values[f"swn{i}"] for i in range(INDICES)]))
        for bit, (output, _) in enumerate(registers):
            value = values.get(f"x1.{output}")
            if value is None:
                raise Failure(f"the operating point of code {code} has no v(x1.{output})")
            wanted = (code >> bit) & 1
            if not (value > HIGH * vdd if wanted else value < LOW * vdd):
                raise Failure(f"the register output {output} is at {value:g} V at the operating point of code "
                              f"{code}, not at {wanted}")
    return levels


def read_static(text, states, registers, vdd):
    """Supply current (A, out of VDD) at the start and the end of each state of static_deck, by label.
    The CLK pin and the register must hold the levels of the state at the end."""
    runs = split_runs(text)
    currents = {}
    for label, clock, code in states:
        if label not in runs:
            raise Failure(f"ngspice output holds no state {label}")
        try:
            values = read_values("\n".join(runs[label]), static_names(registers))
        except Failure as error:
            raise Failure(f"state {label}: {error}") from None
        levels = [("CLK", values["clock_pin"], clock)]
        levels += [(registers[bit][0], values[f"register{bit}"], (code >> bit) & 1) for bit in range(len(registers))]
        for node, value, wanted in levels:
            if not (value > HIGH * vdd if wanted else value < LOW * vdd):
                raise Failure(f"{node} is at {value:g} V at the end of state {label}, not at {wanted}")
        currents[label] = (values["supply_start"], values["supply_end"])
    return currents


def seconds_per_code(text, count):
    """Wall time of the truth run after ngspice loaded the deck and its models, per code, from the
    elapsed times that rusage printed after each mark."""
    marks = {}
    pending = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith(ELAPSED + " "):
            pending = line[len(ELAPSED) + 1:]
            continue
        match = ELAPSED_LINE.fullmatch(line)
        if match and pending is not None:
            marks[pending] = number(match.group(1), line, "time")
            pending = None
    for mark in ("loaded", "end"):
        if mark not in marks:
            raise Failure(f"ngspice printed no elapsed time at the mark '{mark}' of the truth run")
    spent = marks["end"] - marks["loaded"]
    if spent <= 0:
        raise Failure(f"the truth run's elapsed time does not grow from {marks['loaded']:g} to {marks['end']:g} s")
    return spent / count


def check_finished(text):
    if FINISHED not in text.splitlines():
        raise Failure("ngspice stopped before the end of the timing run")


def check_calibration(text):
    """Misses (s) of the clock calibration runs: the pin's rising edge and high time off their
    nominal values, summed."""
    misses = []
    for line in text.splitlines():
        if line.startswith(CALIBRATION + " "):
            fields = line[len(CALIBRATION) + 1:].split()
            if len(fields) != 3:
                raise Failure(f"the clock calibration line is garbled: '{line}'")
            miss, delay, width = (number(field, line, "time") for field in fields)
            if miss < 0 or delay <= 0 or width <= 0:
                raise Failure(f"the clock calibration gives no delay and width: '{line}'")
            misses.append(miss)
    if not misses:
        raise Failure("ngspice printed no calibration of the clock source")
    return misses


def read_record(path, names, minimum):
    """Columns of a wrdata file with one time column and a header of vector names."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise Failure(f"waveform file {path}: {error.strerror or error}")
    if not lines:
        raise Failure(f"waveform file {path} is empty")
    header = lines[0].split()
    for name in names:
        if name not in header:
            raise Failure(f"waveform file {path} has no column {name}")
    rows = []
    for line_number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            row = []
        if len(row) != len(header):
            raise Failure(f"waveform file {path} line {line_number} is garbled: '{line}'")
        if not all(math.isfinite(value) for value in row):
            raise Failure(f"waveform file {path} line {line_number} holds a value that is not finite")
        rows.append(row)
    if len(rows) < minimum:
        raise Failure(f"waveform file {path} holds {len(rows)} points, fewer than {minimum}")
    data = np.array(rows)
    columns = {name: data[:, header.index(name)] for name in names}
    if np.any(np.diff(columns["time"]) < 0):
        raise Failure(f"waveform file {path}: time runs backwards")
    return columns


def read_timing_record(path, setup, hold, probes=(), step=STEP):
    stop = stop_time(schedule(setup, hold))
    columns = read_record(path, record_names(probes), int(stop / step))
    if columns["time"][-1] < stop * (1 - 1e-9):
        raise Failure(f"the record ends at {columns['time'][-1] * 1e9:g} ns, before {stop * 1e9:g} ns")
    return columns


# FIGURES

def truth_errors(levels, table, vdd):
    """(code, output) pairs that are not at the level of the table, undecided ones included."""
    errors = 0
    for code, (swp, swn) in levels.items():
        expected = np.array(table[code], dtype=bool)
        for values, wanted in ((np.asarray(swp), expected), (np.asarray(swn), ~expected)):
            high = values > HIGH * vdd
            low = values < LOW * vdd
            errors += int(np.sum(~np.where(wanted, high, low)))
    return errors


def half_crossings(time, wave, level):
    """Times at which a waveform rises through level and at which it falls through it."""
    above = wave >= level
    rising, falling = [], []
    for i in np.flatnonzero(above[1:] != above[:-1]):
        moment = time[i] + (level - wave[i]) / (wave[i + 1] - wave[i]) * (time[i + 1] - time[i])
        (rising if above[i + 1] else falling).append(moment)
    return np.array(rising), np.array(falling)


def pin_edges(time, clock, vdd, high, count):
    """The 50 % times of the rising pin edges 0 to count - 1 and of the falling edge after each but
    the last, each checked against its nominal time and the high time. The first rising edge, before
    edge 0, must be there but is not checked."""
    rising, falling = half_crossings(time, clock, vdd / 2)
    if len(rising) != count + 1:
        raise Failure(f"CLK rises {len(rising)} times in the record, not {count + 1}")
    if np.any(falling < rising[0]):
        raise Failure("CLK falls before its first rising edge")
    if np.sum(falling < rising[1]) != 1:
        raise Failure("CLK does not fall once between its first rising edge and edge 0")
    rising = rising[1:]
    for k, moment in enumerate(rising):
        off = moment - rising_edge(k)
        if abs(off) > TOLERANCE:
            raise Failure(f"rising CLK edge {k} is at {moment * 1e9:.4f} ns, {off * 1e12:+.1f} ps from its "
                          f"nominal {rising_edge(k) * 1e9:g} ns")
    falls = []
    for k in range(count - 1):
        inside = falling[(falling > rising[k]) & (falling < rising[k + 1])]
        if len(inside) != 1:
            raise Failure(f"CLK falls {len(inside)} times between rising edges {k} and {k + 1}")
        off = inside[0] - rising[k] - high
        if abs(off) > TOLERANCE:
            raise Failure(f"CLK is high for {(inside[0] - rising[k]) * 1e9:.4f} ns after rising edge {k}, "
                          f"{off * 1e12:+.1f} ps from --high {high * 1e9:g} ns")
        falls.append(inside[0])
    return rising, np.array(falls)


def data_crossings(time, columns, vdd, changes):
    """50 % times of the D pins that move at each change."""
    moments = [[] for _ in changes]
    for bit in range(BITS):
        rising, falling = half_crossings(time, columns[f"v(d{bit})"], vdd / 2)
        found = np.sort(np.concatenate((rising, falling)))
        flips = [index for index, change in enumerate(changes) if ((change.old ^ change.new) >> bit) & 1]
        if len(found) != len(flips):
            raise Failure(f"v(d{bit}) crosses half VDD {len(found)} times, not {len(flips)}")
        for index, moment in zip(flips, found):
            moments[index].append(moment)
    if any(not found for found in moments):
        raise Failure("a change of the schedule moves no D pin")
    return moments


def pair_states(time, swp, swn, moment, vdd):
    """State of every pair at one moment: 1, 0, or None when undecided."""
    states = []
    for p, n in zip(swp, swn):
        high = np.interp(moment, time, p)
        low = np.interp(moment, time, n)
        if high > HIGH * vdd and low < LOW * vdd:
            states.append(1)
        elif high < LOW * vdd and low > HIGH * vdd:
            states.append(0)
        else:
            states.append(None)
    return states


def excursions(time, swp, swn, start, stop, states, vdd):
    """Pairs that leave the levels of their states at any moment from start to stop."""
    inside = (time > start) & (time < stop)
    count = 0
    for p, n, state in zip(swp, swn, states):
        high, low = (p, n) if state else (n, p)
        highs = np.concatenate((np.interp([start, stop], time, high), high[inside]))
        lows = np.concatenate((np.interp([start, stop], time, low), low[inside]))
        if np.any(highs <= HIGH * vdd) or np.any(lows >= LOW * vdd):
            count += 1
    return count


def crossings(time, swp, swn, start, stop):
    """(time, level) of each point where SWP and SWN cross between start and stop."""
    inside = np.flatnonzero((time >= start) & (time <= stop))
    t, p, n = time[inside], swp[inside], swn[inside]
    difference = p - n
    found = []
    for i in range(len(t) - 1):
        a, b = difference[i], difference[i + 1]
        if (a < 0 <= b) or (a >= 0 > b):
            found.append(cubic_crossing(t, p, n, i))
    return found


def cubic_crossing(t, p, n, i):
    """(time, level) where SWP and SWN cross between samples i and i + 1. Cubics through the two
    samples on either side follow the curved edges, where a straight line between the samples puts
    the level 0.0045 of VDD low at a largest step of 200 ps."""
    lo = max(0, min(i - 1, len(t) - 4))
    hi = min(len(t), lo + 4)
    if hi - lo < 4:
        fraction = (p[i] - n[i]) / ((p[i] - n[i]) - (p[i + 1] - n[i + 1]))
        return t[i] + fraction * (t[i + 1] - t[i]), p[i] + fraction * (p[i + 1] - p[i])
    origin, scale = t[i], t[i + 1] - t[i]
    x = (t[lo:hi] - origin) / scale
    rising = np.polyfit(x, p[lo:hi], 3)
    falling = np.polyfit(x, n[lo:hi], 3)
    roots = np.roots(rising - falling)
    inside = [root.real for root in roots if abs(root.imag) < 1e-9 and -1e-9 <= root.real <= 1 + 1e-9]
    if not inside:
        raise Failure(f"the pair's cubics do not cross between {t[i] * 1e9:.4f} and {t[i + 1] * 1e9:.4f} ns")
    root = min(inside, key=lambda value: abs(value - 0.5))
    return origin + root * scale, float(np.polyval(rising, root))


def charge(time, current, start, stop):
    """Integral of a current from start to stop."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise Failure(f"the record does not hold {start * 1e9:g} to {stop * 1e9:g} ns")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    return float(np.sum((i[1:] + i[:-1]) / 2 * np.diff(t)))


def whole_periods(time, start):
    """End of the whole clock periods of a record from start."""
    periods = math.floor((time[-1] - start) / PERIOD + 1e-9)
    if periods < 1 or start < time[0]:
        raise Failure("the record holds no whole clock period for the mean current")
    return start + periods * PERIOD


def mean_current(time, current, start):
    """Mean of a current over the whole clock periods of the record from start."""
    stop = whole_periods(time, start)
    return charge(time, current, start, stop) / (stop - start)


def current_window(time):
    """Start and end of the whole clock periods of a record from a quarter period before rising edge 1,
    over which idd is the mean."""
    start = rising_edge(1) - CURRENT_LEAD
    return start, whole_periods(time, start)


def supply_current(columns):
    """Mean current out of VDD over current_window, in A."""
    return -mean_current(columns["time"], columns["i(vdd)"], current_window(columns["time"])[0])


def pair_crossings(columns, vdd, setup, hold, high):
    """(time, level) of each crossing of each pair in the window of each change, from its capturing
    rising edge to the next, by (edge, pair)."""
    time = columns["time"]
    changes = schedule(setup, hold)
    rising, _ = pin_edges(time, columns["v(clk)"], vdd, high, changes[-1].edge + 2)
    return {(change.edge, pair): crossings(time, columns[f"v(swp{pair})"], columns[f"v(swn{pair})"],
                                           rising[change.edge], rising[change.edge + 1])
            for change in changes for pair in range(INDICES)}


def timing_figures(columns, vdd, setup, hold, high, table):
    """Figures of a timing record. Each change is judged over the window from its capturing rising
    edge to the next: while CLK is high every pair must hold the old code, before the next edge it
    must show the new one, and only the pairs that change may cross, once each. The crossing figures
    are None when no pair crosses in any window."""
    time = columns["time"]
    changes = schedule(setup, hold)
    rising, falling = pin_edges(time, columns["v(clk)"], vdd, high, changes[-1].edge + 2)
    swp = np.array([columns[f"v(swp{i})"] for i in range(INDICES)])
    swn = np.array([columns[f"v(swn{i})"] for i in range(INDICES)])
    crossed = pair_crossings(columns, vdd, setup, hold, high)
    errors = 0
    delays, skews, levels = [], [], []
    for change in changes:
        start, fall, stop = rising[change.edge], falling[change.edge], rising[change.edge + 1]
        old, new = table[change.old], table[change.new]
        errors += excursions(time, swp, swn, start, fall - SAMPLE_LEAD, old, vdd)
        after = pair_states(time, swp, swn, stop - SAMPLE_LEAD, vdd)
        errors += sum(state != wanted for state, wanted in zip(after, new))
        times = []
        for pair in range(INDICES):
            found = crossed[change.edge, pair]
            expected = int(old[pair] != new[pair])
            if len(found) != expected:
                errors += 1
            if expected:
                times += [moment for moment, _ in found]
                levels += [level / vdd for _, level in found]
        if times:
            delays.append(max(times) - fall)
            skews.append(max(times) - min(times))
    moments = data_crossings(time, columns, vdd, changes)
    setups = [rising[change.edge] - max(found) for change, found in zip(changes, moments) if change.kind == "setup"]
    holds = [min(found) - rising[change.edge - 1] for change, found in zip(changes, moments) if change.kind == "hold"]
    return {"code_errors": errors,
            "clk_to_switch_ns": max(delays) * 1e9 if delays else None,
            "skew_ps": max(skews) * 1e12 if skews else None,
            "crossing": min(levels) if levels else None,
            "idd_ua": supply_current(columns) * 1e6,
            "high_ns": float(np.min(falling - rising[:-1])) * 1e9,
            "setup_ns": min(setups) * 1e9,
            "hold_ns": min(holds) * 1e9}


# BENCH

def read_strip(netlist):
    """(text, ports, registers) of the strip's netlist."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise Failure(f"netlist {netlist}: {error.strerror or error}")
    return text, strip_ports(text), register_nodes(text)


def netlist_copy(folder, netlist):
    """(copy, text, ports, registers) of the strip's netlist, copied into folder, as the extraction
    may be written again while the runs go on."""
    text, ports, registers = read_strip(netlist)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / Path(netlist).name
    copy.write_text(text)
    return copy, text, ports, registers


def setting():
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = supply_voltage()
    _, ports, registers = read_strip(netlist)
    folder.mkdir(parents=True, exist_ok=True)
    return folder, header, netlist, ports, registers, vdd


def truth():
    folder, header, netlist, ports, registers, vdd = setting()
    table = simulate_table()
    codes = truth_codes()
    (folder / "strip_truth.sp").write_text(truth_deck(header, netlist, ports, vdd, codes, registers))
    text = run_ngspice(folder, "strip_truth.sp")
    levels = read_truth(text, codes, registers, vdd)
    return {"truth_errors": truth_errors(levels, table, vdd), "truth_codes": len(codes),
            "truth_seconds_per_code": seconds_per_code(text, len(codes))}


def timing_record(folder, header, netlist, ports, registers, vdd, setup, hold, high, probes=(),
                  ngspice=run_ngspice, codes=CARRY, step=STEP, options=TIMING_OPTIONS):
    """Record columns of one run of the timing deck in folder."""
    check_times(setup, hold, high)
    driver = read_driver()
    (folder / RECORD).unlink(missing_ok=True)
    deck = timing_deck(header, netlist, ports, vdd, setup, hold, high, registers, driver, RECORD, probes,
                       codes, step, options)
    (folder / "strip_timing.sp").write_text(deck)
    text = ngspice(folder, "strip_timing.sp")
    check_calibration(text)
    check_finished(text)
    return read_timing_record(folder / RECORD, setup, hold, probes, step)


def run_timing(folder, header, netlist, ports, registers, vdd, setup, hold, high, table, probes=(),
               ngspice=run_ngspice, step=STEP):
    """Figures and record columns of one timing run in folder."""
    columns = timing_record(folder, header, netlist, ports, registers, vdd, setup, hold, high, probes, ngspice,
                            step=step)
    return timing_figures(columns, vdd, setup, hold, high, table), columns


def timing(setup, hold, high):
    check_times(setup, hold, high)
    folder, header, netlist, ports, registers, vdd = setting()
    figures, _ = run_timing(folder, header, netlist, ports, registers, vdd, setup, hold, high, simulate_table())
    return figures


def main(argv):
    parser = argparse.ArgumentParser(description=f"truth table and timing bench of {CELL}")
    modes = parser.add_subparsers(dest="mode", required=True)
    modes.add_parser("truth", help="operating points with CLK low against the Verilog table")
    timed = modes.add_parser("timing", help="one transient across the major carry")
    timed.add_argument("--setup", type=float, required=True,
                       help="D change before its capturing rising edge at the pins (ns, may be negative)")
    timed.add_argument("--hold", type=float, required=True,
                       help="D change after the rising edge before its capturing one (ns, may be negative)")
    timed.add_argument("--high", type=float, required=True, help="CLK high time at the pin (ns)")
    arguments = parser.parse_args(argv)
    try:
        if arguments.mode == "truth":
            result = truth()
        else:
            result = timing(arguments.setup * 1e-9, arguments.hold * 1e-9, arguments.high * 1e-9)
    except Failure as error:
        print(f"strip_bench: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if value is not None:
            print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    if any(value is None for value in result.values()):
        print("strip_bench: no pair crosses at any edge, so the crossing figures are missing", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
