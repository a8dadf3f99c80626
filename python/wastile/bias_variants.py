#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wastile import bias_bench, bias_study, sizing  # noqa: E402
from wastile.revision import commit  # noqa: E402
from wastile.sizing_study import Runner  # noqa: E402
from wastile.spice import Failure  # noqa: E402

POINTS = [(c, v, t) for c in ("tt", "ss", "ff", "sf", "fs") for v in (1.08, 1.32) for t in (-40, 125)]
CHECK_POINT = ("tt", 1.2, 27)
DEPTHS = tuple(bias_bench.NOMINAL)
TARGET_PCT = 1.0

VARIANTS = {
    "diode": "copies and a diode of five copy units, as in the sizing study",
    "self_cascode": "each copy unit and diode unit with a cascode of W = 64 um, L = 1 um on the same gate",
    "cascode": "copies and a diode of five copy units, all with cascodes of W = 16 um, L = 1 um on VCAS: the "
               "drawn mirror without its amplifier",
    "wide_cascode": "the cascode variant with cascodes of W = 32 um, L = 1.5 um and the VCAS diode W = 1.5 um",
    "amplifier": "the diode replaced by an ideal amplifier (gain 1000, output within VSS to VDD) that holds "
                 "the reference's drain at VB1",
    "drawn": "the drawn mirror: the cascode variant with an amplifier that drives the copies' gate G so that "
             "the reference's drain sits at VB4",
}
# lines of the drawn mirror that the cascode variant takes out or changes back to a diode
AMPLIFIER_LINE = re.compile(r"^(XA\S*|XCC|XSG) .*\n", re.M)
COPY_LINE = re.compile(r"(X(?:DIODE|C)\S*) (\S+) iref vdd vdd (\S+) W=(\S+) L=(\S+)")


# DECKS

def copy_unit(root):
    """W and L of the copy transistor of the drawn copy unit (um)."""
    text = (Path(root) / "cells" / "wastile_copy_unit.spice").read_text()
    match = re.search(r"^XMC \S+ \S+ \S+ \S+ \S+ L=(\S+) W=(\S+)", text, re.M)
    if not match:
        raise Failure("cells/wastile_copy_unit.spice has no copy transistor XMC")
    return {"l": float(match.group(1)), "w": float(match.group(2))}


def mirror_text(root, variant):
    text = "\n".join((Path(root) / "cells" / f"{cell}.spice").read_text()
                     for cell in ("wastile_copy_unit", "wastile_bias_mirror"))
    if variant in ("cascode", "wide_cascode"):
        text, units = re.subn(r"^(XU\S+ \S+) G VCAS VDD wastile_copy_unit$", r"\1 IREF VCAS VDD wastile_copy_unit",
                              text, flags=re.M)
        text, parts = AMPLIFIER_LINE.subn("", text)
        text, startup = re.subn(r"^XSN START IREF ", "XSN START VB1 ", text, flags=re.M)
        if units != 67 or parts != 7 or startup != 1:
            raise Failure("the drawn mirror's copies, amplifier or start-up are not the ones the cascode variant "
                          "changes")
    if variant == "wide_cascode":
        before = text
        text = re.sub(r"^(XMK D GC mid VDD \S+) L=1 W=16$", r"\1 L=1.5 W=32", text, flags=re.M)
        text = re.sub(r"^(XMB VCAS VCAS VDD VDD \S+) L=2 W=1$", r"\1 L=2 W=1.5", text, flags=re.M)
        if text.count("W=32") != 1 or text.count("W=1.5") != 1 or text == before:
            raise Failure("the drawn mirror's cascode or VCAS diode is not the one the wide variant changes")
    return text


