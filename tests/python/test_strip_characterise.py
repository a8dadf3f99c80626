import re
from pathlib import Path

import numpy as np
import pytest

from test_strip_bench import PORTS, REGISTERS, SWITCHING, TABLE, VDD, ModelStrip, clock_wave, write_record
from wastile import strip_bench as bench
from wastile import strip_characterise as characterise
from wastile.spice import Failure

ROOT = Path(__file__).resolve().parents[2]
CELLS = ROOT / "cells"
NS = 1e-9
PS = 1e-12
SETUP = characterise.SEARCHES["setup"]["bracket"]
HOLD = characterise.SEARCHES["hold"]["bracket"]
HIGH = characterise.SEARCHES["high"]["bracket"]
STATED = {"setup": 0.5, "hold": 0.5, "high": 4.0}
LIMITS = {"skew_ps": 100.0, "clk_to_switch_ns": 1.0}

BUFFER = """* clock buffer
.subckt buffer CLK CKB VDD VSS
XP0 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5
XP1 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5
XN0 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.15
XN1 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.15
.ends
"""

TWO_INVERTERS = """.subckt buffer CLK CKB VDD VSS
XP0 mid CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
XN0 mid CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15
XP1 CKB mid VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5
XN1 CKB mid VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.15
.ends
"""

# pass devices into a keeper, then a nand pair whose falling output waits for the rising one
PASS_LATCH = """.subckt latch D DB CKB SWP SWN VDD VSS
XMA X CKB D VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15
XKN2 X XB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5
XKN1 XB X VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5
XMB XB CKB DB VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15
XKP2 X XB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.5
XKP1 XB X VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.5
XPQa SWP XB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5
XNQ q1 XB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15
XNQ2 SWP SWN q1 VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15
XPQ2 SWP SWN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5
XPB2 SWN SWP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5
XPBa SWN X VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5
XNB b1 X VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15
XNB2 SWN SWP b1 VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15
.ends
"""

# the same pass latch with plain inverters at its outputs
INVERTER_LATCH = "\n".join(line for line in PASS_LATCH.splitlines()
                           if not line.startswith(("XPQ", "XNQ", "XPB", "XNB"))) + """
XPQ SWP XB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5
XNQ SWP XB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15
XPB SWN X VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5
XNB SWN X VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15
"""
INVERTER_LATCH = INVERTER_LATCH.replace(".ends\n", "") + ".ends\n"


def netlist(folder, name, text):
    path = folder / f"{name}.spice"
    path.write_text(text)
    return path


# BISECTION

@pytest.mark.parametrize("edge", [-1.9, -0.37, 0.0, 4.96])
def test_edge_with_failures_below_it(edge):
    calls = []

    def passes(value):
        calls.append(value)
        return value >= edge

    good, bad = characterise.bisect(passes, (-2.0, 5.0), "low", 7)
    assert bad < edge <= good
    assert good - bad == pytest.approx(characterise.resolution((-2.0, 5.0), 7))
    assert calls[:2] == [5.0, -2.0]
    assert len(calls) == 2 + 7


@pytest.mark.parametrize("edge", [0.02, 1.83, 4.99, 5.0, 5.93])
def test_edge_with_failures_above_it(edge):
    calls = []

    def passes(value):
        calls.append(value)
        return value <= edge

    good, bad = characterise.bisect(passes, (0.0, 6.0), "high", 7)
    assert good <= edge < bad
    assert bad - good == pytest.approx(characterise.resolution((0.0, 6.0), 7))
    assert calls[:2] == [0.0, 6.0]


def test_resolution_halves_with_each_step():
    assert characterise.resolution((-2.0, 2.0), 6) == pytest.approx(0.0625)
    assert characterise.resolution(HOLD, 7) == pytest.approx(3 / 128)


@pytest.mark.parametrize("failing", ["low", "high"])
def test_bracket_where_both_ends_pass_fails(failing):
    calls = []

    def passes(value):
        calls.append(value)
        return True

    with pytest.raises(Failure, match="does not straddle pass and fail: both pass"):
        characterise.bisect(passes, (-2.0, 2.0), failing, 6)
    assert len(calls) == 2


@pytest.mark.parametrize("failing", ["low", "high"])
def test_bracket_where_neither_end_passes_finds_nothing(failing):
    calls = []

    def passes(value):
        calls.append(value)
        return False

    assert characterise.bisect(passes, (-2.0, 2.0), failing, 6) is None
    assert len(calls) == 2


