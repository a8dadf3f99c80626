import math
from pathlib import Path

import numpy as np
import pytest

from wastile import sizing
from wastile import sizing_study
from wastile.spice import Failure

CASES = Path(__file__).resolve().parents[1] / "cases"
UNIT = Path(__file__).resolve().parents[2] / "cells" / "wastile_unit.spice"


def read_stack(name):
    return sizing.stack_figures(sizing.read_values((CASES / name).read_text(), ["base", "rout"]))


# LITERATURE EXAMPLES

def test_rout_example_hand_calculation():
    # 1024 x 50 ohm / (4 x 0.001)
    assert sizing.rout_example() == pytest.approx(12.8e6, rel=1e-12)


def test_rout_example_exact_solution_is_near_the_closed_form():
    exact = sizing.rout_needed(1024, 50.0, False, inl=1024 * 1e-3)
    assert exact == pytest.approx(12.8e6, rel=0.02)
    assert exact != pytest.approx(12.8e6 / 2, rel=0.2)


def test_area_example_hand_calculation():
    # sigma(I)/I = 2 x 0.5 / sqrt(1024) = 1/32; one source: sigma(VT) = Vov / 64 = 3.125 mV
    area = sizing.area_example()
    assert area["sigma_current"] == pytest.approx(1 / 32)
    assert area["single_um2"] == pytest.approx((6 / 3.125) ** 2, rel=1e-9)
    assert area["pair_um2"] == pytest.approx((6 / (3.125 * math.sqrt(2))) ** 2, rel=1e-9)
    assert round(area["pair_um2"], 1) == 1.8


def test_single_ended_rout_closed_form_and_exact():
    # 250 ohm x 255^2 / (4 x 0.5) = 8.128 Mohm for an LSB source
    closed = sizing.rout_closed_form(255, 250.0, False)
    assert closed == pytest.approx(250 * 255 ** 2 / 2, rel=1e-12)
    assert sizing.rout_needed(255, 250.0, False) == pytest.approx(closed, rel=0.03)


def test_differential_rout_exact_against_the_cubic_term():
    closed = sizing.rout_closed_form(255, 250.0, True)
    exact = sizing.rout_needed(255, 250.0, True)
    # the closed form keeps the cubic term only; the next odd term shifts the answer by about 10 %
    assert exact == pytest.approx(closed, rel=0.15)
    # the differential output needs far less than the single-ended one
    assert exact < sizing.rout_needed(255, 250.0, False) / 10


def test_differential_rout_approaches_the_cubic_term_for_a_small_inl():
    # a tighter target needs a larger resistance, so the next odd term fades and only the cubic one is left
    closed = sizing.rout_closed_form(255, 250.0, True, inl=0.005)
    assert sizing.rout_needed(255, 250.0, True, inl=0.005) == pytest.approx(closed, rel=0.02)


def test_rout_inl_grows_when_the_resistance_falls():
    assert sizing.rout_inl(1e6, 255, 250.0, False) > sizing.rout_inl(1e7, 255, 250.0, False)
    assert sizing.rout_inl(1e15, 255, 250.0, True) < 1e-6


# DESIGN PROCEDURE

def test_unary_sigma_limit_hand_calculation():
    # 2 x 1.3581 x (4 sigma) x sqrt(256) / 2 = 0.5
    assert sizing.unary_sigma_limit() == pytest.approx(0.5 / (2 * 1.3581 * 4 * 16 / 2), rel=1e-12)


def test_sizing_just_past_the_target_fails_and_just_inside_passes():
    limit = sizing.unary_sigma_limit()
    assert sizing.meets_target(limit * 1.001)[0] is False
    assert sizing.meets_target(limit * 0.999)[0] is True


def test_area_for_sigma_hand_calculation():
    # gm/Id 10 /V, A_VT 3.4 mV um, 0.4 %: (10 x 3.4e-3 / 4e-3)^2 = 72.25 um2
    assert sizing.area_for_sigma(4e-3, 10.0, 3.4e-3) == pytest.approx(72.25)


def test_row_pass_probability_hand_calculation():
    p = 0.95
    binomial_sum = sum(math.comb(40, k) * p ** k * (1 - p) ** (40 - k) for k in (38, 39, 40))
    assert sizing_study.row_pass_probability(p) == pytest.approx(binomial_sum, rel=1e-9)
    assert sizing_study.row_pass_probability(1.0) == pytest.approx(1.0)


# MONTE CARLO

def ideal_weights():
    return np.full((1, 15), 16.0), np.array([[8.0, 4.0, 2.0, 1.0]])


def test_ideal_weights_give_no_inl():
    inl, dnl = sizing.linearity(sizing.converter_levels(*ideal_weights()))
    assert np.max(np.abs(inl)) < 1e-12
    assert np.max(np.abs(dnl)) < 1e-12


