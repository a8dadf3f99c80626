import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from test_strip_bench import SETUP, HOLD, HIGH_TIME, ModelStrip, write_record
from wastile import strip_bench as bench
from wastile import strip_power as power
from wastile.spice import Failure
from wastile.strip_table import simulate_table

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "strip.limits.toml"
NS = 1e-9
UA = 1e-6
FF = 1e-15
VDD = 1.32


# IDD OF A RECORD

def supply_profile(path):
    """Time (s) and supply current out of VDD (A) of a case file of time_ns,supply_ua rows."""
    rows = Path(path).read_text().splitlines()
    assert rows[0] == "time_ns,supply_ua"
    points = [[float(value) for value in row.split(",")] for row in rows[1:]]
    return np.array([t for t, _ in points]) * NS, np.array([i for _, i in points]) * UA


def record_with_supply(tmp_path, case):
    """A record of the model strip whose i(vdd) follows a case file."""
    columns = ModelStrip().columns()
    times, currents = supply_profile(CASES / case)
    columns["i(vdd)"] = -np.interp(columns["time"], times, currents)
    return write_record(tmp_path / "record.txt", columns)


def idd_limit(name):
    with open(LIMITS, "rb") as file:
        rows = [row for row in tomllib.load(file)["spec"] if row["name"] == name]
    assert len(rows) == 1 and rows[0]["figure"] == "timing.idd_ua"
    return rows[0]["max"]


@pytest.mark.parametrize("case, wanted, limit", [("strip_current_150.csv", 150.01, "idd"),
                                                 ("strip_current_242.csv", 242.01, "idd_budget")])
def test_idd_over_whole_periods_just_past_a_limit(tmp_path, case, wanted, limit):
    # the record's spikes on edge 0 and after the last whole period lie outside the mean
    columns = bench.read_timing_record(record_with_supply(tmp_path, case), SETUP, HOLD)
    figure = bench.supply_current(columns) / UA
    assert figure == pytest.approx(wanted, abs=1e-6)
    assert 0 < figure - idd_limit(limit) < 0.02
    whole = -np.trapezoid(columns["i(vdd)"], columns["time"]) / columns["time"][-1] / UA
    assert abs(whole - wanted) > 10


def test_idd_of_the_timing_figures_is_the_same(tmp_path):
    columns = bench.read_timing_record(record_with_supply(tmp_path, "strip_current_150.csv"), SETUP, HOLD)
    figures = bench.timing_figures(columns, 1.2, SETUP, HOLD, HIGH_TIME, simulate_table())
    assert figures["idd_ua"] == pytest.approx(150.01, abs=1e-6)


