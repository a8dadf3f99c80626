import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from wastile import dac8_step as bench
from wastile.spice import Failure
from wastile.strip_table import INDICES, closed_form

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "python" / "wastile" / "dac8_step.py"
VDD = 1.2
LSB = 2e-3
NS = 1e-9
PS = 1e-12
SAMPLE = 5e-12
RAMP = 100e-12          # switch lines, 0 to 100 %
CROSSING = 0.3e-9       # latch crossing after the falling edge
SLEW = 0.1e-9           # Vd from the lower level to its peak
TAU = 1.5e-9
COMMON = 0.9            # V, the outputs' mean
BEFORE_LEVEL = -0.5 * LSB
AFTER_LEVEL = 0.5 * LSB
RUN_EDGES = [bench.falling_edge(change.edge) for change in bench.steps()]


# SYNTHETIC RECORDS

def grid(stop=None):
    return np.arange(0.0, (stop or bench.stop_time()) + SAMPLE / 2, SAMPLE)


def ramps(time, points):
    t, v = zip(*points)
    return np.interp(time, t, v)


def clock_wave(time, swap=False):
    """CLK at the pin, rising at the nominal edges and high for half the period; swap exchanges the
    rising and falling edges."""
    points = [(0.0, VDD if swap else 0.0)]
    for k in range(-1, 13):
        for middle, level in ((bench.rising_edge(k), VDD), (bench.falling_edge(k), 0.0)):
            level = VDD - level if swap else level
            points += [(middle - bench.EDGE / 2, VDD - level), (middle + bench.EDGE / 2, level)]
    return ramps(time, points)


def amplitude(settle, tau=TAU):
    """Start of the exponential of a step that leaves the 0.5 LSB band settle after its edge."""
    return bench.BAND * LSB * math.exp((settle - CROSSING - SLEW) / tau)


def step_wave(time, edge, settle, tau=TAU, glitch=0.0, width=0.4e-9):
    """Vd of one step: the lower level until the crossing, a straight slew over SLEW to the upper
    level plus the start of an exponential that leaves the band settle after edge, and a triangle of
    area glitch (V s) from the crossing."""
    start = edge + CROSSING
    peak = AFTER_LEVEL + amplitude(settle, tau)
    decay = AFTER_LEVEL + amplitude(settle, tau) * np.exp(-np.clip(time - start - SLEW, 0, None) / tau)
    slew = ramps(time, [(0.0, BEFORE_LEVEL), (start, BEFORE_LEVEL), (start + SLEW, peak), (time[-1] + 1, peak)])
    height = 2 * glitch / width
    triangle = ramps(time, [(0.0, 0.0), (start, 0.0), (start + width / 2, height), (start + width, 0.0),
                            (time[-1] + 1, 0.0)])
    return np.where(time < start + SLEW, slew, decay) + triangle


def vd_wave(time, settles, glitches=(0.0, 0.0), edges=RUN_EDGES, tau=TAU):
    """Vd through both runs: the lower level, each step to the upper level with its own settling and
    glitch, and a clean return 0.3 ns after falling edge 5."""
    back = bench.falling_edge(5) + CROSSING
    vd = np.full_like(time, BEFORE_LEVEL)
    for edge, settle, glitch in zip(edges, settles, glitches):
        inside = (time >= edge) & ((time < back) | (edge > back))
        vd = np.where(inside, step_wave(time, edge, settle, tau, glitch), vd)
    return vd


def expected_glitch(edge, settle, glitch, tau=TAU):
    """Closed form of the glitch area of one step of vd_wave (V s)."""
    start = amplitude(settle, tau)
    final = AFTER_LEVEL + start * math.exp(-(bench.FINAL - CROSSING - SLEW) / tau)
    tail = bench.GLITCH_WINDOW - CROSSING - SLEW
    return ((BEFORE_LEVEL - final) * CROSSING + (BEFORE_LEVEL + AFTER_LEVEL + start - 2 * final) / 2 * SLEW
            + start * tau * (1 - math.exp(-tail / tau)) + (AFTER_LEVEL - final) * tail + glitch)


def data_waves(time, changes=None):
    changes = changes or bench.schedule()
    waves = {}
    for bit in range(bench.BITS):
        points = [(0.0, bench.level(changes[0].old, bit, VDD))]
        for change in changes:
            old, new = bench.level(change.old, bit, VDD), bench.level(change.new, bit, VDD)
            if old != new:
                points += [(change.time - bench.EDGE / 2, old), (change.time + bench.EDGE / 2, new)]
        waves[f"v(d{bit})"] = ramps(time, points)
    return waves


