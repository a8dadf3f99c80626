import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from wastile import strip_bench as bench
from wastile.ngspice import run_ngspice
from wastile.strip_table import CODES, INDICES, closed_form
from wastile.switch_order import Failure

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "python" / "wastile" / "strip_bench.py"
TABLE = {code: closed_form(code) for code in range(CODES)}
VDD = 1.2
NS = 1e-9
PS = 1e-12
STEP = 1e-12
RAMP = 100e-12
# The synthetic clock is high for 3 ns of each 10 ns period, so a delay measured from a rising
# edge is 3 ns longer, or 7 ns shorter when taken from the rising edge after it.
HIGH_TIME = 3e-9
CHANGES = bench.schedule(0.0, 2e-9)
SWITCHING = [7, 15, 16, 17, 18]        # across the major carry
PORTS = ([f"D[{k}]" for k in range(8)] + ["CLK"] + [f"SWP[{i}]" for i in range(INDICES)]
         + [f"SWN[{i}]" for i in range(INDICES)] + ["VDD", "VSS"])


# SYNTHETIC RECORDS

def clock_wave(time, high_time=HIGH_TIME, periods=6):
    points = [(0.0, 0.0)]
    for k in range(periods):
        rise = bench.PERIOD / 2 + k * bench.PERIOD
        for middle, level in ((rise, VDD), (rise + high_time, 0.0)):
            points += [(middle - bench.EDGE / 2, VDD - level), (middle + bench.EDGE / 2, level)]
    t, v = zip(*points)
    return np.interp(time, t, v)


def falling_edges(high_time=HIGH_TIME):
    return [bench.PERIOD / 2 + k * bench.PERIOD + high_time for k in range(len(CHANGES))]


def pair_wave(time, pair, events):
    """SWP and SWN of one pair; events holds (crossing time, crossing level over VDD) of each switch."""
    state = TABLE[CHANGES[0][1]][pair]
    swp = [(0.0, VDD * state)]
    swn = [(0.0, VDD * (1 - state))]
    for moment, level in events:
        # rising output leads
        rising = [(moment - level * RAMP, 0.0), (moment + (1 - level) * RAMP, VDD)]
        falling = [(moment - (1 - level) * RAMP, VDD), (moment + level * RAMP, 0.0)]
        if state:
            swp, swn = swp + falling, swn + rising
        else:
            swp, swn = swp + rising, swn + falling
        state = 1 - state
    return [np.interp(time, *zip(*points)) for points in (swp, swn)]


def record(delays=None, levels=None, extra=None, stuck=(), current=-100e-6, high_time=HIGH_TIME):
    """A record in which each switching pair crosses at its delay after each falling CLK edge.

    delays and levels map (edge, pair) to a delay (s) and a crossing level (of VDD); extra maps a pair
    to more crossings, and stuck lists the (edge, pair) switches that do not happen."""
    delays = delays or {}
    levels = levels or {}
    extra = extra or {}
    time = np.arange(0.0, bench.stop_time(CHANGES) + STEP / 2, STEP)
    swp = np.zeros((INDICES, time.size))
    swn = np.zeros((INDICES, time.size))
    for pair in range(INDICES):
        events = []
        for edge, fall in enumerate(falling_edges(high_time)):
            if pair in SWITCHING and (edge, pair) not in stuck:
                delay = delays.get((edge, pair), 0.5 * NS + pair * PS)
                events.append((fall + delay, levels.get((edge, pair), 0.8)))
        events = sorted(events + extra.get(pair, []))
        swp[pair], swn[pair] = pair_wave(time, pair, events)
    return time, clock_wave(time, high_time), swp, swn, np.full(time.size, current)


def figures(*arguments, **options):
    time, clock, swp, swn, supply = record(*arguments, **options)
    return bench.timing_figures(time, clock, swp, swn, supply, VDD, CHANGES, TABLE)


# TIMING FIGURES

def test_clean_record():
    delays = {(0, 7): 0.61 * NS, (1, 15): 0.72 * NS, (2, 18): 0.65 * NS, (3, 16): 0.43 * NS}
    levels = {(2, 17): 0.7, (1, 7): 0.75}
    result = figures(delays, levels)
    assert result["code_errors"] == 0
    # 3.72 ns from the rising edge
    assert result["clk_to_switch_ns"] == pytest.approx(0.72, abs=1e-6)
    # the other pairs of edge 1 cross at 0.507 to 0.518 ns; edges 0, 2 and 3 spread 95, 143 and 88 ps
    assert result["skew_ps"] == pytest.approx(213.0, abs=1e-3)
    assert result["crossing"] == pytest.approx(0.7, abs=1e-6)
    assert result["idd_ua"] == pytest.approx(100.0, abs=1e-6)


