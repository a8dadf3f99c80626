import math
from pathlib import Path

import numpy as np
import pytest

from test_strip_bench import HIGH_TIME, HOLD, PORTS, REGISTERS, SETUP, TABLE, ModelStrip, write_record
from wastile import strip_bench as bench
from wastile import strip_step_study as study
from wastile.spice import Failure
from wastile.strip_table import INDICES

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
NS = 1e-9
PS = 1e-12
VDD = 1.2
STATED = (SETUP, HOLD, HIGH_TIME)


# TIMING COMPARISON

def timing(delay=0.0, level=0.0, current=376.0, clk_to_switch=0.59, crossing=0.86, moves=None, errors=0):
    """A timing result with crossings of pairs 7 and 15 after edges 1 and 2, each moved by moves[key]."""
    moves = moves or {}
    base = {(1, 7): 22.6, (1, 15): 22.61, (2, 15): 32.6, (2, 7): 32.58}
    crossings = {(edge, pair): [] for edge in (1, 2, 3, 4) for pair in range(INDICES)}
    for key, moment in base.items():
        crossings[key] = [(moment * NS + delay + moves.get(key, 0.0), 0.86 * VDD)]
    return {"figures": {"code_errors": errors, "clk_to_switch_ns": clk_to_switch + delay / NS,
                        "crossing": crossing + level, "idd_ua": current},
            "crossings": crossings}


def verdicts(rows):
    return {row[0]: row[5] for row in rows}


def test_equal_runs_pass():
    assert all(verdicts(study.timing_rows(timing(), timing())).values())


@pytest.mark.parametrize("move, passes", [(1.999 * PS, True), (2.001 * PS, False), (-2.001 * PS, False)])
def test_pair_crossing_time_at_the_limit(move, passes):
    rows = study.timing_rows(timing(), timing(moves={(2, 15): move}))
    assert verdicts(rows)["pair crossing time (ps)"] is passes


@pytest.mark.parametrize("moves", [{(1, 7): 0.5 * PS, (2, 7): 2.5 * PS}, {(1, 7): 2.5 * PS, (2, 7): 0.5 * PS}])
def test_worst_crossing_move_in_either_order(moves):
    worst, where, unmatched = study.worst_crossing_move(timing()["crossings"], timing(moves=moves)["crossings"])
    assert worst == pytest.approx(2.5 * PS)
    assert where == max(moves, key=moves.get)
    assert unmatched == []


@pytest.mark.parametrize("first, second", [("reference", "chosen"), ("chosen", "reference")])
def test_crossing_move_is_the_same_both_ways(first, second):
    runs = {"reference": timing(), "chosen": timing(moves={(1, 15): 3 * PS})}
    worst, where, _ = study.worst_crossing_move(runs[first]["crossings"], runs[second]["crossings"])
    assert (worst, where) == (pytest.approx(3 * PS), (1, 15))


def test_pair_that_crosses_in_one_run_only_misses():
    chosen = timing()
    chosen["crossings"][(3, 8)] = [(42.6 * NS, 0.8 * VDD)]
    row = [row for row in study.timing_rows(timing(), chosen) if row[0] == "pair crossings"]
    assert len(row) == 1 and row[0][5] is False
    assert "pair 8 after edge 3" in row[0][3]


@pytest.mark.parametrize("delay, passes", [(1.999 * PS, True), (2.001 * PS, False)])
def test_clk_to_switch_at_the_limit(delay, passes):
    chosen = timing()
    chosen["figures"]["clk_to_switch_ns"] += delay / NS
    assert verdicts(study.timing_rows(timing(), chosen))["clk_to_switch_ns"] is passes


@pytest.mark.parametrize("level, passes", [(0.00199, True), (0.00201, False), (-0.00201, False)])
def test_crossing_level_at_the_limit(level, passes):
    assert verdicts(study.timing_rows(timing(), timing(level=level)))["crossing (of VDD)"] is passes


@pytest.mark.parametrize("current, passes", [(376 * 1.00999, True), (376 * 1.01001, False), (376 * 0.98999, False)])
def test_idd_at_the_limit(current, passes):
    assert verdicts(study.timing_rows(timing(), timing(current=current)))["idd_ua"] is passes


def test_code_errors_must_be_equal():
    assert verdicts(study.timing_rows(timing(), timing(errors=1)))["code_errors"] is False


@pytest.mark.parametrize("name", ["clk_to_switch_ns", "crossing", "idd_ua"])
def test_missing_figure_fails(name):
    chosen = timing()
    chosen["figures"][name] = None
    with pytest.raises(Failure, match="cannot compare"):
        study.timing_rows(timing(), chosen)


def test_figure_that_is_not_finite_fails():
    with pytest.raises(Failure, match="cannot compare"):
        study.timing_rows(timing(current=math.nan), timing())


def test_runs_of_other_windows_fail():
    chosen = timing()
    del chosen["crossings"][(4, 18)]
    with pytest.raises(Failure, match="different windows"):
        study.timing_rows(timing(), chosen)


# TIMING RECORDS

def model_record(tmp_path, name, **settings):
    model = ModelStrip()
    for key, value in settings.items():
        setattr(model, key, value)
    return write_record(tmp_path / name, model.columns(SETUP, HOLD, HIGH_TIME))


def test_records_of_the_model_strip_compare(tmp_path):
    reference = study.timing_result(model_record(tmp_path, "a.txt"), VDD, STATED, TABLE, 10 * PS)
    chosen = study.timing_result(model_record(tmp_path, "b.txt", delay=0.5 * NS + 3 * PS), VDD, STATED, TABLE,
                                 25 * PS)
    rows = verdicts(study.timing_rows(reference, chosen))
    assert rows["pair crossing time (ps)"] is False
    assert rows["clk_to_switch_ns"] is False
    assert rows["crossing (of VDD)"] and rows["idd_ua"] and rows["code_errors"]


