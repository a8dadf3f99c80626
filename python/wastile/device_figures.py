#!/usr/bin/env python3
import argparse
import math
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wastile import sizing  # noqa: E402
from wastile.revision import commit  # noqa: E402
from wastile.sizing_study import Runner  # noqa: E402
from wastile.spice import Failure  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
DEVICE_DECK = ROOT / "benches" / "device_figures" / "devices.spice"
PAIR_DECK = ROOT / "benches" / "device_figures" / "pair.spice"
UNIT = ROOT / "cells" / "wastile_unit.spice"

SLOW = ("ss", 1.08, -40)
LEAKY = ("fs", 1.32, 125)
TYPICAL = ("tt", 1.2, 27)
POINTS = (SLOW, LEAKY, TYPICAL)
ROLES = ("ON", "OFF", "GATE")
CASES = {
    "vss": "source at VSS",
    "low": "source at 0.30 V",
    "held": "source at the tail voltage of a cell whose other switch is on",
    "follow": "source following, the cell's own source below, other switch off",
    "ideal": "source following, an ideal 64 uA tail, other switch off",
    "switch": "the cell's own source below, other switch's gate falling over the same ramp",
}

# A quoted figure agrees when it is within this share of ours; the quotes carry two or three digits.
AGREEMENT = 0.03
QUOTED_DEVICES = [
    ("on_ss", "sky130_fd_pr__pfet_01v8_lvt", 0.5, 15.7e-6),
    ("on_ss", "sky130_fd_pr__pfet_01v8_lvt", 0.35, 27.5e-6),
    ("off_fs", "sky130_fd_pr__pfet_01v8_lvt", 0.35, 1.96e-6),
    ("off_fs", "sky130_fd_pr__pfet_01v8_lvt", 0.5, 0.58e-6),
]
QUOTED_PAIR = [("with its source held", 7.5e-15), ("with its source left to follow", 4.4e-15)]

INSTANCE = re.compile(r"X(ON|OFF|GATE)(\d+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__\S+)((?:\s+\S+=\S+)*)", re.I)
SIZES = {"switch": ("switch_w", "switch_l", "switch_fingers"), "source": ("source_w", "source_l", "source_fingers")}


def label(point):
    return f"{point[0]}, {point[1]:g} V, {point[2]:g} C"


# DECKS

def deck(template, point, parameters=()):
    """The committed deck with the kit's library at the point's corner, its temperature and the
    supply after its title line, and the .param lines given."""
    lines = template.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith(("*", ".", "+")):
        raise Failure("the deck opens with no title line")
    corner, vdd, temp = point
    text = sizing.header(f"{lines[0].strip()}, {label(point)}", corner, temp)
    text += [f".param supply={vdd}"] + [f".param {name}={value}" for name, value in parameters]
    return "\n".join(text + lines[1:]) + "\n"


def probes(template):
    """Model, finger W and L (um) and fingers of each numbered probe of the device deck. Its ON,
    OFF and GATE instances must be of one size."""
    found = {role: {} for role in ROLES}
    for line in template.splitlines():
        line = line.strip()
        if not re.match(r"X(ON|OFF|GATE)\d", line, re.I):
            continue
        match = INSTANCE.fullmatch(line)
        if not match:
            raise Failure(f"device deck line is garbled: '{line}'")
        role, number, model, rest = match.groups()
        parameters = dict(item.split("=", 1) for item in rest.lower().split())
        try:
            size = (model, float(parameters["w"]), float(parameters["l"]), int(parameters.get("m", "1")))
        except (KeyError, ValueError):
            raise Failure(f"device deck line has no readable W, L and m: '{line}'")
        if size[1] <= 0 or size[2] <= 0 or size[3] < 1:
            raise Failure(f"device deck line has a size that is not positive: '{line}'")
        if int(number) in found[role.upper()]:
            raise Failure(f"the device deck holds X{role.upper()}{number} twice")
        found[role.upper()][int(number)] = size
    if not found["ON"]:
        raise Failure("the device deck holds no probe")
    for role in ROLES[1:]:
        for number in sorted(set(found["ON"]) | set(found[role])):
            if found["ON"].get(number) != found[role].get(number):
                raise Failure(f"probe {number} has no {role} instance of its ON instance's size")
    return dict(sorted(found["ON"].items()))


def unit_parameters(path=UNIT):
    """The .param lines of the pair deck: the tail current and the unit cell's switch and source."""
    unit = sizing.drawn_unit(path)
    parameters = [("tail_current", sizing.UNARY_LSB * sizing.LSB_CURRENT)]
    for part, names in SIZES.items():
        device = unit[part]
        parameters += list(zip(names, (device["w"], device["l"], device["fingers"])))
    return unit, parameters


def check_pair_models(template, unit):
    """Every instance of the pair deck that takes the switch's or the source's size must be of the
    cell's model."""
    for part, names in SIZES.items():
        lines = [line for line in template.splitlines() if line.startswith("X") and f"{{{names[0]}}}" in line]
        if not lines:
            raise Failure(f"the pair deck holds no instance of the unit's {part}")
        for line in lines:
            if unit[part]["model"] not in line.split():
                raise Failure(f"the pair deck's line '{line}' is not of the cell's {part} model {unit[part]['model']}")