def test_figures_follow_the_falling_edge_when_the_clock_is_high_longer():
    result = figures({(0, 7): 0.61 * NS}, high_time=4 * NS)
    assert result["code_errors"] == 0
    assert result["clk_to_switch_ns"] == pytest.approx(0.61, abs=1e-6)


@pytest.mark.parametrize("delay, past", [(1.001, True), (0.999, False)])
def test_clk_to_switch_at_the_limit(delay, past):
    result = figures({(2, 15): delay * NS})
    assert result["clk_to_switch_ns"] == pytest.approx(delay, abs=1e-6)
    assert (result["clk_to_switch_ns"] > 1.0) == past


@pytest.mark.parametrize("late, past", [(100.5, True), (99.5, False)])
def test_skew_at_the_limit(late, past):
    delays = {(1, pair): 0.5 * NS for pair in SWITCHING}
    delays[1, 17] = 0.5 * NS + late * PS
    result = figures(delays)
    assert result["skew_ps"] == pytest.approx(late, abs=1e-3)
    assert (result["skew_ps"] > 100) == past


@pytest.mark.parametrize("level, past", [(0.549, True), (0.551, False)])
def test_crossing_at_the_limit(level, past):
    result = figures(levels={(3, 18): level})
    assert result["crossing"] == pytest.approx(level, abs=1e-6)
    assert (result["crossing"] < 0.55) == past


@pytest.mark.parametrize("current, past", [(-150.1e-6, True), (-149.9e-6, False)])
def test_supply_current_at_the_limit(current, past):
    result = figures(current=current)
    assert result["idd_ua"] == pytest.approx(-current * 1e6, abs=1e-6)
    assert (result["idd_ua"] > 150) == past


def test_supply_current_over_whole_periods_only():
    # 1 pC at each falling edge, record ending mid-period
    picoseconds = np.arange(61001)
    time = picoseconds * PS
    supply = np.zeros(time.size)
    for k in range(1, 7):
        supply[(picoseconds >= 10000 * k) & (picoseconds < 10000 * k + 100)] = -1e-12 / (0.1 * NS)
    assert -bench.mean_current(time, supply, bench.CURRENT_START) * 1e6 == pytest.approx(100.0, rel=1e-3)


def test_record_shorter_than_a_period_fails():
    time = np.arange(0.0, 8 * NS, STEP)
    with pytest.raises(Failure, match="no whole clock period"):
        bench.mean_current(time, np.zeros(time.size), bench.CURRENT_START)


@pytest.mark.parametrize("order", [(7, 18), (18, 7)])
def test_latest_and_skew_over_pairs_in_either_order(order):
    late, early = order
    delays = {(0, pair): 0.5 * NS for pair in SWITCHING}
    delays[0, late] = 0.8 * NS
    delays[0, early] = 0.45 * NS
    result = figures(delays)
    assert result["clk_to_switch_ns"] == pytest.approx(0.8, abs=1e-6)
    assert result["skew_ps"] == pytest.approx(350.0, abs=1e-3)


@pytest.mark.parametrize("order", [(0, 3), (3, 0)])
def test_latest_and_skew_over_edges_in_either_order(order):
    worse, better = order
    delays = {}
    for edge, late in ((worse, 0.9), (better, 0.7)):
        delays.update({(edge, pair): 0.5 * NS for pair in SWITCHING})
        delays[edge, 16] = late * NS
    result = figures(delays)
    assert result["clk_to_switch_ns"] == pytest.approx(0.9, abs=1e-6)
    assert result["skew_ps"] == pytest.approx(400.0, abs=1e-3)


@pytest.mark.parametrize("order", [((1, 15), (2, 7)), ((2, 7), (1, 15))])
def test_lowest_crossing_in_either_order(order):
    lowest, other = order
    result = figures(levels={lowest: 0.6, other: 0.65})
    assert result["crossing"] == pytest.approx(0.6, abs=1e-6)


