#!/usr/bin/env python3
"""Loop gain of the bias mirror's amplifier at the 20 points.

The deck is the variants study's drawn one (the stacks and their replicas with the drawn mirror,
10 uA sunk out of IREF, every output 255 mV below the supply). Every loop of the mirror passes
through G, the amplifier's output and the copies' gate: through the reference to IREF and XA1
(negative), through the copies to VB4 and XA2 (positive), through the copies to VB1 and the
amplifier's tail, and through IREF to the start-up's pull-down on G. The loop is broken at G,
between the drains that drive it (XA2, XA4, XSG) and the gates and capacitor it drives, and the
return ratio is found by Tian's method: one AC run with a voltage injected in series at the break
and one with a current injected into the load side, which keeps both sides loaded as in the
circuit. A loop of negative feedback starts at a phase near 0.
"""
import cmath
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wastile import bias_variants, sizing  # noqa: E402
from wastile.revision import commit  # noqa: E402
from wastile.sizing_study import Runner  # noqa: E402
from wastile.spice import Failure, run_ngspice  # noqa: E402

POINTS = bias_variants.POINTS
CHECK_POINT = bias_variants.CHECK_POINT
PM_TARGET_DEG = 45.0
# unity-gain frequency against gm1 / (2 pi Cc) at the check point
HAND_LIMIT = 0.35
# the drains on G that drive it; in the deck they drive GO, and the break is from GO to G
DRIVERS = {"XA2 G VB4 TAIL ": "XA2 GO VB4 TAIL ", "XA4 G AD VDD ": "XA4 GO AD VDD ", "XSG G START ": "XSG GO START "}
INJECTION = ["VTIAN G GO dc 0 ac 0", "ITIAN 0 G dc 0 ac 0"]
VECTORS = ["v(xmirror.g)", "i(v.xmirror.vtian)"]
DATA = "loop.txt"
OP_VALUES = {"gm1": "@m.xmirror.xa1.msky130_fd_pr__nfet_01v8[gm]",
             "cc": "@m.xmirror.xcc.msky130_fd_pr__pfet_01v8_lvt[cgg]"}


# DECK

def deck(point, root):
    text = bias_variants.deck(point, "drawn", root)
    for before, after in DRIVERS.items():
        if text.count(before) != 1:
            raise Failure(f"the drawn mirror has no '{before.strip()}' driving G to break the loop at")
        text = text.replace(before, after)
    start = text.index(".subckt wastile_bias_mirror")
    end = text.index(".ends", start)
    text = text[:end] + "\n".join(INJECTION) + "\n" + text[end:]
    control = text.index(".control")
    finish = text.index(".endc")
    columns = []
    for plot in ("ac1", "ac2"):
        columns += [f"{part}({plot}.{vector})" for vector in VECTORS for part in ("real", "imag")]
    body = ["set wr_singlescale", "op", "echo run op $curplot", "print " + " ".join(OP_VALUES.values()),
            "alter @v.xmirror.vtian[acmag] = 1", "ac dec 20 1 1e9",
            "alter @v.xmirror.vtian[acmag] = 0", "alter @i.xmirror.itian[acmag] = 1", "ac dec 20 1 1e9",
            f"wrdata {DATA} " + " ".join(columns)]
    return text[:control] + ".control\n" + "\n".join(body) + "\n" + text[finish:]


# ANALYSIS

def tian(vx1, iv1, vx2, iv2):
    """Return ratio of a loop broken by a voltage source from the load side x (+) to the driving
    side (-) and a current source into x: v(x) and the source's current in the run with the
    voltage injected (1) and in the run with the current injected (2)."""
    return -1 / (1 - 1 / (2 * (iv1 * vx2 - vx1 * iv2) + vx1 + iv2))


