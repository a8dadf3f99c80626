import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wastile.switch_order import Failure  # noqa: E402

RUN_LINE = re.compile(r"run ([A-Za-z0-9_]+) (\S+)")


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def run_ngspice(folder, deck_name, behaviour="hs"):
    # The kit's bin models load about three times faster in ngspice's hs mode (36 s against
    # 119 s for array_16x16). The gradient study runs the default mode at one point and
    # compares the tile currents of both.
    init = "set num_threads=1\n" + (f"set ngbehavior={behaviour}\n" if behaviour else "")
    (folder / ".spiceinit").write_text(init)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, env=environment,
                                stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except OSError as error:
        raise Failure(f"ngspice does not start: {error}")
    text = result.stdout + result.stderr
    (folder / (Path(deck_name).stem + ".out")).write_text(text)
    if result.returncode != 0:
        raise Failure(f"ngspice exited with {result.returncode} on {deck_name}")
    for line in text.splitlines():
        if re.match(r"\s*error\b", line, re.I) or "simulation(s) aborted" in line:
            raise Failure(f"ngspice on {deck_name}: {line.strip()}")
    return text


def split_runs(text):
    """The stripped output lines after each 'run LABEL PLOT' line, by label; lines before the first
    such line are kept under None."""
    runs = {None: []}
    plots = {}
    label = None
    for line in text.splitlines():
        line = line.strip()
        run = RUN_LINE.fullmatch(line)
        if run:
            label, plot = run.groups()
            if label in runs:
                raise Failure(f"ngspice output holds run {label} twice")
            # a failed operating point leaves the previous plot current, and print would repeat it
            if plot in plots:
                raise Failure(f"run {label} prints plot {plot} of run {plots[plot]}: its operating point failed")
            plots[plot] = label
            runs[label] = []
            continue
        runs[label].append(line)
    return runs


def number(text, line, what):
    try:
        value = float(text)
    except ValueError:
        raise Failure(f"ngspice output line is garbled: '{line}'")
    if not math.isfinite(value):
        raise Failure(f"ngspice output gives a {what} that is not finite: '{line}'")
    return value
