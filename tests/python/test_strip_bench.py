import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from wastile import strip_bench as bench
from wastile.spice import Failure, run_ngspice
from wastile.strip_table import CODES, INDICES, closed_form

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "python" / "wastile" / "strip_bench.py"
TABLE = {code: closed_form(code) for code in range(CODES)}
VDD = 1.2
NS = 1e-9
PS = 1e-12
STEP = 10e-12
RAMP = 100e-12
SETUP = 0.5 * NS
HOLD = 0.5 * NS
HIGH_TIME = 4 * NS
SWITCHING = [7, 15, 16, 17, 18]        # across the major carry
GLITCHING = 8                          # a unary pair that keeps its state across the carry
PORTS = ([f"D[{k}]" for k in range(8)] + ["CLK"] + [f"SWP[{i}]" for i in range(INDICES)]
         + [f"SWN[{i}]" for i in range(INDICES)] + ["VDD", "VSS"])
REGISTERS = [(f"q{k}", f"xreg{k}_s") for k in range(8)]


# MODEL STRIP

def ramps(time, points):
    t, v = zip(*points)
    return np.interp(time, t, v)


def clock_wave(time, high, edges, offsets=None):
    """CLK at the pin, rising at the nominal edges from the first (plus offsets by edge) and high for
    high."""
    offsets = offsets or {}
    points = [(0.0, 0.0)]
    for k in range(-1, edges):
        rise = bench.rising_edge(k) + offsets.get(k, 0.0)
        for middle, level in ((rise, VDD), (rise + high, 0.0)):
            points += [(middle - bench.EDGE / 2, VDD - level), (middle + bench.EDGE / 2, level)]
    return ramps(time, points)


def data_wave(time, bit, changes):
    def level(code):
        return VDD * ((code >> bit) & 1)

    points = [(0.0, level(changes[0].old))]
    for change in changes:
        if level(change.old) != level(change.new):
            points += [(change.time - bench.EDGE / 2, level(change.old)),
                       (change.time + bench.EDGE / 2, level(change.new))]
    return ramps(time, points)


def pair_wave(time, state, events):
    """SWP and SWN of one pair from state; events holds (crossing time, crossing level over VDD) of
    each switch, the rising output leading."""
    swp = [(0.0, VDD * state)]
    swn = [(0.0, VDD * (1 - state))]
    for moment, level in sorted(events):
        rising = [(moment - level * RAMP, 0.0), (moment + (1 - level) * RAMP, VDD)]
        falling = [(moment - (1 - level) * RAMP, VDD), (moment + level * RAMP, 0.0)]
        if state:
            swp, swn = swp + falling, swn + rising
        else:
            swp, swn = swp + rising, swn + falling
        state = 1 - state
    return ramps(time, swp), ramps(time, swn)


class ModelStrip:
    """A strip whose register takes the code on D at each rising edge when D holds still from setup
    before the edge to hold after it (setup + hold > 0), and otherwise takes no code and makes pair
    GLITCHING cross twice.
    The latches open at the falling edge; each pair that changes crosses delay after it, the later
    by up to skew in the order of SWITCHING. The decoders need least_high after the rising edge: a
    shorter high time also makes pair GLITCHING cross twice."""

    def __init__(self, setup=0.2 * NS, hold=0.1 * NS, least_high=1.0 * NS, delay=0.5 * NS, skew=20 * PS):
        self.setup, self.hold, self.least_high, self.delay, self.skew = setup, hold, least_high, delay, skew
        self.delays = {}        # (edge, pair): delay after the falling edge
        self.levels = {}        # (edge, pair): crossing level over VDD
        self.extra = {}         # pair: more (time, level) crossings
        self.stuck = set()      # (edge, pair): switches that do not happen
        self.shift = 0          # periods by which every switch moves
        self.clock_offsets = {}
        self.current = -100e-6
        self.capacitance = 250e-15
        self.probes = {}        # name: function of time

    def captured(self, changes, edges):
        codes = []
        for edge in range(edges):
            moment = bench.rising_edge(edge)
            if any(moment - self.setup < change.time < moment + self.hold for change in changes):
                codes.append(None)
                continue
            passed = [change.new for change in changes if change.time <= moment - self.setup]
            codes.append(passed[-1] if passed else changes[0].old)
        return codes

    def events(self, changes, high, edges):
        events = {pair: list(self.extra.get(pair, [])) for pair in range(INDICES)}
        state = list(TABLE[changes[0].old])
        for edge, code in enumerate(self.captured(changes, edges)):
            fall = bench.rising_edge(edge) + high + self.shift * bench.PERIOD
            if code is None or high < self.least_high:
                events[GLITCHING] += [(fall + 0.1 * NS, 0.8), (fall + 0.3 * NS, 0.8)]
            if code is None:
                continue
            moving = [pair for pair in range(INDICES) if TABLE[code][pair] != state[pair]]
            for rank, pair in enumerate(moving):
                share = rank / (len(moving) - 1) if len(moving) > 1 else 0.0
                delay = self.delays.get((edge, pair), self.delay + share * self.skew)
                if (edge, pair) not in self.stuck:
                    events[pair].append((fall + delay, self.levels.get((edge, pair), 0.8)))
                    state[pair] = TABLE[code][pair]
        return events

    def columns(self, setup=SETUP, hold=HOLD, high=HIGH_TIME, probes=()):
        changes = bench.schedule(setup, hold)
        edges = changes[-1].edge + 2
        time = np.arange(0.0, bench.stop_time(changes) + STEP / 2, STEP)
        columns = {"time": time, "v(clk)": clock_wave(time, high, edges, self.clock_offsets)}
        for bit in range(8):
            columns[f"v(d{bit})"] = data_wave(time, bit, changes)
        waves = {pair: pair_wave(time, TABLE[changes[0].old][pair], found)
                 for pair, found in self.events(changes, high, edges).items()}
        for pair in range(INDICES):
            columns[f"v(swp{pair})"], columns[f"v(swn{pair})"] = waves[pair]
        columns["i(vdd)"] = np.full(time.size, self.current)
        columns["i(vpin)"] = self.capacitance * np.gradient(columns["v(clk)"], time)
        for name in probes:
            columns[name] = self.probes[name](time)
        return columns


def write_record(path, columns):
    """A record in the format of ngspice's wrdata with wr_singlescale and wr_vecnames."""
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as file:
        file.write(" " + " ".join(names) + "\n")
        np.savetxt(file, data, fmt=" %.12e", delimiter="")
    return path


def figures(model=None, setup=SETUP, hold=HOLD, high=HIGH_TIME):
    columns = (model or ModelStrip()).columns(setup, hold, high)
    return bench.timing_figures(columns, VDD, setup, hold, high, TABLE)


def falling_edge(edge, high=HIGH_TIME):
    return bench.rising_edge(edge) + high


# TIMING FIGURES

def test_clean_record():
    model = ModelStrip(skew=30 * PS)
    model.delays = {(1, 7): 0.61 * NS, (2, 15): 0.72 * NS, (3, 18): 0.65 * NS, (4, 16): 0.43 * NS}
    model.levels = {(3, 17): 0.7, (2, 7): 0.75}
    result = figures(model)
    assert result["code_errors"] == 0
    assert result["clk_to_switch_ns"] == pytest.approx(0.72, abs=1e-6)
    # edge 2: 0.5 to 0.53 ns and 0.72 ns; edge 4: 0.43 to 0.53 ns
    assert result["skew_ps"] == pytest.approx(220.0, abs=1e-3)
    assert result["crossing"] == pytest.approx(0.7, abs=1e-6)
    assert result["idd_ua"] == pytest.approx(100.0, abs=1e-6)
    assert result["high_ns"] == pytest.approx(4.0, abs=1e-6)
    assert result["setup_ns"] == pytest.approx(0.5, abs=1e-6)
    assert result["hold_ns"] == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("high", [3 * NS, 6 * NS])
