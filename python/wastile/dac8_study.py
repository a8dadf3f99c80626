#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wastile import bias_study, sim_runs  # noqa: E402
from wastile.revision import commit  # noqa: E402
from wastile.spice import Failure, read_values  # noqa: E402

POINT = ("tt", 27.0, 1.2)
STEP_SCRIPT = "dac8_step.py"
HAND_FULL_SCALE = 15 * 64e-6 + 60e-6
LOAD = 250.0
FULL_SCALE_LIMIT = 0.5      # %
SETTLE_LIMIT = 30.0         # %
BAND = 0.5                  # LSB
OUTPUTS = ("OUTP", "OUTN")
STEP_NAMES = ("ifs_ma", "settle_ns", "step_settle_ns", "crossing_ns", "peak_lsb")
# figure, unit, limit and whether the limit is relative (%) or in the figure's unit
SETTING_LIMITS = (("ifs_ma", "mA", 0.1, True), ("crossing_ns", "ns", 0.005, False),
                  ("glitch_pvs", "pV s", 5.0, True), ("peak_lsb", "LSB", 2.0, True),
                  ("settle_ns", "ns", 0.1, False))
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


# EXTRACTED CAPACITANCE

def farads(text, line):
    value = text.lower()
    scale = 1.0
    if value.endswith("ff"):
        value, scale = value[:-2], 1e-15
    elif value and value[-1] in SUFFIXES:
        value, scale = value[:-1], SUFFIXES[value[-1]]
    try:
        result = float(value) * scale
    except ValueError:
        raise Failure(f"capacitor line has no value in farads: '{line.strip()}'")
    if not math.isfinite(result) or result < 0:
        raise Failure(f"capacitor line has a value that is not a finite capacitance: '{line.strip()}'")
    return result


def on_net(node, net):
    return node == net or node.startswith(net + "__")


def output_capacitance(text):
    """Extracted capacitance (F) on each output net and its pieces, capacitors to every other net
    counted whole."""
    totals = {net: 0.0 for net in OUTPUTS}
    found = {net: 0 for net in OUTPUTS}
    for line in text.splitlines():
        if not line[:1] in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise Failure(f"capacitor line is garbled: '{line.strip()}'")
        value = farads(fields[3], line)
        for net in OUTPUTS:
            touching = [on_net(node, net) for node in fields[1:3]]
            if any(touching) and not all(touching):
                totals[net] += value
                found[net] += 1
    for net in OUTPUTS:
        if found[net] == 0:
            raise Failure(f"the netlist holds no capacitor on {net}")
    return totals


# SECOND METHODS

def percent(value, reference):
    return 100 * (value / reference - 1)


def full_scale_rows(ifs, bias_full_scale):
    """(method, reference A, difference %, met) for the full-scale current ifs (A)."""
    rows = []
    for method, reference in (("hand sum of the weights", HAND_FULL_SCALE),
                              ("bias structure's full scale", bias_full_scale)):
        if not reference > 0:
            raise Failure(f"the {method} is {reference:g} A, not positive")
        difference = percent(ifs, reference)
        rows.append((method, reference, difference, abs(difference) <= FULL_SCALE_LIMIT))
    return rows


def settle_estimate(crossing, peak, capacitance):
    """Latch crossing plus the output time constant times ln(peak error / 0.5 LSB), in s."""
    if not crossing > 0:
        raise Failure(f"the latch crossing comes {crossing * 1e9:g} ns after the edge, not after it")
    if not peak > BAND:
        raise Failure(f"the peak error is {peak:g} LSB, not above the {BAND:g} LSB band")
    tau = LOAD * capacitance
    return crossing + tau * math.log(peak / BAND), tau


def study(step_figures, bias_figures, capacitance):
    missing = [name for name in STEP_NAMES if name not in step_figures]
    if missing:
        raise Failure(f"the step run printed no {missing[0]} ({len(missing)} figures missing)")
    ifs = step_figures["ifs_ma"] * 1e-3
    bias_full_scale = bias_study.currents(bias_figures, "the bias run")["full_scale"]
    worst = max(capacitance.values())
    estimate, tau = settle_estimate(step_figures["crossing_ns"] * 1e-9, step_figures["peak_lsb"], worst)
    settle = step_figures["settle_ns"] * 1e-9
    step_settle = step_figures["step_settle_ns"] * 1e-9
    difference = percent(settle, estimate)
    step_difference = percent(step_settle, estimate)
    return {"ifs": ifs, "full_scale": full_scale_rows(ifs, bias_full_scale), "capacitance": capacitance,
            "tau": tau, "crossing": step_figures["crossing_ns"] * 1e-9, "peak": step_figures["peak_lsb"],
            "estimate": estimate, "settle": settle, "settle_difference": difference,
            "settle_met": abs(difference) <= SETTLE_LIMIT, "step_settle": step_settle,
            "step_difference": step_difference, "step_met": abs(step_difference) <= SETTLE_LIMIT}


# BENCH SETTINGS

