#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wastile.bias_bench import (CELL, NOMINAL, OUTPUT_DROP, REFERENCE, instance_line, netlist_ports,  # noqa: E402
                                node_of, printout)
from wastile.signoff_environment import environment, supply_voltage  # noqa: E402
from wastile.spice import Failure, run_ngspice  # noqa: E402

DECK = "bias_startup.sp"
RECORD = "bias_startup.txt"
RAMP = 2e-6             # supply from 0 to VDD
STOP = 12e-6
STEP = 20e-9
SETTLED = 0.01          # of the current at the end of the record
TAIL = 1e-6             # the end value is the mean over the last microsecond
# The user's sink: 10 uA that fades out below 30 mV on the pin, as a mirror's output would. An
# ideal source would pull IREF far below VSS while the block is off.
COMPLIANCE = 0.03


def deck(header, netlist, ports, vdd):
    lines = [f"* {CELL} start-up from a supply ramp", f".include {header}", f".include {netlist}",
             f"Vdd vdd 0 pwl(0 0 {RAMP:.6g} {vdd})",
             f"Bsink iref 0 i = {REFERENCE:.6g} * (1 - exp(-max(v(iref), 0) / {COMPLIANCE:g}))"]
    for depth in NOMINAL:
        for side in "PN":
            node = node_of(f"OUT{side}{depth}")
            lines.append(f"V{node} {node} vdd dc {-OUTPUT_DROP:g}")
    lines.append(instance_line(ports))
    # Trapezoidal integration leaves the pins' currents ringing from step to step on this
    # stiff circuit, by 3 % on the 8-deep stack; gear does not.
    lines.append(".option method=gear")
    columns = " ".join(f"i(v{node_of(f'OUTP{depth}')}) i(v{node_of(f'OUTN{depth}')})" for depth in NOMINAL)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran {STEP:.6g} {STOP:.6g}",
              f"wrdata {RECORD} {columns} v(iref)", ".endc", ".end", ""]
    return "\n".join(lines)


def read_record(path):
    """Time and, by depth, the current drawn in at the OUTP and OUTN pins of each source, and V(IREF)."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise Failure(f"the start-up record {path} cannot be read: {error}")
    if len(lines) < 3:
        raise Failure(f"the start-up record {path} holds no samples")
    width = 2 + 2 * len(NOMINAL)
    rows = []
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != width:
            raise Failure(f"start-up record line has {len(fields)} columns, not {width}: '{line.strip()}'")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise Failure(f"start-up record line is garbled: '{line.strip()}'")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise Failure("the start-up record holds a value that is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise Failure("the start-up record's time does not rise")
    currents = {depth: -(data[:, 1 + 2 * k] + data[:, 2 + 2 * k]) for k, depth in enumerate(NOMINAL)}
    return time, currents, data[:, -1]


def end_value(time, current):
    return float(np.mean(current[time >= time[-1] - TAIL]))


def settle_time(time, current):
    """The last time at which the current is more than SETTLED from its value at the end."""
    final = end_value(time, current)
    if final <= 0:
        return float(time[-1])
    outside = np.nonzero(np.abs(current - final) > SETTLED * final)[0]
    if len(outside) == 0:
        return float(time[0])
    last = outside[-1]
    return float(time[min(last + 1, len(time) - 1)])


def figures(time, currents, iref):
    if time[-1] < STOP * 0.99:
        raise Failure(f"the start-up record ends at {time[-1] * 1e6:.3g} us, before {STOP * 1e6:g} us")
    ratios = {depth: end_value(time, currents[depth]) / NOMINAL[depth] for depth in NOMINAL}
    lowest = min(NOMINAL, key=lambda depth: (ratios[depth], depth))
    return {"startup_min_ratio": ratios[lowest], "startup_min_depth": lowest,
            "startup_us": max(settle_time(time, currents[depth]) for depth in NOMINAL) * 1e6,
            "startup_iref_v": float(iref[-1])}


def bench():
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = supply_voltage(OUTPUT_DROP)
    ports = netlist_ports(netlist)
    folder.mkdir(parents=True, exist_ok=True)
    record = folder / RECORD
    if record.exists():
        record.unlink()
    (folder / DECK).write_text(deck(header, netlist, ports, vdd))
    run_ngspice(folder, DECK)
    return figures(*read_record(record))


def main(argv):
    parser = argparse.ArgumentParser(description=f"start-up of {CELL} from a supply ramp")
    parser.parse_args(argv)
    try:
        result = bench()
    except Failure as error:
        print(f"bias_startup: {error}", file=sys.stderr)
        return 1
    for line in printout(result):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