def test_figures_follow_the_falling_edge(high):
    model = ModelStrip()
    model.delays = {(2, 7): 0.61 * NS}
    result = figures(model, high=high)
    assert result["code_errors"] == 0
    assert result["clk_to_switch_ns"] == pytest.approx(0.61, abs=1e-6)
    assert result["high_ns"] == pytest.approx(high / NS, abs=1e-6)


@pytest.mark.parametrize("register, setup, hold", [((-0.2, 0.3), 1.25, 2.5), ((-0.2, 0.3), -0.15, 0.4),
                                                    ((0.3, -0.2), 3.0, -0.15)])
def test_pin_times_are_measured_from_the_record(register, setup, hold):
    model = ModelStrip(setup=register[0] * NS, hold=register[1] * NS)
    result = figures(model, setup * NS, hold * NS)
    assert result["code_errors"] == 0
    assert result["setup_ns"] == pytest.approx(setup, abs=1e-6)
    assert result["hold_ns"] == pytest.approx(hold, abs=1e-6)


@pytest.mark.parametrize("kind, order", [("setup", (0, 1)), ("setup", (1, 0)), ("hold", (2, 3)), ("hold", (3, 2))])
def test_least_setup_and_hold_over_changes_in_either_order(kind, order):
    # D later by 30 ps at one change and by 10 ps at the other
    changes = bench.schedule(SETUP, HOLD)
    later, less = order
    sign = 1 if kind == "setup" else -1
    changes[later] = changes[later]._replace(time=changes[later].time + sign * 30 * PS)
    changes[less] = changes[less]._replace(time=changes[less].time + sign * 10 * PS)
    columns = ModelStrip().columns()
    for bit in range(8):
        columns[f"v(d{bit})"] = data_wave(columns["time"], bit, changes)
    result = bench.timing_figures(columns, VDD, SETUP, HOLD, HIGH_TIME, TABLE)
    assert result[f"{kind}_ns"] == pytest.approx(0.47, abs=1e-6)


@pytest.mark.parametrize("order", [(1, 3), (3, 1)])
def test_least_high_time_over_periods_in_either_order(order):
    # falling edges 4 ps and 2 ps early
    shorter, short = order
    columns = ModelStrip().columns()
    time = columns["time"]
    clock = clock_wave(time, HIGH_TIME, 6)
    for period, early in ((shorter, 4 * PS), (short, 2 * PS)):
        fall = bench.rising_edge(period) + HIGH_TIME
        inside = np.abs(time - fall) < 0.1 * NS
        clock[inside] = np.interp(time[inside] + early, time, clock)
    columns["v(clk)"] = clock
    result = bench.timing_figures(columns, VDD, SETUP, HOLD, HIGH_TIME, TABLE)
    assert result["high_ns"] == pytest.approx(3.996, abs=1e-6)


@pytest.mark.parametrize("delay, past", [(1.001, True), (0.999, False)])
def test_clk_to_switch_at_the_limit(delay, past):
    model = ModelStrip()
    model.delays = {(3, 15): delay * NS}
    result = figures(model)
    assert result["clk_to_switch_ns"] == pytest.approx(delay, abs=1e-6)
    assert (result["clk_to_switch_ns"] > 1.0) == past


@pytest.mark.parametrize("late, past", [(100.5, True), (99.5, False)])
def test_skew_at_the_limit(late, past):
    model = ModelStrip(skew=0.0)
    model.delays = {(2, 17): 0.5 * NS + late * PS}
    result = figures(model)
    assert result["skew_ps"] == pytest.approx(late, abs=1e-3)
    assert (result["skew_ps"] > 100) == past


@pytest.mark.parametrize("level, past", [(0.549, True), (0.551, False)])
def test_crossing_at_the_limit(level, past):
    model = ModelStrip()
    model.levels = {(4, 18): level}
    result = figures(model)
    assert result["crossing"] == pytest.approx(level, abs=1e-6)
    assert (result["crossing"] < 0.55) == past


@pytest.mark.parametrize("current, past", [(-150.1e-6, True), (-149.9e-6, False)])
def test_supply_current_at_the_limit(current, past):
    model = ModelStrip()
    model.current = current
    result = figures(model)
    assert result["idd_ua"] == pytest.approx(-current * 1e6, abs=1e-6)
    assert (result["idd_ua"] > 150) == past


def test_supply_current_over_whole_periods_after_the_loading_period():
    # 1 pC at each falling edge; those before edge 1 and a part period at the end left out
    time = np.arange(0.0, bench.rising_edge(5) + bench.MARGIN + STEP / 2, STEP)
    supply = np.zeros(time.size)
    for k in range(-1, 6):
        fall = falling_edge(k)
        supply[(time >= fall) & (time < fall + 0.1 * NS)] = -1e-12 / (0.1 * NS)
    start = bench.rising_edge(1) - bench.CURRENT_LEAD
    assert -bench.mean_current(time, supply, start) * 1e6 == pytest.approx(100.0, rel=1e-3)


def test_record_shorter_than_a_period_fails():
    time = np.arange(0.0, 8 * NS, STEP)
    with pytest.raises(Failure, match="no whole clock period"):
        bench.mean_current(time, np.zeros(time.size), bench.CURRENT_LEAD)


@pytest.mark.parametrize("order", [(7, 18), (18, 7)])
def test_latest_and_skew_over_pairs_in_either_order(order):
    late, early = order
    model = ModelStrip(skew=0.0)
    model.delays = {(1, late): 0.8 * NS, (1, early): 0.45 * NS}
    result = figures(model)
    assert result["clk_to_switch_ns"] == pytest.approx(0.8, abs=1e-6)
    assert result["skew_ps"] == pytest.approx(350.0, abs=1e-3)


@pytest.mark.parametrize("order", [(1, 4), (4, 1)])
def test_latest_and_skew_over_edges_in_either_order(order):
    worse, better = order
    model = ModelStrip(skew=0.0)
    model.delays = {(worse, 16): 0.9 * NS, (better, 16): 0.7 * NS}
    result = figures(model)
    assert result["clk_to_switch_ns"] == pytest.approx(0.9, abs=1e-6)
    assert result["skew_ps"] == pytest.approx(400.0, abs=1e-3)


@pytest.mark.parametrize("order", [((2, 15), (3, 7)), ((3, 7), (2, 15))])
def test_lowest_crossing_in_either_order(order):
    lowest, other = order
    model = ModelStrip()
    model.levels = {lowest: 0.6, other: 0.65}
    assert figures(model)["crossing"] == pytest.approx(0.6, abs=1e-6)


def test_latest_crossing_is_not_the_largest_skew():
    # latest at edge 1, widest at edge 3
    model = ModelStrip(skew=0.0)
    model.delays = {(1, pair): 0.9 * NS for pair in SWITCHING}
    model.delays[3, 18] = 0.8 * NS
    result = figures(model)
    assert result["clk_to_switch_ns"] == pytest.approx(0.9, abs=1e-6)
    assert result["skew_ps"] == pytest.approx(300.0, abs=1e-3)


# PAIRING OF CHANGES WITH EDGES

def test_correct_record_has_no_code_error():
    assert figures()["code_errors"] == 0


@pytest.mark.parametrize("shift", [1, -1])
def test_switches_a_period_late_or_early_count(shift):
    model = ModelStrip()
    model.shift = shift
    result = figures(model)
    assert result["code_errors"] > 0


def test_switches_a_period_early_count_in_every_window():
    # each window is high at the new code, and closes at the old one after the switch of the next
    # change; the last window does not cross
    model = ModelStrip()
    model.shift = -1
    assert figures(model)["code_errors"] == 4 * 2 * len(SWITCHING)


def test_switches_a_period_late_count_in_every_window():
    # the first window does not cross and closes at the old code; the others are high at the code
    # before the old one, and close at it
    model = ModelStrip()
    model.shift = 1
    assert figures(model)["code_errors"] == 4 * 2 * len(SWITCHING)


def test_late_d_change_is_switched_a_period_late():
    # the register needs 0.7 ns of setup, and D comes 0.5 ns ahead
    model = ModelStrip(setup=0.7 * NS)
    assert figures(model)["code_errors"] > 0