def test_one_unary_cell_high_hand_calculation():
    unary, binary = ideal_weights()
    unary[0, 0] = 16.5
    inl, _ = sizing.linearity(sizing.converter_levels(unary, binary))
    # code 16: 16.5 / (255.5 / 255) - 16
    assert inl[0, 16] == pytest.approx(16.5 * 255 / 255.5 - 16)


def test_binary_bits_in_order():
    unary, binary = ideal_weights()
    binary[0, 0] = 9.0     # D[3]
    levels = sizing.converter_levels(unary, binary)
    assert levels[0, 8] == 9.0
    assert levels[0, 1] == 1.0


def test_linearity_refuses_a_flat_sample():
    with pytest.raises(Failure):
        sizing.linearity(np.zeros((1, 256)))


def test_converter_levels_refuse_a_wrong_count():
    with pytest.raises(Failure):
        sizing.converter_levels(np.full((1, 14), 16.0), np.array([[8.0, 4.0, 2.0, 1.0]]))


def test_yield_falls_with_mismatch_and_margin_brackets_the_target():
    model = sizing.MismatchModel(4000, 5)
    ideal = {d: 1.0 for d in sizing.COPIES}
    small = model.yields(0.002, 0.0, ideal)
    large = model.yields(0.02, 0.0, ideal)
    assert small["inl"] > 0.999 and large["inl"] < 0.5
    sigma = 0.004
    margin = model.margin(sigma, 0.0, ideal, steps=14)
    above = model.yields(sigma * margin * 1.02, 0.0, ideal)
    below = model.yields(sigma * margin * 0.98, 0.0, ideal)
    assert min(below["inl"], below["dnl"]) >= 0.95
    assert min(above["inl"], above["dnl"]) < 0.95


def test_monte_carlo_limit_agrees_with_the_design_procedure():
    model = sizing.MismatchModel(4000, 9)
    limit = sizing.unary_sigma_limit()
    found = model.margin(limit, 0.0, {d: 1.0 for d in sizing.COPIES}, steps=14) * limit
    assert found == pytest.approx(limit, rel=0.1)


def test_copy_mismatch_costs_yield():
    model = sizing.MismatchModel(4000, 5)
    ideal = {d: 1.0 for d in sizing.COPIES}
    assert model.yields(0.004, 0.05, ideal)["dnl"] < model.yields(0.004, 0.0, ideal)["dnl"]


# A_VT

def synthetic_groups(constant, geometries, count=2000, seed=3):
    generator = np.random.default_rng(seed)
    return [(w, l, generator.standard_normal(count) * constant / math.sqrt(w * l)) for w, l in geometries]


def test_fit_recovers_a_known_constant():
    fit = sizing.fit_avt(synthetic_groups(4.7e-3, [(1, 1), (2, 1), (4, 2), (8, 2.5)]))
    low, high = fit["pair_interval"]
    assert low < 4.7e-3 < high
    assert fit["single"] == pytest.approx(fit["pair"] / math.sqrt(2))


def test_fit_needs_three_geometries():
    with pytest.raises(Failure):
        sizing.fit_avt(synthetic_groups(4.7e-3, [(1, 1), (2, 1)]))


def test_fit_refuses_a_value_that_is_not_finite():
    groups = synthetic_groups(4.7e-3, [(1, 1), (2, 1), (4, 2)])
    groups[1][2][5] = np.nan
    with pytest.raises(Failure):
        sizing.fit_avt(groups)


def test_sigma_interval_brackets_and_narrows():
    low, high = sizing.sigma_interval(1.0, 300)
    assert 0.9 < low < 1.0 < high < 1.1
    low_small, high_small = sizing.sigma_interval(1.0, 30)
    assert low_small < low and high_small > high


def test_kit_sigma_for_the_unit_finger_hand_calculation():
    # 3.356 mV um / sqrt(20 um2), times the model's factor at W = 8, L = 2.5
    factor = (0.008 * 8 / 2.5 + 0.992) * (0.035 * 7 / 8 + 0.965) * (0.001 * 56 / 20 + 0.999)
    assert sizing.kit_sigma_vt("nfet_01v8", 8, 2.5, 3.356e-3) == pytest.approx(3.356e-3 / math.sqrt(20) * factor)
    assert sizing.kit_sigma_vt("nfet_01v8_lvt", 8, 2.5, 5.456e-3) == pytest.approx(5.456e-3 / math.sqrt(20))


def test_pair_differences_of_a_pfet_compare_source_gate_voltages():
    values = {"v(ga0)": 1.0, "v(gb0)": 1.1}
    assert sizing.pair_differences(values, "pfet_01v8_lvt", 1)[0] == pytest.approx(0.1)
    assert sizing.pair_differences(values, "nfet_01v8", 1)[0] == pytest.approx(-0.1)


