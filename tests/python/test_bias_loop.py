import cmath
import math
from pathlib import Path

import numpy as np
import pytest

from wastile import bias_loop
from wastile.spice import Failure

ROOT = Path(__file__).resolve().parents[2]
POINT = ("tt", 1.2, 27)


# Tian's method on a loop whose return ratio is known: a transconductance gm from the load node x
# into the driving node d, an admittance yo at d and yl at x. Closed, the loop gain is
# gm / (yo + yl). Broken, a source from x (+) to d (-) and a current into x; each run solves
# v(x), v(d) and the source's current i, which flows into its + terminal.
def two_runs(gm, yo, yl):
    runs = []
    for v_injected, i_injected in ((1, 0), (0, 1)):
        # unknowns v(x), v(d), i: v(x) - v(d) = v; i_injected = yl v(x) + i; i = yo v(d) + gm v(x)
        a = np.array([[1, -1, 0], [yl, 0, 1], [gm, yo, -1]], dtype=complex)
        b = np.array([v_injected, i_injected, 0], dtype=complex)
        vx, _, i = np.linalg.solve(a, b)
        runs.append((vx, i))
    return runs


@pytest.mark.parametrize("gm, yo, yl", [(1e-3, 1e-4, 1e-4), (1e-3, 1e-4, 1e-4 + 3.14e-4j), (5e-6, 2e-8, 1e-12 + 1e-6j)])
def test_tian_gives_the_loop_gain_of_a_known_loop(gm, yo, yl):
    (vx1, iv1), (vx2, iv2) = two_runs(gm, yo, yl)
    assert bias_loop.tian(vx1, iv1, vx2, iv2) == pytest.approx(gm / (yo + yl), rel=1e-9)


def test_tian_is_not_the_gain_of_the_unloaded_driver():
    # a break that drops the load would give gm / yo = 10 here, twice the true 5
    (vx1, iv1), (vx2, iv2) = two_runs(1e-3, 1e-4, 1e-4)
    assert bias_loop.tian(vx1, iv1, vx2, iv2).real == pytest.approx(5.0)


def two_pole(a0, p1, p2, f):
    s = 1j * f
    return a0 / ((1 + s / p1) * (1 + s / p2))


def rows_of(function, start=1.0, stop=1e9, per_decade=200):
    count = int(round(math.log10(stop / start) * per_decade)) + 1
    return [(f, function(f)) for f in np.logspace(math.log10(start), math.log10(stop), count)]


def closed_form(a0, p1, p2):
    """Unity-gain frequency and phase margin of a0 / ((1 + jf/p1)(1 + jf/p2))."""
    # |T|^2 = 1: a0^2 = (1 + x/p1^2)(1 + x/p2^2) with x = f^2
    b = 1 / p1 ** 2 + 1 / p2 ** 2
    c = 1 - a0 ** 2
    a = 1 / (p1 ** 2 * p2 ** 2)
    x = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    f = math.sqrt(x)
    return f, 180 - math.degrees(math.atan(f / p1) + math.atan(f / p2))


@pytest.mark.parametrize("p2", [3e5, 1e6, 3e6])
def test_margins_of_a_two_pole_loop_match_the_closed_form(p2):
    a0, p1 = 1e4, 100.0
    result = bias_loop.margins(rows_of(lambda f: two_pole(a0, p1, p2, f)))
    f_unity, phase_margin = closed_form(a0, p1, p2)
    assert result["unity_hz"] == pytest.approx(f_unity, rel=0.002)
    assert result["phase_margin_deg"] == pytest.approx(phase_margin, abs=0.1)
    assert result["dc_gain_db"] == pytest.approx(80, abs=0.01)
    assert result["gain_margin_db"] is None


def test_a_third_pole_gives_a_gain_margin():
    a0, p1, p2, p3 = 1e4, 100.0, 1e6, 1e7
    result = bias_loop.margins(rows_of(lambda f: two_pole(a0, p1, p2, f) / (1 + 1j * f / p3)))
    # phase -180 where atan(f/p1) + atan(f/p2) + atan(f/p3) = 180 degrees
    f = 1e6
    for _ in range(60):
        total = sum(math.degrees(math.atan(f / p)) for p in (p1, p2, p3)) - 180
        f *= 10 ** (-total / 200)
    gain = abs(two_pole(a0, p1, p2, f) / (1 + 1j * f / p3))
    assert result["gain_margin_db"] == pytest.approx(-20 * math.log10(gain), abs=0.1)


def test_a_loop_of_positive_feedback_fails():
    with pytest.raises(Failure, match="not as negative feedback"):
        bias_loop.margins(rows_of(lambda f: -two_pole(1e4, 100.0, 1e6, f)))


def test_a_loop_gain_below_one_at_the_start_fails():
    with pytest.raises(Failure, match="below 1"):
        bias_loop.margins(rows_of(lambda f: two_pole(0.5, 100.0, 1e6, f)))


