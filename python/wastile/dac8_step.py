#!/usr/bin/env python3
import sys
from collections import namedtuple
from functools import lru_cache
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wastile.bias_bench import IREF_GUESS, REFERENCE  # noqa: E402
from wastile.mesh_reduction import collapse_nets, reduce_resistors  # noqa: E402
from wastile.signoff_environment import environment, supply_voltage  # noqa: E402
from wastile.sizing import LOAD  # noqa: E402
from wastile.spice import Failure, number, read_values, run_ngspice, split_runs  # noqa: E402
from wastile.strip_bench import (AFTER, BEFORE, EDGE, PERIOD, cubic_crossing, half_crossings,  # noqa: E402
                                 nanoseconds, net_names, read_driver, read_record, rising_edge, subcircuits)
from wastile.strip_bench import register_nodes as strip_register_nodes  # noqa: E402
from wastile.strip_table import CODES, INDICES, closed_form  # noqa: E402

CELL = "dac8"
STRIP = "xstrip"
STRIP_CELL = "dac8_strip"
BITS = 8
TOP = CODES - 1

SETUP = 0.5e-9          # stated setup and hold of D at the pins
HOLD = 0.5e-9
HIGH = PERIOD / 2
FINAL = 40e-9           # the final value is Vd this long after the falling edge
GLITCH_WINDOW = 8e-9
BAND = 0.5              # LSB
TOLERANCE = 10e-12      # pin edges, setup and hold against their nominal values
EDGE_SEARCH = 1e-9      # a step's falling CLK edge is looked for this far either side of its nominal time
# The holding sources let go of the register this long after the start, a nanosecond before the first
# rising edge, so that the transient starts from the operating point of 0x7F with the register held.
RELEASE = 1e-9
RELEASE_EDGE = 50e-12
HOLDER_ON = 1.0         # ohm
HOLDER_OFF = 1e12
# The calibration run ends this long after the first falling pin edge, and the record this long
# after the last final value. That value falls on the 50 % point of a falling pin edge, 4 periods
# after its step, where the clock buffer has not moved yet.
TAIL = 0.3e-9
# Largest time step and options. The error that counts is the tolerance: at the default reltol of
# 1e-3 an output near 1.1 V may sit 1.1 mV off, more than the 0.5 LSB band of 1 mV of Vd, and
# settle_ns of the stand-in converter moved from 0.89 to 1.01 ns between steps of 500 and 20 ps. At
# reltol 1e-4 it stayed within 5 ps and glitch_pvs within 0.06 pV s from 500 ps down to 20 ps. On the
# extracted dac8 at tt with its supplies joined, the truncation-error control at its default (trtol 7)
# gave settle_ns, the latch crossing and glitch_pvs within 11 ps, 1.2 ps and 0.9 % of trtol 1, in
# 300 s against 438 s.
# Every operating point goes to dynamic gmin stepping at once (noopiter): on the schematic converter
# the plain Newton iteration failed at every point and spent 100 of its 530 iterations first.
STEP = 500e-12
OPTIONS = "klu noopiter bypass=1 noinit reltol=1e-4"

# The operating points run on the extraction less its weak resistors, with every conductance above
# DC_RATIO of its nodes' total kept; the transient also joins the supplies' pieces.
DC_RATIO = 1e-2
SUPPLIES = ("VDD", "VSS")
PARTS = ("dc", "tran")
# The operating points at codes 0 and 255 found a second state of the bias block, with both outputs
# sinking 4.6 mA, at ff, 1.32 V, -40 C, and OUTN sinking 3.5 mA at code 0 at tt, 1.32 V, -40 C. They
# start from the bias voltages of the transient's own operating point, which runs first, and a
# level whose sum of output currents differs from the other code's voids the run.
BIAS_NODES = ("vb1", "vb2", "vb4", "vb8", "vb16", "xbias_xmirror_g", "xbias_xmirror_vcas", "xbias_xmirror_tail")
# The transient's own operating point found the same second state at ff and fs, 1.32 V, -40 C, with
# VB1 near 1.1 V and VB16 near 0.3 V, where the five gate lines sit within 50 mV of each other at
# every other point (0.76 to 0.81 V). The gate lines start from GATE_GUESS of the supply, and a
# spread above GATE_SPREAD voids the run.
GATE_LINES = ("vb1", "vb2", "vb4", "vb8", "vb16")
GATE_GUESS = 0.65
GATE_SPREAD = 0.15      # V
CONSERVED = 0.02        # of the full-scale sum
OFF_SHARE = 0.01        # of the full-scale sum, into OUTP at code 0
DECK = "dac8_step.sp"
DC_DECK = "dac8_levels.sp"
DC_NETLIST = "dac8_levels.spice"
TRANSIENT_NETLIST = "dac8_transient.spice"
RECORD = "dac8_step.txt"
FINISHED = "dac8 step finished"
CALIBRATION = "dac8 clock calibration"