@pytest.mark.parametrize("failing, passes", [("low", lambda value: value < 0),
                                             ("high", lambda value: value > 0)])
def test_bracket_the_wrong_way_round_fails(failing, passes):
    with pytest.raises(Failure, match="does not straddle"):
        characterise.bisect(passes, (-2.0, 2.0), failing, 6)


# JUDGEMENT OF A RUN

@pytest.mark.parametrize("figures, passes", [
    ({"code_errors": 0, "skew_ps": 100.0, "clk_to_switch_ns": 1.0}, True),
    ({"code_errors": 0, "skew_ps": 100.1, "clk_to_switch_ns": 0.5}, False),
    ({"code_errors": 0, "skew_ps": 20.0, "clk_to_switch_ns": 1.001}, False),
    ({"code_errors": 1, "skew_ps": 5.0, "clk_to_switch_ns": 0.5}, False),
    ({"code_errors": 3, "skew_ps": None, "clk_to_switch_ns": None}, False),
    (None, False),
])
def test_judge(figures, passes):
    assert characterise.judge(figures, LIMITS) is passes


@pytest.mark.parametrize("figures", [{"skew_ps": 5.0, "clk_to_switch_ns": 0.5},
                                     {"code_errors": 0, "skew_ps": None, "clk_to_switch_ns": 0.5},
                                     {"code_errors": 0, "skew_ps": 5.0}])
def test_run_without_a_figure_fails(figures):
    with pytest.raises(Failure, match="the run gives no"):
        characterise.judge(figures, LIMITS)


@pytest.mark.parametrize("order", [0, 1])
def test_best_run_has_the_fewest_code_errors_in_either_order(order):
    runs = [(1.0, {"code_errors": 4, "skew_ps": 10.0, "clk_to_switch_ns": 0.5}),
            (2.0, {"code_errors": 2, "skew_ps": 900.0, "clk_to_switch_ns": 3.0})]
    runs = runs if order == 0 else runs[::-1]
    assert characterise.best_run(runs + [(0.5, None)], LIMITS)[0] == 2.0


@pytest.mark.parametrize("order", [0, 1])
def test_best_run_of_equal_errors_is_nearest_its_limits_in_either_order(order):
    runs = [(1.0, {"code_errors": 0, "skew_ps": 150.0, "clk_to_switch_ns": 0.5}),
            (2.0, {"code_errors": 0, "skew_ps": 90.0, "clk_to_switch_ns": 1.2})]
    runs = runs if order == 0 else runs[::-1]
    assert characterise.best_run(runs, LIMITS)[0] == 2.0


def test_best_run_of_no_run_fails():
    with pytest.raises(Failure, match="no run of the search gave figures"):
        characterise.best_run([(-2.0, None)], LIMITS)


# SEARCHES ON SYNTHETIC RECORDS

def model_run(folder, model, garble=None):
    """run(times) of a search, through a record that the model strip writes in the bench's format."""
    count = 0

    def run(times):
        nonlocal count
        setup, hold, high = (times[name] * NS for name in characterise.TIMES)
        if bench.window_problem(setup, hold):
            return None
        count += 1
        path = folder / f"{count:02d}.txt"
        write_record(path, model.columns(setup, hold, high))
        if garble == count:
            lines = path.read_text().splitlines()
            lines[1000] = lines[1000].replace("e", "x", 1)
            path.write_text("\n".join(lines) + "\n")
        elif garble == -count:
            path.unlink()
        columns = bench.read_timing_record(path, setup, hold)
        return bench.timing_figures(columns, VDD, setup, hold, high, TABLE)

    return run


def grid(name, index):
    """Value index steps of the final resolution above the low end of the search's bracket."""
    settings = characterise.SEARCHES[name]
    return settings["bracket"][0] + index * characterise.resolution(settings["bracket"], settings["steps"])


@pytest.mark.parametrize("offset, found", [(-1 * PS, (21, 20)), (1 * PS, (22, 21))])
def test_setup_just_either_side_of_a_step(tmp_path, offset, found):
    # 21 steps of 93.75 ps above -1.5 ns: 0.469 ns
    true = grid("setup", 21) * NS + offset
    result = characterise.search(model_run(tmp_path, ModelStrip(setup=true)), "setup", STATED, LIMITS, "here")
    assert (result["passing"], result["failing"]) == pytest.approx((grid("setup", found[0]), grid("setup", found[1])))
    assert result["runs"] == 2 + characterise.SEARCHES["setup"]["steps"]