def switch_waves(time, moments=None, changes=None):
    """SWP and SWN of every pair: each change crosses the pairs that it moves at its falling edge plus
    CROSSING, or at the time that moments gives by change index."""
    changes = changes or bench.schedule()
    moments = moments or {}
    waves = {}
    for pair in range(INDICES):
        state = closed_form(changes[0].old)[pair]
        swp, swn = [(0.0, VDD * state)], [(0.0, VDD * (1 - state))]
        for index, change in enumerate(changes):
            new = closed_form(change.new)[pair]
            if new == state:
                continue
            moment = moments.get(index, bench.falling_edge(change.edge) + CROSSING)
            rising, falling = [(moment - RAMP / 2, 0.0), (moment + RAMP / 2, VDD)], \
                [(moment - RAMP / 2, VDD), (moment + RAMP / 2, 0.0)]
            swp, swn = (swp + rising, swn + falling) if new else (swp + falling, swn + rising)
            state = new
        waves[f"v(swp{pair})"] = ramps(time, swp)
        waves[f"v(swn{pair})"] = ramps(time, swn)
    return waves


def record(settles=(3 * NS, 3 * NS), glitches=(0.0, 0.0), moments=None, stop=None):
    time = grid(stop)
    vd = vd_wave(time, settles, glitches)
    columns = {"time": time, "v(clk)": clock_wave(time), "v(outp)": COMMON - vd / 2, "v(outn)": COMMON + vd / 2}
    columns.update(data_waves(time))
    columns.update(switch_waves(time, moments))
    return columns


def levels(lsb=LSB, full_scale=1.02e-3):
    half = bench.TOP * lsb / 2
    return {0: {"v(outp)": VDD, "v(outn)": VDD - half, "i(vmeterp)": 0.0, "i(vmetern)": full_scale},
            bench.TOP: {"v(outp)": VDD - half, "v(outn)": VDD, "i(vmeterp)": full_scale, "i(vmetern)": 0.0}}


def steps_of(time, vd, clk=None):
    return bench.record_steps(time, vd, clock_wave(time) if clk is None else clk, VDD, LSB)


def measured(run, settle, glitch):
    return bench.Step(run, 0.0, settle, glitch, 0.0, 1.0, 0.1)


# SCHEDULE

def test_d_moves_at_the_stated_hold_then_at_the_stated_setup():
    changes = bench.schedule()
    first, back, second = changes
    assert first.time == pytest.approx(bench.rising_edge(first.edge - 1) + bench.HOLD)
    assert back.time == pytest.approx(bench.rising_edge(back.edge) - bench.SETUP)
    assert second.time == pytest.approx(bench.rising_edge(second.edge) - bench.SETUP)
    assert [(change.old, change.new) for change in changes] == [(0x7F, 0x80), (0x80, 0x7F), (0x7F, 0x80)]
    assert [change.edge for change in bench.steps()] == [0, 6]


def test_d_is_quiet_until_each_final_value():
    changes = bench.schedule()
    bench.check_schedule(changes)
    assert changes[1].time > bench.falling_edge(changes[0].edge) + bench.FINAL
    assert bench.stop_time() > bench.falling_edge(changes[2].edge) + bench.FINAL


def test_second_run_starts_one_period_after_the_return():
    changes = bench.schedule()
    assert bench.falling_edge(changes[2].edge) - bench.falling_edge(changes[1].edge) == pytest.approx(10 * NS)


def test_schedule_that_moves_d_inside_a_window_is_refused():
    changes = bench.schedule()
    early = changes[1]._replace(time=bench.falling_edge(0) + 30 * NS)
    with pytest.raises(Failure, match="before the step of edge 0"):
        bench.check_schedule([changes[0], early, changes[2]])


# SETTLING

@pytest.mark.parametrize("settles", [(3.2 * NS, 5.4 * NS), (6.1 * NS, 2.3 * NS)])
def test_settling_is_referenced_to_each_falling_edge(settles):
    time = grid()
    result = steps_of(time, vd_wave(time, settles))
    assert [step.settle for step in result] == pytest.approx(list(settles), abs=1 * PS)
    assert [step.edge for step in result] == pytest.approx(RUN_EDGES, abs=1 * PS)
    # referenced to the rising edges, every time would read half a period longer
    for step, settle in zip(result, settles):
        assert abs(step.settle - (settle + bench.HIGH)) > 4 * NS


def test_step_settled_from_the_rising_edge_does_not_read_as_its_settling_time():
    time = grid()
    settle = 3 * NS
    vd = vd_wave(time, (settle, settle), edges=[edge - bench.HIGH for edge in RUN_EDGES])
    result = steps_of(time, vd)
    for step in result:
        assert step.settle != pytest.approx(settle, abs=0.5 * NS)
        assert step.settle != pytest.approx(settle - bench.HIGH, abs=0.5 * NS)