# D moves at the stated hold after the rising edge before its capturing edge, or at the stated setup
# before the capturing edge; the switches move at the falling edge after the capturing edge.
Change = namedtuple("Change", "time old new edge kind")
# peak and tail are the largest error (LSB) over FINAL and over its last clock period; early is the
# settling time of the step itself, up to the next rising CLK edge, where the clock's feedthrough
# starts to count
Step = namedtuple("Step", "run edge settle glitch final peak tail early", defaults=(0.0,))


# SCHEDULE

def falling_edge(k):
    """Nominal time of the falling pin edge after rising edge k."""
    return rising_edge(k) + HIGH


def schedule():
    """The major carry with D at the stated hold after the first rising edge (run 1, switched at falling
    edge 0), back to 0x7F once run 1 has reached its final value, and the carry again with D at the
    stated setup (run 2, switched at falling edge 6, one period after the return)."""
    return [Change(rising_edge(-1) + HOLD, BEFORE, AFTER, 0, "hold"),
            Change(rising_edge(5) - SETUP, AFTER, BEFORE, 5, "setup"),
            Change(rising_edge(6) - SETUP, BEFORE, AFTER, 6, "setup")]


def steps(changes=None):
    """The changes that are measured: every change to the upper code, numbered from run 1."""
    changes = changes or schedule()
    return [change for change in changes if change.new == AFTER]


def stop_time(changes=None):
    changes = changes or schedule()
    return falling_edge(steps(changes)[-1].edge) + FINAL + TAIL


def check_schedule(changes):
    """D must stay quiet from each step's edge to its final value."""
    for change, following in zip(changes, changes[1:]):
        if change.new == AFTER and following.time < falling_edge(change.edge) + FINAL:
            raise Failure(f"D moves at {following.time * 1e9:g} ns, before the step of edge {change.edge} "
                          "reaches its final value")


# NETLIST

def port_names():
    return [f"D[{k}]" for k in range(BITS)] + ["CLK", "IREF", "OUTP", "OUTN", "VDD", "VSS"]


def node_of(port):
    return "0" if port == "VSS" else port.lower().replace("[", "").replace("]", "")


@lru_cache(maxsize=2)
def converter(text):
    """Ports and element lines of the converter's subcircuit; the extracted netlist takes seconds to
    split, so it is split once."""
    cells = subcircuits(text)
    if CELL not in cells:
        raise Failure(f"the netlist holds no subcircuit {CELL}")
    return cells[CELL]


def converter_ports(text):
    return converter(text)[0]


@lru_cache(maxsize=2)
def converter_nets(text):
    return net_names(*converter(text))


def instance_line(ports):
    wanted = port_names()
    unknown = [port for port in ports if port not in wanted]
    if unknown:
        raise Failure(f"port {unknown[0]} of {CELL} is not one that the step bench drives")
    missing = [port for port in wanted if port not in ports]
    if missing:
        raise Failure(f"{CELL} has no port {missing[0]} ({len(missing)} ports missing)")
    if len(set(ports)) != len(ports):
        raise Failure(f"{CELL} names a port twice")
    return " ".join(["X1"] + [node_of(port) for port in ports] + [CELL])