@pytest.mark.parametrize("offset, found", [(-1 * PS, (18, 17)), (1 * PS, (19, 18))])
def test_hold_just_either_side_of_a_step(tmp_path, offset, found):
    # 18 steps of 93.75 ps above -1.5 ns: 0.1875 ns
    true = grid("hold", 18) * NS + offset
    result = characterise.search(model_run(tmp_path, ModelStrip(hold=true)), "hold", STATED, LIMITS, "here")
    assert (result["passing"], result["failing"]) == pytest.approx((grid("hold", found[0]), grid("hold", found[1])))


@pytest.mark.parametrize("offset, found", [(-1 * PS, (22, 21)), (1 * PS, (23, 22))])
def test_least_high_time_just_either_side_of_a_step(tmp_path, offset, found):
    # 22 steps of 78.125 ps above 1 ns: 2.719 ns
    true = grid("high", 22) * NS + offset
    model = ModelStrip(least_high=true)
    result = characterise.search(model_run(tmp_path, model), "high", STATED, LIMITS, "here")
    assert (result["passing"], result["failing"]) == pytest.approx((grid("high", found[0]), grid("high", found[1])))


def test_negative_setup_is_found(tmp_path):
    # D may come 0.3 ns after the edge; below -0.45 ns the stated hold of 0.5 ns leaves no window
    model = ModelStrip(setup=-0.3 * NS, hold=0.4 * NS)
    result = characterise.search(model_run(tmp_path, model), "setup", STATED, LIMITS, "here")
    assert result["failing"] < -0.3 <= result["passing"]


def test_values_without_a_data_window_fail_without_a_run(tmp_path):
    run = model_run(tmp_path, ModelStrip(hold=-0.4 * NS, setup=0.45 * NS))
    result = characterise.search(run, "hold", STATED, LIMITS, "here")
    # below -0.45 ns the stated setup leaves no data window
    assert result["failing"] < -0.4 <= result["passing"]
    assert len(list(tmp_path.glob("*.txt"))) < result["runs"]


@pytest.mark.parametrize("skew, passes", [(99.9, True), (100.1, False)])
def test_skew_just_either_side_of_its_limit(tmp_path, skew, passes):
    model = ModelStrip(skew=skew * PS)
    result = characterise.search(model_run(tmp_path, model), "setup", STATED, LIMITS, "here")
    if passes:
        assert result["passing"] is not None
    else:
        assert result["passing"] is None
        value, figures = result["best"]
        assert figures["skew_ps"] == pytest.approx(skew, abs=1e-3)
        assert figures["code_errors"] == 0
        assert value == SETUP[1]


@pytest.mark.parametrize("delay, passes", [(0.979, True), (0.981, False)])
def test_clk_to_switch_just_either_side_of_its_limit(tmp_path, delay, passes):
    # the latest pair crosses 20 ps after the first
    model = ModelStrip(delay=delay * NS)
    result = characterise.search(model_run(tmp_path, model), "hold", STATED, LIMITS, "here")
    assert (result["passing"] is not None) is passes
    if not passes:
        assert result["best"][1]["clk_to_switch_ns"] == pytest.approx(delay + 0.02, abs=1e-6)


def test_search_where_no_value_passes_reports_its_best_run(tmp_path):
    # the register needs 6 ns of setup, more than the bracket holds
    model = ModelStrip(setup=6 * NS, hold=-5.9 * NS)
    result = characterise.search(model_run(tmp_path, model), "setup", STATED, LIMITS, "here")
    assert result["passing"] is None and result["failing"] is None
    value, figures = result["best"]
    assert value == SETUP[1]
    assert figures["code_errors"] > 0


@pytest.mark.parametrize("garble, message", [(1, "line 1001 is garbled"), (-1, "No such file"),
                                             (3, "line 1001 is garbled"), (-4, "No such file")])
def test_garbled_or_missing_record_fails(tmp_path, garble, message):
    with pytest.raises(Failure, match=message):
        characterise.search(model_run(tmp_path, ModelStrip(), garble), "setup", STATED, LIMITS, "here")


# SEARCH RUNS THROUGH THE BENCH