def test_swapped_clock_edges_fail():
    time = grid()
    with pytest.raises(Failure, match="CLK falls 0 times"):
        steps_of(time, vd_wave(time, (3 * NS, 3 * NS)), clock_wave(time, swap=True))


def test_switches_at_the_rising_edge_fail():
    columns = record(moments={0: bench.rising_edge(0) + CROSSING})
    with pytest.raises(Failure, match="before the falling CLK edge"):
        bench.figures(levels(), columns, VDD)


@pytest.mark.parametrize("settle, past", [(7.98 * NS, False), (8.02 * NS, True)])
def test_settling_at_the_row_limit(settle, past):
    time = grid()
    result = steps_of(time, vd_wave(time, (settle, 2 * NS)))
    assert result[0].settle == pytest.approx(settle, abs=1 * PS)
    assert bool(result[0].settle > 8 * NS) is past


def test_ringing_that_never_settles_reports_the_end_of_the_window():
    time = grid()
    vd = vd_wave(time, (2 * NS, 2 * NS))
    ringing = 2 * LSB * np.sin(2 * math.pi * time / (3 * NS))
    result = steps_of(time, vd + np.where(time > RUN_EDGES[0], ringing, 0.0))
    assert result[0].settle > bench.FINAL - 3 * NS
    assert result[0].settle > 8 * NS
    assert result[0].tail > 1.5


def test_step_within_the_band_settles_at_once():
    time = grid()
    vd = np.full_like(time, AFTER_LEVEL)
    assert steps_of(time, vd)[0].settle == 0.0


def test_final_value_is_read_forty_nanoseconds_after_the_edge():
    time = grid()
    vd = vd_wave(time, (3 * NS, 3 * NS))
    drift = np.where(time > RUN_EDGES[0] + 39 * NS, 10 * LSB, 0.0)
    assert steps_of(time, vd + drift)[0].settle == pytest.approx(39 * NS, abs=SAMPLE)


def test_record_that_ends_before_the_final_value_fails():
    time = grid(RUN_EDGES[1] + 30 * NS)
    with pytest.raises(Failure, match="does not hold"):
        steps_of(time, vd_wave(time, (3 * NS, 3 * NS)))


# GLITCH

@pytest.mark.parametrize("height", [3 * LSB, -5 * LSB])
def test_glitch_area_of_a_triangle(height):
    time = grid()
    edge, base = RUN_EDGES[0], 2 * NS
    wave = ramps(time, [(0.0, 0.0), (edge + 1 * NS, 0.0), (edge + 1.6 * NS, height), (edge + 1 * NS + base, 0.0),
                        (time[-1], 0.0)])
    assert bench.glitch_area(time, wave, edge, 0.0) == pytest.approx(height * base / 2, rel=1e-9)


def test_glitch_area_of_an_exponential():
    time = grid()
    edge, start, tau = RUN_EDGES[0], 20 * LSB, 0.7 * NS
    wave = np.where(time >= edge, start * np.exp(-np.clip(time - edge, 0, None) / tau), 0.0)
    closed = start * tau * (1 - math.exp(-bench.GLITCH_WINDOW / tau))
    assert bench.glitch_area(time, wave, edge, 0.0) == pytest.approx(closed, rel=1e-4)


def test_glitch_area_ends_eight_nanoseconds_after_the_edge():
    time = grid()
    edge = RUN_EDGES[0]
    wave = np.where(time > edge + bench.GLITCH_WINDOW + 0.1 * NS, 1.0, 0.0)
    assert bench.glitch_area(time, wave, edge, 0.0) == 0.0


def test_glitch_of_each_run_against_its_closed_form():
    time = grid()
    settles, glitches = (3 * NS, 5 * NS), (2e-12, -4e-12)
    result = steps_of(time, vd_wave(time, settles, glitches))
    for step, edge, settle, glitch in zip(result, RUN_EDGES, settles, glitches):
        assert step.glitch == pytest.approx(expected_glitch(edge, settle, glitch), rel=1e-4)


# WORSE OF TWO RUNS

@pytest.mark.parametrize("order", [1, -1])
def test_worse_settling_in_either_order(order):
    runs = [measured(1, 2 * NS, 1e-12), measured(2, 6 * NS, 1e-12)][::order]
    settle, _ = bench.worse(runs)
    assert (settle.run, settle.settle) == (2, 6 * NS)