def test_missing_record_fails(tmp_path):
    with pytest.raises(Failure, match="none.txt"):
        study.timing_result(tmp_path / "none.txt", VDD, STATED, TABLE, 25 * PS)


def test_garbled_record_fails(tmp_path):
    path = model_record(tmp_path, "a.txt")
    lines = path.read_text().splitlines()
    lines[100] = lines[100][:40]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(Failure, match="line 101 is garbled"):
        study.timing_result(path, VDD, STATED, TABLE, 25 * PS)


def test_record_in_which_no_pair_crosses_fails(tmp_path):
    path = model_record(tmp_path, "a.txt", stuck={(edge, pair) for edge in range(6) for pair in range(INDICES)})
    with pytest.raises(Failure, match="no pair crosses"):
        study.timing_result(path, VDD, STATED, TABLE, 25 * PS)


# TRUTH COMPARISON

def truth(moves=None, errors=0):
    """A truth result of three codes whose SWP levels move by moves[(code, index)] (V)."""
    moves = moves or {}
    levels = {}
    for code in (0, 16, 240):
        swp = np.array([VDD * on for on in TABLE[code]], dtype=float)
        for (moved, index), move in moves.items():
            if moved == code:
                swp[index] += move
        levels[code] = (swp, VDD - np.array([VDD * on for on in TABLE[code]], dtype=float))
    return {"errors": errors, "levels": levels, "seconds_per_code": 1.2}


@pytest.mark.parametrize("move, passes", [(0.00199 * VDD, True), (0.00201 * VDD, False), (-0.00201 * VDD, False)])
def test_output_level_at_the_limit(move, passes):
    rows = study.truth_rows(truth(), truth({(16, 3): move}), VDD)
    assert verdicts(rows)["switch output level (of VDD)"] is passes


@pytest.mark.parametrize("moves", [{(0, 2): 1e-3, (240, 17): 4e-3}, {(0, 2): 4e-3, (240, 17): 1e-3}])
def test_worst_level_move_in_either_order(moves):
    worst, where = study.worst_level_move(truth()["levels"], truth(moves)["levels"])
    code, index = max(moves, key=moves.get)
    assert worst == pytest.approx(4e-3)
    assert where == (code, f"SWP[{index}]")


def test_truth_errors_must_be_equal():
    assert verdicts(study.truth_rows(truth(), truth(errors=2), VDD))["truth_errors"] is False


def test_truth_runs_of_other_codes_fail():
    chosen = truth()
    del chosen["levels"][240]
    with pytest.raises(Failure, match="different codes"):
        study.truth_rows(truth(), chosen, VDD)


def test_truth_level_that_is_not_finite_fails():
    with pytest.raises(Failure, match="cannot compare"):
        study.truth_rows(truth(), truth({(0, 0): math.nan}), VDD)


def test_truth_output_that_is_garbled_fails():
    with pytest.raises(Failure, match="garbled"):
        study.truth_result((CASES / "strip_truth_garbled.out").read_text(), [0], REGISTERS, VDD, TABLE)


def test_truth_output_without_a_code_fails():
    with pytest.raises(Failure, match="no operating point for code 16"):
        study.truth_result((CASES / "strip_truth_garbled.out").read_text().replace("1.2e+0x", "1.2e+00"), [0, 16],
                           REGISTERS, VDD, TABLE)


def test_truth_output_of_one_code_is_read():
    text = (CASES / "strip_truth_garbled.out").read_text().replace("1.2e+0x", "1.2e+00")
    result = study.truth_result(text, [0], REGISTERS, VDD, TABLE)
    assert result["errors"] == 0
    assert result["seconds_per_code"] == pytest.approx(1.5)


# DECKS AND DOCUMENT

def test_reference_truth_deck_is_the_one_before_the_study():
    codes = [0, 0x80]
    lines = study.reference_truth_deck("header.spice", "strip.spice", PORTS, VDD, codes, REGISTERS).splitlines()
    assert ".option noinit" in lines
    assert [line for line in lines if line.startswith(".ic")] == bench.register_lines(".ic", REGISTERS, VDD)
    assert lines.count("reset") == 2 and lines.count("tran 0.0010n 0.0010n") == 2
    assert "alterparam b7=1" in lines
    assert not [line for line in lines if line.startswith("Vq")]


def test_misses_are_counted_in_the_document():
    result = {"commit": "abc1234", "netlist": "strip.spice", "step": 25 * PS, "jobs": 3,
              "times": {"setup": 0.5, "hold": 0.5, "high": 4.5},
              "timing": study.timing_rows(timing(), timing(level=0.003)),
              "truth": study.truth_rows(truth(), truth(), VDD),
              "runs": {"timing reference": {"seconds": 200}, "timing chosen": {"seconds": 110},
                       "truth reference": {"seconds": 160, "seconds_per_code": 6.1},
                       "truth chosen": {"seconds": 40, "seconds_per_code": 1.2}}}
    assert [row[0] for row in study.misses(result)] == ["crossing (of VDD)"]
    text = study.document(result, "python/wastile/strip_step_study.py --folder f --doc d")
    assert "Generated by `python/wastile/strip_step_study.py --folder f --doc d` at commit abc1234" in text
    assert "1 of 7 comparisons miss their limit." in text
    assert "| crossing (of VDD) | 0.86000 | 0.86300 | 0.00300 | < 0.002 | miss |" in text