def deck_times(deck):
    """Setup, hold and high time (s) of a timing deck, from its D[7] source and its calibration."""
    points = re.search(r"^Vd7 d7 0 pwl\((.*)\)$", deck, re.M).group(1).split()
    moments = [float(word.rstrip("n")) * NS for word in points[2::4]]
    changes = [moment + bench.EDGE / 2 for moment in moments]
    high = float(re.search(r"^let next_width = \$clock_width \+ \((\S+)n - ", deck, re.M).group(1)) * NS
    return bench.rising_edge(1) - changes[0], changes[2] - bench.rising_edge(2), high


class ModelRunner:
    """A runner whose ngspice writes the model strip's record for the times of the deck."""

    def __init__(self, model):
        self.model = model
        self.decks = []

    def ngspice(self, folder, deck):
        text = (folder / deck).read_text()
        self.decks.append(text)
        setup, hold, high = deck_times(text)
        names = re.search(r"^wrdata \S+ (.*)$", text, re.M).group(1).split()
        probes = names[len(bench.record_names()) - 1:]
        write_record(folder / bench.RECORD, self.model.columns(setup, hold, high, probes))
        return "strip clock calibration 2.1E-14 1.78E-09 4.07E-09\nstrip timing finished\n"


@pytest.fixture
def no_kit(monkeypatch):
    def header(folder, point):
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / "header.spice"
        path.write_text("* no kit\n")
        return path

    monkeypatch.setattr(characterise, "header_file", header)


def test_search_through_the_bench(tmp_path, no_kit):
    runner = ModelRunner(ModelStrip(setup=0.3 * NS))
    result = characterise.point_search(runner, tmp_path, characterise.TYPICAL, "strip.spice", PORTS, REGISTERS,
                                       TABLE, STATED, LIMITS, "setup")
    assert result["failing"] < 0.3 <= result["passing"]
    # the bracket's low end leaves no data window under the stated hold
    assert len(runner.decks) == result["runs"] - 1
    assert (tmp_path / "tt_1.20V_+27C" / "setup" / "01_+1.5000ns" / "strip_timing.sp").is_file()


def test_deck_times_of_a_bench_deck():
    deck = bench.timing_deck("h", "n", PORTS, VDD, 0.7 * NS, -0.2 * NS, 3.25 * NS, REGISTERS, bench.read_driver(), "r")
    assert deck_times(deck) == pytest.approx((0.7 * NS, -0.2 * NS, 3.25 * NS))


# HOLD MARGIN AND CLK PIN

def probes(closing, arrivals):
    """The latches' clock line, falling closing after each rising edge, and ON7 of the carry moving
    arrivals[k] after rising edge k; the other inputs keep still."""
    def carry(time):
        points, level = [(0.0, 0.0)], 0
        for k, arrival in sorted(arrivals.items()):
            moment = bench.rising_edge(k) + arrival
            points += [(moment - 25 * PS, VDD * level), (moment + 25 * PS, VDD * (1 - level))]
            level = 1 - level
        return np.interp(time, *zip(*points))

    found = {"v(x1.ckb)": lambda time: VDD - clock_wave(time - closing, 4 * NS, 6), "v(x1.on7)": carry}
    for name in characterise.latch_inputs():
        found.setdefault(name, lambda time: np.zeros(time.size))
    return found


@pytest.mark.parametrize("order", [(1, 3), (3, 1)])
def test_hold_margin_is_the_least_over_edges_in_either_order(order):
    least, other = order
    model = ModelStrip()
    arrivals = {1: 0.4 * NS, 2: 0.4 * NS, 3: 0.4 * NS, 4: 0.4 * NS}
    arrivals[least] = 0.17 * NS
    arrivals[other] = 0.25 * NS
    model.probes = probes(0.1 * NS, arrivals)
    names = [characterise.CLOCK_LINE] + characterise.latch_inputs()
    columns = model.columns(probes=names)
    margin = characterise.hold_margin(columns, VDD, 0.5 * NS, 0.5 * NS, 4 * NS)
    assert margin == pytest.approx(0.07 * NS, abs=1e-15)


def test_hold_margin_is_negative_when_the_code_comes_before_the_latches_close():
    model = ModelStrip()
    model.probes = probes(0.2 * NS, {1: 0.35 * NS, 2: 0.15 * NS, 3: 0.3 * NS, 4: 0.3 * NS})
    columns = model.columns(probes=[characterise.CLOCK_LINE] + characterise.latch_inputs())
    assert characterise.hold_margin(columns, VDD, 0.5 * NS, 0.5 * NS, 4 * NS) == pytest.approx(-0.05 * NS, abs=1e-15)