@pytest.mark.parametrize("order", [1, -1])
def test_worse_glitch_keeps_its_sign_in_either_order(order):
    runs = [measured(1, 2 * NS, 3e-12), measured(2, 2 * NS, -5e-12)][::order]
    _, glitch = bench.worse(runs)
    assert (glitch.run, glitch.glitch) == (2, -5e-12)


@pytest.mark.parametrize("settles, run", [((6 * NS, 2 * NS), 1), ((2 * NS, 6 * NS), 2)])
def test_worse_run_of_a_record_in_either_order(settles, run):
    result = bench.figures(levels(), record(settles), VDD)
    assert result["settle_ns"] == pytest.approx(max(settles) / NS, abs=1e-3)
    assert result["settle_run"] == run


@pytest.mark.parametrize("glitches, run", [((-20e-12, 2e-12), 1), ((2e-12, -20e-12), 2)])
def test_worse_glitch_of_a_record_in_either_order(glitches, run):
    settles = (3 * NS, 3 * NS)
    result = bench.figures(levels(), record(settles, glitches), VDD)
    wanted = expected_glitch(RUN_EDGES[run - 1], settles[run - 1], glitches[run - 1])
    assert result["glitch_pvs"] == pytest.approx(wanted * 1e12, rel=1e-4)
    assert result["glitch_pvs"] < 0
    assert result["glitch_run"] == run


def test_no_step_measured_fails():
    with pytest.raises(Failure, match="no step"):
        bench.worse([])


# FIGURES OF A WHOLE RECORD

def test_clean_record():
    result = bench.figures(levels(), record((3 * NS, 5 * NS)), VDD)
    assert result["ifs_ma"] == pytest.approx(1.02)
    assert result["lsb_mv"] == pytest.approx(2.0)
    assert (result["vd0_mv"], result["vd255_mv"]) == pytest.approx((-255.0, 255.0))
    assert result["settle_ns"] == pytest.approx(5.0, abs=2e-3)
    assert result["crossing_ns"] == pytest.approx(CROSSING / NS, abs=1e-3)
    assert (result["setup_ns"], result["hold_ns"]) == pytest.approx((0.5, 0.5), abs=1e-3)
    assert list(result)[:3] == ["ifs_ma", "settle_ns", "glitch_pvs"]


def test_crossing_of_the_settling_run():
    moments = {0: RUN_EDGES[0] + 0.2 * NS, 2: RUN_EDGES[1] + 0.7 * NS}
    result = bench.figures(levels(), record((6 * NS, 2 * NS), moments=moments), VDD)
    assert result["crossing_ns"] == pytest.approx(0.2, abs=1e-3)


def test_pair_that_does_not_switch_fails():
    columns = record()
    columns["v(swp7)"] = np.zeros_like(columns["time"])
    columns["v(swn7)"] = np.full_like(columns["time"], VDD)
    with pytest.raises(Failure, match="pair 7 crosses 0 times"):
        bench.figures(levels(), columns, VDD)


def test_pair_that_should_hold_and_crosses_fails():
    columns = record()
    columns["v(swp3)"], columns["v(swn3)"] = columns["v(swn7)"].copy(), columns["v(swp7)"].copy()
    with pytest.raises(Failure, match="pair 3 crosses"):
        bench.figures(levels(), columns, VDD)


def test_clock_edge_off_its_nominal_time_fails():
    columns = record()
    time = columns["time"]
    columns["v(clk)"] = np.interp(time - 20 * PS, time, columns["v(clk)"])
    with pytest.raises(Failure, match="from its nominal"):
        bench.figures(levels(), columns, VDD)


def test_d_inside_the_stated_hold_fails():
    columns = record()
    time = columns["time"]
    changes = bench.schedule()
    early = [changes[0]._replace(time=changes[0].time - 30 * PS)] + changes[1:]
    columns.update(data_waves(time, early))
    with pytest.raises(Failure, match="inside the stated hold"):
        bench.figures(levels(), columns, VDD)


def test_d_earlier_than_the_stated_setup_fails():
    columns = record()
    time = columns["time"]
    changes = bench.schedule()
    early = changes[:2] + [changes[2]._replace(time=changes[2].time - 30 * PS)]
    columns.update(data_waves(time, early))
    with pytest.raises(Failure, match="not at the stated setup"):
        bench.figures(levels(), columns, VDD)


# DC LEVELS

def test_dc_levels_of_ngspice():
    found = bench.read_levels((CASES / "dac8_step_tt.out").read_text())
    result = bench.dc_figures(found)
    assert result["ifs"] == pytest.approx(1.0207534933e-3)
    assert result["lsb"] == pytest.approx((1.0799999896 - 8.2481162667e-01) * 2 / 255)
    assert result["vd0"] == pytest.approx(-result["vd255"], rel=1e-8)


