#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wastile.ngspice import logical_lines, number, run_ngspice, split_runs  # noqa: E402
from wastile.signoff_environment import environment, supply_voltage  # noqa: E402
from wastile.strip_table import BINARY, INDICES, simulate_table  # noqa: E402
from wastile.switch_order import Failure  # noqa: E402

CELL = "dac8_strip"
BITS = 8

# 39.5 fF is the largest wiring capacitance of a switch track (SWP[178]) in the extracted
# array_16x16, and 7.5 fF the gate charge of one steering pair (nfet_01v8_lvt, 2 x 4/0.15) over a
# 1.2 V swing with its source held, both at tt
LOAD = 47e-15

HIGH = 0.9              # of VDD
LOW = 0.1
PERIOD = 10e-9
EDGE = 50e-12           # CLK and D edges, 0 to 100 %
SAMPLE_LEAD = 100e-12   # state samples ahead of a CLK edge
BEFORE = 0x7F           # either side of the major carry
AFTER = 0x80
LATEST_CHANGE = PERIOD / 2 - SAMPLE_LEAD - EDGE / 2     # D settled before the falling-edge sample
# Each clock period of the mean current starts and ends a quarter period before a rising edge, where
# neither CLK nor D moves.
CURRENT_START = PERIOD / 4
# Largest time step. At 2 ps the crossings move by less than 0.4 ps and the run takes three and a
# half times as long.
STEP = 10e-12

INDEX = re.compile(r"\[([0-9]+)\]")
VALUE_LINE = re.compile(r"v\(sw([pn])([0-9]+)\)\s*=\s*(\S+)", re.I)
FINISHED = "strip timing finished"


# CODES

def truth_codes():
    """Every value of D[7:4] with D[3:0] = 0, then a walking one on D[3:0] under D[7:4] = 0 and 15."""
    codes = [level << BINARY for level in range(2 ** (BITS - BINARY))]
    for level in (0, 2 ** (BITS - BINARY) - 1):
        codes += [(level << BINARY) | (1 << bit) for bit in range(BINARY)]
    return codes


def schedule(earliest, latest):
    """(time, old code, new code) of each D change, in seconds. The first rising CLK edge is at half
    a period and the record starts with CLK low, so BEFORE is taken before it."""
    codes = (BEFORE, AFTER, BEFORE, AFTER, BEFORE)
    offsets = (earliest, earliest, latest, latest)
    return [(PERIOD / 2 + k * PERIOD + offset, codes[k], codes[k + 1]) for k, offset in enumerate(offsets)]


def stop_time(changes):
    # a whole period after the last window closes
    return PERIOD / 2 + (len(changes) + 1) * PERIOD


def check_times(earliest, latest):
    for name, value in (("earliest", earliest), ("latest", latest)):
        if not math.isfinite(value) or not 0 <= value <= LATEST_CHANGE:
            raise Failure(f"--{name} {value * 1e9:g} ns is not in 0 to {LATEST_CHANGE * 1e9:g} ns "
                          "after the rising edge")
    if earliest > latest:
        raise Failure(f"--earliest {earliest * 1e9:g} ns is after --latest {latest * 1e9:g} ns")


# NETLIST

def strip_ports(text):
    for line in logical_lines(text):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == CELL:
            return [field for field in fields[2:] if "=" not in field]
    raise Failure(f"the netlist holds no subcircuit {CELL}")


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

def truth_deck(header, netlist, ports, vdd, codes):
    lines = circuit(f"{CELL} truth table, CLK low", header, netlist, ports, vdd)
    lines += ["Vclk clk 0 0"] + [f"Vd{k} d{k} 0 0" for k in range(BITS)]
    lines += [".control", "set numdgt=8"]
    names = [f"v({node})" for node in output_nodes()]
    for code in codes:
        lines += [f"alter vd{k} dc = {vdd if (code >> k) & 1 else 0}" for k in range(BITS)]
        lines += ["op", f"echo run code{code} $curplot"] + print_lines(names)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def nanoseconds(value):
    return f"{value * 1e9:.4f}n"


