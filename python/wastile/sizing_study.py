#!/usr/bin/env python3
import argparse
import math
import os
import pickle
import sys
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

# one thread for each Monte Carlo worker, set before numpy loads its linear algebra
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[_name] = "1"

import numpy as np  # noqa: E402
from scipy import stats  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wastile import sizing  # noqa: E402
from wastile.gradient_study import git  # noqa: E402
from wastile.spice import Failure, run_ngspice  # noqa: E402

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 125)
SUPPLIES = (1.08, 1.32)
ALL_POINTS = [(p, v, t) for p in PROCESSES for v in SUPPLIES for t in TEMPERATURES]
YIELD_POINTS = [(p, 1.08, t) for p in PROCESSES for t in TEMPERATURES]

PAIRS = 300
UNIT_PAIRS = 100
# the drawn unit's finger is added to the sources' geometries
GEOMETRIES = {
    "nfet_01v8": [(1, 1), (2, 1), (4, 2)],
    "nfet_01v8_lvt": [(1, 0.15), (2, 0.15), (4, 0.15), (4, 0.5)],
    "pfet_01v8_lvt": [(2, 1), (4, 2), (8, 4), (16, 8)],
}
UNIT_LENGTHS = (2.5, 3.0, 4.0)
COPY_SIZES = ((2, 1), (4, 2), (8, 2), (8, 4), (16, 4), (16, 8))
MC_SAMPLES = 20000
MC_SEED = 2026
MC_STEPS = 12              # bisection steps of the margin search
SAMPLES_PER_ROW = 40            # mismatch samples of each locked yield row
MARGIN_TARGET = 1.25            # mismatch may grow by this factor before a yield falls to 95 %
HEADROOM_TARGET = 0.1           # tail voltage above the source's Vdsat at 1.08 V, ss, -40 C (V)


def label(point):
    process, vdd, temp = point
    return f"{process}_{vdd:.2f}V_{temp:+d}C"


# RUNS

class Runner:
    def __init__(self, folder, jobs):
        self.folder = Path(folder)
        self.jobs = jobs
        self.seconds = {}

    def run(self, name, deck, labels):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(deck)
        start = time.monotonic()
        text = run_ngspice(folder, "deck.sp")
        self.seconds[name] = time.monotonic() - start
        return sizing.read_values(text, labels)

    def many(self, tasks):
        """tasks maps a run name to (deck, labels); every run must succeed."""
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            futures = {name: pool.submit(self.run, name, deck, labels) for name, (deck, labels) in tasks.items()}
            results = {}
            errors = []
            for name, future in futures.items():
                try:
                    results[name] = future.result()
                except Failure as error:
                    errors.append(f"{name}: {error}")
        if errors:
            raise Failure("; ".join(errors))
        return results


def seed_of(*parts):
    # fixed seeds, one per run, from the run's own description
    text = "/".join(str(p) for p in parts)
    return 1 + sum((i + 1) * ord(c) for i, c in enumerate(text)) % 99991


# STUDY

def geometries_of(unit):
    finger = (unit["source"]["w"], unit["source"]["l"])
    return {device: sorted(set(g + [finger])) if device == "nfet_01v8" else g for device, g in GEOMETRIES.items()}