def register_nodes(text):
    """(output, slave node) of each register bit under the converter's instance: xstrip_q<k> and
    xstrip_xreg<k>_s in the flat extraction, or the strip's own names under xstrip. in the
    hierarchical schematic netlist."""
    names = converter_nets(text)
    flat = [(f"{STRIP}_q{bit}", f"{STRIP}_xreg{bit}_s") for bit in range(BITS)]
    found = [output in names and slave in names for output, slave in flat]
    if all(found):
        return flat
    if any(found):
        missing = found.index(False)
        raise Failure(f"the netlist holds no register nodes for bit {missing} of {CELL} "
                      f"({found.count(False)} bits missing)")
    instance = [fields for fields in converter(text)[1] if fields[0].lower() == STRIP]
    if not instance or [field for field in instance[0] if "=" not in field][-1].lower() != STRIP_CELL:
        raise Failure(f"{CELL} holds neither the flat register nodes {STRIP}_q<k> nor an instance {STRIP} "
                      f"of {STRIP_CELL}")
    return [(f"{STRIP}.{output}", f"{STRIP}.{slave}") for output, slave in strip_register_nodes(text)]


def switch_nets(text):
    """Nets of the switch lines SWP[i] and SWN[i] inside the converter, lower case."""
    names = converter_nets(text)
    nets = [(f"swp[{i}]", f"swn[{i}]") for i in range(INDICES)]
    missing = [net for pair in nets for net in pair if net not in names]
    if missing:
        raise Failure(f"{CELL} has no switch line {missing[0].upper()} ({len(missing)} lines missing)")
    return nets


def bias_nodes(text):
    """The bias block's nodes of BIAS_NODES that the converter's netlist holds, lower case."""
    names = converter_nets(text)
    return [node for node in BIAS_NODES if node in names]


def read_bias(text, nodes):
    """Voltages of the bias nodes at the transient's operating point, by node."""
    if not nodes:
        return {}
    lines = split_runs(text).get("bias")
    if lines is None:
        raise Failure("ngspice output holds no bias voltages of the transient's operating point")
    values = read_values("\n".join(lines), [f"v(x1.{node})[0]" for node in nodes])
    voltages = {node: values[f"v(x1.{node})[0]"] for node in nodes}
    gates = [voltages[node] for node in nodes if node in GATE_LINES]
    if gates and max(gates) - min(gates) > GATE_SPREAD:
        shown = ", ".join(f"{node.upper()} {voltages[node]:.3f} V" for node in nodes if node in GATE_LINES)
        raise Failure(f"the transient's operating point found another state of the bias block ({shown})")
    return voltages


# DECK

def level(code, bit, vdd):
    return vdd * ((code >> bit) & 1)


def data_source(bit, changes, vdd):
    points = [f"0 {level(changes[0].old, bit, vdd):g}"]
    for change in changes:
        old, new = level(change.old, bit, vdd), level(change.new, bit, vdd)
        if old != new:
            points += [f"{nanoseconds(change.time - EDGE / 2)} {old:g}",
                       f"{nanoseconds(change.time + EDGE / 2)} {new:g}"]
    return f"Vd{bit} d{bit} 0 dc 0 pwl({' '.join(points)})"


def holder_lines(registers):
    lines = [f".model holder sw vt=0.5 vh=0.1 ron={HOLDER_ON:g} roff={HOLDER_OFF:g}",
             f"Vrelease release 0 pwl(0 1 {nanoseconds(RELEASE)} 1 {nanoseconds(RELEASE + RELEASE_EDGE)} 0)"]
    for bit, (output, slave) in enumerate(registers):
        lines += [f"Vq{bit} hq{bit} 0 dc 0", f"Sq{bit} hq{bit} x1.{output} release 0 holder",
                  f"Vs{bit} hs{bit} 0 dc 0", f"Ss{bit} hs{bit} x1.{slave} release 0 holder"]
    return lines


def code_alters(registers, vdd, code):
    """D and the register's holding sources set to code for an operating point."""
    lines = [f"alter vd{bit} dc={level(code, bit, vdd):g}" for bit in range(BITS)]
    for bit in range(len(registers)):
        lines += [f"alter vq{bit} dc={level(code, bit, vdd):g}", f"alter vs{bit} dc={vdd - level(code, bit, vdd):g}"]
    return lines


def probe_lines(nets):
    lines = []
    for i, (positive, negative) in enumerate(nets):
        lines += [f"Eswp{i} swp{i} 0 x1.{positive} 0 1", f"Eswn{i} swn{i} 0 x1.{negative} 0 1"]
    return lines


