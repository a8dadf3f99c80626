import re
from pathlib import Path

import pytest

from wastile import strip_bench as bench
from wastile import strip_characterise as characterise
from wastile.switch_order import Failure

ROOT = Path(__file__).resolve().parents[2]
CELLS = ROOT / "cells"
NS = 1e-9
EARLIEST = characterise.SEARCHES["earliest"]["bracket"]
LATEST = characterise.SEARCHES["latest"]["bracket"]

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

@pytest.mark.parametrize("edge", [-3.9, -0.37, 0.0, 0.96])
def test_earliest_edge_with_failures_below_it(edge):
    calls = []

    def passes(moment):
        calls.append(moment)
        return moment >= edge

    good, bad = characterise.bisect(passes, EARLIEST, "low", 7)
    assert bad < edge <= good
    assert good - bad == pytest.approx(characterise.resolution(EARLIEST, 7))
    assert calls[:2] == [EARLIEST[1], EARLIEST[0]]
    assert len(calls) == 2 + 7


@pytest.mark.parametrize("edge", [0.02, 1.83, 4.99, 5.0, 5.93])
def test_latest_edge_with_failures_above_it(edge):
    calls = []

    def passes(moment):
        calls.append(moment)
        return moment <= edge

    good, bad = characterise.bisect(passes, LATEST, "high", 7)
    assert good <= edge < bad
    assert bad - good == pytest.approx(characterise.resolution(LATEST, 7))
    assert calls[:2] == [LATEST[0], LATEST[1]]
    assert len(calls) == 2 + 7


def test_resolution_halves_with_each_step():
    assert characterise.resolution((-2.0, 2.0), 6) == pytest.approx(0.0625)
    assert characterise.resolution((0.0, 6.0), 7) == pytest.approx(6 / 128)


@pytest.mark.parametrize("failing", ["low", "high"])
@pytest.mark.parametrize("passes, found", [(lambda moment: True, "both pass"),
                                           (lambda moment: False, "both fail")])
def test_bracket_that_does_not_straddle_fails(failing, passes, found):
    calls = []

    def counted(moment):
        calls.append(moment)
        return passes(moment)

    with pytest.raises(Failure, match=f"does not straddle pass and fail: {found}"):
        characterise.bisect(counted, (-2.0, 2.0), failing, 6)
    assert len(calls) == 2


@pytest.mark.parametrize("failing, passes", [("low", lambda moment: moment < 0),
                                             ("high", lambda moment: moment > 0)])
def test_bracket_the_wrong_way_round_fails(failing, passes):
    with pytest.raises(Failure, match="does not straddle"):
        characterise.bisect(passes, (-2.0, 2.0), failing, 6)


# SEARCH DECKS

def test_bench_refuses_a_change_before_the_rising_edge():
    with pytest.raises(Failure):
        bench.check_times(-0.5 * NS, 3 * NS)


def test_earliest_search_moves_the_first_two_changes_only():
    changes = characterise.search_changes("earliest", -4.0)
    assert [change[0] / NS for change in changes] == pytest.approx(
        [1.0, 11.0, 25 + characterise.SAFE, 35 + characterise.SAFE])


def test_latest_search_moves_the_last_two_changes_only():
    changes = characterise.search_changes("latest", 6.0)
    assert [change[0] / NS for change in changes] == pytest.approx(
        [5 + characterise.SAFE, 15 + characterise.SAFE, 31.0, 41.0])


def test_search_change_before_the_record_fails():
    with pytest.raises(Failure, match="apart and in order"):
        characterise.search_changes("earliest", -5.0)