def deck(point, variant, root):
    unit = sizing.drawn_unit(Path(root) / "cells" / "wastile_unit.spice")
    lines = sizing.stack_deck(point, unit, copy_unit(root)).splitlines()
    out = []
    for line in lines:
        match = COPY_LINE.fullmatch(line)
        if not match:
            out.append(line)
            continue
        name, drain, model, w, l = match.groups()
        if variant == "self_cascode":
            out.append(f"{name} {name}m iref vdd vdd {model} W={w} L={l}")
            out.append(f"{name}K {drain} iref {name}m vdd {model} W=64 L=1")
        elif variant == "amplifier":
            out.append(f"{name} {drain} gate vdd vdd {model} W={w} L={l}")
        elif variant == "diode":
            out.append(line)
    if variant in ("drawn", "cascode", "wide_cascode"):
        # the study's copies are gone, and with them their printed Vdsat
        out = [re.sub(r" @m\.xc\S+", "", line) if line.startswith("print ") else line for line in out]
        supply = next(k for k, line in enumerate(out) if line.startswith("VDD "))
        out[supply + 1:supply + 1] = [mirror_text(root, variant),
                                      "XMIRROR iref vb1 vb2 vb4 vb8 vb16 vdd 0 wastile_bias_mirror"]
    if variant == "amplifier":
        supply = next(k for k, line in enumerate(out) if line.startswith("VDD "))
        # Bounded to the rails: an unbounded source lets ngspice settle on solutions with the gate far
        # outside the supply at some points.
        out.insert(supply + 1, "BAMP gate 0 v = max(0, min(v(vdd), 0.5 * v(vdd) + 1000 * (v(iref) - v(vb1))))")
    # first guesses, for the solutions that only an ideal sink allows; the amplifier's loop also
    # needs its gate and the gate lines near their working values
    control = out.index(".control")
    if variant == "amplifier":
        lines_guess = " ".join(f"v(vb{d})=0.8" for d in DEPTHS)
        out.insert(control, f".nodeset v(iref)=0.8 v(gate)={point[1] - 0.7:.6g} {lines_guess}")
    else:
        out.insert(control, f".nodeset v(iref)={0.5 * point[1]:.6g}")
    return "\n".join(out) + "\n"


# RUNS

def figures(values):
    """Signed errors (%) of the five sources and of full scale, and the supply current (uA)."""
    base = values["base"]
    currents = {d: -v for d, v in zip(DEPTHS, sizing.need(base, [f"i(vp{d})" for d in DEPTHS], "variant"))}
    full = bias_bench.UNARY_CELLS * currents[1] + sum(currents[d] for d in bias_bench.STACKS)
    result = {d: bias_bench.percent(currents[d], bias_bench.NOMINAL[d]) for d in DEPTHS}
    result["full_scale"] = bias_bench.percent(full, bias_bench.FULL_SCALE)
    result["currents"] = currents
    result["iref_v"] = sizing.need(base, ["v(iref)"], "variant")[0]
    return result


def valid(result, point):
    """Whether ngspice found an operating point that the pin can reach, IREF between VSS and VDD."""
    return 0 < result["iref_v"] < point[1]


def study(folder, root, jobs):
    keys = [(variant, point) for variant in VARIANTS for point in POINTS + [CHECK_POINT]]
    names = {key: f"{key[0]}_{key[1][0]}_{key[1][1]}_{key[1][2]}" for key in keys}
    values = Runner(folder, jobs).many({names[key]: (deck(key[1], key[0], root), ["base", "rout"]) for key in keys})
    return {key: figures(values[names[key]]) for key in keys}


def label(point):
    return f"{point[0]} {point[1]:g} V {point[2]:g} C"


def worst(rows, names):
    """(value, point, name) of the largest magnitude over the points and names given."""
    return max(((rows[p][n], p, n) for p in rows for n in names), key=lambda item: (abs(item[0]), item[1], str(item[2])))