def test_hold_margin_without_a_moving_input_fails():
    model = ModelStrip()
    model.probes = probes(0.2 * NS, {})
    columns = model.columns(probes=[characterise.CLOCK_LINE] + characterise.latch_inputs())
    with pytest.raises(Failure, match="no latch data input moves"):
        characterise.hold_margin(columns, VDD, 0.5 * NS, 0.5 * NS, 4 * NS)


def test_hold_margin_without_the_clock_line_falling_fails():
    model = ModelStrip()
    model.probes = probes(0.2 * NS, {1: 0.35 * NS})
    columns = model.columns(probes=[characterise.CLOCK_LINE] + characterise.latch_inputs())
    columns[characterise.CLOCK_LINE] = np.full(columns["time"].size, VDD)
    with pytest.raises(Failure, match="does not fall between rising edges 1 and 2"):
        characterise.hold_margin(columns, VDD, 0.5 * NS, 0.5 * NS, 4 * NS)


@pytest.mark.parametrize("capacitance", [180e-15, 260e-15])
def test_clock_capacitance(capacitance):
    model = ModelStrip()
    model.capacitance = capacitance
    columns = model.columns()
    assert characterise.clock_capacitance(columns, VDD, 4 * NS) == pytest.approx(capacitance, rel=1e-9)


def test_clock_pin_that_takes_no_charge_fails():
    model = ModelStrip()
    model.capacitance = 0.0
    with pytest.raises(Failure, match="takes a charge of 0 C"):
        characterise.clock_capacitance(model.columns(), VDD, 4 * NS)


# STAGES

def test_stages_of_the_strip_cells():
    rows, count = characterise.clock_stages(CELLS / "wastile_clock_buffer.spice", CELLS / "wastile_latch.spice")
    assert count == 4
    assert rows[0] == (1, "wastile_clock_buffer", ["CKB"], "")
    assert [row[0] for row in rows] == [1, 2, 3, 4]
    assert rows[2][2] == ["SWN", "SWP"] and rows[2][3] == "rising output"
    assert rows[3][3].startswith("falling output")


def test_stages_of_a_pass_latch(tmp_path):
    rows, count = characterise.clock_stages(netlist(tmp_path, "buffer", BUFFER),
                                            netlist(tmp_path, "latch", PASS_LATCH))
    assert count == 4
    assert [(row[0], row[1], row[2]) for row in rows] == [
        (1, "buffer", ["CKB"]), (2, "latch", ["X", "XB"]), (3, "latch", ["SWN", "SWP"]),
        (4, "latch", ["SWP", "SWN"])]


def test_outputs_that_do_not_wait_add_no_stage(tmp_path):
    rows, count = characterise.clock_stages(netlist(tmp_path, "buffer", BUFFER),
                                            netlist(tmp_path, "latch", INVERTER_LATCH))
    assert count == 3
    assert rows[-1][3] == "rising output"


def test_each_inverter_of_the_buffer_is_a_stage(tmp_path):
    rows, count = characterise.clock_stages(netlist(tmp_path, "buffer", TWO_INVERTERS),
                                            netlist(tmp_path, "latch", PASS_LATCH))
    assert count == 5
    assert rows[:2] == [(1, "buffer", ["mid"], ""), (2, "buffer", ["CKB"], "")]


def test_latch_without_a_switch_output_fails(tmp_path):
    text = "\n".join(line for line in PASS_LATCH.splitlines() if "SWN" not in line.split()[1:5])
    text = text.replace("SWP SWN VDD", "SWP VDD")
    with pytest.raises(Failure, match="has no port SWN"):
        characterise.clock_stages(netlist(tmp_path, "buffer", BUFFER), netlist(tmp_path, "latch", text))


def test_latch_out_of_reach_of_the_clock_fails(tmp_path):
    text = PASS_LATCH.replace("X CKB D", "X D CKB").replace("XB CKB DB", "XB DB CKB")
    with pytest.raises(Failure, match="no chain of gates"):
        characterise.clock_stages(netlist(tmp_path, "buffer", BUFFER), netlist(tmp_path, "latch", text))