def test_latest_crossing_is_not_the_largest_skew():
    # latest at edge 0, widest at edge 2
    delays = {(0, pair): 0.9 * NS for pair in SWITCHING}
    delays.update({(2, pair): 0.5 * NS for pair in SWITCHING})
    delays[2, 18] = 0.8 * NS
    result = figures(delays)
    assert result["clk_to_switch_ns"] == pytest.approx(0.9, abs=1e-6)
    assert result["skew_ps"] == pytest.approx(300.0, abs=1e-3)


# CODE ERRORS

def test_one_wrong_state_is_past_the_limit():
    time, clock, swp, swn, supply = record()
    # pair 3 sagging as edge 2's window closes
    fall = falling_edges()[2]
    rise = fall + bench.PERIOD - HIGH_TIME
    around = np.abs(time - (rise - bench.SAMPLE_LEAD)) < 0.2 * NS
    swp[3][around] = 0.89 * VDD
    result = bench.timing_figures(time, clock, swp, swn, supply, VDD, CHANGES, TABLE)
    assert result["code_errors"] == 1
    assert result["code_errors"] > 0


def test_a_state_just_inside_the_level_is_no_error():
    time, clock, swp, swn, supply = record()
    fall = falling_edges()[2]
    around = np.abs(time - (fall - bench.SAMPLE_LEAD)) < 0.2 * NS
    swp[3][around] = 0.91 * VDD
    swn[3][around] = 0.09 * VDD
    result = bench.timing_figures(time, clock, swp, swn, supply, VDD, CHANGES, TABLE)
    assert result["code_errors"] == 0


def test_fast_switch_after_the_falling_edge_is_no_error():
    # ramps starting 70 ps after the edge
    result = figures({(1, pair): 0.15 * NS for pair in SWITCHING})
    assert result["code_errors"] == 0
    assert result["clk_to_switch_ns"] == pytest.approx(0.518, abs=1e-6)


def test_switch_before_the_falling_edge_counts():
    # pair 15 crossing 50 ps early
    result = figures({(1, 15): -0.05 * NS})
    assert result["code_errors"] == 2


def test_switch_that_does_not_happen_counts_and_keeps_the_figures():
    # pair 17 stops switching after edge 0: its crossing is missing at edges 1, 2 and 3, its state
    # after the window is wrong at edges 1 and 3, and its state before the window at edge 2
    result = figures({(1, 15): 0.7 * NS}, stuck=[(1, 17), (2, 17), (3, 17)])
    assert result["code_errors"] == 3 + 2 + 1
    assert result["clk_to_switch_ns"] == pytest.approx(0.7, abs=1e-6)


def test_pair_crossing_twice_counts_once():
    fall = falling_edges()[2]
    # pair 18 swinging twice more
    result = figures(extra={18: [(fall + 1.5 * NS, 0.8), (fall + 2.0 * NS, 0.8)]})
    assert result["code_errors"] == 1
    assert result["clk_to_switch_ns"] == pytest.approx(2.0, abs=1e-6)


def test_glitch_of_a_pair_that_keeps_its_state_counts():
    fall = falling_edges()[0]
    result = figures(extra={3: [(fall + 0.6 * NS, 0.8), (fall + 0.9 * NS, 0.8)]})
    assert result["code_errors"] == 1
    assert result["clk_to_switch_ns"] == pytest.approx(0.518, abs=1e-6)


def test_undecided_pair_counts():
    time, clock, swp, swn, supply = record()
    # pair 0 half way up
    around = np.abs(time - (falling_edges()[0] - bench.SAMPLE_LEAD)) < 0.2 * NS
    swp[0][around] = swn[0][around] = 0.5 * VDD
    result = bench.timing_figures(time, clock, swp, swn, supply, VDD, CHANGES, TABLE)
    assert result["code_errors"] == 1


def test_no_crossing_anywhere_leaves_the_crossing_figures_empty():
    stuck = [(edge, pair) for edge in range(len(CHANGES)) for pair in SWITCHING]
    result = figures(stuck=stuck)
    assert result["code_errors"] > 0
    assert result["clk_to_switch_ns"] is None
    assert result["skew_ps"] is None
    assert result["crossing"] is None


def test_missing_falling_edge_fails():
    time, clock, swp, swn, supply = record()
    clock[time > 36 * NS] = VDD
    with pytest.raises(Failure, match="no falling CLK edge follows the change at 37 ns"):
        bench.timing_figures(time, clock, swp, swn, supply, VDD, CHANGES, TABLE)