def test_change_after_its_edge_is_paired_with_that_edge():
    # a negative setup: D changes 0.2 ns after the edge that captures it
    model = ModelStrip(setup=-0.3 * NS, hold=0.4 * NS)
    result = figures(model, setup=-0.2 * NS, hold=0.5 * NS)
    assert result["code_errors"] == 0
    assert result["setup_ns"] == pytest.approx(-0.2, abs=1e-6)


def test_hold_violation_counts():
    model = ModelStrip(hold=0.6 * NS)
    assert figures(model)["code_errors"] > 0


@pytest.mark.parametrize("level, errors", [(0.89, 1), (0.91, 0)])
def test_runt_while_the_clock_is_high(level, errors):
    model = ModelStrip()
    columns = model.columns()
    # pair 3, on through the carry, sagging in the high phase of edge 2
    around = np.abs(columns["time"] - (bench.rising_edge(2) + 1.5 * NS)) < 0.2 * NS
    columns["v(swp3)"][around] = level * VDD
    assert bench.timing_figures(columns, VDD, SETUP, HOLD, HIGH_TIME, TABLE)["code_errors"] == errors


@pytest.mark.parametrize("level, errors", [(0.11, 1), (0.09, 0)])
def test_runt_of_the_low_output_while_the_clock_is_high(level, errors):
    columns = ModelStrip().columns()
    around = np.abs(columns["time"] - (bench.rising_edge(3) + 0.3 * NS)) < 0.1 * NS
    columns["v(swn0)"][around] = level * VDD
    assert bench.timing_figures(columns, VDD, SETUP, HOLD, HIGH_TIME, TABLE)["code_errors"] == errors


def test_runts_of_one_pair_count_once_per_window():
    columns = ModelStrip().columns()
    for moment in (1.0, 2.0, 3.0):
        around = np.abs(columns["time"] - (bench.rising_edge(1) + moment * NS)) < 0.1 * NS
        columns["v(swp5)"][around] = 0.8 * VDD
    assert bench.timing_figures(columns, VDD, SETUP, HOLD, HIGH_TIME, TABLE)["code_errors"] == 1


def test_state_is_not_judged_in_the_sample_lead_of_the_falling_edge():
    columns = ModelStrip().columns()
    fall = falling_edge(2)
    around = np.abs(columns["time"] - (fall - 0.05 * NS)) < 0.02 * NS
    columns["v(swp3)"][around] = 0.5 * VDD
    assert bench.timing_figures(columns, VDD, SETUP, HOLD, HIGH_TIME, TABLE)["code_errors"] == 0


def test_wrong_state_before_the_next_edge_counts():
    columns = ModelStrip().columns()
    around = np.abs(columns["time"] - (bench.rising_edge(3) - bench.SAMPLE_LEAD)) < 0.05 * NS
    columns["v(swp3)"][around] = 0.89 * VDD
    assert bench.timing_figures(columns, VDD, SETUP, HOLD, HIGH_TIME, TABLE)["code_errors"] == 1


def test_switch_before_the_falling_edge_counts():
    # pair 15 crossing 50 ps early: a runt while CLK is high
    model = ModelStrip()
    model.delays = {(2, 15): -0.05 * NS}
    assert figures(model)["code_errors"] == 1


def test_switch_that_does_not_happen_counts_and_keeps_the_figures():
    # pair 17 stops switching after edge 1: its crossing is missing at edges 2, 3 and 4, its state
    # before the next edge is wrong at edges 2 and 4, and its state while CLK is high at edge 3
    model = ModelStrip()
    model.delays = {(2, 15): 0.7 * NS}
    model.stuck = {(2, 17), (3, 17), (4, 17)}
    result = figures(model)
    assert result["code_errors"] == 3 + 2 + 1
    assert result["clk_to_switch_ns"] == pytest.approx(0.7, abs=1e-6)


def test_pair_crossing_twice_counts_once():
    fall = falling_edge(3)
    model = ModelStrip(skew=0.0)
    model.extra = {18: [(fall + 1.5 * NS, 0.8), (fall + 2.0 * NS, 0.8)]}
    result = figures(model)
    assert result["code_errors"] == 1
    assert result["clk_to_switch_ns"] == pytest.approx(2.0, abs=1e-6)


def test_glitch_of_a_pair_that_keeps_its_state_counts():
    fall = falling_edge(1)
    model = ModelStrip()
    model.extra = {3: [(fall + 0.6 * NS, 0.8), (fall + 0.9 * NS, 0.8)]}
    result = figures(model)
    assert result["code_errors"] == 1
    assert result["clk_to_switch_ns"] == pytest.approx(0.52, abs=1e-6)


def test_short_high_time_counts():
    model = ModelStrip(least_high=4.5 * NS)
    assert figures(model)["code_errors"] == 4


def test_undecided_pair_counts():
    columns = ModelStrip().columns()
    around = np.abs(columns["time"] - (bench.rising_edge(2) - bench.SAMPLE_LEAD)) < 0.05 * NS
    columns["v(swp0)"][around] = columns["v(swn0)"][around] = 0.5 * VDD
    assert bench.timing_figures(columns, VDD, SETUP, HOLD, HIGH_TIME, TABLE)["code_errors"] == 1


def test_no_crossing_anywhere_leaves_the_crossing_figures_empty():
    model = ModelStrip()
    model.stuck = {(edge, pair) for edge in range(6) for pair in SWITCHING}
    result = figures(model)
    assert result["code_errors"] > 0
    assert result["clk_to_switch_ns"] is None
    assert result["skew_ps"] is None
    assert result["crossing"] is None


# CLOCK AT THE PIN

@pytest.mark.parametrize("edge", [0, 3, 5])
@pytest.mark.parametrize("offset, fails", [(10 * PS, True), (-10 * PS, True), (4 * PS, False)])
def test_rising_edge_off_its_nominal_time(edge, offset, fails):
    model = ModelStrip()
    model.clock_offsets = {edge: offset}
    columns = model.columns()
    if edge < 5:
        # keep the high time, to judge the rising edge alone
        columns["v(clk)"] = clock_wave(columns["time"], HIGH_TIME, 6, {edge: offset})
    if fails:
        with pytest.raises(Failure, match=f"rising CLK edge {edge} is at .* ps from its nominal"):
            bench.timing_figures(columns, VDD, SETUP, HOLD, HIGH_TIME, TABLE)
    else:
        assert bench.timing_figures(columns, VDD, SETUP, HOLD, HIGH_TIME, TABLE)["code_errors"] == 0


def test_first_clock_period_is_not_judged():
    # the first rising edge follows the operating point, not a low phase, and may come early
    model = ModelStrip()
    model.clock_offsets = {-1: -90 * PS}
    assert figures(model)["code_errors"] == 0


def test_clock_that_rises_twice_before_the_loading_edge_fails():
    columns = ModelStrip().columns()
    time = columns["time"]
    columns["v(clk)"][(time > bench.rising_edge(-1) + 5 * NS) & (time < bench.rising_edge(-1) + 5.2 * NS)] = VDD
    with pytest.raises(Failure, match="CLK rises 8 times in the record, not 7"):
        bench.timing_figures(columns, VDD, SETUP, HOLD, HIGH_TIME, TABLE)


@pytest.mark.parametrize("high, fails", [(4.01, True), (3.99, True), (4.004, False)])
def test_high_time_off_the_stated_one(high, fails):
    columns = ModelStrip().columns(high=high * NS)
    if fails:
        with pytest.raises(Failure, match="ps from --high 4 ns"):
            bench.timing_figures(columns, VDD, SETUP, HOLD, HIGH_TIME, TABLE)
    else:
        assert bench.timing_figures(columns, VDD, SETUP, HOLD, HIGH_TIME, TABLE)["code_errors"] == 0


def test_missing_clock_edge_fails():
    columns = ModelStrip().columns()
    time = columns["time"]
    columns["v(clk)"][(time > bench.rising_edge(3) - 1 * NS) & (time < bench.rising_edge(4) - 1 * NS)] = 0.0
    with pytest.raises(Failure, match="CLK rises 6 times in the record, not 7"):
        bench.timing_figures(columns, VDD, SETUP, HOLD, HIGH_TIME, TABLE)