def level_names():
    return ["v(outp)", "v(outn)", "i(vmeterp)", "i(vmetern)"]


def record_names():
    return (["time", "v(clk)", "v(outp)", "v(outn)"] + [f"v(d{bit})" for bit in range(BITS)]
            + [f"v(swp{i})" for i in range(INDICES)] + [f"v(swn{i})" for i in range(INDICES)])


def deck(header, netlist, ports, registers, nets, driver, vdd, step=STEP, options=OPTIONS, parts=PARTS,
         bias=(), nodesets=None):
    """Operating points at codes 0 and 255 with the register held (part "dc"), then one transient
    from the operating point of 0x7F through both runs of the major carry (part "tran"). A short run
    through the first clock period first corrects the clock source so that the pin rises at its
    nominal time and stays high for half the period."""
    unknown = [part for part in parts if part not in PARTS]
    if unknown or not parts:
        raise Failure(f"the deck has parts {', '.join(PARTS)}, not {', '.join(parts) or 'none'}")
    changes = schedule()
    check_schedule(changes)
    lines = [f"* {CELL} step across the major carry", f".include {header}", f".include {netlist}",
             f"Vdd vdd 0 {vdd}"]
    lines += ["* loads", f"Rloadp vdd loadp {LOAD:g}", "Vmeterp loadp outp 0", f"Rloadn vdd loadn {LOAD:g}",
              "Vmetern loadn outn 0", f"Iref iref 0 {REFERENCE * 1e6:g}u", instance_line(ports)]
    lines += ["* clock"] + driver + ["Xdriver clkin clkdrive vdd 0 strip_clock_driver", "Vpin clkdrive clk 0"]
    # the source is inverted: its 50 % points before calibration are the nominal pin times
    delay, width = rising_edge(-1) - EDGE / 2, HIGH - EDGE
    lines.append(f"Vclk clkin 0 pulse({vdd:g} 0 {nanoseconds(delay)} {nanoseconds(EDGE)} {nanoseconds(EDGE)} "
                 f"{nanoseconds(width)} {nanoseconds(PERIOD)})")
    lines += ["* code"] + [data_source(bit, changes, vdd) for bit in range(BITS)]
    lines += holder_lines(registers) + probe_lines(nets)
    guesses = [f"v(iref)={IREF_GUESS * vdd:.9g}"]
    if nodesets is None:
        nodesets = {node: GATE_GUESS * vdd for node in bias if node in GATE_LINES}
    guesses += [f"v(x1.{node})={value:.9g}" for node, value in sorted(nodesets.items())]
    lines += [".nodeset " + " ".join(guesses), f".option {options}"]

    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=10", "option numdgt=10"]
    if "dc" in parts:
        for code in (0, TOP):
            lines += code_alters(registers, vdd, code) + ["op", f"echo run code{code} $curplot",
                                                          "print " + " ".join(level_names())]
    if "tran" not in parts:
        return "\n".join(lines + [f"echo {FINISHED}", ".endc", ".end", ""])
    lines += code_alters(registers, vdd, BEFORE)
    lines += ["save " + " ".join(record_names()[1:] + [f"v(x1.{node})" for node in bias]),
              f"set clock_delay = {delay:.6e}", f"set clock_width = {width:.6e}"]
    source = (f"alter @vclk[pulse] = [ {vdd:g} 0 $clock_delay {nanoseconds(EDGE)} {nanoseconds(EDGE)} "
              f"$clock_width {nanoseconds(PERIOD)} ]")
    nominal, high = nanoseconds(rising_edge(-1)), nanoseconds(HIGH)
    lines += [source, f"tran {nanoseconds(step)} {nanoseconds(falling_edge(-1) + TAIL)}",
              f"meas tran pin_rise when v(clk)={vdd / 2:g} rise=1",
              f"meas tran pin_fall when v(clk)={vdd / 2:g} fall=1",
              f"let clock_miss = abs({nominal} - pin_rise) + abs({high} - (pin_fall - pin_rise))",
              f"let next_delay = $clock_delay + ({nominal} - pin_rise)",
              f"let next_width = $clock_width + ({high} - (pin_fall - pin_rise))",
              'set clock_delay = "$&next_delay"', 'set clock_width = "$&next_width"',
              f"echo {CALIBRATION} $&clock_miss $clock_delay $clock_width"]
    if bias:
        lines += ["echo run bias $curplot", "print " + " ".join(f"v(x1.{node})[0]" for node in bias)]
    lines += [source, f"tran {nanoseconds(step)} {nanoseconds(stop_time(changes))}",
              f"wrdata {RECORD} " + " ".join(record_names()[1:]), f"echo {FINISHED}", ".endc", ".end", ""]
    return "\n".join(lines)