def test_netlist_with_two_subcircuits_fails(tmp_path):
    with pytest.raises(Failure, match="more than one subcircuit"):
        characterise.read_subcircuit(netlist(tmp_path, "both", BUFFER + PASS_LATCH))


# FINGER

def test_finger_is_read_from_the_buffer(tmp_path):
    finger = characterise.clock_finger(netlist(tmp_path, "buffer", BUFFER))
    assert finger == {"pfet": {"model": "sky130_fd_pr__pfet_01v8_lvt", "w": 3.0, "l": 0.5},
                      "nfet": {"model": "sky130_fd_pr__nfet_01v8_lvt", "w": 1.2, "l": 0.15}}


def test_finger_of_the_strip_buffer_goes_into_the_deck():
    finger = characterise.clock_finger(CELLS / "wastile_clock_buffer.spice")
    deck = characterise.inverter_deck(finger, characterise.TYPICAL)
    pfet = finger["pfet"]
    assert f"XP out in vdd vdd {pfet['model']} W={pfet['w']:g} L={pfet['l']:g}" in deck.splitlines()
    assert [line for line in deck.splitlines() if line.startswith("Xload")] == [
        f"Xload{k} b load{k} vdd finger" for k in range(4)]


def test_buffer_of_unequal_fingers_fails(tmp_path):
    text = BUFFER.replace("XN1 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2",
                          "XN1 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2")
    with pytest.raises(Failure, match="not of one size"):
        characterise.clock_finger(netlist(tmp_path, "buffer", text))


# COMPARISON

@pytest.mark.parametrize("ratio, inside", [(0.499, False), (0.501, True), (1.999, True), (2.001, False)])
def test_ratio_limits(ratio, inside):
    found, agrees = characterise.agrees(ratio * 1.2, 1.2)
    assert found == pytest.approx(ratio)
    assert agrees is inside


@pytest.mark.parametrize("simulated, estimate", [(0.0, 1.2), (1.3, 0.0), (float("nan"), 1.2), (1.3, float("inf"))])
def test_ratio_of_a_missing_figure_fails(simulated, estimate):
    with pytest.raises(Failure, match="cannot compare"):
        characterise.agrees(simulated, estimate)


# MEASUREMENTS

GOOD_INVERTER = """fall_delay          =  2.322759e-10 targ=  4.096612e-09 trig=  3.864337e-09
rise_delay          =  3.690366e-10 targ=  9.802044e-10 trig=  6.111678e-10
run inverter tran1
rise_delay = 3.690366e-10
fall_delay = 2.322759e-10
"""


def test_inverter_delays():
    assert characterise.inverter_delays(GOOD_INVERTER) == {"rise": 3.690366e-10, "fall": 2.322759e-10}


@pytest.mark.parametrize("text, message", [
    (GOOD_INVERTER.replace("fall_delay = 2.322759e-10\n", ""), "printed no fall_delay"),
    (GOOD_INVERTER.replace("run inverter tran1\n", ""), "no run inverter"),
    (GOOD_INVERTER.replace("rise_delay = 3.690366e-10", "rise_delay = 3.69O366e-10"), "garbled"),
    (GOOD_INVERTER.replace("rise_delay = 3.690366e-10", "rise_delay = 3.690366e-10 s"), "garbled"),
    (GOOD_INVERTER.replace("fall_delay = 2.322759e-10", "fall_delay = nan"), "not finite"),
    (GOOD_INVERTER.replace("fall_delay = 2.322759e-10", "fall_delay = -2.322759e-10"), "not a delay"),
])
def test_missing_or_garbled_inverter_delay_fails(text, message):
    with pytest.raises(Failure, match=message):
        characterise.inverter_delays(text)


GOOD_BENCH = """code_errors = 0
clk_to_switch_ns = 1.00389
skew_ps = 14.8736
crossing = 0.829774
idd_ua = 235.895
high_ns = 3.99978
setup_ns = 0.50003
hold_ns = 0.499783
"""


def test_bench_figures():
    figures = characterise.bench_figures(GOOD_BENCH)
    assert figures["clk_to_switch_ns"] == pytest.approx(1.00389)
    assert figures["hold_ns"] == pytest.approx(0.499783)
    assert figures["code_errors"] == 0