def test_clock_that_stays_high_fails():
    columns = ModelStrip().columns()
    time = columns["time"]
    columns["v(clk)"][(time > bench.rising_edge(2)) & (time < bench.rising_edge(3))] = VDD
    with pytest.raises(Failure, match="CLK"):
        bench.timing_figures(columns, VDD, SETUP, HOLD, HIGH_TIME, TABLE)


def test_d_pin_that_does_not_move_fails():
    columns = ModelStrip().columns()
    columns["v(d3)"] = np.full(columns["time"].size, VDD)
    with pytest.raises(Failure, match=re.escape("v(d3) crosses half VDD 0 times, not 4")):
        bench.timing_figures(columns, VDD, SETUP, HOLD, HIGH_TIME, TABLE)


CALIBRATED = ("strip clock calibration 3.8542E-10 1.59013E-09 9.1535E-09\n"
              "strip clock calibration 4.1E-14 1.59017E-09 9.15345E-09\n")


def test_calibration_is_read():
    assert bench.check_calibration(f"tran\n{CALIBRATED}more\n") == pytest.approx([3.8542e-10, 4.1e-14])


@pytest.mark.parametrize("text, message", [
    ("", "no calibration"),
    ("strip clock calibration 1E-12 1.78392E-09\n", "line is garbled"),
    ("strip clock calibration 1E-12 1.78392E-09 nan\n", "not finite"),
    ("strip clock calibration 1E-12 1.78392E-09 4.06O42E-09\n", "garbled"),
    ("strip clock calibration 1E-12 -1.7E-09 4.06542E-09\n", "no delay and width"),
    (CALIBRATED + "strip clock calibration 1E-12 1.78392E-09 4.06542E-09 x\n", "line is garbled"),
])
def test_missing_or_garbled_calibration_fails(text, message):
    with pytest.raises(Failure, match=message):
        bench.check_calibration(text)


# SCHEDULE

@pytest.mark.parametrize("setup, hold", [(0.5, 0.5), (-0.3, 2.0), (3.0, -1.5)])
def test_schedule(setup, hold):
    changes = bench.schedule(setup * NS, hold * NS)
    edges = [bench.rising_edge(k) for k in range(6)]
    assert [change.edge for change in changes] == [1, 2, 3, 4]
    assert [(change.old, change.new) for change in changes] == [(0x7F, 0x80), (0x80, 0x7F), (0x7F, 0x80), (0x80, 0x7F)]
    assert changes[0].time == pytest.approx(edges[1] - setup * NS)
    assert changes[1].time == pytest.approx(edges[2] - setup * NS)
    assert changes[2].time == pytest.approx(edges[3] - (bench.PERIOD - hold * NS))
    assert changes[3].time == pytest.approx(edges[3] + hold * NS)
    assert bench.stop_time(changes) == pytest.approx(edges[5] + bench.MARGIN)


@pytest.mark.parametrize("setup, hold, high, message", [
    (0.5, 0.5, 0.1, "--high 0.1 ns is not in 0.2 to 9.8 ns"),
    (0.5, 0.5, 9.9, "--high 9.9 ns is not in"),
    (0.3, -0.26, 4, "leave D at one code for 0.04 ns"),
    (-2, 0.5, 4, "leave D at one code for -1.5 ns"),
    (5.2, 0.5, 4.5, "moves D before the clock calibration ends"),
    (0.5, 9.96, 4, "--hold 9.96 ns moves D after the next rising edge"),
    (float("nan"), 0.5, 4, "--setup nan ns is not a time"),
])
def test_times_refused(setup, hold, high, message):
    with pytest.raises(Failure, match=re.escape(message)):
        bench.check_times(setup * NS, hold * NS, high * NS)


def test_stated_times_are_accepted():
    bench.check_times(0.5 * NS, 0.5 * NS, 4 * NS)
    assert bench.window_problem(0.5 * NS, 0.5 * NS) is None


# TRUTH TABLE

def truth_levels(table=TABLE, codes=None):
    codes = codes or bench.truth_codes()
    return {code: (VDD * np.array(table[code], float), VDD * (1 - np.array(table[code], float))) for code in codes}


def test_truth_codes():
    codes = bench.truth_codes()
    assert codes[:16] == [level << 4 for level in range(16)]
    assert codes[16:] == [1, 2, 4, 8, 0xF1, 0xF2, 0xF4, 0xF8]
    assert len(set(codes)) == 24


def test_truth_printout_of_ngspice():
    levels = bench.read_truth((CASES / "strip_truth_tt.txt").read_text(), bench.truth_codes())
    assert len(levels) == 24
    assert bench.truth_errors(levels, TABLE, VDD) == 0


def test_truth_printout_against_a_wrong_table():
    levels = bench.read_truth((CASES / "strip_truth_tt.txt").read_text(), bench.truth_codes())
    table = dict(TABLE)
    table[0x40] = table[0x50]
    # code 0x40 turns on cells 0 to 3, code 0x50 cells 0 to 4: SWP and SWN of cell 4 differ
    assert bench.truth_errors(levels, table, VDD) == 2


# ngspice printout of the truth bench on the extracted strip at tt, 1.2 V, 27 C, from
# `signoff sim signoff/strip.toml truth --corner tt --at vdd=1.2 --at temp=27` at commit 8a18714
REGISTER_PRINTOUT = CASES / "strip_truth_register_tt.txt"


def test_truth_printout_with_the_register():
    text = REGISTER_PRINTOUT.read_text()
    levels = bench.read_truth(text, bench.truth_codes(), REGISTERS, VDD)
    assert bench.truth_errors(levels, TABLE, VDD) == 0
    seconds = bench.seconds_per_code(text, len(bench.truth_codes()))
    assert 0 < seconds < 60


def test_register_that_lost_its_state_fails():
    text = REGISTER_PRINTOUT.read_text()
    start = text.index("run code64 ")
    line = re.search(r"v\(x1\.q5\)\[0\] = \S+", text[start:]).group(0)
    text = text[:start] + text[start:].replace(line, "v(x1.q5)[0] = 1.19999e+00", 1)
    with pytest.raises(Failure, match="register output q5 is at 1.19999 V at the operating point of code 64, not at 0"):
        bench.read_truth(text, bench.truth_codes(), REGISTERS, VDD)


def test_register_output_missing_from_the_printout_fails():
    text = REGISTER_PRINTOUT.read_text()
    start = text.index("run code240 ")
    text = text[:start] + re.sub(r"v\(x1\.q7\)\[0\] = \S+\n", "", text[start:], count=1)
    with pytest.raises(Failure, match=re.escape("code 240 has no v(x1.q7)")):
        bench.read_truth(text, bench.truth_codes(), REGISTERS, VDD)


@pytest.mark.parametrize("mark", ["loaded", "end"])
def test_missing_elapsed_time_fails(mark):
    text = REGISTER_PRINTOUT.read_text().replace(f"strip truth elapsed {mark}", "strip truth")
    with pytest.raises(Failure, match=f"no elapsed time at the mark '{mark}'"):
        bench.seconds_per_code(text, 24)


def test_elapsed_times_per_code():
    text = ("strip truth elapsed loaded\n\nTotal elapsed time (seconds) = 9.5 \n"
            "run code0 op1\nstrip truth elapsed end\nTotal elapsed time (seconds) = 33.5\n")
    assert bench.seconds_per_code(text, 24) == pytest.approx(1.0)


@pytest.mark.parametrize("end, message", [("9.4", "does not grow"), ("3x", "garbled"), ("nan", "not finite")])
def test_bad_elapsed_time_fails(end, message):
    text = ("strip truth elapsed loaded\nTotal elapsed time (seconds) = 9.5\n"
            f"strip truth elapsed end\nTotal elapsed time (seconds) = {end}\n")
    with pytest.raises(Failure, match=message):
        bench.seconds_per_code(text, 24)