def test_window_without_a_closing_rising_edge_fails():
    time, clock, swp, swn, supply = record()
    clock[time > 39 * NS] = 0.0
    with pytest.raises(Failure, match="no rising CLK edge follows the falling edge at 38 ns"):
        bench.timing_figures(time, clock, swp, swn, supply, VDD, CHANGES, TABLE)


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


# WAVEFORM FILE

NAMES = ["time", "v(clk)", "i(vdd)"]


def write_record(path, lines):
    path.write_text("".join(line + "\n" for line in lines))
    return path


def good_lines(points=5):
    return [" time v(clk) i(vdd)"] + [f" {k}e-12 {0.1 * k:.3e} -1.0e-06" for k in range(points)]


def test_record_is_read(tmp_path):
    columns = bench.read_record(write_record(tmp_path / "r.txt", good_lines()), NAMES, 5)
    assert columns["v(clk)"] == pytest.approx([0, 0.1, 0.2, 0.3, 0.4])
    assert columns["time"][-1] == pytest.approx(4e-12)


def test_missing_record_fails(tmp_path):
    with pytest.raises(Failure, match="No such file"):
        bench.read_record(tmp_path / "none.txt", NAMES, 5)


def test_empty_record_fails(tmp_path):
    with pytest.raises(Failure, match="is empty"):
        bench.read_record(write_record(tmp_path / "r.txt", []), NAMES, 5)


def test_missing_column_fails(tmp_path):
    lines = [line.rsplit(None, 1)[0] for line in good_lines()]
    with pytest.raises(Failure, match=re.escape("has no column i(vdd)")):
        bench.read_record(write_record(tmp_path / "r.txt", lines), NAMES, 5)


@pytest.mark.parametrize("line", [" 3e-12 0.3 ", " 3e-12 0.3 -1e-06 7", " 3e-12 O.3 -1e-06", ""])
def test_garbled_record_line_fails(tmp_path, line):
    lines = good_lines()
    lines[3] = line
    with pytest.raises(Failure, match="line 4 is garbled"):
        bench.read_record(write_record(tmp_path / "r.txt", lines), NAMES, 5)


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_record_value_not_finite_fails(tmp_path, value):
    lines = good_lines()
    lines[2] = f" 1e-12 {value} -1e-06"
    with pytest.raises(Failure, match="line 3 holds a value that is not finite"):
        bench.read_record(write_record(tmp_path / "r.txt", lines), NAMES, 5)


def test_record_with_too_few_points_fails(tmp_path):
    with pytest.raises(Failure, match="holds 4 points, fewer than 5"):
        bench.read_record(write_record(tmp_path / "r.txt", good_lines(4)), NAMES, 5)


def test_record_running_backwards_fails(tmp_path):
    lines = good_lines()
    lines[2], lines[3] = lines[3], lines[2]
    with pytest.raises(Failure, match="time runs backwards"):
        bench.read_record(write_record(tmp_path / "r.txt", lines), NAMES, 5)


# DECKS

def pulse_edges(deck, stop):
    match = re.search(r"^Vclk clk 0 pulse\(0 1\.2 (\S+)n (\S+)n (\S+)n (\S+)n (\S+)n\)$", deck, re.M)
    delay, rise, fall, width, period = (float(value) * NS for value in match.groups())
    rising = [delay + rise / 2 + k * period for k in range(int(stop / period) + 1)]
    falling = [delay + rise + width + fall / 2 + k * period for k in range(int(stop / period) + 1)]
    return rising, falling


def data_edges(deck, bit):
    match = re.search(rf"^Vd{bit} d{bit} 0 pwl\((.*)\)$", deck, re.M)
    values = match.group(1).split()
    points = [(float(t.rstrip("n")) * (NS if t.endswith("n") else 1), float(v))
              for t, v in zip(values[::2], values[1::2])]
    edges = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 != v1:
            edges.append(((t0 + t1) / 2, t1 - t0, v1))
    return points[0][1], edges


def instance_nodes(deck):
    text = deck.replace("\n+ ", " ")
    words = re.search(r"^X1 (.*) dac8_strip$", text, re.M).group(1).split()
    return dict(zip(PORTS, words))


