#!/usr/bin/env python3
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wastile.spice import Failure  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
SOURCES = ("verilog/dac8_strip.v", "verilog/dac8_strip_tb.v")
CODES = 256
UNARY = 15
BINARY = 4
INDICES = UNARY + BINARY
TABLE_LINE = re.compile(r"(0|[1-9][0-9]*) ([01]+)")


def closed_form(code):
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} is not in 0 to {CODES - 1}")
    level = code >> 4
    unary = tuple(int(level > index) for index in range(UNARY))
    binary = tuple((code >> bit) & 1 for bit in range(BINARY))
    return unary + binary


def bits(states):
    return "".join(str(state) for state in states)


# READING

def parse_table(text):
    lines = text.splitlines()
    errors = [line for line in lines if line.startswith("ERROR")]
    if errors:
        more = f" (and {len(errors) - 1} more)" if len(errors) > 1 else ""
        raise Failure(f"testbench: {errors[0]}{more}")
    table = {}
    for number, line in enumerate(lines, start=1):
        match = TABLE_LINE.fullmatch(line)
        if not match:
            raise Failure(f"table line {number} is garbled: '{line}'")
        code, states = int(match.group(1)), match.group(2)
        if code >= CODES:
            raise Failure(f"table line {number} has code {code}, past {CODES - 1}")
        if len(states) != INDICES:
            raise Failure(f"table line {number} has {len(states)} bits for code {code}, not {INDICES}")
        if code in table:
            raise Failure(f"table line {number} repeats code {code}")
        table[code] = tuple(int(state) for state in states)
    if not table:
        raise Failure("the table is empty")
    missing = sorted(set(range(CODES)) - set(table))
    if missing:
        raise Failure(f"the table has no code {missing[0]} ({len(missing)} of {CODES} missing)")
    return table


# SIMULATION

def run(command, folder):
    try:
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True)
    except OSError as error:
        raise Failure(f"{command[0]} does not start: {error}")
    if result.returncode != 0:
        said = [line for line in (result.stderr + result.stdout).splitlines() if line.strip()]
        first = f": {said[0].strip()}" if said else ""
        raise Failure(f"{command[0]} exited with {result.returncode}{first}")
    return result.stdout


def simulate_table(root=ROOT):
    sources = [str((Path(root) / name).resolve()) for name in SOURCES]
    with tempfile.TemporaryDirectory(prefix="strip_table_") as folder:
        run(["iverilog", "-g2005", "-o", "strip.vvp", *sources], folder)
        text = run(["vvp", "-n", "strip.vvp"], folder)
    return parse_table(text)


def main():
    try:
        table = simulate_table()
    except Failure as error:
        print(f"strip_table: {error}", file=sys.stderr)
        return 1
    for code in sorted(table):
        print(code, bits(table[code]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