@pytest.mark.parametrize("level, errors", [(0.89, 1), (0.91, 0)])
def test_truth_high_level_at_the_limit(level, errors):
    levels = truth_levels()
    levels[0xF0][0][5] = level * VDD
    assert bench.truth_errors(levels, TABLE, VDD) == errors


@pytest.mark.parametrize("level, errors", [(0.11, 1), (0.09, 0)])
def test_truth_low_level_at_the_limit(level, errors):
    levels = truth_levels()
    levels[0x04][1][17] = level * VDD
    assert bench.truth_errors(levels, TABLE, VDD) == errors


def test_truth_counts_every_output():
    levels = truth_levels()
    levels[0x80] = (np.full(INDICES, 0.5 * VDD), np.full(INDICES, 0.5 * VDD))
    assert bench.truth_errors(levels, TABLE, VDD) == 2 * INDICES


def printout_without(code):
    text = (CASES / "strip_truth_tt.txt").read_text()
    start = text.index(f"run code{code} ")
    end = text.index("run code", start + 1)
    return text[:start] + text[end:]


def test_missing_operating_point_fails():
    with pytest.raises(Failure, match="no operating point for code 64"):
        bench.read_truth(printout_without(64), bench.truth_codes())


def test_missing_value_fails():
    text = (CASES / "strip_truth_tt.txt").read_text()
    start = text.index("run code192 ")
    text = text[:start] + text[start:].replace("v(swn9) = ", "vx = ", 1)
    with pytest.raises(Failure, match=re.escape("code 192 has no v(swn9) (1 values missing)")):
        bench.read_truth(text, bench.truth_codes())


@pytest.mark.parametrize("value, message", [("nan", "not finite"), ("1.2e+00V", "garbled"), ("", "garbled")])
def test_bad_value_fails(value, message):
    text = (CASES / "strip_truth_tt.txt").read_text()
    start = text.index("run code32 ")
    line = re.search(r"v\(swp2\) = \S+", text[start:]).group(0)
    text = text[:start] + text[start:].replace(line, f"v(swp2) = {value}", 1)
    with pytest.raises(Failure, match=message):
        bench.read_truth(text, bench.truth_codes())


def test_empty_ngspice_output_fails():
    with pytest.raises(Failure, match="no operating point for code 0"):
        bench.read_truth("", bench.truth_codes())
    with pytest.raises(Failure, match="stopped before the end"):
        bench.check_finished("")


def test_failed_operating_point_fails():
    # failed op repeating the plot
    text = (CASES / "strip_truth_tt.txt").read_text().replace("run code48 op4", "run code48 op3")
    with pytest.raises(Failure, match="operating point failed"):
        bench.read_truth(text, bench.truth_codes())


def test_failing_ngspice_run_fails(tmp_path):
    (tmp_path / "broken.sp").write_text("broken deck\nX1 d g s b nokit_model w=1 l=1\n.op\n.end\n")
    with pytest.raises(Failure, match="ngspice"):
        run_ngspice(tmp_path, "broken.sp")


# REGISTER NODES

STRIP_LINE = ".subckt dac8_strip " + " ".join(PORTS)
FLAT = STRIP_LINE + "\n" + "".join(
    f"X{10 * k} xreg{k}_s xreg{k}_ck xreg{k}_mb VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5\n"
    f"X{10 * k + 1} Q{k} xreg{k}_s VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15\n" for k in range(8)) + ".ends\n"


def hierarchical(flop=None):
    flop = flop or (ROOT / "cells" / "wastile_flop.spice").read_text()
    lines = [flop, STRIP_LINE, "Xclock CLK CKB VDD VSS wastile_clock_buffer"]
    lines += [f"Xreg{k} D[{k}] CKB Q{k} VDD VSS wastile_flop" for k in range(8)]
    return "\n".join(lines + [".ends", ""])


def test_register_nodes_of_a_flat_extraction():
    assert bench.register_nodes(FLAT) == REGISTERS


def test_register_nodes_of_the_hierarchical_netlist():
    assert bench.register_nodes(hierarchical()) == [(f"q{k}", f"xreg{k}.s") for k in range(8)]


def test_netlist_without_register_nodes_fails():
    text = STRIP_LINE + "\nX3 ckb CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15\n.ends\n"
    with pytest.raises(Failure, match="holds no register nodes in dac8_strip"):
        bench.register_nodes(text)


def test_flop_without_a_slave_node_fails():
    flop = (ROOT / "cells" / "wastile_flop.spice").read_text().replace(" S ", " T ")
    with pytest.raises(Failure, match="holds no register nodes in dac8_strip"):
        bench.register_nodes(hierarchical(flop))


def test_register_with_a_bit_missing_fails():
    text = FLAT.replace("xreg7_s", "xreg7_t")
    with pytest.raises(Failure, match=r"no register nodes for bit 7 of dac8_strip \(1 bits missing\)"):
        bench.register_nodes(text)


def test_register_nodes_outside_the_strip_do_not_count():
    text = FLAT.replace(".subckt dac8_strip ", ".subckt other ") + STRIP_LINE + "\n.ends\n"
    with pytest.raises(Failure, match="holds no register nodes"):
        bench.register_nodes(text)


def test_nodeset_of_the_first_code():
    lines = bench.register_lines(".nodeset", REGISTERS, VDD, 0x7F)
    settings = " ".join(line.removeprefix(".nodeset ") for line in lines)
    assert all(line.startswith(".nodeset ") for line in lines)
    for k in range(7):
        assert f"v(x1.q{k})=1.2 v(x1.xreg{k}_s)=0" in settings
    assert "v(x1.q7)=0 v(x1.xreg7_s)=1.2" in settings


# WAVEFORM FILE

NAMES = ["time", "v(clk)", "i(vdd)"]


def write_lines(path, lines):
    path.write_text("".join(line + "\n" for line in lines))
    return path


def good_lines(points=5):
    return [" time v(clk) i(vdd)"] + [f" {k}e-12 {0.1 * k:.3e} -1.0e-06" for k in range(points)]


def test_record_is_read(tmp_path):
    columns = bench.read_record(write_lines(tmp_path / "r.txt", good_lines()), NAMES, 5)
    assert columns["v(clk)"] == pytest.approx([0, 0.1, 0.2, 0.3, 0.4])
    assert columns["time"][-1] == pytest.approx(4e-12)


def test_synthetic_record_reads_back(tmp_path):
    columns = ModelStrip().columns()
    path = write_record(tmp_path / "r.txt", columns)
    read = bench.read_timing_record(path, SETUP, HOLD)
    result = bench.timing_figures(read, VDD, SETUP, HOLD, HIGH_TIME, TABLE)
    assert result == pytest.approx(bench.timing_figures(columns, VDD, SETUP, HOLD, HIGH_TIME, TABLE), abs=1e-9)


def test_record_that_ends_early_fails(tmp_path):
    columns = ModelStrip().columns()
    # finer steps, so that only the end is missing
    time = np.arange(0.0, 50 * NS, STEP / 2)
    short = {name: np.interp(time, columns["time"], values) for name, values in columns.items()}
    with pytest.raises(Failure, match="the record ends at"):
        bench.read_timing_record(write_record(tmp_path / "r.txt", short), SETUP, HOLD)


def test_record_without_the_d_pins_fails(tmp_path):
    columns = ModelStrip().columns()
    del columns["v(d5)"]
    with pytest.raises(Failure, match=re.escape("has no column v(d5)")):
        bench.read_timing_record(write_record(tmp_path / "r.txt", columns), SETUP, HOLD)


def test_missing_record_fails(tmp_path):
    with pytest.raises(Failure, match="No such file"):
        bench.read_record(tmp_path / "none.txt", NAMES, 5)


def test_empty_record_fails(tmp_path):
    with pytest.raises(Failure, match="is empty"):
        bench.read_record(write_lines(tmp_path / "r.txt", []), NAMES, 5)


def test_missing_column_fails(tmp_path):
    lines = [line.rsplit(None, 1)[0] for line in good_lines()]
    with pytest.raises(Failure, match=re.escape("has no column i(vdd)")):
        bench.read_record(write_lines(tmp_path / "r.txt", lines), NAMES, 5)