# NGSPICE OUTPUT

def read_levels(text):
    """V(OUTP), V(OUTN) and the currents into both pins at codes 0 and 255, by code."""
    runs = split_runs(text)
    levels = {}
    for code in (0, TOP):
        lines = runs.get(f"code{code}")
        if lines is None:
            raise Failure(f"ngspice output holds no operating point for code {code}")
        printed = [line for line in lines if line.lower().startswith(("v(", "i("))]
        try:
            levels[code] = read_values("\n".join(printed), level_names())
        except Failure as error:
            raise Failure(f"the operating point of code {code}: {error}")
    return levels


def check_finished(text, what="the step run"):
    if FINISHED not in text.splitlines():
        raise Failure(f"ngspice stopped before the end of {what}")


def check_calibration(text):
    """Miss (s) of the clock calibration run: the pin's first rising edge and high time off their
    nominal values, summed."""
    found = [line for line in text.splitlines() if line.startswith(CALIBRATION + " ")]
    if len(found) != 1:
        raise Failure(f"ngspice printed {len(found)} calibrations of the clock source, not 1")
    fields = found[0][len(CALIBRATION) + 1:].split()
    if len(fields) != 3:
        raise Failure(f"the clock calibration line is garbled: '{found[0]}'")
    miss, delay, width = (number(field, found[0], "time") for field in fields)
    if miss < 0 or delay <= 0 or width <= 0:
        raise Failure(f"the clock calibration gives no delay and width: '{found[0]}'")
    return miss


def read_step_record(path, step=STEP):
    stop = stop_time()
    columns = read_record(path, record_names(), int(stop / step))
    if columns["time"][-1] < stop * (1 - 1e-9):
        raise Failure(f"the record ends at {columns['time'][-1] * 1e9:g} ns, before {stop * 1e9:g} ns")
    return columns


# FIGURES

def finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise Failure(f"{name} holds fewer than two points")
    if not np.all(np.isfinite(values)):
        raise Failure(f"{name} holds a value that is not finite")
    return values


def dc_figures(levels):
    """ifs (A into OUTP at code 255), Vd at codes 0 and 255 and the LSB (V)."""
    for code in (0, TOP):
        if code not in levels:
            raise Failure(f"no DC level at code {code}")
        for name in level_names():
            value = levels[code].get(name)
            if value is None or not np.isfinite(value):
                raise Failure(f"the DC level {name} at code {code} is {value}")
    vd = {code: levels[code]["v(outn)"] - levels[code]["v(outp)"] for code in (0, TOP)}
    lsb = (vd[TOP] - vd[0]) / TOP
    if not lsb > 0:
        raise Failure(f"Vd falls from {vd[0]:g} V at code 0 to {vd[TOP]:g} V at code {TOP}: no LSB to settle to")
    full_scale = levels[TOP]["i(vmeterp)"]
    if not full_scale > 0:
        raise Failure(f"the current into OUTP at code {TOP} is {full_scale:g} A, not a sink")
    sums = {code: levels[code]["i(vmeterp)"] + levels[code]["i(vmetern)"] for code in (0, TOP)}
    if abs(sums[0] - sums[TOP]) > CONSERVED * sums[TOP]:
        raise Failure(f"the outputs sink {sums[0] * 1e3:.4g} mA at code 0 and {sums[TOP] * 1e3:.4g} mA at code "
                      f"{TOP}: an operating point found another state of the converter")
    if levels[0]["i(vmeterp)"] > OFF_SHARE * sums[TOP]:
        raise Failure(f"OUTP sinks {levels[0]['i(vmeterp)'] * 1e3:.4g} mA at code 0: the operating point found "
                      "another state of the converter")
    return {"ifs": full_scale, "vd0": vd[0], "vd255": vd[TOP], "lsb": lsb}


