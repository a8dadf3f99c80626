#!/usr/bin/env python3
import argparse
import math
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wastile import strip_bench as bench  # noqa: E402
from wastile.spice import Failure  # noqa: E402
from wastile.strip_characterise import Runner, commit_line, header_file, label, stated_times  # noqa: E402
from wastile.strip_table import simulate_table  # noqa: E402

NS = 1e-9
PS = 1e-12
POINT = ("tt", 1.2, 27)
REFERENCE_STEP = 10e-12     # the timing bench's step and options before this study
REFERENCE_OPTIONS = "klu noinit"
JOBS = 3

# Each change of the chosen settings against the reference must stay below its limit.
CROSSING_TIME = 2e-12       # every pair crossing and clk_to_switch_ns
CROSSING_LEVEL = 0.002      # of VDD
SUPPLY_CURRENT = 0.01       # of the reference idd
OUTPUT_LEVEL = 0.002        # of VDD, every switch output of every truth code



# REFERENCE TRUTH DECK

def reference_truth_deck(header, netlist, ports, vdd, codes, registers):
    """The truth deck before this study: alterparam and reset set the D sources and the register's
    .ic for each code, and the operating point is the first point of a transient of one step."""
    lines = bench.circuit(f"{bench.CELL} truth table, CLK low", header, netlist, ports, vdd)
    lines.append(".param " + " ".join(f"b{k}=0" for k in range(bench.BITS)))
    lines += ["Vclk clk 0 0"] + [f"Vd{k} d{k} 0 {{b{k}*{vdd:g}}}" for k in range(bench.BITS)]
    lines += bench.register_lines(".ic", registers, vdd)
    lines.append(".option noinit")
    lines += [".control", "set numdgt=8", f"echo {bench.ELAPSED} loaded", "rusage"]
    names = [f"v({node})[0]" for node in bench.output_nodes()] + [f"v(x1.{output})[0]" for output, _ in registers]
    for code in codes:
        lines += [f"alterparam b{k}={(code >> k) & 1}" for k in range(bench.BITS)]
        lines += ["reset", "tran 0.0010n 0.0010n", f"echo run code{code} $curplot"] + bench.print_lines(names)
    lines += [f"echo {bench.ELAPSED} end", "rusage", ".endc", ".end", ""]
    return "\n".join(lines)


# RESULTS

def timing_result(record, vdd, stated, table, step):
    """Figures and pair crossings of a timing record; stated holds setup, hold and high in s."""
    setup, hold, high = stated
    columns = bench.read_timing_record(record, setup, hold, step=step)
    figures = bench.timing_figures(columns, vdd, setup, hold, high, table)
    for name in ("clk_to_switch_ns", "crossing"):
        if figures[name] is None:
            raise Failure(f"{record}: no pair crosses, so the run gives no {name}")
    return {"figures": figures, "crossings": bench.pair_crossings(columns, vdd, setup, hold, high)}


def truth_result(text, codes, registers, vdd, table):
    levels = bench.read_truth(text, codes, registers, vdd)
    return {"errors": bench.truth_errors(levels, table, vdd), "levels": levels,
            "seconds_per_code": bench.seconds_per_code(text, len(codes))}


# COMPARISON

def finite(*values):
    for value in values:
        if value is None or not math.isfinite(value):
            raise Failure(f"cannot compare a value of {value}")


def worst_crossing_move(reference, chosen):
    """(move in s, edge, pair) of the crossing that moves most between two sets of pair crossings,
    and the (edge, pair) keys whose number of crossings differs."""
    if set(reference) != set(chosen):
        raise Failure("the two runs judge different windows or pairs")
    worst, where, unmatched = 0.0, None, []
    for key in sorted(reference):
        before, after = reference[key], chosen[key]
        if len(before) != len(after):
            unmatched.append(key)
            continue
        for (first, _), (second, _) in zip(before, after):
            finite(first, second)
            if where is None or abs(second - first) > worst:
                worst, where = abs(second - first), key
    return worst, where, unmatched