@pytest.mark.parametrize("line", [" 3e-12 0.3 ", " 3e-12 0.3 -1e-06 7", " 3e-12 O.3 -1e-06", ""])
def test_garbled_record_line_fails(tmp_path, line):
    lines = good_lines()
    lines[3] = line
    with pytest.raises(Failure, match="line 4 is garbled"):
        bench.read_record(write_lines(tmp_path / "r.txt", lines), NAMES, 5)


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_record_value_not_finite_fails(tmp_path, value):
    lines = good_lines()
    lines[2] = f" 1e-12 {value} -1e-06"
    with pytest.raises(Failure, match="line 3 holds a value that is not finite"):
        bench.read_record(write_lines(tmp_path / "r.txt", lines), NAMES, 5)


def test_record_with_too_few_points_fails(tmp_path):
    with pytest.raises(Failure, match="holds 4 points, fewer than 5"):
        bench.read_record(write_lines(tmp_path / "r.txt", good_lines(4)), NAMES, 5)


def test_record_running_backwards_fails(tmp_path):
    lines = good_lines()
    lines[2], lines[3] = lines[3], lines[2]
    with pytest.raises(Failure, match="time runs backwards"):
        bench.read_record(write_lines(tmp_path / "r.txt", lines), NAMES, 5)


# DECKS

def timing_deck(setup=SETUP, hold=HOLD, high=HIGH_TIME, probes=()):
    return bench.timing_deck("header.spice", "strip.spice", PORTS, VDD, setup, hold, high, REGISTERS,
                             bench.read_driver(), "record.txt", probes)


def timing_deck_with(**settings):
    return bench.timing_deck("header.spice", "strip.spice", PORTS, VDD, SETUP, HOLD, HIGH_TIME, REGISTERS,
                             bench.read_driver(), "record.txt", **settings)


def seconds(word):
    return float(word.rstrip("n")) * (NS if word.endswith("n") else 1)


def data_edges(deck, bit):
    match = re.search(rf"^Vd{bit} d{bit} 0 pwl\((.*)\)$", deck, re.M)
    values = match.group(1).split()
    points = [(seconds(t), float(v)) for t, v in zip(values[::2], values[1::2])]
    edges = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 != v1:
            edges.append(((t0 + t1) / 2, t1 - t0, v1))
    return points[0][1], edges


def instance_nodes(deck):
    text = deck.replace("\n+ ", " ")
    words = re.search(r"^X1 (.*) dac8_strip$", text, re.M).group(1).split()
    return dict(zip(PORTS, words))


@pytest.mark.parametrize("setup, hold", [(0.5, 0.5), (-0.4, 1.25), (4.8, -2.0)])
def test_timing_deck_changes_d_at_setup_and_hold(setup, hold):
    deck = timing_deck(setup * NS, hold * NS)
    nodes = instance_nodes(deck)
    edges = [bench.rising_edge(k) for k in range(6)]
    wanted = [edges[1] - setup * NS, edges[2] - setup * NS, edges[2] + hold * NS, edges[3] + hold * NS]
    for bit in range(8):
        start, found = data_edges(deck, bit)
        assert nodes[f"D[{bit}]"] == f"d{bit}"
        assert start == pytest.approx(VDD * ((0x7F >> bit) & 1))
        assert [level for *_, level in found] == [VDD * ((code >> bit) & 1) for code in (0x80, 0x7F, 0x80, 0x7F)]
        assert [width for _, width, _ in found] == pytest.approx([bench.EDGE] * 4)
        assert [moment for moment, *_ in found] == pytest.approx(wanted, abs=1e-15)
    stop = [seconds(line.split()[2]) for line in deck.splitlines() if line.startswith("tran ")]
    calibration = HIGH_TIME + bench.CALIBRATION_TAIL
    assert stop == pytest.approx([bench.rising_edge(-1) + calibration, edges[0] + calibration,
                                  edges[5] + bench.MARGIN])


def test_timing_deck_drives_clk_through_the_driver_and_the_ammeter():
    deck = timing_deck()
    lines = deck.splitlines()
    nodes = instance_nodes(deck)
    assert nodes["CLK"] == "clk"
    assert ".subckt strip_clock_driver IN OUT VDD VSS" in lines
    assert [line for line in lines if line.startswith(("XP ", "XN "))] == [
        "XP OUT IN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35",
        "XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15"]
    assert "Xdriver clkin clkdrive vdd 0 strip_clock_driver" in lines
    assert "Vpin clkdrive clk 0" in lines
    # inverted, with its 50 % points at the nominal pin times before calibration
    assert "Vclk clkin 0 pulse(1.2 0 1.9750n 0.0500n 0.0500n 3.9500n 10.0000n)" in lines
    assert f".option {bench.TIMING_OPTIONS}" in lines
    assert {"klu", "noinit"} <= set(bench.TIMING_OPTIONS.split())


def measured(stop, k, nominal, step="0.5000n"):
    return ["alter @vclk[pulse] = [ 1.2 0 $clock_delay 0.0500n 0.0500n $clock_width 10.0000n ]",
            f"tran {step} {stop}",
            f"meas tran pin_rise when v(clk)=0.6 rise={k}",
            f"meas tran pin_fall when v(clk)=0.6 fall={k}",
            f"let clock_miss = abs({nominal} - pin_rise) + abs(3.5000n - (pin_fall - pin_rise))",
            f"let next_delay = $clock_delay + ({nominal} - pin_rise)",
            "let next_width = $clock_width + (3.5000n - (pin_fall - pin_rise))",
            'set clock_delay = "$&next_delay"', 'set clock_width = "$&next_width"',
            "echo strip clock calibration $&clock_miss $clock_delay $clock_width"]


def test_timing_deck_calibrates_the_clock():
    lines = timing_deck(high=3.5 * NS).splitlines()
    control = lines[lines.index(".control"):]
    start = control.index("set clock_delay = 1.975000e-09")
    assert control[start + 1] == "set clock_width = 3.450000e-09"
    steps = control[start + 2:]
    # short runs through the first and the loading edge with D held, then the full run once
    assert bench.STEP == 500 * PS
    assert steps[:10] == measured("5.8000n", 1, "2.0000n")
    assert steps[10:20] == measured("15.8000n", 2, "12.0000n")
    assert steps[20:22] == [steps[0], "tran 0.5000n 62.5000n"]
    assert steps[22].startswith("wrdata record.txt v(clk) v(d0) ")
    assert steps[23:] == ["echo strip timing finished", ".endc", ".end"]
    assert 15.8 * NS < bench.schedule(SETUP, HOLD)[0].time - bench.EDGE / 2


def test_timing_deck_takes_a_step():
    lines = timing_deck_with(step=40 * PS).splitlines()
    assert [line.split()[1] for line in lines if line.startswith("tran ")] == ["0.0400n", "0.0400n", "0.0400n"]


def test_timing_deck_takes_options():
    lines = timing_deck_with(options="klu noinit").splitlines()
    assert [line for line in lines if line.startswith(".option")] == [".option klu noinit"]


def test_timing_deck_records_the_pins_and_the_probes():
    deck = timing_deck(probes=["v(x1.ckb)"])
    wrdata = next(line for line in deck.splitlines() if line.startswith("wrdata"))
    assert wrdata.split()[2:] == bench.record_names(["v(x1.ckb)"])[1:]
    save = next(line for line in deck.splitlines() if line.startswith("save "))
    assert save.split()[1:] == wrdata.split()[2:]
    assert {"v(d7)", "i(vdd)", "i(vpin)", "v(swn18)", "v(x1.ckb)"} <= set(wrdata.split())


def test_timing_deck_starts_the_register_at_the_first_code():
    lines = timing_deck().splitlines()
    assert [line for line in lines if line.startswith(".nodeset")] == bench.register_lines(".nodeset", REGISTERS, VDD, 0x7F)


def test_driver_that_is_not_there_fails(tmp_path):
    with pytest.raises(Failure, match="none.spice"):
        bench.read_driver(tmp_path / "none.spice")


