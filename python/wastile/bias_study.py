#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wastile import bias_bench as bench  # noqa: E402
from wastile import sim_runs  # noqa: E402
from wastile.spice import Failure, read_values  # noqa: E402

LIMIT_PCT = 0.5
CORNER = "tt"
TEMP = 27.0
VDD = 1.2
BENCH_SCRIPT = "bias_bench.py"


# FIGURES

def read_figures(text, where):
    """The figures that a run printed as 'name = value', by name."""
    for line in text.splitlines():
        if line.strip().startswith("bias_bench:"):
            raise Failure(f"{where}: the bench failed: {line.strip()}")
    try:
        return read_values(text)
    except Failure as error:
        raise Failure(f"{where}: {error}") from None


def currents(figures, where):
    """Source currents, full scale and bias supply current (A), from the printed figures."""
    names = ["unary_error_pct", "fs_error_pct", "idd_bias_ua"] + [f"ratio_{depth}" for depth in bench.STACKS]
    missing = [name for name in names if name not in figures]
    if missing:
        raise Failure(f"{where} has no figure {missing[0]} ({len(missing)} figures missing)")
    for name in names:
        if not math.isfinite(figures[name]):
            raise Failure(f"{where}: figure {name} is not finite")
    unary = bench.NOMINAL[1] * (1 + figures["unary_error_pct"] / 100)
    result = {"unary": unary}
    for depth in bench.STACKS:
        ratio = figures[f"ratio_{depth}"]
        if ratio <= 0:
            raise Failure(f"{where}: ratio_{depth} is {ratio:g}, not positive")
        result[f"stack_{depth}"] = unary / ratio
    result["full_scale"] = bench.FULL_SCALE * (1 + figures["fs_error_pct"] / 100)
    result["bias_supply"] = figures["idd_bias_ua"] * 1e-6
    for name, value in result.items():
        if value <= 0:
            raise Failure(f"{where}: the {name} current is {value * 1e6:.4g} uA, not positive")
    return result


def differences(extracted, schematic):
    """(name, extracted A, schematic A, difference %) of each current."""
    first = currents(extracted, "the extracted run")
    second = currents(schematic, "the schematic run")
    return [(name, first[name], second[name], 100 * (first[name] / second[name] - 1)) for name in first]


def check(rows):
    misses = [row for row in rows if abs(row[3]) > LIMIT_PCT]
    if misses:
        name, _, _, difference = max(misses, key=lambda row: abs(row[3]))
        raise Failure(f"{len(misses)} of {len(rows)} currents differ by more than {LIMIT_PCT:g} %; "
                      f"the most, {name}, by {difference:+.3f} %")
    return rows


def compare(extracted, schematic):
    """Rows of differences; fails when any current differs by more than the limit."""
    return check(differences(extracted, schematic))


# SIM FOLDERS

def bench_run(folder):
    """The folder of the bias bench's run at tt, 27 C, 1.2 V in a 'signoff sim --out' folder."""
    return sim_runs.bench_run(folder, BENCH_SCRIPT, (CORNER, TEMP, VDD))


def run_figures(folder, kind):
    path, text = sim_runs.run_output(folder, BENCH_SCRIPT, (CORNER, TEMP, VDD), kind)
    return read_figures(text, str(path))


def main(argv):
    parser = argparse.ArgumentParser(description="bias bench: extracted against schematic currents at tt, 27 C, 1.2 V")
    parser.add_argument("--extracted", required=True, help="a signoff sim --out folder of the extracted netlist")
    parser.add_argument("--schematic", required=True, help="a signoff sim --schematic --out folder")
    arguments = parser.parse_args(argv)
    try:
        rows = differences(run_figures(arguments.extracted, "extracted"), run_figures(arguments.schematic, "schematic"))
    except Failure as error:
        print(f"bias_study: {error}", file=sys.stderr)
        return 1
    for name, first, second, difference in rows:
        print(f"{name}: extracted {first * 1e6:.4f} uA, schematic {second * 1e6:.4f} uA, {difference:+.3f} %")
    try:
        check(rows)
    except Failure as error:
        print(f"bias_study: {error}", file=sys.stderr)
        return 1
    print(f"every current within {LIMIT_PCT:g} %")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