def data_source(bit, changes, vdd):
    def level(code):
        return f"{vdd:g}" if (code >> bit) & 1 else "0"

    points = [f"0 {level(changes[0][1])}"]
    for time, old, new in changes:
        if level(old) != level(new):
            points += [f"{nanoseconds(time - EDGE / 2)} {level(old)}", f"{nanoseconds(time + EDGE / 2)} {level(new)}"]
    return f"Vd{bit} d{bit} 0 pwl({' '.join(points)})"


def timing_deck(header, netlist, ports, vdd, changes, record):
    lines = circuit(f"{CELL} timing across the major carry", header, netlist, ports, vdd)
    # 50 % points: rising at half a period, falling at whole periods
    lines.append(f"Vclk clk 0 pulse(0 {vdd} {nanoseconds(PERIOD / 2 - EDGE / 2)} {nanoseconds(EDGE)} "
                 f"{nanoseconds(EDGE)} {nanoseconds(PERIOD / 2 - EDGE)} {nanoseconds(PERIOD)})")
    lines += [data_source(bit, changes, vdd) for bit in range(BITS)]
    names = ["v(clk)"] + [f"v({node})" for node in output_nodes()] + ["i(vdd)"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              f"tran {nanoseconds(STEP)} {nanoseconds(stop_time(changes))}",
              f"wrdata {record} " + " ".join(names), f"echo {FINISHED}", ".endc", ".end", ""]
    return "\n".join(lines)


# NGSPICE OUTPUT

def read_truth(text, codes):
    """Output voltages of each code's operating point: code -> (SWP, SWN) arrays."""
    found = {}
    for label, lines in split_runs(text).items():
        values = {}
        for line in lines:
            if not line.lower().startswith("v("):
                continue
            match = VALUE_LINE.fullmatch(line)
            if not match or label is None:
                raise Failure(f"ngspice output line is garbled: '{line}'")
            values[match.group(1).lower(), int(match.group(2))] = number(match.group(3), line, "voltage")
        if label is not None:
            found[label] = values
    levels = {}
    for code in codes:
        values = found.get(f"code{code}")
        if values is None:
            raise Failure(f"ngspice output holds no operating point for code {code}")
        missing = [f"v(sw{side}{i})" for side in "pn" for i in range(INDICES) if (side, i) not in values]
        if missing:
            raise Failure(f"the operating point of code {code} has no {missing[0]} ({len(missing)} values missing)")
        levels[code] = (np.array([values["p", i] for i in range(INDICES)]),
                        np.array([values["n", i] for i in range(INDICES)]))
    return levels


def check_finished(text):
    if FINISHED not in text.splitlines():
        raise Failure("ngspice stopped before the end of the timing run")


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


def clock_edges(time, clock, vdd):
    """Times of the 50 % points of the rising and of the falling CLK edges."""
    above = clock >= vdd / 2
    rising, falling = [], []
    for i in np.flatnonzero(above[1:] != above[:-1]):
        moment = time[i] + (vdd / 2 - clock[i]) / (clock[i + 1] - clock[i]) * (time[i + 1] - time[i])
        (rising if above[i + 1] else falling).append(moment)
    return np.array(rising), np.array(falling)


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


def crossings(time, swp, swn, start, stop):
    """(time, level) of each point where SWP and SWN cross between start and stop."""
    inside = np.flatnonzero((time >= start) & (time <= stop))
    t, p, n = time[inside], swp[inside], swn[inside]
    difference = p - n
    found = []
    for i in range(len(t) - 1):
        a, b = difference[i], difference[i + 1]
        if (a < 0 <= b) or (a >= 0 > b):
            fraction = a / (a - b)
            found.append((t[i] + fraction * (t[i + 1] - t[i]), p[i] + fraction * (p[i + 1] - p[i])))
    return found


def mean_current(time, current, start):
    """Mean of a current over the whole clock periods of the record from start."""
    periods = math.floor((time[-1] - start) / PERIOD + 1e-9)
    if periods < 1 or start < time[0]:
        raise Failure("the record holds no whole clock period for the mean current")
    stop = start + periods * PERIOD
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    return float(np.sum((i[1:] + i[:-1]) / 2 * np.diff(t)) / (stop - start))