# FIGURES

def positive(value, what):
    if not value > 0:
        raise Failure(f"{what} is {value:g}, not a positive number")
    return value


def device_rows(sizes, outputs):
    """Figures per micron of width, and gate capacitance per square micron, of every probe.
    outputs maps each point to the values of its run."""
    rows = []
    for number, (model, w, l, fingers) in sizes.items():
        width = w * fingers
        row = {"point": f"probe {number}", "probe": number, "model": model, "w": w, "l": l, "fingers": fingers}
        for point in POINTS:
            corner, vdd, _ = point
            values = outputs[point]
            where = f"probe {number} at {label(point)}"
            on, off = sizing.need(values["currents"], [f"i(von{number})", f"i(voff{number})"], where)
            charge = sizing.need(values["charges"], [f"charge{number}"], where)[0]
            row[f"on_{corner}"] = positive(on, f"the on-current of {where}") / width
            row[f"off_{corner}"] = positive(off, f"the off-current of {where}") / width
            row[f"gate_{corner}"] = positive(charge, f"the gate charge of {where}") / vdd / (width * l)
        rows.append(row)
    return rows


def pair_figures(values, vdd):
    """Charge (C), Q/V (F) and the source's voltage at the start and the end of the ramp, by case."""
    figures = {}
    for case in CASES:
        charge, start, stop = sizing.need(values, [f"charge_{case}", f"start_{case}", f"stop_{case}"], f"pair case {case}")
        positive(charge, f"the gate charge of pair case {case}")
        figures[case] = {"charge": charge, "capacitance": charge / vdd, "start": start, "stop": stop}
    return figures


def greatest(rows, key):
    return sizing.pick(rows, key, lambda a, b: a > b, "greatest")


def agrees(quoted, measured):
    return abs(measured / quoted - 1) <= AGREEMENT


def quoted_devices(rows):
    """Each quoted figure with ours for every width of its model and length."""
    result = []
    for key, model, l, value in QUOTED_DEVICES:
        matches = [row for row in rows if row["model"] == model and row["l"] == l]
        if not matches:
            raise Failure(f"no probe of {model} at L = {l} um to compare a quoted figure with")
        result.append({"key": key, "model": model, "l": l, "quoted": value,
                       "ours": [(row["w"], row[key], agrees(value, row[key])) for row in matches]})
    return result


# DOCUMENT

def significant(value, digits=3):
    if value == 0 or not math.isfinite(value):
        return f"{value:g}"
    places = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    return f"{value:.{places}f}"


def short(model):
    return model.replace("sky130_fd_pr__", "")