def setting_rows(bench, whole):
    """(figure, bench value, whole-extraction value, difference, met) for the figures that both runs
    printed; the bench drops weak resistors and joins the supplies in its transient."""
    rows = []
    for name, unit, limit, relative in SETTING_LIMITS:
        for figures, which in ((bench, "the step run"), (whole, "the run on the whole extraction")):
            if name not in figures:
                raise Failure(f"{which} printed no {name}")
        first, second = bench[name], whole[name]
        difference = percent(first, second) if relative else first - second
        rows.append((name, unit, first, second, difference, abs(difference) <= limit))
    return rows


# REPORT

def report(result, commit, command):
    lines = ["# Second methods of the step bench", "",
             f"Generated by `{command}` (python/wastile/dac8_study.py) at commit {commit}, from the step bench on",
             "the extracted dac8 and the bias bench on the extracted bias_check, both at tt, 27 C, 1.2 V.",
             "Change the generator, not this file.", "",
             "## Full scale", "",
             "| Method | Reference (mA) | ifs_ma (mA) | Difference (%) | Within 0.5 % |",
             "|---|---|---|---|---|"]
    for method, reference, difference, met in result["full_scale"]:
        lines.append(f"| {method} | {reference * 1e3:.4f} | {result['ifs'] * 1e3:.4f} | {difference:+.3f} | "
                     f"{'yes' if met else 'no'} |")
    capacitance = result["capacitance"]
    lines += ["", "## Settling", "",
              "The estimate is the latest latch crossing of the same run plus the output time constant (250 ohm",
              "times the larger extracted capacitance of the two outputs) times ln(peak error / 0.5 LSB).", "",
              "| Quantity | Value |", "|---|---|"]
    for net in OUTPUTS:
        lines.append(f"| extracted capacitance on {net} | {capacitance[net] * 1e15:.1f} fF |")
    lines += [f"| output time constant | {result['tau'] * 1e9:.4f} ns |",
              f"| latest latch crossing after the falling CLK edge | {result['crossing'] * 1e9:.4f} ns |",
              f"| peak error | {result['peak']:.2f} LSB |",
              f"| estimate | {result['estimate'] * 1e9:.4f} ns |",
              f"| settle_ns | {result['settle'] * 1e9:.4f} ns |",
              f"| settle_ns against the estimate | {result['settle_difference']:+.1f} % "
              f"({'within' if result['settle_met'] else 'outside'} 30 %) |",
              f"| step_settle_ns (the step alone, up to the next rising CLK edge) | "
              f"{result['step_settle'] * 1e9:.4f} ns |",
              f"| step_settle_ns against the estimate | {result['step_difference']:+.1f} % "
              f"({'within' if result['step_met'] else 'outside'} 30 %) |", ""]
    if result.get("settings"):
        lines += ["## Bench settings", "",
                  "The step bench runs its operating points on the extraction less its weak resistors and its",
                  "transient with the supplies' pieces joined as well (python/wastile/dac8_step.py). The same",
                  "decks on the whole extraction (`dac8_step.py --whole`) give:", "",
                  "| Figure | Bench | Whole extraction | Difference | Within |", "|---|---|---|---|---|"]
        for name, unit, first, second, difference, met in result["settings"]:
            limit = dict((row[0], row) for row in SETTING_LIMITS)[name]
            shown = f"{difference:+.3f} %" if limit[3] else f"{difference:+.4f} {unit}"
            bound = f"{limit[2]:g} %" if limit[3] else f"{limit[2]:g} {unit}"
            lines.append(f"| {name} | {first:.5g} | {second:.5g} | {shown} | {bound}: {'yes' if met else 'no'} |")
        lines.append("")
    return "\n".join(lines)


def read_run(folder, script, kind="extracted"):
    path, text = sim_runs.run_output(folder, script, POINT, kind)
    try:
        return read_values(text), path
    except Failure as error:
        raise Failure(f"{path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="second methods of dac8's full scale and settling at tt")
    parser.add_argument("--step", required=True, help="a signoff sim --out folder of the step bench")
    parser.add_argument("--bias", required=True, help="a signoff sim --out folder of the bias bench")
    parser.add_argument("--whole", help="what dac8_step.py --whole printed on the same run's netlist")
    parser.add_argument("--doc", required=True)
    parser.add_argument("--command", default="make dac8-study")
    arguments = parser.parse_args(argv)
    try:
        step_figures, step_path = read_run(arguments.step, STEP_SCRIPT)
        bias_figures = bias_study.run_figures(arguments.bias, "extracted")
        cells = step_path.parent / "cells.spice"
        try:
            netlist = cells.read_text()
        except OSError as error:
            raise Failure(f"{cells}: {error.strerror or error}")
        result = study(step_figures, bias_figures, output_capacitance(netlist))
        if arguments.whole:
            try:
                whole = read_values(Path(arguments.whole).read_text())
            except OSError as error:
                raise Failure(f"{arguments.whole}: {error.strerror or error}")
            result["settings"] = setting_rows(step_figures, whole)
        text = report(result, commit(), arguments.command)
        Path(arguments.doc).write_text(text)
    except Failure as error:
        print(f"dac8_study: {error}", file=sys.stderr)
        return 1
    print(text)
    met = all(row[3] for row in result["full_scale"]) and result["settle_met"]
    return 0 if met else 2


if __name__ == "__main__":
    sys.exit(main())