@pytest.mark.parametrize("earliest, latest", [(0.0, 3.5), (1.25, 4.8)])
def test_timing_deck_changes_d_after_the_rising_edges(earliest, latest):
    changes = bench.schedule(earliest * NS, latest * NS)
    deck = bench.timing_deck("header.spice", "strip.spice", PORTS, VDD, changes, "record.txt")
    stop = float(re.search(r"^tran \S+ (\S+)n$", deck, re.M).group(1)) * NS
    rising, falling = pulse_edges(deck, stop)
    assert rising[:2] == pytest.approx([5 * NS, 15 * NS])
    assert falling[:2] == pytest.approx([10 * NS, 20 * NS])
    nodes = instance_nodes(deck)
    for bit in range(8):
        start, edges = data_edges(deck, bit)
        assert nodes[f"D[{bit}]"] == f"d{bit}"
        assert start == pytest.approx(VDD * ((0x7F >> bit) & 1))
        assert [level for *_, level in edges] == [VDD * ((code >> bit) & 1) for code in (0x80, 0x7F, 0x80, 0x7F)]
        assert [width for _, width, _ in edges] == pytest.approx([bench.EDGE] * 4)
        offsets = [moment - max(r for r in rising if r <= moment) for moment, *_ in edges]
        assert offsets == pytest.approx([earliest * NS, earliest * NS, latest * NS, latest * NS], abs=1e-15)
    # last window inside the record
    last = changes[-1][0]
    fall = min(f for f in falling if f > last)
    assert stop >= min(r for r in rising if r > fall)
    assert stop - last >= bench.PERIOD
    assert "wrdata record.txt v(clk) " in deck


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
        deck = bench.truth_deck("header.spice", "strip.spice", PORTS, VDD, bench.truth_codes())
    else:
        deck = bench.timing_deck("header.spice", "strip.spice", PORTS, VDD, CHANGES, "record.txt")
    nodes = instance_nodes(deck)
    outputs = {nodes[f"SW{side}[{i}]"] for side in "PN" for i in range(INDICES)}
    assert len(outputs) == 2 * INDICES
    assert loads(deck) == {node: "47f" for node in outputs}
    assert nodes["VSS"] == "0"
    assert re.search(rf"^Vdd {nodes['VDD']} 0 1\.2$", deck, re.M)


def test_truth_deck_sets_every_code_with_the_clock_low():
    codes = bench.truth_codes()
    deck = bench.truth_deck("header.spice", "strip.spice", PORTS, VDD, codes)
    assert re.search(r"^Vclk clk 0 0$", deck, re.M)
    blocks = deck.split("\nop\n")
    assert len(blocks) == len(codes) + 1
    for code, block in zip(codes, blocks):
        for bit in range(8):
            assert f"alter vd{bit} dc = {VDD if (code >> bit) & 1 else 0}" in block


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


@pytest.mark.parametrize("arguments", [["truth"], ["timing", "--earliest", "0", "--latest", "3.5"]])
def test_command_outside_signoff_fails(tmp_path, arguments):
    result = run_command(tmp_path, *arguments)
    assert result.returncode != 0
    assert result.stderr.strip() == "strip_bench: SIGNOFF_DIR is not set; the bench runs under signoff"
    assert " = " not in result.stdout


@pytest.mark.parametrize("earliest, latest, message", [
    ("0", "4.9", "--latest 4.9 ns is not in 0 to 4.875 ns"),
    ("-0.1", "3.5", "--earliest -0.1 ns is not in 0 to 4.875 ns"),
    ("3", "2", "--earliest 3 ns is after --latest 2 ns"),
    ("nan", "2", "--earliest nan ns"),
])
def test_command_refuses_change_times(tmp_path, earliest, latest, message):
    result = run_command(tmp_path, "timing", "--earliest", earliest, "--latest", latest, SIGNOFF_DIR=tmp_path)
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1
    assert message in result.stderr


def test_command_with_missing_netlist_fails(tmp_path):
    result = run_command(tmp_path, "truth", SIGNOFF_DIR=tmp_path, SIGNOFF_HEADER=tmp_path / "header.spice",
                         SIGNOFF_NETLIST=tmp_path / "none.spice", SIGNOFF_VDD="1.2")
    assert result.returncode != 0
    assert "none.spice" in result.stderr
    assert " = " not in result.stdout


@pytest.mark.parametrize("vdd", ["", "1.2V", "-1.2", "nan"])
def test_command_with_bad_supply_fails(tmp_path, vdd):
    result = run_command(tmp_path, "truth", SIGNOFF_DIR=tmp_path, SIGNOFF_HEADER=tmp_path / "header.spice",
                         SIGNOFF_NETLIST=tmp_path / "none.spice", SIGNOFF_VDD=vdd)
    assert result.returncode != 0
    assert "SIGNOFF_VDD" in result.stderr