@pytest.mark.parametrize("case, message", [
    ("dac8_step_tt_missing.out", "code 255: .*no v\\(outn\\)"),
    ("dac8_step_tt_garbled.out", "garbled"),
    ("dac8_step_tt_nan.out", "not finite"),
    ("dac8_step_empty.out", "no operating point for code 0"),
])
def test_bad_dc_levels_fail(case, message):
    with pytest.raises(Failure, match=message):
        bench.read_levels((CASES / case).read_text())


@pytest.mark.parametrize("name", ["v(outp)", "i(vmeterp)"])
def test_missing_or_non_finite_dc_level_fails(name):
    broken = levels()
    broken[bench.TOP][name] = math.nan
    with pytest.raises(Failure, match="is nan"):
        bench.dc_figures(broken)
    del broken[bench.TOP][name]
    with pytest.raises(Failure, match="is None"):
        bench.dc_figures(broken)


def test_dc_level_of_a_missing_code_fails():
    broken = levels()
    del broken[0]
    with pytest.raises(Failure, match="no DC level at code 0"):
        bench.dc_figures(broken)


def test_outputs_swapped_fail():
    swapped = {code: {"v(outp)": values["v(outn)"], "v(outn)": values["v(outp)"], "i(vmeterp)": values["i(vmetern)"],
                      "i(vmetern)": values["i(vmeterp)"]} for code, values in levels().items()}
    with pytest.raises(Failure, match="no LSB"):
        bench.dc_figures(swapped)


def test_full_scale_that_is_not_a_sink_fails():
    with pytest.raises(Failure, match="not a sink"):
        bench.dc_figures(levels(full_scale=-1.02e-3))


# NGSPICE OUTPUT AND RECORD

def test_calibration_and_end_are_read():
    text = (CASES / "dac8_step_tt.out").read_text()
    assert bench.check_calibration(text) == pytest.approx(4.17343e-10)
    bench.check_finished(text)


def test_empty_ngspice_output_fails():
    text = (CASES / "dac8_step_empty.out").read_text()
    with pytest.raises(Failure, match="0 calibrations"):
        bench.check_calibration(text)
    with pytest.raises(Failure, match="before the end"):
        bench.check_finished(text)