def test_driver_with_other_ports_fails(tmp_path):
    path = tmp_path / "driver.spice"
    path.write_text(bench.DRIVER.read_text().replace("IN OUT VDD VSS", "IN OUT VDD"))
    with pytest.raises(Failure, match="defines no subcircuit strip_clock_driver IN OUT VDD VSS"):
        bench.read_driver(path)


def loads(deck):
    found = {}
    for match in re.finditer(r"^C\S+ (\S+) (\S+) (\S+)$", deck, re.M):
        node, ground, value = match.groups()
        assert ground == "0"
        found[node] = value
    return found


@pytest.mark.parametrize("kind", ["truth", "timing"])
def test_every_output_is_loaded(kind):
    if kind == "truth":
        deck = bench.truth_deck("header.spice", "strip.spice", PORTS, VDD, bench.truth_codes(), REGISTERS)
    else:
        deck = timing_deck()
    nodes = instance_nodes(deck)
    outputs = {nodes[f"SW{side}[{i}]"] for side in "PN" for i in range(INDICES)}
    assert len(outputs) == 2 * INDICES
    assert loads(deck) == {node: "47f" for node in outputs}
    assert nodes["VSS"] == "0"
    assert re.search(rf"^Vdd {nodes['VDD']} 0 1\.2$", deck, re.M)


def test_truth_deck_sets_every_code_through_the_register():
    codes = bench.truth_codes()
    deck = bench.truth_deck("header.spice", "strip.spice", PORTS, VDD, codes, REGISTERS)
    lines = deck.splitlines()
    assert "Vclk clk 0 0" in lines
    assert [line for line in lines if re.match(r"Vd[0-9] ", line)] == [f"Vd{k} d{k} 0 0" for k in range(8)]
    for k in range(8):
        assert f"Vq{k} x1.q{k} 0 0" in lines
        assert f"Vs{k} x1.xreg{k}_s 0 1.2" in lines
    assert not [line for line in lines if line.startswith((".ic", ".nodeset", ".param", "reset", "alterparam"))]
    assert f".option {bench.TRUTH_OPTIONS}" in lines
    control = deck[deck.index(".control"):]
    blocks = control.split("\nop\n")
    assert len(blocks) == len(codes) + 1
    for code, block, after in zip(codes, blocks, blocks[1:]):
        settings = block.splitlines()[-24:]
        for k in range(8):
            on = (code >> k) & 1
            assert f"alter vd{k} dc={1.2 * on:g}" in settings
            assert f"alter vq{k} dc={1.2 * on:g}" in settings
            assert f"alter vs{k} dc={1.2 * (1 - on):g}" in settings
        printed = after.split("alter ")[0].splitlines()
        assert printed[0] == f"echo run code{code} $curplot"
        assert {"v(swp0)", "v(swn18)", "v(x1.q7)"} <= set(" ".join(printed[1:]).split())
    assert control.index("echo strip truth elapsed loaded\nrusage\n") < control.index("alter ")
    assert control.index("echo strip truth elapsed end\nrusage\n") > control.rindex("echo run code")


def test_register_holders_of_the_hierarchical_netlist():
    registers = [(f"q{k}", f"xreg{k}.s") for k in range(8)]
    lines = bench.holder_lines(registers, 1.08, 0x80)
    assert lines[:2] == ["Vq0 x1.q0 0 0", "Vs0 x1.xreg0.s 0 1.08"]
    assert lines[-2:] == ["Vq7 x1.q7 0 1.08", "Vs7 x1.xreg7.s 0 0"]
    assert bench.holder_alters(registers, 1.08, 0x01)[:4] == ["alter vq0 dc=1.08", "alter vs0 dc=0",
                                                              "alter vq1 dc=0", "alter vs1 dc=1.08"]


def test_truth_values_of_the_operating_point_are_read():
    text = "run code0 tran1\n" + "".join(f"v({node})[0] = {VDD * node.startswith('swn'):.8e}\n"
                                         for node in bench.output_nodes())
    text += "".join(f"v(x1.q{k})[0] = 1.0e-07\n" for k in range(8))
    levels = bench.read_truth(text, [0], REGISTERS, VDD)
    assert bench.truth_errors(levels, TABLE, VDD) == 0


def test_ports_in_another_order():
    ports = list(reversed(PORTS))
    nodes = dict(zip(ports, bench.instance_line(ports).replace("\n+ ", " ").split()[1:-1]))
    assert nodes["SWN[18]"] == "swn18"
    assert nodes["D[0]"] == "d0"


@pytest.mark.parametrize("ports, message", [
    (PORTS[:-1], r"no port VSS \(1 ports missing\)"),
    (PORTS + ["VB"], "port VB of dac8_strip is not one"),
    (PORTS[:9] + ["SWP[19]"] + PORTS[10:], r"port SWP\[19\] of dac8_strip is not one"),
    (PORTS[:9] + ["swp[0]"] + PORTS[10:], r"port swp\[0\] of dac8_strip is not one"),
    (PORTS[:9] + ["SWP[1]"] + PORTS[10:], r"no port SWP\[0\]"),
    (PORTS + ["CLK"], "names a port twice"),
])
def test_wrong_ports_fail(ports, message):
    with pytest.raises(Failure, match=message):
        bench.instance_line(ports)


def test_subcircuit_line_with_continuations():
    text = "* strip\n.subckt dac8_strip " + " ".join(PORTS[:20]) + "\n+ " + " ".join(PORTS[20:]) + "\nX1 a b c\n.ends\n"
    assert bench.strip_ports(text) == PORTS


def test_netlist_without_the_strip_fails():
    with pytest.raises(Failure, match="no subcircuit dac8_strip"):
        bench.strip_ports(".subckt dac8_strip_other a b\n.ends\n")


# COMMAND

def run_command(tmp_path, *arguments, **environment):
    env = {"PATH": "/usr/bin:/bin", "HOME": str(tmp_path)}
    env.update({key: str(value) for key, value in environment.items()})
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], env=env, capture_output=True, text=True)


@pytest.mark.parametrize("arguments", [["truth"], ["timing", "--setup", "0.5", "--hold", "0.5", "--high", "4"]])
def test_command_outside_signoff_fails(tmp_path, arguments):
    result = run_command(tmp_path, *arguments)
    assert result.returncode != 0
    assert result.stderr.strip() == "strip_bench: SIGNOFF_DIR is not set; the bench runs under signoff"
    assert " = " not in result.stdout


@pytest.mark.parametrize("setup, hold, high, message", [
    ("0.5", "0.5", "9.9", "--high 9.9 ns is not in 0.2 to 9.8 ns"),
    ("-1", "0.5", "4", "leave D at one code for -0.5 ns"),
    ("nan", "0.5", "4", "--setup nan ns is not a time"),
])
def test_command_refuses_times(tmp_path, setup, hold, high, message):
    result = run_command(tmp_path, "timing", "--setup", setup, "--hold", hold, "--high", high, SIGNOFF_DIR=tmp_path)
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1
    assert message in result.stderr


def test_command_without_the_earlier_options_fails(tmp_path):
    result = run_command(tmp_path, "timing", "--earliest", "0", "--latest", "3", SIGNOFF_DIR=tmp_path)
    assert result.returncode != 0


def test_command_with_missing_netlist_fails(tmp_path):
    result = run_command(tmp_path, "truth", SIGNOFF_DIR=tmp_path, SIGNOFF_HEADER=tmp_path / "header.spice",
                         SIGNOFF_NETLIST=tmp_path / "none.spice", SIGNOFF_VDD="1.2")
    assert result.returncode != 0
    assert "none.spice" in result.stderr
    assert " = " not in result.stdout


@pytest.mark.parametrize("mode", [["truth"], ["timing", "--setup", "0.5", "--hold", "0.5", "--high", "4"]])
def test_command_on_a_strip_without_the_register_fails(tmp_path, mode):
    netlist = tmp_path / "strip.spice"
    netlist.write_text(STRIP_LINE + "\nX3 ckb CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15\n.ends\n")
    result = run_command(tmp_path, *mode, SIGNOFF_DIR=tmp_path, SIGNOFF_HEADER=tmp_path / "header.spice",
                         SIGNOFF_NETLIST=netlist, SIGNOFF_VDD="1.2")
    assert result.returncode != 0
    assert "holds no register nodes" in result.stderr
    assert " = " not in result.stdout
    assert not list(tmp_path.glob("*.sp"))