def measure_avt(runner, unit):
    tasks = {}
    finger = (unit["source"]["w"], unit["source"]["l"])
    for device, geometries in geometries_of(unit).items():
        for w, l in geometries:
            tasks[f"avt_{device}_{w}x{l}"] = (sizing.pair_deck(device, w, l, PAIRS, seed_of(device, w, l)), ["pairs"])
    # the unit's four fingers drawn as one instance with m = 4, as in the leaf netlist
    tasks["avt_m4"] = (sizing.pair_deck("nfet_01v8", *finger, PAIRS, seed_of("m4"), multiplier=4), ["pairs"])
    values = runner.many(tasks)
    fits = {}
    for device, geometries in geometries_of(unit).items():
        groups = [(w, l, sizing.pair_differences(values[f"avt_{device}_{w}x{l}"]["pairs"], device, PAIRS))
                  for w, l in geometries]
        fits[device] = sizing.fit_avt(groups)
        constant = sizing.kit_matching(device)
        for row in fits[device]["rows"]:
            row["kit_sigma"] = math.sqrt(2) * sizing.kit_sigma_vt(device, row["w"], row["l"], constant)
        fits[device]["kit_constant"] = constant
    m4 = sizing.pair_differences(values["avt_m4"]["pairs"], "nfet_01v8", PAIRS)
    fingers = next(r for r in fits["nfet_01v8"]["rows"] if (r["w"], r["l"]) == finger)
    return fits, {"sigma_m4": float(np.sqrt(np.mean(m4 ** 2))), "sigma_finger": fingers["sigma"], "finger": finger}


def measure_stacks(runner, unit):
    tasks = {}
    for w, l in COPY_SIZES:
        for point in ALL_POINTS:
            tasks[f"stack_{w}x{l}_{label(point)}"] = (sizing.stack_deck(point, unit, {"w": w, "l": l}),
                                                      ["base", "rout"])
    values = runner.many(tasks)
    return {(w, l): {point: sizing.stack_figures(values[f"stack_{w}x{l}_{label(point)}"]) for point in ALL_POINTS}
            for w, l in COPY_SIZES}


def candidates(unit):
    source = unit["source"]
    units = [dict(device="nfet_01v8", w=source["w"], l=l, fingers=source["fingers"],
                  current=sizing.UNARY_LSB * sizing.LSB_CURRENT) for l in UNIT_LENGTHS]
    copies = [dict(device="pfet_01v8_lvt", w=w, l=l, fingers=1, current=sizing.IREF / sizing.DIODE_COPIES)
              for w, l in COPY_SIZES]
    return units + copies


def measure_points(runner, unit, stacks):
    # the unit's tail is set by its switch, so the first copy candidate's stack run serves every candidate
    first_copy = COPY_SIZES[0]
    tasks = {}
    for point in YIELD_POINTS:
        tail = stacks[first_copy][point]["tail"]
        tasks[f"devices_{label(point)}"] = (sizing.device_deck(point, candidates(unit), tail), ["nominal"])
        tasks[f"unit_{label(point)}"] = (sizing.unit_pair_deck(point, unit, UNIT_PAIRS, seed_of("unit", *point), tail),
                                         ["base", "shift"])
    values = runner.many(tasks)
    devices = {point: sizing.device_figures(values[f"devices_{label(point)}"], candidates(unit), point[1])
               for point in YIELD_POINTS}
    pairs = {point: sizing.unit_pair_figures(values[f"unit_{label(point)}"], UNIT_PAIRS) for point in YIELD_POINTS}
    return devices, pairs


def row_pass_probability(yield_value, samples=SAMPLES_PER_ROW, minimum=sizing.YIELD_TARGET):
    """Chance that a row of this many samples reaches its minimum mean when each passes with yield_value."""
    needed = math.ceil(minimum * samples - 1e-9)
    return float(stats.binom.sf(needed - 1, samples, yield_value))


def design_constant(fit):
    """The larger of the measured single-device constant and the kit's."""
    return max(fit["single"], fit["kit_constant"])


_MODEL = None


def mc_row(job):
    """One Monte Carlo row; the draws are made once in each worker process from the fixed seed."""
    global _MODEL
    if _MODEL is None:
        _MODEL = sizing.MismatchModel(MC_SAMPLES, MC_SEED)
    row = job["row"]
    result = _MODEL.yields(row["sigma_unit"], row["sigma_copy"], job["nominal"])
    row["margin"] = _MODEL.margin(row["sigma_unit"], row["sigma_copy"], job["nominal"], steps=MC_STEPS)
    row["row_pass"] = min(row_pass_probability(result["inl"]), row_pass_probability(result["dnl"]))
    row.update({f"yield_{k}": v for k, v in result.items()})
    return row


