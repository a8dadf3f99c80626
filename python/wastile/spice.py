import math
import os
import re
import subprocess
from pathlib import Path

RUN_LINE = re.compile(r"run ([A-Za-z0-9_]+) (\S+)")
VALUE_LINE = re.compile(r"([^\s=]+)\s*=\s*(.*)")


class Failure(Exception):
    pass


# RUNNING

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


# READING

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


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


def read_values(text, names=None):
    """Values of the 'name = value' lines of text, by lower-case name. Lines of another shape (notes,
    'Doing analysis at TEMP = 27') are skipped. rusage prints 'Stack = 0 bytes.', which fails as
    garbled, so pass the lines of one run rather than an output that holds rusage."""
    values = {}
    for line in text.splitlines():
        line = line.strip()
        match = VALUE_LINE.fullmatch(line)
        if not match:
            continue
        name = match.group(1).lower()
        value = number(match.group(2), line, "value")
        # Two print lines that name one vector print it twice with one value. Two values mean two
        # figures share a name.
        if values.get(name, value) != value:
            raise Failure(f"the output gives {name} twice, as {values[name]} and {value}")
        values[name] = value
    missing = [name for name in names or () if name.lower() not in values]
    if missing:
        raise Failure(f"the output gives no {missing[0]} ({len(missing)} values missing)")
    if not values:
        raise Failure("the output holds no 'name = value' line")
    return values