@pytest.mark.parametrize("kind, moment", [("earliest", -4.0), ("latest", 6.0)])
def test_search_deck_holds_a_quiet_period_after_the_last_window(kind, moment):
    changes = characterise.search_changes(kind, moment)
    deck, stop = characterise.search_deck("header.spice", "strip.spice", bench.strip_port_names(), 1.2, changes)
    assert stop == pytest.approx(bench.stop_time(changes) + bench.PERIOD)
    tran = [line for line in deck.splitlines() if line.startswith("tran ")]
    assert tran == [f"tran {bench.nanoseconds(bench.STEP)} {bench.nanoseconds(stop)}"]
    sources = [line for line in deck.splitlines() if re.match(r"Vd[0-7] ", line)]
    assert len(sources) == 8
    for line in sources:
        times = [float(word.rstrip("n")) for word in line[line.index("(") + 1:-1].split()[::2]]
        assert times == sorted(times)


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
clk_to_switch_ns = 1.35832
skew_ps = 99.4724
crossing = 0.839681
idd_ua = 134.09
"""


def test_bench_figures():
    figures = characterise.bench_figures(GOOD_BENCH)
    assert figures["clk_to_switch_ns"] == pytest.approx(1.35832)
    assert figures["code_errors"] == 0


@pytest.mark.parametrize("text, message", [
    (GOOD_BENCH.replace("clk_to_switch_ns = 1.35832\n", ""), "printed no clk_to_switch_ns"),
    (GOOD_BENCH.replace("1.35832", "1.3583.2"), "garbled"),
    (GOOD_BENCH.replace("clk_to_switch_ns = 1.35832", "clk_to_switch_ns: 1.35832"), "garbled"),
    (GOOD_BENCH.replace("code_errors = 0", "code_errors = 3"), "3 code errors"),
])
def test_missing_or_garbled_bench_figure_fails(text, message):
    with pytest.raises(Failure, match=message):
        characterise.bench_figures(text)


# STATED TIMES

def test_stated_times_of_the_strip_configuration():
    earliest, latest = characterise.stated_times(ROOT / "signoff" / "strip.toml")
    assert earliest <= latest


def test_stated_times(tmp_path):
    config = tmp_path / "strip.toml"
    config.write_text('[[bench]]\nname = "timing"\ncommand = "bench timing --earliest -0.5 --latest 3"\n')
    assert characterise.stated_times(config) == (-0.5, 3.0)


def test_timing_bench_without_a_latest_time_fails(tmp_path):
    config = tmp_path / "strip.toml"
    config.write_text('[[bench]]\nname = "timing"\ncommand = "bench timing --earliest 0"\n')
    with pytest.raises(Failure, match="states no --latest"):
        characterise.stated_times(config)


# RUNS

def test_first_failure_is_reported_and_stops_the_rest():
    runner = characterise.Runner(2)

    def failing():
        raise Failure("the bracket [0, 6] ns does not straddle pass and fail: both pass")

    def later():
        runner.failed.wait(10)
        runner.start()

    with pytest.raises(Failure) as caught:
        runner.all({"tt 1.2 V 27 C latest": failing, "ss 1.08 V -40 C latest": later})
    assert str(caught.value) == "tt 1.2 V 27 C latest: the bracket [0, 6] ns does not straddle pass and fail: both pass"


# DOCUMENT

def result(latest_tt=(4.977, 5.023)):
    return {
        "commit": "abc1234, with a work tree that differed from it", "netlist": "build/extracted/dac8_strip.spice",
        "runs": 56, "jobs": 6, "seconds": 1700.0,
        "finger": {"pfet": {"model": "sky130_fd_pr__pfet_01v8_lvt", "w": 3.0, "l": 0.5},
                   "nfet": {"model": "sky130_fd_pr__nfet_01v8_lvt", "w": 1.2, "l": 0.15}},
        "inverter": {"rise": 369e-12, "fall": 232e-12},
        "stages": {"rows": [(1, "wastile_clock_buffer", ["CKB"], ""), (2, "wastile_latch", ["R", "S"], ""),
                            (3, "wastile_latch", ["SWN", "SWP"], "rising output"),
                            (4, "wastile_latch", ["SWP", "SWN"], "falling output")], "count": 4},
        "estimate": 1.202, "simulated": 1.358, "stated": (0.0, 3.0), "ratio": 1.13, "agrees": True,
        "searches": {("tt", 1.2, 27): {"earliest": (-0.43, -0.47), "latest": latest_tt},
                     ("ss", 1.08, -40): {"earliest": (-2.5, -2.54), "latest": (1.8, 1.85)},
                     ("ff", 1.32, -40): {"earliest": (-0.2, -0.24), "latest": (4.977, 5.023)}},
    }


def test_document_names_its_generator_and_commit():
    lines = characterise.document(result()).splitlines()
    assert lines[0] == "# Timing of the digital strip"
    assert lines[2].startswith("Generated by `make characterise-strip` (python/wastile/strip_characterise.py) "
                               "at commit abc1234, with a work tree that differed from it")


def test_document_tables():
    text = characterise.document(result())
    assert "| ss 1.08 V -40 C | -2.500 | -2.540 | +1.800 | +1.850 |" in text
    assert "| earliest | -4 to 1 | low | 7 | 39 |" in text
    assert "| 4 | wastile_latch | SWP, SWN | falling output |" in text
    assert "| Stages | 4 |" in text
    assert "| Simulated over estimate | 1.13 |" in text


def test_document_names_the_points_whose_latest_change_is_the_falling_edge():
    assert "At tt 1.2 V 27 C and ff 1.32 V -40 C the latest change is the falling CLK edge" in \
        characterise.document(result())
    assert "At ff 1.32 V -40 C the latest change" in characterise.document(result(latest_tt=(3.1, 3.15)))


# PASS OF A CHANGE

def test_latest_change_passes_at_the_skew_target():
    assert characterise.change_passes("latest", {"code_errors": 0, "skew_ps": 100.0}, "here")


def test_latest_change_just_past_the_skew_target_fails():
    assert not characterise.change_passes("latest", {"code_errors": 0, "skew_ps": 100.1}, "here")


def test_latest_change_with_a_code_error_fails_whatever_the_skew():
    assert not characterise.change_passes("latest", {"code_errors": 1, "skew_ps": 5.0}, "here")


def test_earliest_change_is_judged_by_code_errors_alone():
    assert characterise.change_passes("earliest", {"code_errors": 0, "skew_ps": 900.0}, "here")
    assert not characterise.change_passes("earliest", {"code_errors": 2, "skew_ps": 5.0}, "here")


def test_latest_change_without_a_skew_figure_fails():
    with pytest.raises(Failure):
        characterise.change_passes("latest", {"code_errors": 0}, "here")