def value_at(time, wave, moment):
    if not time[0] <= moment <= time[-1]:
        raise Failure(f"the record ({time[0] * 1e9:g} to {time[-1] * 1e9:g} ns) does not hold "
                      f"{moment * 1e9:g} ns")
    return float(np.interp(moment, time, wave))


def window(time, wave, start, stop):
    """Samples from start to stop with both ends interpolated."""
    value_at(time, wave, start)
    value_at(time, wave, stop)
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    return t, np.interp(t, time, wave)


def clock_fall(time, clk, vdd, nominal):
    """50 % time of the one falling CLK edge within EDGE_SEARCH of nominal."""
    _, falling = half_crossings(time, clk, vdd / 2)
    near = falling[np.abs(falling - nominal) <= EDGE_SEARCH]
    if len(near) != 1:
        raise Failure(f"CLK falls {len(near)} times within {EDGE_SEARCH * 1e9:g} ns of {nominal * 1e9:g} ns, not once")
    return float(near[0])


def settle_time(time, vd, edge, final, lsb, span=FINAL):
    """Time from edge to the last moment within span at which Vd is more than BAND LSB from final;
    zero when it never is. A waveform that is still moving at the end of FINAL reports the last time
    it leaves the band, near FINAL, and fails the settling row with that figure."""
    t, v = window(time, vd, edge, edge + span)
    error = v - final
    band = BAND * lsb
    outside = np.flatnonzero(np.abs(error) > band)
    if len(outside) == 0:
        return 0.0
    i = outside[-1]
    if i == len(t) - 1:
        return t[i] - edge
    target = band if error[i] > 0 else -band
    moment = t[i] + (target - error[i]) / (error[i + 1] - error[i]) * (t[i + 1] - t[i])
    return moment - edge


def glitch_area(time, vd, edge, final):
    """Area of Vd less final over GLITCH_WINDOW from edge (V s)."""
    t, v = window(time, vd, edge, edge + GLITCH_WINDOW)
    error = v - final
    return float(np.sum((error[1:] + error[:-1]) / 2 * np.diff(t)))


def step_figures(time, vd, clk, vdd, lsb, run, nominal):
    """Figures of one step whose falling CLK edge is nominally at nominal."""
    time, vd, clk = finite("the time column", time), finite("Vd", vd), finite("CLK", clk)
    if not len(time) == len(vd) == len(clk):
        raise Failure("the time, Vd and CLK columns differ in length")
    if np.any(np.diff(time) < 0):
        raise Failure("time runs backwards")
    if not (np.isfinite(lsb) and lsb > 0):
        raise Failure(f"the LSB {lsb:g} V is not a positive step")
    edge = clock_fall(time, clk, vdd, nominal)
    final = value_at(time, vd, edge + FINAL)
    t, v = window(time, vd, edge, edge + FINAL)
    error = np.abs(v - final) / lsb
    return Step(run, edge, settle_time(time, vd, edge, final, lsb), glitch_area(time, vd, edge, final), final,
                float(np.max(error)), float(np.max(error[t >= edge + FINAL - PERIOD])),
                settle_time(time, vd, edge, final, lsb, PERIOD - HIGH))


def record_steps(time, vd, clk, vdd, lsb, changes=None):
    """Figures of each step of the schedule, run 1 first."""
    return [step_figures(time, vd, clk, vdd, lsb, run, falling_edge(change.edge))
            for run, change in enumerate(steps(changes), start=1)]


def worse(measured):
    """(step of the largest settling time, step of the largest glitch magnitude); the first on a tie."""
    if not measured:
        raise Failure("no step was measured")
    settle = max(measured, key=lambda step: step.settle)
    glitch = max(measured, key=lambda step: abs(step.glitch))
    return settle, glitch


# SWITCHES AND PINS