def test_garbled_record_fails(tmp_path):
    path = record_with_supply(tmp_path, "strip_current_150.csv")
    lines = path.read_text().splitlines()
    lines[3000] = lines[3000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(Failure, match="line 3001 is garbled"):
        bench.read_timing_record(path, SETUP, HOLD)


def test_record_without_the_supply_current_fails(tmp_path):
    columns = ModelStrip().columns()
    del columns["i(vdd)"]
    with pytest.raises(Failure, match=r"no column i\(vdd\)"):
        bench.read_timing_record(write_record(tmp_path / "record.txt", columns), SETUP, HOLD)


def test_record_without_a_whole_period_fails():
    time = np.arange(0.0, 25 * NS, 10e-12)
    with pytest.raises(Failure, match="no whole clock period"):
        bench.supply_current({"time": time, "i(vdd)": np.full(time.size, -1e-4)})


# SPLIT

@pytest.mark.parametrize("low, high, wanted", [(200, 300, 245), (300, 200, 255)])
def test_leakage_is_weighted_by_the_clock_level_in_either_order(low, high, wanted):
    assert power.leakage(low * UA, high * UA, 4.5 * NS) / UA == pytest.approx(wanted)


@pytest.mark.parametrize("low, high, high_time, message", [
    (math.nan, 300 * UA, 4.5 * NS, "not a number"),
    (200 * UA, None, 4.5 * NS, "not a number"),
    (-200 * UA, 300 * UA, 4.5 * NS, "not a supply current"),
    (200 * UA, 0.0, 4.5 * NS, "not a supply current"),
    (200 * UA, 300 * UA, 10 * NS, "not within the period"),
    (200 * UA, 300 * UA, 0.0, "not within the period")])
def test_garbled_leakage_inputs_fail(low, high, high_time, message):
    with pytest.raises(Failure, match=message):
        power.leakage(low, high, high_time)


@pytest.mark.parametrize("code, start, stop, wanted", [
    (bench.AFTER, 19.5, 59.5, 0.5), (bench.BEFORE, 19.5, 59.5, 0.5),
    (bench.AFTER, 12.0, 42.0, 1 / 3), (bench.BEFORE, 12.0, 42.0, 2 / 3),
    (bench.AFTER, 0.0, 12.0, 0.0), (bench.BEFORE, 52.0, 80.0, 1.0)])
def test_share_of_the_time_at_a_code(code, start, stop, wanted):
    # edge 1 (22 ns) takes 0x80, edge 2 (32 ns) 0x7F, edge 3 (42 ns) 0x80 and edge 4 (52 ns) 0x7F
    assert power.code_share(SETUP, HOLD, code, start * NS, stop * NS) == pytest.approx(wanted)


def test_share_of_no_time_fails():
    with pytest.raises(Failure, match="no time"):
        power.code_share(SETUP, HOLD, bench.AFTER, 30 * NS, 30 * NS)


def test_split_of_idd():
    parts = power.split(790 * UA, 500 * UA, 300 * UA)
    assert {name: value / UA for name, value in parts.items()} == pytest.approx(
        {"leakage": 300, "clock": 200, "data": 290})
    assert sum(parts.values()) / UA == pytest.approx(790)


@pytest.mark.parametrize("idd, held", [(500, 790), (790, 500)])
def test_split_takes_the_runs_in_their_places(idd, held):
    parts = power.split(idd * UA, held * UA, 300 * UA)
    assert parts["clock"] / UA == pytest.approx(held - 300)
    assert parts["data"] / UA == pytest.approx(idd - held)


@pytest.mark.parametrize("idd, held, static, message", [
    (790 * UA, 300 * UA, 300 * UA, "not more than the leakage"),
    (790 * UA, 299 * UA, 300 * UA, "not more than the leakage"),
    (790 * UA, 500 * UA, 0.0, "not a supply current"),
    (math.inf, 500 * UA, 300 * UA, "not a number"),
    (790 * UA, math.nan, 300 * UA, "not a number")])
def test_garbled_split_inputs_fail(idd, held, static, message):
    with pytest.raises(Failure, match=message):
        power.split(idd, held, static)


# HAND ESTIMATE

def test_clock_estimate_arithmetic():
    capacitance, current = power.clock_estimate(400 * FF, 80.0, 1.32)
    assert capacitance / FF == pytest.approx(400 + 80 * 8.4)
    assert current / UA == pytest.approx(1072e-15 * 1.32 * 100e6 / UA)


@pytest.mark.parametrize("ratio, agrees", [(2.0, False), (0.5, False), (1.5 * 1.001, False), (1.499, True),
                                           (2 / 3 * 0.999, False), (0.667, True), (1.0, True)])
def test_agreement_catches_a_factor_of_two(ratio, agrees):
    found, verdict = power.agreement(ratio * 100 * UA, 100 * UA)
    assert found == pytest.approx(ratio)
    assert verdict is agrees


@pytest.mark.parametrize("simulated, estimate", [(200 * UA, 100 * UA), (100 * UA, 200 * UA)])
def test_agreement_is_simulated_over_estimate_in_either_order(simulated, estimate):
    ratio, agrees = power.agreement(simulated, estimate)
    assert ratio == pytest.approx(simulated / estimate)
    assert not agrees


@pytest.mark.parametrize("simulated, estimate", [(math.nan, 100 * UA), (100 * UA, 0.0), (-100 * UA, 100 * UA),
                                                 (None, 100 * UA)])
def test_garbled_agreement_inputs_fail(simulated, estimate):
    with pytest.raises(Failure):
        power.agreement(simulated, estimate)


@pytest.mark.parametrize("wiring, area, vdd", [(0.0, 80.0, 1.32), (400 * FF, -1.0, 1.32), (400 * FF, 80.0, math.nan)])
def test_garbled_estimate_inputs_fail(wiring, area, vdd):
    with pytest.raises(Failure):
        power.clock_estimate(wiring, area, vdd)


# NETLISTS

def text(case):
    return (CASES / case).read_text()


def test_clock_capacitance_counts_each_capacitor_once():
    # CLK to ckb sits on both nets; VSS to CLK is written the other way round
    found = power.capacitors(text("strip_power_extracted.spice"))
    assert power.net_capacitance(found, power.CLOCK_NETS) / FF == pytest.approx(1 + 2 + 3 + 4)
    assert power.net_capacitance(found, ["ckb"]) / FF == pytest.approx(3 + 4)


def test_net_without_a_capacitor_fails():
    found = power.capacitors(text("strip_power_extracted_no_ckb.spice"))
    with pytest.raises(Failure, match="no capacitor of the extracted strip has an end on net ckb"):
        power.net_capacitance(found, power.CLOCK_NETS)


def test_garbled_capacitor_fails():
    with pytest.raises(Failure, match="capacitor Cw3: '4q' is not a value"):
        power.capacitors(text("strip_power_extracted_garbled.spice"))


def test_capacitor_line_with_a_field_too_many_fails():
    with pytest.raises(Failure, match="capacitor line is garbled"):
        power.capacitors(text("strip_power_extracted.spice").replace("SWN[0] 0.5f", "SWN[0] 0.5f m=2"))


def test_extraction_without_the_strip_fails():
    with pytest.raises(Failure, match="holds no subcircuit dac8_strip"):
        power.capacitors(text("strip_power_extracted.spice").replace("dac8_strip", "other"))


def test_net_loads_count_coupling_at_both_ends_and_the_gates():
    found = power.capacitors(text("strip_power_extracted.spice"))
    loads = power.net_loads(found, power.devices(text("strip_power_extracted.spice")))
    assert loads["clk"] / FF == pytest.approx(1 + 2 + 3 + (0.18 + 1.05) * 8.4)
    assert loads["ckb"] / FF == pytest.approx(3 + 4 + (0.126 + 0.21) * 8.4)
    assert loads["swp[0]"] / FF == pytest.approx(0.5 + 47)
    assert loads["xlatch0_s"] / FF == pytest.approx(5)


def test_gate_area_on_the_clock_lines():
    # three buffer fingers on CLK, and XPK, XNK and XNT1 of the first flop on CKB; the second flop's
    # CKB is tied to VSS, and CK inside the flop is not the strip's clock
    area = power.gate_area(text("strip_power_schematic.spice"), power.CLOCK_NETS)
    assert area == pytest.approx(2 * 3 * 0.35 + 1.2 * 0.15 + 1.26 * 0.35 + 2 * 0.84 * 0.15)


def test_gate_area_of_one_net():
    assert power.gate_area(text("strip_power_schematic.spice"), ["clk"]) == pytest.approx(2 * 3 * 0.35 + 1.2 * 0.15)


@pytest.mark.parametrize("case, message", [
    ("strip_power_schematic_garbled.spice", "'0,84' is not a value"),
    ("strip_power_schematic_missing_leaf.spice", "wastile_clock_driver, which the netlist does not define"),
    ("strip_power_schematic_short_instance.spice", "joins 4 nets to the 5 ports")])
def test_garbled_schematic_fails(case, message):
    with pytest.raises(Failure, match=message):
        power.gate_area(text(case), power.CLOCK_NETS)


def test_net_with_no_gate_fails():
    with pytest.raises(Failure, match="no gate of dac8_strip sits on net q1"):
        power.gate_area(text("strip_power_schematic.spice"), ["CLK", "Q1"])


@pytest.mark.parametrize("net, kind", [("clk", "clock"), ("xreg3_ck", "clock"), ("xreg3_mb", "register"),
                                       ("q7", "register"), ("t2", "decoders"), ("xrow_o3", "decoders"),
                                       ("onb12", "cell logic and delays"), ("xlogic4_oni", "cell logic and delays"),
                                       ("xlatch18_e1", "latches"), ("swn[18]", "switch outputs"), ("d[3]", None),
                                       ("vdd", None)])
def test_net_classes(net, kind):
    assert power.net_class(net) == kind


def test_net_in_no_class_fails():
    with pytest.raises(Failure, match="net xmystery_1 of the extracted strip is in no class"):
        power.net_class("xmystery_1")


def test_probe_names():
    assert power.probe_name("swp[3]") == "v(swp3)"
    assert power.probe_name("clk") == "v(clk)"
    assert power.probe_name("xlatch0_s") == "v(x1.xlatch0_s)"


# SWITCHING BY CLASS

def pulse_wave(time, rises):
    wave = np.zeros(time.size)
    for moment in rises:
        wave[(time >= moment) & (time < moment + 2 * NS)] = VDD
    return wave


def test_switching_counts_rises_inside_the_whole_periods():
    time = np.arange(0.0, 62.5 * NS, 10e-12)
    columns = {"time": time,
               "v(x1.xlatch0_s)": pulse_wave(time, [12 * NS, 25 * NS, 45 * NS, 60 * NS]),
               "v(x1.q0)": pulse_wave(time, [30 * NS])}
    loads = {"xlatch0_s": 10 * FF, "q0": 4 * FF, "d[0]": 100 * FF}
    found = power.switching(columns, loads, VDD)
    window = 40 * NS
    assert found["latches"] == (1, pytest.approx(10 * FF), 2, pytest.approx(10 * FF * VDD * 2 / window))
    assert found["register"] == (1, pytest.approx(4 * FF), 1, pytest.approx(4 * FF * VDD / window))
    assert found["clock"] == (0, 0.0, 0, 0.0)


def test_switching_of_a_net_that_was_not_recorded_fails():
    time = np.arange(0.0, 62.5 * NS, 10e-12)
    with pytest.raises(Failure, match=r"no column v\(x1.q0\)"):
        power.switching({"time": time}, {"q0": 4 * FF}, VDD)