# WORST CORNER

def test_worst_picks_the_largest_magnitude_in_both_orders():
    rows = [{"point": "a", "x": 0.3}, {"point": "b", "x": -0.5}, {"point": "c", "x": 0.4}]
    assert sizing.worst(rows, "x")["point"] == "b"
    assert sizing.worst(rows[::-1], "x")["point"] == "b"


def test_least_picks_the_smallest_in_both_orders():
    rows = [{"point": "a", "margin": 1.4}, {"point": "b", "margin": 1.2}]
    assert sizing.least(rows, "margin")["point"] == "b"
    assert sizing.least(rows[::-1], "margin")["point"] == "b"


def test_worst_weight_in_both_orders_and_signs():
    assert sizing.worst_weight({2: -0.004, 16: 0.006}) == (16, 0.006)
    assert sizing.worst_weight({16: 0.006, 2: -0.004}) == (16, 0.006)
    assert sizing.worst_weight({2: -0.007, 16: 0.006}) == (2, -0.007)
    assert sizing.worst_weight({16: 0.006, 2: -0.007}) == (2, -0.007)


def test_worst_refuses_a_missing_value():
    with pytest.raises(Failure):
        sizing.worst([{"point": "a", "x": 0.3}, {"point": "b"}], "x")
    with pytest.raises(Failure):
        sizing.worst([], "x")


# STACKS

def shares(scale16=1.0, scale_all=1.0):
    currents = {1: 64e-6, 2: 32e-6, 4: 16e-6, 8: 8e-6, 16: 4e-6 * scale16}
    return {d: c * scale_all for d, c in currents.items()}


def test_exact_shares_give_no_error():
    result = sizing.stack_errors(shares())
    assert result["full_scale"] == pytest.approx(1.02e-3)
    assert all(abs(e) < 1e-12 for e in result["share_errors"].values())


def test_share_error_of_a_high_stack_hand_calculation():
    result = sizing.stack_errors(shares(scale16=1.02))
    full = 1.02e-3 + 0.08e-6
    assert result["share_errors"][16] == pytest.approx(4.08e-6 / full / (1 / 255) - 1)
    assert result["share_errors"][16] > 0 and result["share_errors"][1] < 0


def stack_row(weight, full):
    return {"share_errors": {1: 0.0, 2: 0.0, 4: 0.0, 8: 0.0, 16: weight}, "full_scale_error": full}


def test_stack_limits_just_past_and_just_inside():
    rows = {"in": stack_row(0.0099, 0.0499), "weight": stack_row(-0.0101, 0.0), "full": stack_row(0.0, 0.0501)}
    assert sizing.stack_misses(rows) == ["weight", "full"]