def pin_edges(time, clk, vdd, count):
    """50 % times of the rising pin edges -1 to count - 1 and of the falling edge after each, each
    within TOLERANCE of its nominal time."""
    rising, falling = half_crossings(time, clk, vdd / 2)
    found = {}
    for kind, moments, nominal in (("rises", rising, rising_edge), ("falls", falling, falling_edge)):
        if len(moments) != count + 1:
            raise Failure(f"CLK {kind} {len(moments)} times in the record, not {count + 1}")
        for k, moment in enumerate(moments, start=-1):
            off = moment - nominal(k)
            if abs(off) > TOLERANCE:
                raise Failure(f"CLK {kind} at {moment * 1e9:.4f} ns, {off * 1e12:+.1f} ps from its nominal "
                              f"{nominal(k) * 1e9:g} ns")
        found[kind] = moments
    return found["rises"], found["falls"]


def pin_timing(columns, vdd, changes=None):
    """Least setup and hold of D at the pins (s), from the 50 % points of the D pins that move at each
    change and of the rising CLK edges."""
    changes = changes or schedule()
    time = columns["time"]
    rising, _ = pin_edges(time, columns["v(clk)"], vdd, int(np.floor((time[-1] - rising_edge(-1)) / PERIOD)))
    moments = [[] for _ in changes]
    for bit in range(BITS):
        up, down = half_crossings(time, columns[f"v(d{bit})"], vdd / 2)
        found = np.sort(np.concatenate((up, down)))
        flips = [index for index, change in enumerate(changes) if ((change.old ^ change.new) >> bit) & 1]
        if len(found) != len(flips):
            raise Failure(f"v(d{bit}) crosses half VDD {len(found)} times, not {len(flips)}")
        for index, moment in zip(flips, found):
            moments[index].append(moment)
    setups, holds = [], []
    for change, found in zip(changes, moments):
        if not found:
            raise Failure(f"the change at {change.time * 1e9:g} ns moves no D pin")
        setups.append(rising[change.edge + 1] - max(found))
        holds.append(min(found) - rising[change.edge])
    for name, stated, values in (("setup", SETUP, setups), ("hold", HOLD, holds)):
        if min(values) < stated - TOLERANCE:
            raise Failure(f"D moves {min(values) * 1e9:.4f} ns from its CLK edge, inside the stated {name} "
                          f"of {stated * 1e9:g} ns")
    for change, setup, hold in zip(changes, setups, holds):
        stated = SETUP if change.kind == "setup" else HOLD
        measured = setup if change.kind == "setup" else hold
        if abs(measured - stated) > TOLERANCE:
            raise Failure(f"D moves {measured * 1e9:.4f} ns from its CLK edge at {change.time * 1e9:g} ns, not "
                          f"at the stated {change.kind} of {stated * 1e9:g} ns")
    return min(setups), min(holds)


def pair_crossings(time, swp, swn, start, stop):
    """Times at which SWP and SWN of one pair cross between start and stop."""
    inside = np.flatnonzero((time >= start) & (time <= stop))
    t, p, n = time[inside], swp[inside], swn[inside]
    difference = p - n
    flips = np.flatnonzero((difference[:-1] < 0) != (difference[1:] < 0))
    return [cubic_crossing(t, p, n, i)[0] for i in flips]


def latest_crossing(time, swp, swn, edge, old, new):
    """Latest pair crossing of a step after its falling edge (s). Over the period from the rising edge
    before the falling edge to the next rising edge, each pair that changes between the codes old and
    new must cross once, after the falling edge, and every other pair never."""
    start, stop = edge - HIGH, edge + PERIOD - HIGH
    before, after = closed_form(old), closed_form(new)
    latest = None
    for pair in range(INDICES):
        found = pair_crossings(time, np.asarray(swp[pair]), np.asarray(swn[pair]), start, stop)
        wanted = int(before[pair] != after[pair])
        if len(found) != wanted:
            raise Failure(f"pair {pair} crosses {len(found)} times from {start * 1e9:g} to {stop * 1e9:g} ns, "
                          f"not {wanted}")
        for moment in found:
            if moment <= edge:
                raise Failure(f"pair {pair} crosses at {moment * 1e9:.4f} ns, before the falling CLK edge at "
                              f"{edge * 1e9:.4f} ns")
            latest = moment if latest is None else max(latest, moment)
    if latest is None:
        raise Failure(f"no pair crosses at the step of {edge * 1e9:.4f} ns")
    return latest - edge


# BENCH