def timing_figures(time, clock, swp, swn, supply, vdd, changes, table):
    """Figures of the timing run. supply is the current through the supply source, negative when
    it delivers. The crossing figures are None when no pair crosses at any edge."""
    rising, falling = clock_edges(time, clock, vdd)
    errors = 0
    delays, skews, levels = [], [], []
    for moment, old, new in changes:
        later = falling[falling > moment]
        if not later.size:
            raise Failure(f"no falling CLK edge follows the change at {moment * 1e9:g} ns")
        fall = later[0]
        after = rising[rising > fall]
        if not after.size:
            raise Failure(f"no rising CLK edge follows the falling edge at {fall * 1e9:g} ns")
        rise = after[0]
        before_states = pair_states(time, swp, swn, fall - SAMPLE_LEAD, vdd)
        after_states = pair_states(time, swp, swn, rise - SAMPLE_LEAD, vdd)
        errors += sum(state != wanted for state, wanted in zip(before_states, table[old]))
        errors += sum(state != wanted for state, wanted in zip(after_states, table[new]))
        times = []
        for pair in range(len(swp)):
            found = crossings(time, swp[pair], swn[pair], fall, rise)
            # a pair that keeps its state and crosses has glitched
            expected = 1 if table[old][pair] != table[new][pair] else 0
            if len(found) != expected:
                errors += 1
            if expected:
                times += [t for t, _ in found]
                levels += [level / vdd for _, level in found]
        if times:
            delays.append(max(times) - fall)
            skews.append(max(times) - min(times))
    return {"code_errors": errors,
            "clk_to_switch_ns": max(delays) * 1e9 if delays else None,
            "skew_ps": max(skews) * 1e12 if skews else None,
            "crossing": min(levels) if levels else None,
            "idd_ua": -mean_current(time, supply, CURRENT_START) * 1e6}


# BENCH

def setting():
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = supply_voltage()
    try:
        ports = strip_ports(Path(netlist).read_text())
    except OSError as error:
        raise Failure(f"netlist {netlist}: {error.strerror or error}")
    folder.mkdir(parents=True, exist_ok=True)
    return folder, header, netlist, ports, vdd


def truth():
    folder, header, netlist, ports, vdd = setting()
    table = simulate_table()
    codes = truth_codes()
    (folder / "strip_truth.sp").write_text(truth_deck(header, netlist, ports, vdd, codes))
    levels = read_truth(run_ngspice(folder, "strip_truth.sp"), codes)
    return {"truth_errors": truth_errors(levels, table, vdd), "truth_codes": len(codes)}


def timing(earliest, latest):
    check_times(earliest, latest)
    folder, header, netlist, ports, vdd = setting()
    table = simulate_table()
    changes = schedule(earliest, latest)
    record = "strip_timing.txt"
    (folder / record).unlink(missing_ok=True)
    (folder / "strip_timing.sp").write_text(timing_deck(header, netlist, ports, vdd, changes, record))
    check_finished(run_ngspice(folder, "strip_timing.sp"))
    names = ["time", "v(clk)"] + [f"v({node})" for node in output_nodes()] + ["i(vdd)"]
    columns = read_record(folder / record, names, int(stop_time(changes) / STEP))
    if columns["time"][-1] < stop_time(changes) * (1 - 1e-9):
        raise Failure(f"the record ends at {columns['time'][-1] * 1e9:g} ns, before {stop_time(changes) * 1e9:g} ns")
    swp = np.array([columns[f"v(swp{i})"] for i in range(INDICES)])
    swn = np.array([columns[f"v(swn{i})"] for i in range(INDICES)])
    return timing_figures(columns["time"], columns["v(clk)"], swp, swn, columns["i(vdd)"], vdd, changes, table)


def main(argv):
    parser = argparse.ArgumentParser(description=f"truth table and timing bench of {CELL}")
    modes = parser.add_subparsers(dest="mode", required=True)
    modes.add_parser("truth", help="operating points with CLK low against the Verilog table")
    timed = modes.add_parser("timing", help="one transient across the major carry")
    timed.add_argument("--earliest", type=float, required=True, help="earliest D change after a rising CLK edge (ns)")
    timed.add_argument("--latest", type=float, required=True, help="latest D change after a rising CLK edge (ns)")
    arguments = parser.parse_args(argv)
    try:
        if arguments.mode == "truth":
            result = truth()
        else:
            result = timing(arguments.earliest * 1e-9, arguments.latest * 1e-9)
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