def document(rows, pair, tail, revision):
    slow, leaky, typical = (f"{label(p)}" for p in POINTS)
    least_on = sizing.least(rows, "on_ss")
    most_off = greatest(rows, "off_fs")
    largest = greatest([dict(pair[c], point=c, case=c) for c in CASES], "capacitance")
    lines = ["# Device figures per micron and the steering switch's gate charge", "",
             f"Generated by `make device-figures` (python/wastile/device_figures.py on the decks of "
             f"benches/device_figures) at commit {revision}. Change the generator or the decks, not this file.", "",
             "## Devices", "",
             "Each probe is one device of the devices deck, loaded once for each corner with every probe in "
             "it. The on-current is the drain current at |Vgs| = |Vds| = VDD and the off-current the drain "
             "current at Vgs = 0 and |Vds| = VDD, so it includes the drain junction's leakage. Both are "
             "divided by the total width. The gate capacitance is the charge into the gate over a ramp from "
             "0 to VDD, with drain, source and body at VSS (nfet) or at VDD (pfet), over VDD and the gate "
             "area, so the overlap capacitance is included and weighs most at L = 0.15 um. The deck sets gmin "
             "to 1e-15 S, because the default of 1e-12 S puts a floor of about 1.2 pA under every "
             "off-current. It still leaves a floor of a few fA, so an off-current under about 0.0001 nA/um "
             "says no more than that the device is off. Probes 12 to 15 are pfet_01v8_lvt at the strip's widths of 0.42 and 3 um. "
             "The kit has no pfet_01v8_lvt shorter than 0.35 um.", "",
             f"| Probe | Device | W (um) | L (um) | On at {slow} (uA/um) | On at {typical} (uA/um) | "
             f"Off at {leaky} (nA/um) | Off at {typical} (nA/um) | Gate at {typical} (fF/um2) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        w = f"{row['w']:g}" if row["fingers"] == 1 else f"{row['fingers']} x {row['w']:g}"
        lines.append(f"| {row['probe']} | {short(row['model'])} | {w} | {row['l']:g} | "
                     f"{significant(row['on_ss'] * 1e6)} | {significant(row['on_tt'] * 1e6)} | "
                     f"{significant(row['off_fs'] * 1e9)} | {significant(row['off_tt'] * 1e9)} | "
                     f"{significant(row['gate_tt'] * 1e15)} |")
    lines += ["", f"The least on-current at {slow} is {significant(least_on['on_ss'] * 1e6)} uA/um "
              f"({short(least_on['model'])}, W = {least_on['w']:g} um, L = {least_on['l']:g} um), and the greatest "
              f"off-current at {leaky} is {significant(most_off['off_fs'] * 1e9)} nA/um "
              f"({short(most_off['model'])}, W = {most_off['w']:g} um, L = {most_off['l']:g} um).", "",
              "### Figures quoted in doc/strip.md", "",
              f"doc/strip.md quotes these figures from one-off decks, without a width. A quote agrees where it "
              f"is within {AGREEMENT:.0%} of ours.", "",
              "| Quoted figure | Quoted (uA/um) | Ours by width (uA/um) | Agrees at |", "|---|---|---|---|"]
    names = {"on_ss": f"on-current at {slow}", "off_fs": f"off-current at {leaky}"}
    for item in quoted_devices(rows):
        ours = ", ".join(f"{significant(v * 1e6)} at W = {w:g}" for w, v, _ in item["ours"])
        agreeing = ", ".join(f"W = {w:g} um" for w, _, ok in item["ours"] if ok) or "no width"
        lines.append(f"| {short(item['model'])}, L = {item['l']:g} um, {names[item['key']]} | "
                     f"{significant(item['quoted'] * 1e6)} | {ours} | {agreeing} |")
    lines += ["", "## Gate charge of one steering switch", "",
              f"The switch is the unit cell's XMP as drawn in cells/wastile_unit.spice, {tail['fingers']} fingers "
              f"of {short(tail['model'])} at W = {tail['w']:g} um and L = {tail['l']:g} um, at {typical}. "
              "Its drain is held at VDD, and its gate rises from 0 to VDD in 1 ns. Where the cell's own "
              f"source is used ({tail['source']}), its gate line is a diode of the same source carrying "
              f"{tail['current'] * 1e6:g} uA, through an ideal buffer. The charge is the integral of the gate "
              "source's current over the ramp, and Q/V divides it by VDD.", "",
              "| Case | Source at start (V) | Source at end (V) | Charge (fC) | Q/V (fF) |", "|---|---|---|---|---|"]
    for case, text in CASES.items():
        figure = pair[case]
        lines.append(f"| {text} | {figure['start']:.3f} | {figure['stop']:.3f} | {figure['charge'] * 1e15:.2f} | "
                     f"{figure['capacitance'] * 1e15:.2f} |")
    lines += ["", "The ideal tail starts below VSS, because with both gates low the current source draws its "
              "current through the switches' body diodes, and the cell never reaches that state. The charge "
              "falls as the source's voltage rises, and the largest Q/V of the cases is "
              f"{largest['capacitance'] * 1e15:.2f} fF ({CASES[largest['case']]}).", "",
              "| Quoted in doc/strip.md | Quoted (fF) | Cases within " + f"{AGREEMENT:.0%} |", "|---|---|---|"]
    for text, value in QUOTED_PAIR:
        agreeing = ", ".join(CASES[c] for c in CASES if agrees(value, pair[c]["capacitance"])) or "none"
        lines.append(f"| {text} | {value * 1e15:g} | {agreeing} |")
    return "\n".join(lines) + "\n"


# RUNS

def study(folder, jobs):
    device_template = DEVICE_DECK.read_text()
    pair_template = PAIR_DECK.read_text()
    sizes = probes(device_template)
    unit, parameters = unit_parameters()
    check_pair_models(pair_template, unit)
    names = {point: f"devices_{point[0]}" for point in POINTS}
    tasks = {names[p]: (deck(device_template, p), ["charges", "currents"]) for p in POINTS}
    tasks["pair_tt"] = (deck(pair_template, TYPICAL, parameters), ["pair"])
    runner = Runner(folder, jobs)
    results = runner.many(tasks)
    rows = device_rows(sizes, {p: results[names[p]] for p in POINTS})
    pair = pair_figures(results["pair_tt"]["pair"], TYPICAL[1])
    switch, source = unit["switch"], unit["source"]
    tail = dict(switch, current=sizing.UNARY_LSB * sizing.LSB_CURRENT,
                source=f"{source['fingers']} fingers of {short(source['model'])} at W = {source['w']:g} um, "
                       f"L = {source['l']:g} um")
    return rows, pair, tail, runner.seconds


def main(argv):
    parser = argparse.ArgumentParser(description="device figures per micron and the steering switch's gate charge")
    parser.add_argument("--folder", required=True)
    parser.add_argument("--doc", required=True)
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    start = time.monotonic()
    try:
        rows, pair, tail, seconds = study(Path(arguments.folder), arguments.jobs)
        Path(arguments.doc).write_text(document(rows, pair, tail, commit()))
    except Failure as error:
        print(f"device_figures: {error}", file=sys.stderr)
        return 1
    for name, value in sorted(seconds.items()):
        print(f"{name}: {value:.1f} s")
    print(f"wall time {time.monotonic() - start:.1f} s with {arguments.jobs} runs at once")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