def size(fits, stacks, devices, jobs):
    avt_n = design_constant(fits["nfet_01v8"])
    avt_p = design_constant(fits["pfet_01v8_lvt"])
    sigma_limit = sizing.unary_sigma_limit()
    ideal = {depth: 1.0 for depth in sizing.COPIES}
    work = [{"row": {"sigma_unit": sigma_limit, "sigma_copy": 0.0}, "nominal": ideal}]
    for point in YIELD_POINTS:
        rows = devices[point]
        for u in (r for r in rows if r["device"] == "nfet_01v8"):
            for c in (r for r in rows if r["device"] == "pfet_01v8_lvt"):
                copy = (c["w"], c["l"])
                sigma_unit = u["gm_id"] * avt_n / math.sqrt(u["w"] * u["l"] * u["fingers"])
                sigma_copy = c["gm_id"] * avt_p / math.sqrt(c["w"] * c["l"])
                row = dict(point=point, unit_l=u["l"], unit_area=u["w"] * u["l"] * u["fingers"], copy=copy,
                           sigma_unit=sigma_unit, sigma_copy=sigma_copy, gm_id_unit=u["gm_id"],
                           overdrive=u["overdrive"], vdsat=u["vdsat"], gm_id_copy=c["gm_id"],
                           equation=sizing.meets_target(sigma_unit)[1])
                work.append({"row": row, "nominal": {d: 1 + e for d, e in stacks[copy][point]["share_errors"].items()}})
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        done = list(pool.map(mc_row, work))
    return {"sigma_limit": sigma_limit, "mc_limit": done[0]["margin"] * sigma_limit, "table": done[1:]}


def choose(sizes, stacks, devices):
    headroom_point = ("ss", 1.08, -40)
    copies_ok = []
    for copy in COPY_SIZES:
        if not sizing.stack_misses(stacks[copy]):
            copies_ok.append(copy)
    choices = []
    for copy in copies_ok:
        for length in UNIT_LENGTHS:
            rows = [r for r in sizes["table"] if r["copy"] == copy and r["unit_l"] == length]
            margin = sizing.least(rows, "margin")
            vdsat = next(r for r in devices[headroom_point] if r["device"] == "nfet_01v8" and r["l"] == length)["vdsat"]
            headroom = stacks[copy][headroom_point]["tail"] - vdsat
            if margin["margin"] >= MARGIN_TARGET and headroom >= HEADROOM_TARGET:
                choices.append((copy[0] * copy[1] * sizing.COPY_TOTAL + rows[0]["unit_area"] * sizing.SOURCES_TOTAL,
                                copy, length, margin, headroom))
    if not choices:
        return None
    choices.sort(key=lambda c: c[0])
    return choices[0]


# REPORT

def pct(value, digits=2):
    return f"{100 * value:+.{digits}f}"


def commit_label():
    commit = git("rev-parse", "--short", "HEAD")
    if git("status", "--porcelain", "--untracked-files=no"):
        commit += " with uncommitted changes in the work tree"
    return commit


def write_doc(path, context, run_commit):
    (fits, finger_check, stacks, devices, pairs, sizes, choice, unit, seconds, wall, jobs) = context
    written = commit_label()
    lines = ["# Sizing study", "",
             f"Generated by `make sizing` (python/wastile/sizing_study.py) at commit {run_commit}, with {jobs} ngspice",
             f"runs at a time, one thread each. The {len(seconds)} runs took {sum(seconds.values()):.0f} s of ngspice "
             f"time and the study {wall:.0f} s of wall time. Change the generator, not this file."]
    if written != run_commit:
        lines.append(f"The text was written again from the figures of that run at commit {written} "
                     "(`python/wastile/sizing_study.py --report`).")
    lines.append("")
    lines += section_avt(fits, finger_check)
    lines += section_unit(fits, stacks, devices, pairs, sizes, unit, choice)
    lines += section_copies(stacks, sizes, choice)
    lines += section_examples(stacks, choice)
    lines += section_stacks(stacks, choice)
    Path(path).write_text("\n".join(lines) + "\n")