@pytest.mark.parametrize("text, message", [
    (GOOD_BENCH.replace("clk_to_switch_ns = 1.00389\n", ""), "gives no clk_to_switch_ns"),
    (GOOD_BENCH.replace("1.00389", "1.003.89"), "garbled"),
    (GOOD_BENCH.replace("clk_to_switch_ns = 1.00389", "clk_to_switch_ns: 1.00389"), "gives no clk_to_switch_ns"),
    (GOOD_BENCH.replace("code_errors = 0", "code_errors = 3"), "3 code errors"),
])
def test_missing_or_garbled_bench_figure_fails(text, message):
    with pytest.raises(Failure, match=message):
        characterise.bench_figures(text)


# STATED TIMES AND LIMITS

def test_stated_times_of_the_strip_configuration():
    stated = characterise.stated_times(ROOT / "signoff" / "strip.toml")
    assert set(stated) == {"setup", "hold", "high"}
    bench.check_times(stated["setup"] * NS, stated["hold"] * NS, stated["high"] * NS)


def test_stated_times(tmp_path):
    config = tmp_path / "strip.toml"
    config.write_text('[[bench]]\nname = "timing"\ncommand = "bench timing --setup -0.5 --hold 3 --high=4.5"\n')
    assert characterise.stated_times(config) == {"setup": -0.5, "hold": 3.0, "high": 4.5}


@pytest.mark.parametrize("command, message", [("bench timing --setup 0 --hold 1", "states no --high"),
                                              ("bench timing --setup 0 --hold x --high 4", "garbled")])
def test_timing_bench_without_a_time_fails(tmp_path, command, message):
    config = tmp_path / "strip.toml"
    config.write_text(f'[[bench]]\nname = "timing"\ncommand = "{command}"\n')
    with pytest.raises(Failure, match=message):
        characterise.stated_times(config)


ROWS = """[[spec]]
name = "code"
figure = "timing.code_errors"
max = 0

[[spec]]
name = "skew"
figure = "timing.skew_ps"
max = 100

[[spec]]
name = "clk_to_switch"
figure = "timing.clk_to_switch_ns"
max = 1.0
"""


def test_row_limits(tmp_path):
    path = netlist(tmp_path, "limits", ROWS)
    assert characterise.row_limits(path) == {"skew_ps": 100.0, "clk_to_switch_ns": 1.0}


@pytest.mark.parametrize("text, message", [
    (ROWS.replace('name = "skew"', 'name = "spread"'), "holds 0 rows named skew"),
    (ROWS.replace("timing.clk_to_switch_ns", "timing.delay_ns"), "is of figure timing.delay_ns"),
    (ROWS.replace("max = 100", "min = 100"), "the row skew states no finite max"),
    (ROWS.replace("max = 1.0", 'max = "1.0"'), "the row clk_to_switch states no finite max"),
    (ROWS + ROWS, "holds 2 rows named skew"),
    ("[[spec", "limits.spice"),
])
def test_missing_or_wrong_limit_rows_fail(tmp_path, text, message):
    with pytest.raises(Failure, match=message):
        characterise.row_limits(netlist(tmp_path, "limits", text))


# RUNS

def test_first_failure_is_reported_and_stops_the_rest():
    runner = characterise.Runner(2)

    def failing():
        raise Failure("the bracket [1, 9] ns does not straddle pass and fail: both pass")

    def later():
        runner.failed.wait(10)
        runner.start()

    with pytest.raises(Failure) as caught:
        runner.all({"tt 1.2 V 27 C high": failing, "ss 1.08 V -40 C high": later})
    assert str(caught.value) == "tt 1.2 V 27 C high: the bracket [1, 9] ns does not straddle pass and fail: both pass"


# DOCUMENT

def found(passing, failing):
    return {"passing": passing, "failing": failing, "best": None, "runs": 9}