@pytest.mark.parametrize("vdd", ["", "1.2V", "-1.2", "nan"])
def test_command_with_bad_supply_fails(tmp_path, vdd):
    result = run_command(tmp_path, "truth", SIGNOFF_DIR=tmp_path, SIGNOFF_HEADER=tmp_path / "header.spice",
                         SIGNOFF_NETLIST=tmp_path / "none.spice", SIGNOFF_VDD=vdd)
    assert result.returncode != 0
    assert "SIGNOFF_VDD" in result.stderr


# HELD CODES AND STATIC SUPPLY CURRENT

STATES = (("low", 0, 0x7F), ("high", 1, 0x7F), ("low_after", 0, 0x80), ("high_after", 1, 0x80))


def test_schedule_with_held_codes():
    changes = bench.schedule(SETUP, HOLD, (0x7F,) * 5)
    assert [(change.old, change.new) for change in changes] == [(0x7F, 0x7F)] * 4
    assert [change.time for change in changes] == [change.time for change in bench.schedule(SETUP, HOLD)]


def test_schedule_of_other_than_five_codes_fails():
    with pytest.raises(Failure, match="five codes, not 4"):
        bench.schedule(SETUP, HOLD, (0x7F, 0x80, 0x7F, 0x80))


def test_timing_deck_with_d_held():
    deck = timing_deck_with(codes=(0x7F,) * 5)
    for bit in range(8):
        start, found = data_edges(deck, bit)
        assert start == pytest.approx(VDD * ((0x7F >> bit) & 1))
        assert found == []
    assert [line for line in deck.splitlines() if line.startswith(".nodeset")] == bench.register_lines(
        ".nodeset", REGISTERS, VDD, 0x7F)


def test_timing_deck_starts_the_register_at_the_first_of_other_codes():
    lines = timing_deck_with(codes=(0x80,) * 5).splitlines()
    wanted = bench.register_lines(".nodeset", REGISTERS, VDD, 0x80)
    assert [line for line in lines if line.startswith(".nodeset")] == wanted


def test_static_deck_holds_clk_d_and_the_register():
    deck = bench.static_deck("header.spice", "strip.spice", PORTS, 1.32, REGISTERS, bench.read_driver(), STATES)
    lines = deck.splitlines()
    assert "Xdriver clkin clkdrive vdd 0 strip_clock_driver" in lines and "Vpin clkdrive clk 0" in lines
    # the driver inverts
    assert "Vclk clkin 0 {(1-clock)*1.32}" in lines
    assert [line for line in lines if line.startswith(".ic")] == bench.register_lines(".ic", REGISTERS, 1.32)
    control = deck[deck.index(".control"):]
    blocks = control.split("\nreset\n")
    assert len(blocks) == len(STATES) + 1
    for (label, clock, code), block, after in zip(STATES, blocks, blocks[1:]):
        settings = block.splitlines()[-9:]
        assert settings == [f"alterparam clock={clock}"] + [f"alterparam b{k}={(code >> k) & 1}" for k in range(8)]
        assert after.splitlines()[:2] == ["tran 0.0200n 2.0000n", f"echo run {label} $curplot"]
        assert "let supply_end = -i(vdd)[$&last]" in after.splitlines()


def test_static_output_is_read():
    text = (CASES / "strip_static.out").read_text()
    currents = bench.read_static(text, STATES, REGISTERS, 1.32)
    assert currents["low"] == pytest.approx((266.65e-6, 266.65e-6 * 0.9999))
    assert currents["high_after"][0] == pytest.approx(371.20e-6)


@pytest.mark.parametrize("old, new, message", [
    ("register7 = 3.60000000e-03\nReset", "register7 = 1.00000000e+00\nReset", "q7 is at 1 V at the end of state low"),
    ("clock_pin = 2.20000000e-03", "clock_pin = 6.60000000e-01", "CLK is at 0.66 V at the end of state low"),
    ("run high_after tran4", "run other tran4", "no state high_after"),
    ("supply_end = 2.66623335e-04\n", "", "state low: the output gives no supply_end"),
    ("supply_start = 2.66650000e-04", "supply_start = 2.6665000x-04", "garbled")])
def test_bad_static_output_fails(old, new, message):
    # the first occurrence is in state low
    text = (CASES / "strip_static.out").read_text()
    assert old in text
    with pytest.raises(Failure, match=message):
        bench.read_static(text.replace(old, new, 1), STATES, REGISTERS, 1.32)


def test_current_window_is_the_whole_periods_from_before_edge_1():
    time = np.arange(0.0, 62.5 * NS, 10 * PS)
    start, stop = bench.current_window(time)
    assert (start, stop) == (pytest.approx(19.5 * NS), pytest.approx(59.5 * NS))


# CROSSING BETWEEN SPARSE SAMPLES

def tanh_pair(time, rise, fall, width=150 * PS, vdd=1.2):
    return vdd / 2 * (1 + np.tanh((time - rise) / width)), vdd / 2 * (1 - np.tanh((time - fall) / width))


def test_crossing_between_sparse_samples_follows_the_curved_edges():
    # the pair crosses at 1.0 ns and 0.79 of VDD; samples every 50 ps straddle it
    rise, fall = 0.9 * NS, 1.1 * NS
    level = 0.6 * (1 + np.tanh(100 / 150))
    time = np.arange(13 * PS, 2.5 * NS, 50 * PS)
    swp, swn = tanh_pair(time, rise, fall)
    found = bench.crossings(time, swp, swn, 0.0, 2.5 * NS)
    assert len(found) == 1
    moment, value = found[0]
    assert moment == pytest.approx(1.0 * NS, abs=0.5 * PS)
    assert value == pytest.approx(level, abs=0.0005 * 1.2)
    # a straight line between the samples misses the level by more than the step study allows
    i = np.flatnonzero(time < 1.0 * NS)[-1]
    fraction = (swp[i] - swn[i]) / ((swp[i] - swn[i]) - (swp[i + 1] - swn[i + 1]))
    assert abs(swp[i] + fraction * (swp[i + 1] - swp[i]) - level) > 0.002 * 1.2


def test_crossing_in_a_window_of_three_samples_is_a_straight_line():
    time = np.array([0.0, 1.0, 2.0]) * NS
    swp, swn = np.array([0.0, 0.4, 1.2]), np.array([1.2, 0.8, 0.0])
    (moment, value), = bench.crossings(time, swp, swn, 0.0, 2.0 * NS)
    assert moment == pytest.approx(1.25 * NS)
    assert value == pytest.approx(0.6)


@pytest.mark.parametrize("order", ["rising first", "falling first"])
def test_crossing_at_the_ends_of_the_record_uses_the_samples_there(order):
    rise, fall = (0.3 * NS, 0.4 * NS) if order == "rising first" else (0.4 * NS, 0.3 * NS)
    time = np.arange(0.0, 2.0 * NS, 100 * PS)
    swp, swn = tanh_pair(time, rise, fall)
    (moment, _), = bench.crossings(time, swp, swn, 0.0, 2.0 * NS)
    assert moment == pytest.approx(0.35 * NS, abs=1 * PS)


# NETLIST COPY

def test_netlist_copy_reads_the_strip_and_keeps_a_copy(tmp_path):
    source = tmp_path / "strip.spice"
    source.write_text(FLAT)
    copy, text, ports, registers = bench.netlist_copy(tmp_path / "runs", source)
    assert copy == tmp_path / "runs" / "strip.spice"
    assert copy.read_text() == text == FLAT
    assert ports == bench.strip_ports(FLAT)
    assert registers == REGISTERS


def test_netlist_copy_of_a_missing_netlist_fails(tmp_path):
    with pytest.raises(Failure, match="netlist"):
        bench.netlist_copy(tmp_path, tmp_path / "none.spice")