def figures(levels, columns, vdd, changes=None):
    changes = changes or schedule()
    dc = dc_figures(levels)
    time = columns["time"]
    vd = columns["v(outn)"] - columns["v(outp)"]
    setup, hold = pin_timing(columns, vdd, changes)
    measured = record_steps(time, vd, columns["v(clk)"], vdd, dc["lsb"], changes)
    swp = [columns[f"v(swp{i})"] for i in range(INDICES)]
    swn = [columns[f"v(swn{i})"] for i in range(INDICES)]
    crossings = [latest_crossing(time, swp, swn, step.edge, change.old, change.new)
                 for step, change in zip(measured, steps(changes))]
    settle, glitch = worse(measured)
    return {"ifs_ma": dc["ifs"] * 1e3, "settle_ns": settle.settle * 1e9, "glitch_pvs": glitch.glitch * 1e12,
            "lsb_mv": dc["lsb"] * 1e3, "vd0_mv": dc["vd0"] * 1e3, "vd255_mv": dc["vd255"] * 1e3,
            "settle_run": settle.run, "glitch_run": glitch.run,
            "crossing_ns": crossings[settle.run - 1] * 1e9, "peak_lsb": settle.peak, "tail_lsb": settle.tail,
            "step_settle_ns": settle.early * 1e9,
            "setup_ns": setup * 1e9, "hold_ns": hold * 1e9}


def read_netlist(netlist):
    try:
        text = Path(netlist).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise Failure(f"netlist {netlist}: {getattr(error, 'strerror', None) or error}")
    return converter_ports(text), register_nodes(text), switch_nets(text)


def simulated_netlists(text):
    """The netlists of the operating points and of the transient. An extraction with wire resistance
    loses its weak resistors (wastile.mesh_reduction) for both, and the transient's supply pieces are
    joined to their pins as well: the operating points keep the supplies' drop, which sets the
    weights, and the transient runs in 37 % of the time. Joining the supplies raised the clock's
    feedthrough onto Vd at tt from 0.38 to 0.53 LSB, which moves settle_ns to the last clock edge
    before the final value (doc/dac8.md, Benches)."""
    if not any(line[:1] in ("R", "r") for line in text.splitlines()):
        return text, text
    reduced, _, _ = reduce_resistors(text, DC_RATIO)
    joined, _ = collapse_nets(reduced, SUPPLIES)
    return reduced, joined


def run(folder, header, netlist, vdd, step=STEP, options=OPTIONS, ngspice=run_ngspice, whole=False):
    """Figures of one run of the step decks in folder; whole keeps the extracted netlist as it is."""
    ports, registers, nets = read_netlist(netlist)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / RECORD).unlink(missing_ok=True)
    if whole:
        dc_netlist = transient_netlist = Path(netlist)
    else:
        try:
            text = Path(netlist).read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise Failure(f"netlist {netlist}: {getattr(error, 'strerror', None) or error}")
        dc_text, transient_text = simulated_netlists(text)
        dc_netlist, transient_netlist = folder / DC_NETLIST, folder / TRANSIENT_NETLIST
        dc_netlist.write_text(dc_text)
        transient_netlist.write_text(transient_text)
    driver = read_driver()
    bias = bias_nodes(Path(netlist).read_text())
    (folder / DECK).write_text(deck(header, transient_netlist.resolve(), ports, registers, nets, driver, vdd,
                                    step, options, ("tran",), bias=bias))
    text = ngspice(folder, DECK)
    check_calibration(text)
    check_finished(text)
    (folder / DC_DECK).write_text(deck(header, dc_netlist.resolve(), ports, registers, nets, driver, vdd, step,
                                       options, ("dc",), nodesets=read_bias(text, bias)))
    levels_text = ngspice(folder, DC_DECK)
    check_finished(levels_text, "the operating points")
    return figures(read_levels(levels_text), read_step_record(folder / RECORD, step), vdd)


def printout(result):
    return [f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}"
            for name, value in result.items()]


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if arguments not in ([], ["--whole"]):
        print("dac8_step: the only option is --whole, which simulates the extracted netlist as it is",
              file=sys.stderr)
        return 2
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        result = run(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), supply_voltage(),
                     whole=arguments == ["--whole"])
    except Failure as error:
        print(f"dac8_step: {error}", file=sys.stderr)
        return 1
    print("\n".join(printout(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