def result(none_passes=False):
    searches = {("tt", 1.2, 27): {"setup": found(0.156, 0.102), "hold": found(-0.125, -0.188),
                                  "high": found(1.688, 1.625)},
                ("ss", 1.08, -40): {"setup": found(0.375, 0.320), "hold": found(0.063, 0.0),
                                    "high": found(3.25, 3.188)},
                ("ff", 1.32, -40): {"setup": found(0.102, 0.047), "hold": found(-0.25, -0.313),
                                    "high": found(1.25, 1.188)}}
    if none_passes:
        searches["ss", 1.08, -40]["high"] = {
            "passing": None, "failing": None, "runs": 2,
            "best": (9.0, {"code_errors": 0, "clk_to_switch_ns": 3.004, "skew_ps": 1162.0})}
    return {
        "commit": "abc1234, with a work tree that differed from it", "netlist": "build/extracted/dac8_strip.spice",
        "runs": 83, "jobs": 6, "seconds": 2700.0,
        "finger": {"pfet": {"model": "sky130_fd_pr__pfet_01v8_lvt", "w": 3.0, "l": 0.5},
                   "nfet": {"model": "sky130_fd_pr__nfet_01v8_lvt", "w": 1.2, "l": 0.15}},
        "inverter": {"rise": 369e-12, "fall": 232e-12},
        "stages": {"rows": [(1, "wastile_clock_buffer", ["CKB"], ""), (2, "wastile_latch", ["R", "S"], ""),
                            (3, "wastile_latch", ["SWN", "SWP"], "rising output"),
                            (4, "wastile_latch", ["SWP", "SWN"], "falling output")], "count": 4},
        "estimate": 1.202, "simulated": 1.004, "stated": STATED, "limits": LIMITS, "ratio": 0.84, "agrees": True,
        "margin": 0.213e-9, "capacitance": 251.3e-15, "searches": searches,
    }


def test_document_names_its_generator_and_commit():
    lines = characterise.document(result()).splitlines()
    assert lines[0] == "# Timing of the digital strip"
    assert lines[2].startswith("Generated by `make characterise-strip` (python/wastile/strip_characterise.py) "
                               "at commit abc1234, with a work tree that differed from it")


def test_document_tables():
    text = characterise.document(result())
    assert ("| Point | Setup (ns) | Fails at (ns) | Hold (ns) | Fails at (ns) | Least high (ns) | Fails at (ns) |"
            in text)
    assert "| ss 1.08 V -40 C | +0.375 | +0.320 | +0.063 | +0.000 | +3.250 | +3.188 |" in text
    assert "| setup | -1.5 to 1.5 | low | 5 | 93.8 |" in text
    assert "| hold | -1.5 to 1.5 | low | 5 | 93.8 |" in text
    assert "| high | 1 to 6 | low | 6 | 78.1 |" in text
    assert "| Hold margin at ff 1.32 V -40 C (ps) | 213 |" in text
    assert "| CLK input capacitance at tt 1.2 V 27 C (fF) | 251.3 |" in text
    assert "| 4 | wastile_latch | SWP, SWN | falling output |" in text
    assert "| clk_to_switch_ns of the bench at setup 0.5 ns, hold 0.5 ns, high 4 ns | 1.004 |" in text
    assert "skew_ps is at most 100 and clk_to_switch_ns at most 1" in text
    assert "none passes" not in text


def test_document_reports_a_search_where_none_passes():
    text = characterise.document(result(none_passes=True))
    assert "| ss 1.08 V -40 C | +0.375 | +0.320 | +0.063 | +0.000 | none passes | - |" in text
    assert "| ss 1.08 V -40 C | high | +9.000 | 0 | 3.004 | 1162 |" in text


def test_command_writes_the_document_and_fails_when_none_passes(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "characterise", lambda *arguments: result(none_passes=True))
    doc = tmp_path / "timing.md"
    assert characterise.main(["--folder", str(tmp_path), "--doc", str(doc)]) == 1
    assert "none passes" in doc.read_text()


def test_command_passes_when_every_search_finds_its_time(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "characterise", lambda *arguments: result())
    doc = tmp_path / "timing.md"
    assert characterise.main(["--folder", str(tmp_path), "--doc", str(doc)]) == 0
    assert doc.read_text().startswith("# Timing of the digital strip")


def test_characterisation_of_a_strip_without_the_register_fails(tmp_path):
    strip = tmp_path / "strip.spice"
    strip.write_text(".subckt dac8_strip " + " ".join(PORTS) + "\nX3 ckb CLK VSS VSS m w=1 l=1\n.ends\n")
    with pytest.raises(Failure, match="holds no register nodes"):
        characterise.characterise(tmp_path / "run", strip, CELLS, ROOT / "signoff" / "strip.toml",
                                  netlist(tmp_path, "limits", ROWS), 1)


def test_carry_pairs_are_the_ones_switching():
    assert SWITCHING == [pair for pair in range(19) if TABLE[0x7F][pair] != TABLE[0x80][pair]]