@pytest.mark.parametrize("change, message", [
    ({"v(outn)": math.nan}, "not finite"),
    ({"v(outn)": math.inf}, "not finite"),
    ({"time": None}, "fewer than two points"),
])
def test_non_finite_or_empty_waveform_fails(change, message):
    time = grid()
    vd = vd_wave(time, (3 * NS, 3 * NS))
    name, value = next(iter(change.items()))
    if name == "time":
        time, vd = time[:1], vd[:1]
    else:
        vd = vd.copy()
        vd[len(vd) // 2] = value
    with pytest.raises(Failure, match=message):
        steps_of(time, vd, clock_wave(time))


def test_time_that_runs_backwards_fails():
    time = grid()
    vd = vd_wave(time, (3 * NS, 3 * NS))
    clk = clock_wave(time)
    time = time.copy()
    time[100], time[101] = time[101], time[100]
    with pytest.raises(Failure, match="backwards"):
        steps_of(time, vd, clk)


def write_record(path, columns, rows=None):
    names = bench.record_names()
    data = np.column_stack([columns[name] for name in names])
    if rows is not None:
        data = data[rows]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.10e")


@pytest.fixture(scope="module")
def columns():
    return record((3 * NS, 5 * NS))


@pytest.fixture(scope="module")
def sparse(columns):
    """The record at every fourth sample, enough for the reader and quicker to write."""
    return {name: values[::4] for name, values in columns.items()}


def test_record_is_read_back(tmp_path, sparse):
    write_record(tmp_path / "record.txt", sparse)
    found = bench.read_step_record(tmp_path / "record.txt")
    assert np.allclose(found["v(outn)"], sparse["v(outn)"], rtol=0, atol=1e-10)


@pytest.mark.parametrize("case, message", [
    ("dac8_step_record_missing.txt", "No such file"),
    ("dac8_step_record_empty.txt", "is empty"),
    ("dac8_step_record_garbled.txt", "line 3 is garbled"),
    ("dac8_step_record_nan.txt", "not finite"),
    ("dac8_step_record_short.txt", "fewer than"),
    ("dac8_step_record_no_outn.txt", "no column v\\(outn\\)"),
])
def test_bad_record_fails(case, message):
    with pytest.raises(Failure, match=message):
        bench.read_step_record(CASES / case)


def test_record_that_stops_early_fails(tmp_path, sparse):
    write_record(tmp_path / "record.txt", sparse, rows=slice(0, -40))
    with pytest.raises(Failure, match="before"):
        bench.read_step_record(tmp_path / "record.txt")


# NETLIST AND DECK

def test_flat_register_and_switch_nodes():
    text = (CASES / "dac8_step_flat.spice").read_text()
    assert bench.register_nodes(text) == [(f"xstrip_q{k}", f"xstrip_xreg{k}_s") for k in range(8)]
    assert bench.switch_nets(text)[18] == ("swp[18]", "swn[18]")


def test_hierarchical_register_nodes():
    text = (CASES / "dac8_step_hierarchical.spice").read_text()
    assert bench.register_nodes(text)[7] == ("xstrip.q7", "xstrip.xreg7.s")


@pytest.mark.parametrize("case, message", [
    ("dac8_step_flat_bit5.spice", "bit 5"),
    ("dac8_step_no_strip.spice", "neither"),
])
def test_missing_register_nodes_fail(case, message):
    with pytest.raises(Failure, match=message):
        bench.register_nodes((CASES / case).read_text())


def test_missing_switch_line_fails():
    with pytest.raises(Failure, match="no switch line SWP\\[0\\]"):
        bench.switch_nets((CASES / "dac8_step_no_strip.spice").read_text())


def test_deck():
    text = (CASES / "dac8_step_flat.spice").read_text()
    ports, registers, nets = bench.converter_ports(text), bench.register_nodes(text), bench.switch_nets(text)
    deck = bench.deck("header.spice", "dac8.spice", ports, registers, nets, ["* driver"], VDD)
    lines = deck.splitlines()
    assert lines[0].startswith("* ")
    assert "Iref iref 0 10u" in lines
    assert "Rloadp vdd loadp 250" in lines and "Rloadn vdd loadn 250" in lines
    assert "X1 d0 d1 d2 d3 d4 d5 d6 d7 clk iref outp outn vdd 0 dac8" in lines
    assert "Sq3 hq3 x1.xstrip_q3 release 0 holder" in lines
    assert "Eswp18 swp18 0 x1.swp[18] 0 1" in lines
    assert f".option {bench.OPTIONS}" in lines
    assert any(line.startswith("tran 0.5000n ") for line in lines)
    assert deck.index("echo run code0") < deck.index(f"echo run code{bench.TOP}") < deck.index("tran ")
    assert "alter vs7 dc=1.2" in lines and "alter vq7 dc=0" in lines


@pytest.mark.parametrize("parts, present, absent", [(("dc",), "op ", "tran "), (("tran",), "tran ", "op ")])
def test_each_part_of_the_deck_alone(parts, present, absent):
    text = (CASES / "dac8_step_flat.spice").read_text()
    ports, registers, nets = bench.converter_ports(text), bench.register_nodes(text), bench.switch_nets(text)
    lines = bench.deck("header.spice", "dac8.spice", ports, registers, nets, ["* driver"], VDD,
                       parts=parts).splitlines()
    assert any((line + " ").startswith(present) for line in lines)
    assert not any((line + " ").startswith(absent) for line in lines)
    assert f"echo {bench.FINISHED}" in lines


def test_an_unknown_part_of_the_deck_fails():
    text = (CASES / "dac8_step_flat.spice").read_text()
    ports, registers, nets = bench.converter_ports(text), bench.register_nodes(text), bench.switch_nets(text)
    with pytest.raises(Failure, match="parts"):
        bench.deck("header.spice", "dac8.spice", ports, registers, nets, ["* driver"], VDD, parts=("ac",))


SUPPLY_MESH = "\n".join([
    ".subckt dac8 VDD VSS OUTP",
    "R1 VSS VSS__a1 1",
    "R2 VSS__a1 VSS__a2 1",
    "R3 VSS VSS__a2 1e9",
    "R4 OUTP OUTP__a1 2",
    "X1 OUTP__a1 g VSS__a2 VSS__a1 model",
    ".ends",
])


def test_the_operating_points_keep_the_supply_pieces_and_the_transient_joins_them():
    dc, transient = bench.simulated_netlists(SUPPLY_MESH)
    assert "R3 VSS VSS__a2 1e9" not in dc and "R2 VSS__a1 VSS__a2 1" in dc
    assert "X1 OUTP__a1 g VSS__a2 VSS__a1 model" in dc
    assert "X1 OUTP__a1 g VSS VSS model" in transient
    assert "R4 OUTP OUTP__a1 2" in transient and "VSS__" not in transient


def test_a_netlist_without_resistors_is_simulated_as_it_is():
    text = ".subckt dac8 VDD VSS\nX1 a b VSS VSS model\n.ends"
    assert bench.simulated_netlists(text) == (text, text)


def test_the_run_writes_both_netlists_and_decks(tmp_path, sparse):
    bench.run(tmp_path, "header.spice", CASES / "dac8_step_flat.spice", VDD, ngspice=fake_ngspice(sparse))
    assert str((tmp_path / bench.DC_NETLIST).resolve()) in (tmp_path / bench.DC_DECK).read_text()
    assert str((tmp_path / bench.TRANSIENT_NETLIST).resolve()) in (tmp_path / bench.DECK).read_text()


def test_wrong_port_fails():
    ports = bench.port_names()[:-1] + ["GND"]
    with pytest.raises(Failure, match="GND"):
        bench.instance_line(ports)


# WHOLE RUN

def fake_ngspice(columns, output="dac8_step_tt.out"):
    def run(folder, deck_name):
        write_record(folder / bench.RECORD, columns)
        return (CASES / output).read_text()
    return run


def test_run_prints_every_figure(tmp_path, sparse):
    result = bench.run(tmp_path, "header.spice", CASES / "dac8_step_flat.spice", VDD, ngspice=fake_ngspice(sparse))
    printed = dict(line.split(" = ") for line in bench.printout(result))
    assert list(printed)[:6] == ["ifs_ma", "settle_ns", "glitch_pvs", "lsb_mv", "vd0_mv", "vd255_mv"]
    # the band follows the LSB of the ngspice output, not the LSB of the synthetic record
    lsb = float(printed["lsb_mv"]) * 1e-3
    assert float(printed["settle_ns"]) == pytest.approx(5.0 + TAU * math.log(LSB / lsb) / NS, abs=1e-4)
    assert printed["settle_run"] == "2"
    assert all(math.isfinite(float(value)) for value in printed.values())
    assert (tmp_path / bench.DECK).exists()


def test_run_with_empty_ngspice_output_fails(tmp_path, sparse):
    with pytest.raises(Failure, match="calibrations"):
        bench.run(tmp_path, "header.spice", CASES / "dac8_step_flat.spice", VDD,
                  ngspice=fake_ngspice(sparse, "dac8_step_empty.out"))


def test_run_without_record_fails(tmp_path):
    def silent(folder, deck_name):
        return (CASES / "dac8_step_tt.out").read_text()
    with pytest.raises(Failure, match="No such file"):
        bench.run(tmp_path, "header.spice", CASES / "dac8_step_flat.spice", VDD, ngspice=silent)


def test_script_outside_signoff_exits_non_zero(tmp_path):
    environment = {"PATH": "/usr/bin:/bin", "HOME": str(tmp_path)}
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert "SIGNOFF_DIR is not set" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("arguments", [["--schematic"], ["--whole", "--whole"], ["whole"]])
def test_an_unknown_option_is_refused(arguments, capsys):
    assert bench.main(arguments) == 2
    assert "the only option is --whole" in capsys.readouterr().err


def test_the_whole_option_reaches_the_run(monkeypatch, tmp_path):
    seen = {}

    def fake_run(folder, header, netlist, vdd, whole=False):
        seen["whole"] = whole
        return {"ifs_ma": 1.0}
    monkeypatch.setattr(bench, "run", fake_run)
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                        ("SIGNOFF_VDD", "1.2")):
        monkeypatch.setenv(name, value)
    assert bench.main(["--whole"]) == 0
    assert seen["whole"] is True