def summary(results):
    lines = ["| Variant | Worst unary (%) | Point | Worst stack (%) | Point | Worst full scale (%) | Points past 1 % | "
             "Points with no valid operating point |",
             "|---|---|---|---|---|---|---|---|"]
    for variant in VARIANTS:
        rows = {p: results[(variant, p)] for p in POINTS if valid(results[(variant, p)], p)}
        lost = len(POINTS) - len(rows)
        if not rows:
            lines.append(f"| {variant} | | | | | | | {lost} |")
            continue
        unary, unary_point, _ = worst(rows, [1])
        stack, stack_point, depth = worst(rows, bias_bench.STACKS)
        full, _, _ = worst(rows, ["full_scale"])
        past = sum(1 for p in rows if max(abs(rows[p][d]) for d in DEPTHS) > TARGET_PCT)
        lines.append(f"| {variant} | {unary:+.2f} | {label(unary_point)} | {stack:+.2f} (depth {depth}) | "
                     f"{label(stack_point)} | {full:+.2f} | {past} of {len(rows)} | {lost} |")
    return lines


def check_against(results, extracted_folder):
    """Currents of the drawn variant at tt, 27 C, 1.2 V against the extracted bias_check's."""
    extracted = bias_study.currents(bias_study.run_figures(extracted_folder, "extracted"), "the extracted run")
    lost = [label(p) for p in POINTS + [CHECK_POINT] if not valid(results[("drawn", p)], p)]
    if lost:
        raise Failure(f"the drawn variant has no valid operating point at {', '.join(lost)}")
    drawn = results[("drawn", CHECK_POINT)]["currents"]
    rows = []
    for depth in DEPTHS:
        name = "unary" if depth == 1 else f"stack_{depth}"
        rows.append((name, extracted[name], drawn[depth], 100 * (extracted[name] / drawn[depth] - 1)))
    return bias_study.check(rows)



def document(results, checked):
    lines = ["# Bias mirror variants at the 20 points", "",
             f"Generated by `make bias-variants` (python/wastile/bias_variants.py) at commit {commit()}. "
             "Change the generator, not this file.", "",
             "Each variant is a schematic deck built by the sizing study's stack deck (the unit and the 2- to "
             "16-deep stacks, each on its own gate line from a replica below a replica switch held on, every "
             "output 255 mV below the supply, 10 uA sunk out of IREF), with the reference and copies changed. "
             "Errors are against the nominal currents (64, 32, 16, 8 and 4 uA) and 1.02 mA. A point where "
             "ngspice settles with IREF outside VSS to VDD, a solution that only the ideal sink allows, is left "
             "out of the worst figures and counted in the last column.", "",
             "| Variant | Circuit |", "|---|---|"]
    lines += [f"| {name} | {text} |" for name, text in VARIANTS.items()]
    lines += [""] + summary(results) + ["",
              "The drawn variant at tt, 27 C, 1.2 V against the extracted bias_check (`make bias-study`):", "",
              "| Current | Extracted (uA) | This deck (uA) | Difference (%) |", "|---|---|---|---|"]
    lines += [f"| {name} | {a * 1e6:.4f} | {b * 1e6:.4f} | {d:+.3f} |" for name, a, b, d in checked]
    return "\n".join(lines) + "\n"


def study_arguments(description, argv, extracted=False):
    """Arguments of a schematic study at the 20 points: its run folder, the document it writes and
    the runs at a time, and for a study checked against it the extracted tt run of make bias-study."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--folder", required=True)
    if extracted:
        parser.add_argument("--extracted", required=True, help="the extracted tt run of make bias-study")
    parser.add_argument("--doc", required=True)
    parser.add_argument("--jobs", type=int, default=8)
    return parser.parse_args(argv)


def main(argv):
    arguments = study_arguments("bias mirror variants at the 20 points", argv, extracted=True)
    root = Path(__file__).resolve().parents[2]
    try:
        results = study(arguments.folder, root, arguments.jobs)
        checked = check_against(results, arguments.extracted)
        Path(arguments.doc).write_text(document(results, checked))
    except Failure as error:
        print(f"bias_variants: {error}", file=sys.stderr)
        return 1
    for line in summary(results):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