def timing_rows(reference, chosen):
    """Rows of the chosen timing run against the reference run."""
    old, new = reference["figures"], chosen["figures"]
    for name in ("code_errors", "clk_to_switch_ns", "crossing", "idd_ua"):
        finite(old.get(name), new.get(name))
    rows = [("code_errors", f"{old['code_errors']:g}", f"{new['code_errors']:g}",
             f"{abs(new['code_errors'] - old['code_errors']):g}", "equal", new["code_errors"] == old["code_errors"])]
    move, where, unmatched = worst_crossing_move(reference["crossings"], chosen["crossings"])
    count = sum(len(found) for found in reference["crossings"].values())
    if unmatched:
        edge, pair = unmatched[0]
        rows.append(("pair crossings", f"{count}", f"{sum(len(found) for found in chosen['crossings'].values())}",
                     f"{len(unmatched)} windows differ, first pair {pair} after edge {edge}", "equal", False))
    elif where is None:
        raise Failure("no pair crosses in the reference run")
    else:
        edge, pair = where
        rows.append(("pair crossing time (ps)", f"{count} crossings", f"{count} crossings",
                     f"{move / PS:.3f} (pair {pair} after edge {edge})", f"< {CROSSING_TIME / PS:g}",
                     bool(move < CROSSING_TIME)))
    delay = abs(new["clk_to_switch_ns"] - old["clk_to_switch_ns"]) * NS
    rows.append(("clk_to_switch_ns", f"{old['clk_to_switch_ns']:.5f}", f"{new['clk_to_switch_ns']:.5f}",
                 f"{delay / PS:.3f} ps", f"< {CROSSING_TIME / PS:g} ps", bool(delay < CROSSING_TIME)))
    level = abs(new["crossing"] - old["crossing"])
    rows.append(("crossing (of VDD)", f"{old['crossing']:.5f}", f"{new['crossing']:.5f}", f"{level:.5f}",
                 f"< {CROSSING_LEVEL:g}", bool(level < CROSSING_LEVEL)))
    if old["idd_ua"] == 0:
        raise Failure("the reference run gives an idd of 0")
    current = abs(new["idd_ua"] - old["idd_ua"]) / abs(old["idd_ua"])
    rows.append(("idd_ua", f"{old['idd_ua']:.3f}", f"{new['idd_ua']:.3f}", f"{current * 100:.3f} %",
                 f"< {SUPPLY_CURRENT * 100:g} %", bool(current < SUPPLY_CURRENT)))
    return rows


def worst_level_move(reference, chosen):
    """(move in V, code, output) of the switch output that moves most between two truth runs."""
    if set(reference) != set(chosen):
        raise Failure("the two truth runs hold different codes")
    worst, where = 0.0, None
    for code in sorted(reference):
        for side, before, after in zip(("SWP", "SWN"), reference[code], chosen[code]):
            before, after = np.asarray(before, dtype=float), np.asarray(after, dtype=float)
            if before.shape != after.shape or before.size == 0:
                raise Failure(f"code {code} has {before.size} {side} levels in one run and {after.size} in the other")
            finite(*before, *after)
            moves = np.abs(after - before)
            index = int(np.argmax(moves))
            if where is None or moves[index] > worst:
                worst, where = float(moves[index]), (code, f"{side}[{index}]")
    return worst, where


def truth_rows(reference, chosen, vdd):
    rows = [("truth_errors", f"{reference['errors']}", f"{chosen['errors']}",
             f"{abs(chosen['errors'] - reference['errors'])}", "equal", chosen["errors"] == reference["errors"])]
    move, (code, output) = worst_level_move(reference["levels"], chosen["levels"])
    rows.append(("switch output level (of VDD)", f"{len(reference['levels'])} codes", f"{len(chosen['levels'])} codes",
                 f"{move / vdd:.2e} ({output} at code {code})", f"< {OUTPUT_LEVEL:g}", bool(move / vdd < OUTPUT_LEVEL)))
    finite(reference["seconds_per_code"], chosen["seconds_per_code"])
    return rows