def test_the_step_settles_before_the_next_edge_while_a_later_spike_sets_settle_ns():
    lsb = 1e-3
    time = np.linspace(0, 50 * NS, 50001)
    edge = 5 * NS
    vd = np.where(time < edge, 0.0, 10 * lsb * np.exp(-(time - edge) / (0.2 * NS)))
    spike = np.abs(time - (edge + 25 * NS)) < 0.1 * NS
    vd = vd + np.where(spike, 0.6 * lsb, 0.0)
    late = bench.settle_time(time, vd, edge, 0.0, lsb)
    early = bench.settle_time(time, vd, edge, 0.0, lsb, bench.PERIOD - bench.HIGH)
    assert late == pytest.approx(25.1 * NS, abs=0.01 * NS)
    assert early == pytest.approx(0.2 * NS * math.log(20), abs=0.01 * NS)


def test_a_waveform_outside_the_band_at_the_end_of_the_span_settles_at_its_end():
    lsb = 1e-3
    time = np.linspace(0, 10 * NS, 1001)
    vd = np.where(time < 1 * NS, 0.0, 2 * lsb)
    assert bench.settle_time(time, vd, 1 * NS, 0.0, lsb, 5 * NS) == pytest.approx(5 * NS)


def levels_of(code0, code255):
    """DC levels from (OUTP, OUTN) currents (A) at codes 0 and 255 through 250 ohm loads at 1.2 V."""
    result = {}
    for code, (outp, outn) in ((0, code0), (bench.TOP, code255)):
        result[code] = {"v(outp)": VDD - 250 * outp, "v(outn)": VDD - 250 * outn,
                        "i(vmeterp)": outp, "i(vmetern)": outn}
    return result


