#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wastile import spice  # noqa: E402
from wastile.signoff_environment import environment, supply_voltage  # noqa: E402
from wastile.spice import Failure, logical_lines, run_ngspice, split_runs  # noqa: E402

CELL = "bias_check"
DECK = "bias_check.sp"
RUN = "bias"

# nominal current of each source by stack depth; depth 1 is the unary source
NOMINAL = {1: 64e-6, 2: 32e-6, 4: 16e-6, 8: 8e-6, 16: 4e-6}
STACKS = (2, 4, 8, 16)
UNARY_CELLS = 15
FULL_SCALE = 1.02e-3
REFERENCE = 10e-6        # sunk out of IREF
OUTPUT_DROP = 0.255      # OUTP and OUTN below the supply, the full-scale swing
# First guess of IREF, of VDD. Without it ngspice settles at some points (bias_check's schematic
# at fs, 1.08 V, -40 C and fs, 1.32 V, 125 C) on a solution of the cascode bias loop that only an
# ideal sink allows: IREF a hundred volts or more below VSS and every source 40 % or more low.
IREF_GUESS = 0.5

PORTS = ["IREF", "VDD", "VSS"] + [f"OUT{side}{depth}" for depth in NOMINAL for side in "PN"]


# NETLIST

def cell_ports(text):
    for line in logical_lines(text):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == CELL:
            return [field for field in fields[2:] if "=" not in field]
    raise Failure(f"the netlist holds no subcircuit {CELL}")


def netlist_ports(netlist):
    try:
        return cell_ports(Path(netlist).read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise Failure(f"netlist {netlist}: {getattr(error, 'strerror', None) or error}")


def node_of(port):
    return "0" if port == "VSS" else port.lower()


def instance_line(ports):
    unknown = [port for port in ports if port not in PORTS]
    if unknown:
        raise Failure(f"port {unknown[0]} of {CELL} is not one that the bias bench drives")
    missing = [port for port in PORTS if port not in ports]
    if missing:
        raise Failure(f"{CELL} has no port {missing[0]} ({len(missing)} ports missing)")
    if len(set(ports)) != len(ports):
        raise Failure(f"{CELL} names a port twice")
    return " ".join(["X1"] + [node_of(port) for port in ports] + [CELL])


def output_nodes():
    """Node of each output pin by (side, depth); the voltage source on it is named v and the node."""
    return {(side, depth): node_of(f"OUT{side}{depth}") for depth in NOMINAL for side in "PN"}


def printed_names():
    return ["i(vdd)", "v(iref)"] + [f"i(v{node})" for node in output_nodes().values()]


# DECK

def deck(header, netlist, ports, vdd):
    output = vdd - OUTPUT_DROP
    lines = [f"* {CELL} operating point", f".include {header}", f".include {netlist}", f"Vdd vdd 0 {vdd}",
             f"Iref iref 0 {REFERENCE * 1e6:g}u"]
    lines += [f"V{node} {node} 0 {output:.9g}" for node in output_nodes().values()]
    lines += [instance_line(ports), f".nodeset v(iref)={IREF_GUESS * vdd:.9g}"]
    lines += [".control", "set numdgt=8", "op", f"echo run {RUN} $curplot", "print " + " ".join(printed_names()),
              ".endc", ".end", ""]
    return "\n".join(lines)


# NGSPICE OUTPUT

def read_values(text):
    """The operating-point values of the run, by printed name."""
    runs = split_runs(text)
    if RUN not in runs:
        raise Failure("ngspice output holds no operating point")
    return spice.read_values("\n".join(runs[RUN]), printed_names())


def pin_currents(values):
    """Currents into the chip at each OUTP and OUTN pin by depth, the supply current, and V(IREF).
    A source's branch current runs from its plus node through it, so it is negative where the pin
    takes current in."""
    nodes = output_nodes()
    outp = {depth: -values[f"i(v{nodes['P', depth]})"] for depth in NOMINAL}
    outn = {depth: -values[f"i(v{nodes['N', depth]})"] for depth in NOMINAL}
    return outp, outn, -values["i(vdd)"], values["v(iref)"]


# FIGURES

def percent(value, nominal):
    return 100 * (value / nominal - 1)


def figures(outp, outn, supply, iref, vdd):
    """Figures from the currents into each OUTP and OUTN pin by depth (A), the current drawn from
    VDD (A), the IREF voltage and the supply."""
    given = {"the supply current": supply, "V(IREF)": iref}
    for depth in NOMINAL:
        given[f"the OUTP{depth} current"] = outp.get(depth)
        given[f"the OUTN{depth} current"] = outn.get(depth)
    for name, value in given.items():
        if value is None or not math.isfinite(value):
            raise Failure(f"{name} is missing or not finite")
    if not 0 < iref < vdd:
        raise Failure(f"IREF sits at {iref:.4g} V, outside 0 to {vdd:g} V: no operating point that the pin can reach")
    if supply <= 0:
        raise Failure(f"the VDD source takes in {-supply * 1e6:.4g} uA; the bias block must draw from it")
    currents = {}
    for depth in NOMINAL:
        if outp[depth] <= 0:
            raise Failure(f"OUTP{depth} gives out {-outp[depth] * 1e6:.4g} uA; its source must draw current in")
        currents[depth] = outp[depth] + outn[depth]
        if currents[depth] <= 0:
            raise Failure(f"the source of depth {depth} draws no current in ({currents[depth] * 1e6:.4g} uA)")
    errors = {depth: percent(currents[depth], NOMINAL[depth]) for depth in STACKS}
    worst = STACKS[0]
    for depth in STACKS:
        if abs(errors[depth]) > abs(errors[worst]):
            worst = depth
    full = UNARY_CELLS * currents[1] + sum(currents[depth] for depth in STACKS)
    result = {"unary_error_pct": percent(currents[1], NOMINAL[1]),
              "stack_error_pct": errors[worst],
              "stack_worst_depth": worst,
              "fs_error_pct": percent(full, FULL_SCALE),
              "idd_bias_ua": supply * 1e6,
              "iref_v": iref}
    result.update({f"ratio_{depth}": currents[1] / currents[depth] for depth in STACKS})
    return result


def printout(result):
    return [f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}"
            for name, value in result.items()]


# BENCH

def bench():
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = supply_voltage(OUTPUT_DROP)
    ports = netlist_ports(netlist)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / DECK).write_text(deck(header, netlist, ports, vdd))
    return figures(*pin_currents(read_values(run_ngspice(folder, DECK))), vdd)


def main(argv):
    parser = argparse.ArgumentParser(description=f"operating point of {CELL}: source currents against nominal")
    parser.parse_args(argv)
    try:
        result = bench()
    except Failure as error:
        print(f"bias_bench: {error}", file=sys.stderr)
        return 1
    for line in printout(result):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