def section_avt(fits, finger_check):
    lines = ["## Threshold matching", "",
             f"Each geometry is one ngspice run of {PAIRS} diode-connected pairs in the kit's tt_mm section, at a",
             "drain current of 0.1 uA times W/L. The gate voltages of the two devices of a pair are compared,",
             "so the figure is sigma(delta VT) of a pair. The kit's value is its model file's matching constant",
             "with the geometry factor that the model applies, times sqrt(2) for a pair. Intervals are 95 % two-sided",
             "from the chi-squared law of the sample count.", "",
             "| Device | W (um) | L (um) | Pairs | sigma(delta VT) (mV) | 95 % interval (mV) | kit (mV) | A_VT pair (mV um) |",
             "|---|---|---|---|---|---|---|---|"]
    for device, fit in fits.items():
        for row in fit["rows"]:
            low, high = row["interval"]
            lines.append(f"| {device} | {row['w']:g} | {row['l']:g} | {row['pairs']} | {1e3 * row['sigma']:.3f} | "
                         f"{1e3 * low:.3f} to {1e3 * high:.3f} | {1e3 * row['kit_sigma']:.3f} | {1e3 * row['constant']:.2f} |")
    lines += ["", "A_VT is pooled from all pairs of a device, each difference scaled by sqrt(WL). The pair definition",
              "is the deviation of the difference of two devices; the single-device constant is the pair constant",
              "over sqrt(2).", "",
              "| Device | Pairs | A_VT pair (mV um) | 95 % interval | A_VT single device (mV um) | 95 % interval | kit constant, single (mV um) |",
              "|---|---|---|---|---|---|---|"]
    for device, fit in fits.items():
        low, high = fit["pair_interval"]
        slow, shigh = fit["single_interval"]
        lines.append(f"| {device} | {fit['samples']} | {1e3 * fit['pair']:.3f} | {1e3 * low:.3f} to {1e3 * high:.3f} | "
                     f"{1e3 * fit['single']:.3f} | {1e3 * slow:.3f} to {1e3 * shigh:.3f} | {1e3 * fit['kit_constant']:.3f} |")
    ratio = finger_check["sigma_m4"] / finger_check["sigma_finger"]
    lines += [""]
    for device, fit in fits.items():
        ratios = [row["sigma"] / row["kit_sigma"] for row in fit["rows"]]
        lines.append(f"For {device} the measured deviation is {min(ratios):.2f} to {max(ratios):.2f} times the kit's over its geometries.")
    lines += ["", "The model of nfet_01v8 raises the mismatch of small devices by its own geometry factor, so the",
              "smaller geometries of that device lie above a pure 1/sqrt(WL) law and lift the pooled constant.", "",
              f"An instance with m = 4 draws one random threshold for all four of its fingers. {PAIRS} pairs of the unit",
              f"source finger written as one W = {finger_check['finger'][0]:g} um, L = {finger_check['finger'][1]:g} um instance "
              f"with m = 4 give sigma(delta VT) = "
              f"{1e3 * finger_check['sigma_m4']:.3f} mV, {ratio:.2f} times",
              "that of one finger, where four independent fingers would give half of it. The leaf netlists use m,",
              "so the study draws every finger as its own instance, as the extracted netlists do.", ""]
    return lines