def read_loop(text):
    """(frequency, complex loop gain) rows of ngspice's wrdata output: the frequency, then the real
    and imaginary parts of v(x) and of the source's current in the voltage run and in the current
    run."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 9:
            raise Failure(f"loop data line is garbled: '{line.strip()}'")
        try:
            values = [float(x) for x in fields]
        except ValueError:
            raise Failure(f"loop data line is garbled: '{line.strip()}'")
        if not all(math.isfinite(x) for x in values):
            raise Failure(f"loop data line is not finite: '{line.strip()}'")
        f = values[0]
        vx1, iv1, vx2, iv2 = (complex(values[k], values[k + 1]) for k in (1, 3, 5, 7))
        try:
            rows.append((f, tian(vx1, iv1, vx2, iv2)))
        except ZeroDivisionError:
            raise Failure(f"the loop data at {f:g} Hz give no loop gain")
    if len(rows) < 3:
        raise Failure("the loop data holds fewer than three frequencies")
    if any(b[0] <= a[0] for a, b in zip(rows, rows[1:])):
        raise Failure("the loop data's frequencies do not rise")
    return rows


def unwrapped_phases(rows):
    phases = []
    for _, t in rows:
        p = math.degrees(cmath.phase(t))
        if phases:
            p += 360 * round((phases[-1] - p) / 360)
        phases.append(p)
    return phases


def crossing(x0, x1, y0, y1, level):
    """x where a line from (x0, y0) to (x1, y1) reaches level, with x on a log scale."""
    share = (level - y0) / (y1 - y0)
    return math.exp(math.log(x0) + share * (math.log(x1) - math.log(x0)))


def margins(rows):
    """DC loop gain (dB), unity-gain frequency (Hz), phase margin (degrees) and gain margin (dB).

    The loop must start as negative feedback: a phase within 90 degrees of 0 at the lowest
    frequency, and a gain above 1. The gain margin is None when the phase never reaches -180
    degrees above the unity-gain frequency."""
    phases = unwrapped_phases(rows)
    gains = [20 * math.log10(abs(t)) if abs(t) > 0 else -math.inf for _, t in rows]
    if abs(phases[0]) >= 90:
        raise Failure(f"the loop starts at a phase of {phases[0]:.0f} degrees, not as negative feedback")
    if gains[0] <= 0:
        raise Failure("the loop gain is below 1 at the lowest frequency")
    for k in range(1, len(rows)):
        if gains[k] <= 0:
            f_unity = crossing(rows[k - 1][0], rows[k][0], gains[k - 1], gains[k], 0.0)
            share = math.log(f_unity / rows[k - 1][0]) / math.log(rows[k][0] / rows[k - 1][0])
            phase = phases[k - 1] + share * (phases[k] - phases[k - 1])
            break
    else:
        raise Failure("the loop gain stays above 1 up to the highest frequency")
    gain_margin = None
    for j in range(k, len(rows)):
        if phases[j] <= -180:
            if phases[j - 1] > -180:
                f_180 = crossing(rows[j - 1][0], rows[j][0], phases[j - 1], phases[j], -180.0)
                share = math.log(f_180 / rows[j - 1][0]) / math.log(rows[j][0] / rows[j - 1][0])
                gain_margin = -(gains[j - 1] + share * (gains[j] - gains[j - 1]))
            else:
                gain_margin = -gains[j]
            break
    return {"dc_gain_db": gains[0], "unity_hz": f_unity, "phase_margin_deg": 180 + phase,
            "gain_margin_db": gain_margin}


def read_operating_point(text):
    """gm of XA1 and the Miller capacitor's gate capacitance from the deck's 'run op' section."""
    values = sizing.read_values(text, ["op"])["op"]
    result = {}
    for name, value in zip(OP_VALUES, sizing.need(values, [v.lower() for v in OP_VALUES.values()], "loop deck")):
        if value <= 0:
            raise Failure(f"{OP_VALUES[name]} is {value}, not a positive number")
        result[name] = value
    return result


def hand_unity_hz(op):
    """The amplifier's gm over the Miller capacitor: the loop's unity-gain frequency when the
    capacitor sets the dominant pole."""
    return op["gm1"] / (2 * math.pi * op["cc"])


def lowest_margin(results):
    """(phase margin, point) of the least phase margin over the points."""
    return min(((results[p]["phase_margin_deg"], p) for p in results), key=lambda item: (item[0], item[1]))


# RUNS

class LoopRunner(Runner):
    """The sizing study's runner, reading each run's loop data and operating point."""

    def run(self, name, deck_text, labels):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(deck_text)
        (folder / DATA).unlink(missing_ok=True)
        text = run_ngspice(folder, "deck.sp")
        data = folder / DATA
        if not data.exists():
            raise Failure(f"ngspice wrote no {DATA} in {folder}")
        result = margins(read_loop(data.read_text()))
        result.update(read_operating_point(text))
        return result


def study(folder, root, jobs):
    names = {p: f"{p[0]}_{p[1]}_{p[2]}" for p in POINTS + [CHECK_POINT]}
    results = LoopRunner(folder, jobs).many({names[p]: (deck(p, root), []) for p in names})
    return {p: results[names[p]] for p in names}


def check_hand(result):
    hand = hand_unity_hz(result)
    ratio = result["unity_hz"] / hand
    if abs(ratio - 1) > HAND_LIMIT:
        raise Failure(f"the unity-gain frequency {result['unity_hz'] / 1e3:.0f} kHz is {ratio:.2f} times "
                      f"gm1 / (2 pi Cc) = {hand / 1e3:.0f} kHz, outside 1 +/- {HAND_LIMIT}")
    return hand, ratio


def document(results, hand, ratio):
    worst, point = lowest_margin({p: results[p] for p in POINTS})
    lines = ["# Loop of the bias mirror's amplifier at the 20 points", "",
             f"Generated by `make bias-loop` (python/wastile/bias_loop.py) at commit {commit()}. "
             "Change the generator, not this file.", "",
             "Each point is the variants study's drawn deck (schematic, the stacks and their replicas, 10 uA "
             "sunk out of IREF, every output 255 mV below the supply). Every loop of the mirror passes through "
             "G: through the reference to IREF and XA1, through the copies to VB4 and XA2, through the copies "
             "to VB1 and the amplifier's tail, and through IREF to the start-up's pull-down. The loop is broken "
             "at G, between the drains that drive it and the gates and capacitor it drives, and the return "
             "ratio comes from Tian's method (a voltage injected in series at the break in one AC run, a "
             "current injected into the load side in another), from 1 Hz to 1 GHz at 20 points a decade.", "",
             f"Least phase margin: {worst:.1f} degrees at {bias_variants.label(point)} "
             f"(target of the design: at least {PM_TARGET_DEG:.0f}).", "",
             f"Second method at tt, 27 C, 1.2 V: gm of XA1 over 2 pi times the Miller capacitor's gate "
             f"capacitance at the operating point gives {hand / 1e3:.0f} kHz; the loop's unity-gain frequency "
             f"is {results[CHECK_POINT]['unity_hz'] / 1e3:.0f} kHz, {ratio:.2f} times that "
             f"(checked within 1 +/- {HAND_LIMIT}).", "",
             "| Point | DC gain (dB) | Unity gain (kHz) | Phase margin (deg) | Gain margin (dB) | gm1 (uS) | Cc (pF) |",
             "|---|---|---|---|---|---|---|"]
    for p in POINTS + [CHECK_POINT]:
        r = results[p]
        gm = "none" if r["gain_margin_db"] is None else f"{r['gain_margin_db']:.1f}"
        lines.append(f"| {bias_variants.label(p)} | {r['dc_gain_db']:.1f} | {r['unity_hz'] / 1e3:.0f} | "
                     f"{r['phase_margin_deg']:.1f} | {gm} | {r['gm1'] * 1e6:.2f} | {r['cc'] * 1e12:.2f} |")
    return "\n".join(lines) + "\n"


def main(argv):
    arguments = bias_variants.study_arguments("loop gain of the bias mirror's amplifier at the 20 points", argv)
    root = Path(__file__).resolve().parents[2]
    try:
        results = study(arguments.folder, root, arguments.jobs)
        hand, ratio = check_hand(results[CHECK_POINT])
        Path(arguments.doc).write_text(document(results, hand, ratio))
    except Failure as error:
        print(f"bias_loop: {error}", file=sys.stderr)
        return 1
    worst, point = lowest_margin({p: results[p] for p in POINTS})
    print(f"least phase margin {worst:.1f} degrees at {bias_variants.label(point)}")
    if worst < PM_TARGET_DEG:
        print(f"bias_loop: the phase margin is below {PM_TARGET_DEG:.0f} degrees", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