@pytest.mark.parametrize("factor, fails", [(1.0199, False), (1.0201, True), (0.9801, False), (0.9799, True)])
def test_output_current_sums_just_inside_and_past_their_match(factor, fails):
    levels = levels_of((0.0, 1.02e-3 * factor), (1.02e-3, 0.0))
    if fails:
        with pytest.raises(Failure, match="another state"):
            bench.dc_figures(levels)
    else:
        assert bench.dc_figures(levels)["ifs"] == pytest.approx(1.02e-3)


@pytest.mark.parametrize("share, fails", [(0.0099, False), (0.0101, True)])
def test_outp_at_code_zero_just_inside_and_past_its_share(share, fails):
    levels = levels_of((share * 1.02e-3, (1 - share) * 1.02e-3), (1.02e-3, 0.0))
    if fails:
        with pytest.raises(Failure, match="OUTP sinks"):
            bench.dc_figures(levels)
    else:
        bench.dc_figures(levels)


def test_the_second_state_seen_at_ff_is_refused():
    with pytest.raises(Failure, match="another state"):
        bench.dc_figures(levels_of((5.0e-11, 1.0151e-3), (4.6380e-3, 4.5950e-3)))


def test_bias_voltages_are_read_from_the_transient_output():
    text = "\n".join(["run bias tran1", "v(x1.vb1)[0] = 6.1e-01", "v(x1.xbias_xmirror_g)[0] = 4.0e-01"])
    assert bench.read_bias(text, ["vb1", "xbias_xmirror_g"]) == {"vb1": 0.61, "xbias_xmirror_g": 0.4}
    with pytest.raises(Failure):
        bench.read_bias(text, ["vb1", "vb2"])
    with pytest.raises(Failure, match="no bias voltages"):
        bench.read_bias("run code0 op1", ["vb1"])
    assert bench.read_bias("", []) == {}


def test_the_operating_points_start_from_the_bias_voltages():
    text = (CASES / "dac8_step_flat.spice").read_text()
    ports, registers, nets = bench.converter_ports(text), bench.register_nodes(text), bench.switch_nets(text)
    lines = bench.deck("header.spice", "dac8.spice", ports, registers, nets, ["* driver"], VDD, parts=("dc",),
                       nodesets={"vb1": 0.61}).splitlines()
    assert ".nodeset v(iref)=0.6 v(x1.vb1)=0.61" in lines
    lines = bench.deck("header.spice", "dac8.spice", ports, registers, nets, ["* driver"], VDD, parts=("tran",),
                       bias=["vb1"]).splitlines()
    assert "print v(x1.vb1)[0]" in lines
    assert any(line.startswith("save ") and "v(x1.vb1)" in line for line in lines)


@pytest.mark.parametrize("spread, fails", [(0.149, False), (0.151, True)])
def test_gate_lines_just_inside_and_past_their_spread(spread, fails):
    text = "\n".join(["run bias tran1", "v(x1.vb1)[0] = 0.78", f"v(x1.vb16)[0] = {0.78 + spread}",
                      "v(x1.xbias_xmirror_g)[0] = 0.2"])
    if fails:
        with pytest.raises(Failure, match="another state of the bias block"):
            bench.read_bias(text, ["vb1", "vb16", "xbias_xmirror_g"])
    else:
        assert bench.read_bias(text, ["vb1", "vb16", "xbias_xmirror_g"])["vb16"] == pytest.approx(0.78 + spread)


def test_the_transient_starts_its_gate_lines_from_the_guess():
    text = (CASES / "dac8_step_flat.spice").read_text()
    ports, registers, nets = bench.converter_ports(text), bench.register_nodes(text), bench.switch_nets(text)
    lines = bench.deck("header.spice", "dac8.spice", ports, registers, nets, ["* driver"], VDD, parts=("tran",),
                       bias=["vb1", "xbias_xmirror_g"]).splitlines()
    assert f".nodeset v(iref)=0.6 v(x1.vb1)={bench.GATE_GUESS * VDD:.9g}" in lines
