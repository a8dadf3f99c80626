import pytest

from wastile import bias_report
from wastile.spice import Failure

GOOD = {"unary_error_pct": -0.5, "stack_error_pct": -0.9, "stack_worst_depth": 16, "fs_error_pct": -0.5,
        "idd_bias_ua": 135.0, "iref_v": 0.6}


def write_point(folder, name, values):
    log = folder / "spec" / "currents" / name / "command.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text("".join(f"{key} = {value}\n" for key, value in values.items()))
    return log


def twenty(folder, changes=None):
    for process in ("tt", "ss", "ff", "sf", "fs"):
        for temp in (-40, 125):
            for vdd in (1.08, 1.32):
                name = f"{process}_temp_{temp}_vdd_{vdd}"
                values = dict(GOOD)
                values.update((changes or {}).get(name, {}))
                write_point(folder, name, values)


def test_twenty_points_are_read(tmp_path):
    twenty(tmp_path)
    runs = bias_report.read_runs(tmp_path)
    assert len(runs) == 20
    assert runs[("fs", 1.32, 125.0)]["idd_bias_ua"] == 135.0


def test_nineteen_points_fail(tmp_path):
    twenty(tmp_path)
    (tmp_path / "spec/currents/tt_temp_-40_vdd_1.08/command.log").unlink()
    with pytest.raises(Failure, match="19 corner points"):
        bias_report.read_runs(tmp_path)


def test_a_missing_figure_fails(tmp_path):
    values = dict(GOOD)
    del values["iref_v"]
    log = write_point(tmp_path, "tt_temp_27_vdd_1.2", values)
    with pytest.raises(Failure, match="iref_v"):
        bias_report.read_point(log)


def test_a_garbled_figure_fails(tmp_path):
    log = write_point(tmp_path, "tt_temp_27_vdd_1.2", dict(GOOD, fs_error_pct="1.2.3"))
    with pytest.raises(Failure, match="garbled"):
        bias_report.read_point(log)


def test_a_figure_that_is_not_finite_fails(tmp_path):
    log = write_point(tmp_path, "tt_temp_27_vdd_1.2", dict(GOOD, unary_error_pct="nan"))
    with pytest.raises(Failure, match="not finite"):
        bias_report.read_point(log)


def test_a_folder_that_names_no_point_fails(tmp_path):
    write_point(tmp_path, "somewhere", GOOD)
    with pytest.raises(Failure, match="names no corner point"):
        bias_report.read_runs(tmp_path)


@pytest.mark.parametrize("first, second", [(-1.2, 0.8), (0.8, -1.2)])
def test_the_largest_magnitude_is_picked_in_both_orders(tmp_path, first, second):
    twenty(tmp_path, {"ss_temp_125_vdd_1.08": {"stack_error_pct": first},
                      "fs_temp_125_vdd_1.32": {"stack_error_pct": second}})
    point, value = bias_report.worst(bias_report.read_runs(tmp_path), "stack_error_pct")
    assert value == -1.2
    assert point == (("ss", 1.08, 125.0) if first == -1.2 else ("fs", 1.32, 125.0))


@pytest.mark.parametrize("value, met", [(0.99, "yes"), (1.01, "no"), (-1.01, "no")])
def test_a_target_just_inside_and_just_past(tmp_path, value, met):
    twenty(tmp_path, {"fs_temp_125_vdd_1.32": {"unary_error_pct": value}})
    lines = bias_report.summary(bias_report.read_runs(tmp_path))
    row = next(line for line in lines if line.startswith("| unary_error_pct"))
    assert row.endswith(f"| {met} |")