def test_stack_output_read_hand_calculation():
    result = read_stack("sizing_stack.out")
    assert result["rout"] == pytest.approx(0.01 / 5e-9, rel=1e-6)
    assert result["bias_current"] == pytest.approx(134e-6)
    assert result["copy_vdsat"] == pytest.approx(0.13)
    assert result["full_scale_error"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("name", ["sizing_stack_garbled.out", "sizing_stack_nan.out",
                                  "sizing_stack_repeated_plot.out", "sizing_stack_missing.out", "sizing_empty.out"])
def test_bad_ngspice_output_fails(name):
    with pytest.raises(Failure):
        read_stack(name)


def test_stack_refuses_a_zero_current():
    currents = shares()
    currents[8] = 0.0
    with pytest.raises(Failure):
        sizing.stack_errors(currents)


# DRAWN CELL

def test_drawn_unit_is_read_from_the_leaf_netlist():
    unit = sizing.drawn_unit(UNIT)
    assert unit["source"]["model"] == "sky130_fd_pr__nfet_01v8"
    assert unit["switch"]["model"] == "sky130_fd_pr__nfet_01v8_lvt"
    assert unit["source"]["fingers"] >= 1


@pytest.mark.parametrize("name", ["sizing_unit_no_source.spice", "sizing_unit_garbled.spice"])
def test_bad_unit_netlist_fails(name):
    with pytest.raises(Failure):
        sizing.drawn_unit(CASES / name)


def test_decks_draw_every_finger_on_its_own():
    unit = sizing.drawn_unit(UNIT)
    deck = sizing.stack_deck(("tt", 1.2, 27), unit, {"w": 8, "l": 4})
    assert " m=" not in deck
    assert deck.count("sky130_fd_pr__nfet_01v8 ") == unit["source"]["fingers"]


def test_no_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(Failure):
        sizing.library()


# CHOICE OF SIZES

HEADROOM_POINT = ("ss", 1.08, -40)


def choice_inputs(margins, tail=0.3, vdsat=0.15, weight=0.0):
    """margins maps (copy, unit length) to the worst margin of that pair."""
    copies = sorted({copy for copy, _ in margins})
    lengths = sorted({length for _, length in margins})
    stacks = {copy: {HEADROOM_POINT: dict(stack_row(weight, 0.0), tail=tail)} for copy in copies}
    devices = {HEADROOM_POINT: [{"device": "nfet_01v8", "l": length, "vdsat": vdsat} for length in lengths]}
    table = [{"copy": copy, "unit_l": length, "margin": margin, "unit_area": 32 * length, "point": HEADROOM_POINT}
             for (copy, length), margin in margins.items()]
    return copies, lengths, {"table": table}, stacks, devices


def choose(monkeypatch, margins, **options):
    copies, lengths, sizes, stacks, devices = choice_inputs(margins, **options)
    monkeypatch.setattr(sizing_study, "COPY_SIZES", tuple(copies))
    monkeypatch.setattr(sizing_study, "UNIT_LENGTHS", tuple(lengths))
    return sizing_study.choose(sizes, stacks, devices)


def test_choice_takes_the_smallest_pair_that_meets_the_margin(monkeypatch):
    target = sizing_study.MARGIN_TARGET
    margins = {((8, 4), 2.5): target - 0.001, ((8, 4), 3.0): target + 0.001, ((8, 4), 4.0): target + 0.5}
    chosen = choose(monkeypatch, margins)
    assert (chosen[1], chosen[2]) == ((8, 4), 3.0)


def test_choice_is_the_same_whatever_the_order_of_the_candidates(monkeypatch):
    target = sizing_study.MARGIN_TARGET
    margins = {((16, 8), 2.5): target + 0.1, ((16, 8), 3.0): target - 0.1,
               ((8, 4), 2.5): target - 0.1, ((8, 4), 3.0): target + 0.1}
    forward = choose(monkeypatch, margins)
    backward = choose(monkeypatch, dict(reversed(list(margins.items()))))
    # 67 copy units of 32 um2 and 76 sources of 96 um2 (9440 um2) against 67 of 128 um2 and 76 of 80 um2
    assert (forward[1], forward[2]) == (backward[1], backward[2]) == ((8, 4), 3.0)


def test_choice_refuses_headroom_just_short(monkeypatch):
    margins = {((8, 4), 3.0): 2.0}
    target = sizing_study.HEADROOM_TARGET
    assert choose(monkeypatch, margins, tail=0.15 + target - 0.001) is None
    assert choose(monkeypatch, margins, tail=0.15 + target + 0.001) is not None


def test_choice_refuses_a_copy_unit_whose_stacks_miss(monkeypatch):
    margins = {((8, 4), 3.0): 2.0}
    assert choose(monkeypatch, margins, weight=0.0101) is None
    assert choose(monkeypatch, margins, weight=0.0099) is not None


# OPERATING POINTS

def test_unit_pairs_hand_calculation():
    base = {"i(vaa0)": 64.64e-6, "i(vab0)": 63.36e-6}
    shift = {name: value * 1.01 for name, value in base.items()}
    result = sizing.unit_pair_figures({"base": base, "shift": shift}, 1)
    assert result["differences"][0] == pytest.approx(0.02)
    assert result["sigma_single"] == pytest.approx(0.02 / math.sqrt(2))
    assert result["gm_id"] == pytest.approx(10.0)


def test_unit_pairs_missing_a_current_fail():
    base = {"i(vaa0)": 64e-6}
    with pytest.raises(Failure):
        sizing.unit_pair_figures({"base": base, "shift": base}, 1)


def test_unit_pairs_with_a_dead_source_fail():
    base = {"i(vaa0)": 64e-6, "i(vab0)": 0.0}
    with pytest.raises(Failure):
        sizing.unit_pair_figures({"base": base, "shift": base}, 1)


def test_device_without_current_fails():
    candidate = [{"device": "nfet_01v8", "w": 8, "l": 3, "fingers": 4, "current": 64e-6}]
    instance = "@m.xm0f0.msky130_fd_pr__nfet_01v8"
    values = {f"{instance}[gm]": 1e-4, f"{instance}[id]": 0.0, f"{instance}[vdsat]": 0.15,
              f"{instance}[vth]": 0.6, "v(g0)": 0.78}
    with pytest.raises(Failure):
        sizing.device_figures({"nominal": values}, candidate, 1.08)
    values[f"{instance}[id]"] = 1.6e-5
    row = sizing.device_figures({"nominal": values}, candidate, 1.08)[0]
    assert row["gm_id"] == pytest.approx(6.25)
    assert row["overdrive"] == pytest.approx(0.18)