# RUNS

def timed(runner, folder, deck):
    start = time.monotonic()
    text = runner.ngspice(folder, deck)
    return text, time.monotonic() - start


def timing_task(runner, folder, netlist, ports, registers, stated, table, step, options):
    def task():
        folder.mkdir(parents=True, exist_ok=True)
        header = header_file(folder, POINT)
        spent = {}

        def ngspice(where, deck):
            text, spent["seconds"] = timed(runner, where, deck)
            return text

        setup, hold, high = stated
        bench.timing_record(folder, header, netlist, ports, registers, POINT[1], setup, hold, high,
                            ngspice=ngspice, step=step, options=options)
        result = timing_result(folder / bench.RECORD, POINT[1], stated, table, step)
        result["seconds"] = spent["seconds"]
        return result
    return task


def truth_task(runner, folder, netlist, ports, registers, table, builder):
    def task():
        folder.mkdir(parents=True, exist_ok=True)
        header = header_file(folder, POINT)
        codes = bench.truth_codes()
        (folder / "strip_truth.sp").write_text(builder(header, netlist, ports, POINT[1], codes, registers))
        text, seconds = timed(runner, folder, "strip_truth.sp")
        result = truth_result(text, codes, registers, POINT[1], table)
        result["seconds"] = seconds
        return result
    return task


def study(folder, netlist, config, step, jobs):
    folder = Path(folder).resolve()
    commit = commit_line()
    copy, _, ports, registers = bench.netlist_copy(folder, netlist)
    times = stated_times(config)
    stated = tuple(times[name] * NS for name in ("setup", "hold", "high"))
    table = simulate_table()
    runner = Runner(jobs)
    tasks = {"timing reference": timing_task(runner, folder / "timing_reference", copy, ports, registers, stated, table,
                                             REFERENCE_STEP, REFERENCE_OPTIONS),
             "timing chosen": timing_task(runner, folder / "timing_chosen", copy, ports, registers, stated, table, step,
                                          bench.TIMING_OPTIONS),
             "truth reference": truth_task(runner, folder / "truth_reference", copy, ports, registers, table,
                                           reference_truth_deck),
             "truth chosen": truth_task(runner, folder / "truth_chosen", copy, ports, registers, table, bench.truth_deck)}
    found = runner.all(tasks)
    return {"commit": commit, "netlist": str(netlist), "step": step, "jobs": jobs, "times": times,
            "timing": timing_rows(found["timing reference"], found["timing chosen"]),
            "truth": truth_rows(found["truth reference"], found["truth chosen"], POINT[1]),
            "runs": found}


# DOCUMENT

def table_lines(rows, reference, chosen):
    lines = [f"| Figure | {reference} | {chosen} | Change | Limit | Verdict |", "|---|---|---|---|---|---|"]
    for figure, old, new, change, limit, passes in rows:
        lines.append(f"| {figure} | {old} | {new} | {change} | {limit} | {'pass' if passes else 'miss'} |")
    return lines


def misses(result):
    return [row for row in result["timing"] + result["truth"] if not row[5]]