def section_unit(fits, stacks, devices, pairs, sizes, unit, choice):
    source = unit["source"]
    avt = design_constant(fits["nfet_01v8"])
    lines = ["## Unit source", "",
             "The design takes for each device the larger of the measured single-device constant and the kit's:",
             f"{1e3 * avt:.3f} mV um for nfet_01v8 and {1e3 * design_constant(fits['pfet_01v8_lvt']):.3f} mV um for",
             "pfet_01v8_lvt.", "",
             "The drawn unit source is " + f"{source['fingers']} fingers of W = {source['w']:g} um, L = {source['l']:g} um"
             f" ({source['fingers'] * source['w'] * source['l']:g} um2) at 64 uA.",
             f"Its current deviation follows from the threshold alone: sigma(I)/I = gm/Id x A_VT / sqrt(WL), with",
             f"A_VT = {1e3 * avt:.3f} mV um for one device. The kit has no mismatch of beta (its oxide term is commented",
             "out), so the second method measures the current deviation directly: pairs of the drawn unit on one",
             f"gate line with their drains at the tail voltage, {UNIT_PAIRS} pairs a point, one run a point.", "",
             "| Point | Tail (V) | gm/Id (1/V) | sigma(I)/I from A_VT (%) | sigma(I)/I of the pairs (%) | 95 % interval (%) |",
             "|---|---|---|---|---|---|"]
    for point in YIELD_POINTS:
        p = pairs[point]
        predicted = p["gm_id"] * avt / math.sqrt(source["w"] * source["l"] * source["fingers"])
        low, high = sizing.sigma_interval(p["sigma_single"], UNIT_PAIRS)
        lines.append(f"| {label(point)} | {p['tail']:.3f} | {p['gm_id']:.2f} | {100 * predicted:.3f} | "
                     f"{100 * p['sigma_single']:.3f} | {100 * low:.3f} to {100 * high:.3f} |")
    limit = sizes["sigma_limit"]
    lines += ["", "### Design procedure", "",
              "The article's Design Procedure (equation 2) gives the INL of an N-bit array of LSB sources as",
              "sigma(I)/I x sqrt(2^N) / 2, which is the standard deviation of the INL at mid-scale. A unary source of",
              "16 LSB has the area of 16 LSB sources, so an LSB source of the same design deviates by 4 times the",
              "unary source's sigma(I)/I. The largest INL over the codes is a Brownian bridge, whose 95 % point is",
              f"{sizing.bridge_factor():.3f} times its mid-scale deviation (Kolmogorov, {sizing.KOLMOGOROV_95}). Then",
              f"|INL| <= 0.5 LSB in 95 % of samples needs sigma(I)/I <= {100 * limit:.3f} % for the unary source.",
              f"The behavioural Monte Carlo below, with ideal binary weights and no bias mismatch, puts the same",
              f"limit at {100 * sizes['mc_limit']:.3f} % ({MC_SAMPLES} samples, seed {MC_SEED}).", "",
              "The Monte Carlo draws every source of the converter: the 15 unary sources, the unary replica and its",
              "32 copy units, and for each binary weight its stack, its replica stack and its copy units. A stack",
              "of d units is taken to match like one device of d times the unit's area. The systematic share",
              "errors of each weight come from the stack runs at the same point, which use the drawn unit, so the",
              "other unit lengths borrow them. The margin is the largest common",
              "factor on the unit's and the copy unit's deviations at which the INL and DNL yields both still",
              "reach 95 %. The two INL columns give the 95 % point of the largest |INL| from equation 2 with the",
              "bridge factor (unit sources alone) and from the Monte Carlo (every source). The last column is the",
              "chance that a locked yield row of 40 samples passes at the yield found.", "",
              "| Unit L (um) | Copy unit | Worst point | sigma(I)/I unit (%) | sigma(I)/I copy (%) | INL 95 %, equation 2 (LSB) | INL 95 %, Monte Carlo (LSB) | INL yield | DNL yield | Margin | Row passes |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for length in UNIT_LENGTHS:
        for copy in COPY_SIZES:
            rows = [r for r in sizes["table"] if r["unit_l"] == length and r["copy"] == copy]
            w = sizing.least(rows, "margin")
            lines.append(f"| {length:g} | {copy[0]:g}/{copy[1]:g} | {label(w['point'])} | {100 * w['sigma_unit']:.3f} | "
                         f"{100 * w['sigma_copy']:.2f} | {w['equation']:.3f} | {w['yield_inl_p95']:.3f} | {w['yield_inl']:.4f} | {w['yield_dnl']:.4f} | {w['margin']:.2f} | "
                         f"{w['row_pass']:.3f} |")
    lines += ["", "Operating point of each unit length at 1.08 V (Vov is Vgs minus the model's VT):", "",
              "| Unit L (um) | Area (um2) | Point | gm/Id (1/V) | Vov (V) | Vdsat (V) |", "|---|---|---|---|---|---|"]
    for length in UNIT_LENGTHS:
        for point in (("ss", 1.08, -40), ("ff", 1.08, 125)):
            r = next(r for r in devices[point] if r["device"] == "nfet_01v8" and r["l"] == length)
            lines.append(f"| {length:g} | {r['w'] * r['l'] * r['fingers']:g} | {label(point)} | {r['gm_id']:.2f} | "
                         f"{r['overdrive']:.3f} | {r['vdsat']:.3f} |")
    lines += [""]
    if choice is None:
        lines += ["No candidate meets the margin and the headroom at once; the sizing stays open.", ""]
    else:
        _, copy, length, margin, headroom = choice
        lines += [f"**Chosen:** unit L = {length:g} um with {source['fingers']} fingers of W = {source['w']:g} um, copy units "
                  f"pfet_01v8_lvt W = {copy[0]:g} um, L = {copy[1]:g} um. The worst margin is {margin['margin']:.2f} at "
                  f"{label(margin['point'])} (INL yield {margin['yield_inl']:.4f}, DNL yield {margin['yield_dnl']:.4f}), and the tail "
                  f"sits {1e3 * headroom:.0f} mV above the source's Vdsat at ss, 1.08 V, -40 C. The rule is the smallest "
                  f"gate area of all sources and copy units with a margin of at least {MARGIN_TARGET} at every yield "
                  f"point, at least {1e3 * HEADROOM_TARGET:.0f} mV of headroom, and every stack weight within 1 % and "
                  "full scale within 5 % at every corner point.", ""]
        at = stacks[copy][("ss", 1.08, -40)]
        switch_vds = 1.08 - sizing.OUTPUT_DROP - at["tail"]
        lines += [f"At ss, 1.08 V, -40 C with OUTP at the full-scale swing, the drawn unit's tail sits at {at['tail']:.3f} V "
                  f"against a source Vdsat of {at['source_vdsat']:.3f} V, and the switch ({unit['switch']['fingers']} fingers "
                  f"of W = {unit['switch']['w']:g} um, L = {unit['switch']['l']:g} um) has {switch_vds:.3f} V across it against "
                  f"its Vdsat of {at['switch_vdsat']:.3f} V.", ""]
        if length != source["l"]:
            lines += [f"The drawn unit (L = {source['l']:g} um) differs from the choice.", ""]
    return lines


def section_copies(stacks, sizes, choice):
    lines = ["## Copy units", "",
             "The copy units of the bias block are pfet_01v8_lvt (design review, B1). Each candidate feeds the",
             "replicas in the stack runs at all 20 corner points. The copies sit at the supply minus their",
             "replica's gate voltage, while the diode sits at the IREF pin, so a short copy unit gives a",
             "full-scale error that follows the supply.", "",
             "| Copy unit W/L (um) | Worst full-scale error (%) | Point | Worst weight error (%) | Point | Bias current (uA) | IREF pin (V) |",
             "|---|---|---|---|---|---|---|"]
    for copy in COPY_SIZES:
        rows = [dict(r, point=p, weight=sizing.worst_weight(r["share_errors"])[1]) for p, r in stacks[copy].items()]
        full = sizing.worst(rows, "full_scale_error")
        weight = sizing.worst(rows, "weight")
        bias = max(r["bias_current"] for r in rows)
        pins = [r["iref_v"] for r in rows]
        lines.append(f"| {copy[0]:g}/{copy[1]:g} | {pct(full['full_scale_error'])} | {label(full['point'])} | "
                     f"{pct(weight['weight'])} | {label(weight['point'])} | {1e6 * bias:.1f} | {min(pins):.3f} to {max(pins):.3f} |")
    return lines + [""]


def section_examples(stacks, choice):
    area = sizing.area_example()
    rout = sizing.rout_example()
    exact = sizing.rout_needed(1024, 50.0, False, inl=1024 * 1e-3)
    single = sizing.rout_needed(255, sizing.LOAD, False)
    differential = sizing.rout_needed(255, sizing.LOAD, True)
    copy = choice[1] if choice else COPY_SIZES[0]
    routs = [(p, r["rout"]) for p, r in stacks[copy].items()]
    low = min(routs, key=lambda x: x[1])
    lines = ["## The article's examples", "",
             "| Example | Article | This study | Reason for a difference |", "|---|---|---|---|",
             f"| Static Errors: rO for 0.1 % INL, M = 1024, RL = 50 ohm | above 12.8 Mohm | {rout / 1e6:.1f} Mohm from "
             f"M RL / (4 rO); {exact / 1e6:.2f} Mohm from the exact code-dependent load | the article's form drops the "
             "higher-order terms of RL over rO |",
             f"| Design Procedure: WL for N = 10, Vov = 200 mV, A_VTH = 6 mV um | 1.8 um2 | {area['pair_um2']:.2f} um2 "
             f"with A_VTH the pair constant; {area['single_um2']:.2f} um2 with A_VTH the single-device constant | the "
             "relation sigma(I)/I = 2 sigma(VT)/Vov is written for two sources; read as their difference with A_VTH "
             "of a pair it gives the article's value, read for one source it doubles the area |", "",
             "Our converter, as 255 LSB sources into 250 ohm on each side, needs at least the output resistance",
             "below for 0.5 LSB of INL from the code-dependent load alone. The unary cell carries 16 LSB, so its",
             "own resistance may be 16 times lower.", "",
             "| Output | Closed form, LSB source (Mohm) | Exact, LSB source (Mohm) | Unary cell (kohm) |", "|---|---|---|---|",
             f"| single-ended | {sizing.rout_closed_form(255, sizing.LOAD, False) / 1e6:.2f} | {single / 1e6:.2f} | {single / 16e3:.0f} |",
             f"| differential | {sizing.rout_closed_form(255, sizing.LOAD, True) / 1e6:.3f} | {differential / 1e6:.3f} | "
             f"{differential / 16e3:.1f} |", "",
             f"The simulated output resistance of the drawn unit cell (source and switch, OUTP raised by 10 mV from",
             f"the full-scale swing) is {low[1] / 1e6:.2f} Mohm at its lowest, at {label(low[0])}.", ""]
    return lines


def section_stacks(stacks, choice):
    copy = choice[1] if choice else COPY_SIZES[0]
    rows = stacks[copy]
    lines = ["## Stacks and replicas at every corner", "",
             f"Copy units pfet_01v8_lvt W = {copy[0]:g} um, L = {copy[1]:g} um. Each weight's error is against its ideal",
             "share of the simulated full scale (15 unary cells and the four stacks). Full scale is against 1.02 mA.",
             "Tail is the unit's tail node, replica is the tail node of the unit's replica, and headroom is the",
             "tail less the source's Vdsat.", "",
             "| Point | Unit (%) | 2 deep (%) | 4 deep (%) | 8 deep (%) | 16 deep (%) | Full scale (mA) | Error (%) | Bias (uA) | IREF (V) | Tail (V) | Replica (V) | Headroom (V) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for point in ALL_POINTS:
        r = rows[point]
        e = r["share_errors"]
        lines.append(f"| {label(point)} | " + " | ".join(pct(e[d]) for d in sizing.COPIES) +
                     f" | {1e3 * r['full_scale']:.4f} | {pct(r['full_scale_error'])} | {1e6 * r['bias_current']:.1f} | "
                     f"{r['iref_v']:.3f} | {r['tail']:.3f} | {r['replica_tail']:.3f} | {r['tail'] - r['source_vdsat']:.3f} |")
    flat = [dict(r, point=p, weight=sizing.worst_weight(r["share_errors"])[1]) for p, r in rows.items()]
    weight = sizing.worst(flat, "weight")
    full = sizing.worst(flat, "full_scale_error")
    misses = sizing.stack_misses(rows)
    bias = [r["bias_current"] for r in rows.values()]
    count = sizing.IREF + sum(sizing.COPIES.values()) * sizing.IREF / sizing.DIODE_COPIES
    lines += ["", f"By count of copy units the bias draws IREF and {sum(sizing.COPIES.values())} copies of 2 uA, "
              f"{1e6 * count:.0f} uA; the runs give {1e6 * min(bias):.1f} to {1e6 * max(bias):.1f} uA."]
    lines += ["", f"Worst weight error {pct(weight['weight'])} % at {label(weight['point'])}; worst full-scale error "
              f"{pct(full['full_scale_error'])} % at {label(full['point'])}.",
              ("Every point meets both limits (1 % and 5 %)." if not misses else
               "Points that miss: " + ", ".join(label(p) for p in misses) + "."), ""]
    return lines


def main(argv):
    parser = argparse.ArgumentParser(description="sizing study of the unit source, copy units and stacks")
    parser.add_argument("--folder", default="build/sizing")
    parser.add_argument("--doc", default="doc/sizing.md")
    parser.add_argument("--unit", default="cells/wastile_unit.spice")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--report", action="store_true",
                        help="write the document again from the figures the last study kept in its folder")
    arguments = parser.parse_args(argv)
    kept = Path(arguments.folder) / "figures.pickle"
    if arguments.report:
        with open(kept, "rb") as handle:
            kept_run = pickle.load(handle)
        write_doc(arguments.doc, kept_run["context"], kept_run["commit"])
        return 0
    start = time.monotonic()
    run_commit = commit_label()
    runner = Runner(arguments.folder, arguments.jobs)
    try:
        unit = sizing.drawn_unit(arguments.unit)
        fits, finger_check = measure_avt(runner, unit)
        stacks = measure_stacks(runner, unit)
        devices, pairs = measure_points(runner, unit, stacks)
        for point in YIELD_POINTS:
            pairs[point]["tail"] = stacks[COPY_SIZES[0]][point]["tail"]
        sizes = size(fits, stacks, devices, arguments.jobs)
        choice = choose(sizes, stacks, devices)
    except Failure as error:
        print(f"sizing study: {error}", file=sys.stderr)
        return 1
    wall = time.monotonic() - start
    context = (fits, finger_check, stacks, devices, pairs, sizes, choice, unit, runner.seconds, wall, arguments.jobs)
    with open(kept, "wb") as handle:
        pickle.dump({"commit": run_commit, "context": context}, handle)
    write_doc(arguments.doc, context, run_commit)
    for device, fit in fits.items():
        print(f"A_VT {device}: pair {1e3 * fit['pair']:.3f} mV um, single {1e3 * fit['single']:.3f} mV um")
    print("choice: " + ("none" if choice is None else f"unit L {choice[2]:g} um, copy {choice[1]}, margin "
                                                      f"{choice[3]['margin']:.2f}"))
    print(f"sizing study: {len(runner.seconds)} runs, {wall:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