def test_a_loop_that_never_falls_below_one_fails():
    with pytest.raises(Failure, match="stays above 1"):
        bias_loop.margins(rows_of(lambda f: two_pole(1e12, 100.0, 1e6, f), stop=1e6))


def data_text(rows_of_values):
    return "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows_of_values) + "\n"


def test_the_loop_data_is_read_through_tian():
    lines = []
    for f in (1.0, 10.0, 100.0):
        (vx1, iv1), (vx2, iv2) = two_runs(1e-3, 1e-4, 1e-4 + 1e-6j * f)
        lines.append([f] + [part for z in (vx1, iv1, vx2, iv2) for part in (z.real, z.imag)])
    rows = bias_loop.read_loop(data_text(lines))
    assert [f for f, _ in rows] == [1.0, 10.0, 100.0]
    assert rows[0][1] == pytest.approx(1e-3 / (2e-4 + 1e-6j))


@pytest.mark.parametrize("text, message", [
    ("", "fewer than three"),
    ("1 2 3\n", "garbled"),
    ("1 0 0 0 0 0 0 0 x\n", "garbled"),
    ("1 nan 0 0 0 0 0 0 0\n", "not finite"),
])
def test_garbled_or_missing_loop_data_fails(text, message):
    with pytest.raises(Failure, match=message):
        bias_loop.read_loop(text)


def test_falling_frequencies_fail():
    lines = []
    for f in (10.0, 1.0, 100.0):
        (vx1, iv1), (vx2, iv2) = two_runs(1e-3, 1e-4, 1e-4)
        lines.append([f] + [part for z in (vx1, iv1, vx2, iv2) for part in (z.real, z.imag)])
    with pytest.raises(Failure, match="do not rise"):
        bias_loop.read_loop(data_text(lines))


OP_TEXT = ("run op op1\n"
           "@m.xmirror.xa1.msky130_fd_pr__nfet_01v8[gm] = 5.8e-06\n"
           "@m.xmirror.xcc.msky130_fd_pr__pfet_01v8_lvt[cgg] = 2.8e-12\n"
           "No. of Data Rows : 181\n")


def test_the_operating_point_gives_gm_and_the_capacitor():
    op = bias_loop.read_operating_point(OP_TEXT)
    assert op == {"gm1": 5.8e-6, "cc": 2.8e-12}
    assert bias_loop.hand_unity_hz(op) == pytest.approx(5.8e-6 / (2 * math.pi * 2.8e-12))


@pytest.mark.parametrize("text, message", [
    ("\n".join(OP_TEXT.splitlines()[:2]), "printed no"),
    (OP_TEXT.replace("run op op1", "run dc dc1"), "no run op"),
    (OP_TEXT.replace("2.8e-12", "-2.8e-12"), "not a positive"),
    (OP_TEXT.replace("5.8e-06", "nan"), "not finite"),
    (OP_TEXT.replace("5.8e-06", "5.8e-0x"), "garbled"),
])
def test_a_missing_or_garbled_operating_point_fails(text, message):
    with pytest.raises(Failure, match=message):
        bias_loop.read_operating_point(text)


@pytest.mark.parametrize("ratio, ok", [(0.66, True), (0.64, False), (1.34, True), (1.36, False), (0.5, False), (2.0, False)])
def test_the_hand_estimate_bounds_the_unity_gain_frequency(ratio, ok):
    op = {"gm1": 5.8e-6, "cc": 2.8e-12}
    result = dict(op, unity_hz=ratio * bias_loop.hand_unity_hz(op))
    if ok:
        assert bias_loop.check_hand(result)[1] == pytest.approx(ratio)
    else:
        with pytest.raises(Failure, match="outside"):
            bias_loop.check_hand(result)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_least_margin_is_picked_in_both_orders(order):
    points = [("tt", 1.08, -40), ("ff", 1.32, 125)]
    margins = [50.0, 62.0]
    results = {points[k]: {"phase_margin_deg": margins[k]} for k in order}
    assert bias_loop.lowest_margin(results) == (50.0, ("tt", 1.08, -40))


def test_the_deck_breaks_the_loop_at_g(kit):
    text = bias_loop.deck(POINT, ROOT)
    for line in ("XA2 GO VB4 TAIL ", "XA4 GO AD VDD ", "XSG GO START ", "VTIAN G GO dc 0 ac 0", "ITIAN 0 G dc 0 ac 0"):
        assert line in text
    assert "XA2 G VB4" not in text
    assert text.index("VTIAN") < text.index(".ends", text.index(".subckt wastile_bias_mirror"))


def test_the_deck_refuses_a_mirror_without_the_drivers_of_g(kit, edited_cells):
    root = edited_cells("XA4 G AD", "XA4 H AD")
    with pytest.raises(Failure, match="driving G"):
        bias_loop.deck(POINT, root)