def document(result, command):
    runs = result["runs"]
    step = result["step"] / PS
    times = result["times"]
    kept = ", ".join(f"{name} {times[name]:g} ns" for name in ("setup", "hold", "high"))
    lines = [
        "# Step and operating-point settings of the strip benches",
        "",
        f"Generated by `{command}` at commit {result['commit']}. `make strip-step-study` runs it on a fresh",
        "extraction. Change the generator, not this file.",
        "",
        f"We run the benches of python/wastile/strip_bench.py on {result['netlist']} at {label(POINT)} with the",
        f"reference settings and with the chosen ones, {result['jobs']} ngspice runs at a time with one thread each.",
        f"The timing bench runs at the stated times of signoff/strip.toml ({kept}), once with a largest step of",
        f"{REFERENCE_STEP / PS:g} ps and the options {REFERENCE_OPTIONS} that it had before this study, and once",
        f"with the chosen {step:g} ps and the options {bench.TIMING_OPTIONS}. Both calibrate the clock source in",
        "one short run and then run the full transient once. The reference truth deck sets each code through",
        "alterparam, reset and .ic and takes the first point of a one-step transient. The chosen deck holds the",
        "register with sources that alter sets and solves one operating point per code.",
        "",
        "## Runs",
        "",
        "| Run | Setting | Seconds | Seconds per code |",
        "|---|---|---|---|",
        f"| timing | {REFERENCE_STEP / PS:g} ps, {REFERENCE_OPTIONS} | {runs['timing reference']['seconds']:.0f} | |",
        f"| timing | {step:g} ps, {bench.TIMING_OPTIONS} | {runs['timing chosen']['seconds']:.0f} | |",
        f"| truth | alterparam, reset, .ic | {runs['truth reference']['seconds']:.0f} | "
        f"{runs['truth reference']['seconds_per_code']:.2f} |",
        f"| truth | sources, op, options {bench.TRUTH_OPTIONS} | {runs['truth chosen']['seconds']:.0f} | "
        f"{runs['truth chosen']['seconds_per_code']:.2f} |",
        "",
        "The seconds are the wall time of each ngspice process, loading included. They depend on the load of",
        "the machine, which other jobs share.",
        "",
        "## Timing bench",
        "",
        f"Every pair crossing in every window must move by less than {CROSSING_TIME / PS:g} ps, and so must",
        f"clk_to_switch_ns. The crossing level must move by less than {CROSSING_LEVEL:g} of VDD and idd by less",
        f"than {SUPPLY_CURRENT * 100:g} %.",
        "",
    ]
    lines += table_lines(result["timing"], f"{REFERENCE_STEP / PS:g} ps", f"{step:g} ps")
    lines += [
        "",
        "## Truth bench",
        "",
        f"Both runs must give the same truth_errors, and every switch output of every code must move by less than",
        f"{OUTPUT_LEVEL:g} of VDD.",
        "",
    ]
    lines += table_lines(result["truth"], "reference", "chosen")
    missed = misses(result)
    lines += ["", f"{len(missed)} of {len(result['timing']) + len(result['truth'])} comparisons miss their limit.", ""]
    return "\n".join(lines)


# MAIN

def main(argv):
    parser = argparse.ArgumentParser(description="timing bench of dac8_strip at the reference and the chosen "
                                                 "largest step, and the truth bench before and after its "
                                                 "operating-point settings")
    parser.add_argument("--folder", required=True, help="folder for the decks and records")
    parser.add_argument("--doc", required=True, help="markdown file to write")
    parser.add_argument("--netlist", default="build/extracted/dac8_strip.spice", help="extracted strip")
    parser.add_argument("--config", default="signoff/strip.toml", help="signoff configuration of the strip")
    parser.add_argument("--step", type=float, default=bench.STEP / PS, help="chosen largest step (ps)")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at a time")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= JOBS:
        print(f"strip_step_study: --jobs must be 1 to {JOBS}", file=sys.stderr)
        return 1
    if not (math.isfinite(arguments.step) and arguments.step > 0):
        print("strip_step_study: --step must be a positive number of ps", file=sys.stderr)
        return 1
    try:
        result = study(arguments.folder, arguments.netlist, arguments.config, arguments.step * PS, arguments.jobs)
    except Failure as error:
        print(f"strip_step_study: {error}", file=sys.stderr)
        return 1
    command = " ".join(["python/wastile/strip_step_study.py"] + argv)
    Path(arguments.doc).write_text(document(result, command))
    print(f"strip_step_study: wrote {arguments.doc}")
    for figure, _, _, change, limit, _ in misses(result):
        print(f"strip_step_study: {figure} changes by {change}, not {limit}", file=sys.stderr)
    return 1 if misses(result) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
