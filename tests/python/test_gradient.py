import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from wastile import gradient
from wastile.gradient_study import closed_form_raster, compare_closed_form, read_table
from wastile.spice import Failure
from wastile.switch_order import read_map

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "python" / "wastile" / "gradient.py"
DIRECTIONS = ("0", "45", "90")
TILES_2X2 = {(0, 0): (-11.1, -8.7), (0, 1): (11.1, -8.7), (1, 0): (-11.1, 8.7), (1, 1): (11.1, 8.7)}


def figures_of(name, labels=DIRECTIONS):
    entries, currents, *_ = read_table(CASES / name)
    return gradient.figures(entries, {label: currents[label] for label in labels})


# FIGURES

def test_ratio_just_past_the_limit():
    result = figures_of("gradient_ratio_past.csv")
    assert result["centroid_ratio"] == pytest.approx(0.501, abs=1e-9)
    assert result["centroid_ratio"] > 0.5
    assert result["inl_raster_lsb"] == pytest.approx(0.004, abs=1e-12)


def test_ratio_just_inside_the_limit():
    result = figures_of("gradient_ratio_inside.csv")
    assert result["centroid_ratio"] == pytest.approx(0.499, abs=1e-9)
    assert result["centroid_ratio"] <= 0.5


@pytest.mark.parametrize("labels", [("0", "90"), ("90", "0")])
def test_worst_over_directions_in_either_order(labels):
    # the worst centroid INL comes from run 90 and the worst raster INL from run 0
    entries, currents, *_ = read_table(CASES / "gradient_ratio_mixed.csv")
    result = gradient.figures(entries, {label: currents[label] for label in labels})
    assert result["inl_centroid_lsb"] == pytest.approx(0.003, abs=1e-12)
    assert result["inl_raster_lsb"] == pytest.approx(0.004, abs=1e-12)
    assert result["centroid_ratio"] == pytest.approx(0.75, abs=1e-9)


def test_worst_over_directions_with_runs_exchanged():
    entries, currents, *_ = read_table(CASES / "gradient_ratio_mixed.csv")
    exchanged = {"0": currents["90"], "45": currents["45"], "90": currents["0"]}
    assert gradient.figures(entries, exchanged)["centroid_ratio"] == pytest.approx(0.75, abs=1e-9)


def test_no_raster_inl_fails():
    entries, currents, *_ = read_table(CASES / "gradient_ratio_mixed.csv")
    with pytest.raises(Failure, match="raster order shows no INL"):
        gradient.figures(entries, {"45": currents["45"]})


def test_no_direction_fails():
    entries, *_ = read_table(CASES / "gradient_ratio_mixed.csv")
    with pytest.raises(Failure, match="no gradient direction"):
        gradient.figures(entries, {})


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_current_not_finite_fails(value):
    currents = {tile: 6.4e-5 for tile in TILES_2X2}
    currents[1, 0] = value
    with pytest.raises(Failure, match="not finite"):
        gradient.worst_inl(currents, sorted(TILES_2X2))


def test_current_not_positive_fails():
    currents = {tile: -6.4e-5 for tile in TILES_2X2}
    with pytest.raises(Failure, match="not positive"):
        gradient.worst_inl(currents, sorted(TILES_2X2))


def test_orders_follow_the_map():
    centroid, raster = gradient.orders(read_map(CASES / "gradient_2x2.map"))
    assert centroid == [(0, 0), (1, 1), (0, 1), (1, 0)]
    assert raster == [(0, 0), (0, 1), (1, 0), (1, 1)]


# GRADIENT

def test_gradient_spans_two_millivolts_across_the_active_area():
    pitch = (22.2, 17.4)
    for angle in (0, 45, 90):
        gx, gy = gradient.gradient(angle, 16, 16, pitch)
        corners = [gx * x + gy * y for x in (0, 16 * pitch[0]) for y in (0, 16 * pitch[1])]
        assert max(corners) - min(corners) == pytest.approx(2e-3, rel=1e-9)
    assert gradient.gradient(0, 16, 16, pitch)[1] == 0
    assert gradient.gradient(90, 16, 16, pitch)[0] == 0


def test_closed_form_by_hand():
    # 4 x 4 on a unit pitch, 4 V over the height and gm/Id of 1 /V: each row is one tile step low,
    # so after two full rows the raster INL is C R^2 / 8 = 8 tile steps
    curve = closed_form_raster(4, 4, (1.0, 1.0), 90, 1.0, span=4.0)
    assert curve[8] == pytest.approx(8.0)
    assert np.max(np.abs(curve)) == pytest.approx(8.0)
    assert curve[0] == 0 and curve[16] == pytest.approx(0.0)
    # along the rows each row of C tiles peaks at C^2 / 8 = 2 steps, with the sign of the column step
    curve = closed_form_raster(4, 4, (1.0, 1.0), 0, 1.0, span=4.0)
    assert curve[2] == pytest.approx(2.0) and curve[6] == pytest.approx(2.0)


@pytest.mark.parametrize("angle", [0, 30, 45, 90])
def test_closed_form_against_a_direct_sum(angle):
    rows, cols, pitch, gm_id = 6, 5, (22.2, 17.4), 11.0
    gx, gy = gradient.gradient(angle, rows, cols, pitch)
    errors = [-gm_id * (gx * (c - (cols - 1) / 2) * pitch[0] + gy * (r - (rows - 1) / 2) * pitch[1])
              for r in range(rows) for c in range(cols)]
    direct = np.concatenate(([0.0], np.cumsum(errors)))
    assert np.allclose(closed_form_raster(rows, cols, pitch, angle, gm_id), direct, atol=1e-12)


def test_bench_at_tt_agrees_with_the_closed_form():
    entries, currents, rows, cols, pitch = read_table(CASES / "gradient_tt.csv")
    gm_id, rows_out = compare_closed_form(entries, currents, rows, cols, pitch)
    assert 2 < gm_id < 40
    for row in rows_out:
        assert math.copysign(1, row["bench_peak"]) == math.copysign(1, row["closed_peak"]), row
        assert row["deviation"] < 0.10, row


def scaled(currents, factor):
    mean = sum(currents.values()) / len(currents)
    return {tile: mean + factor * (value - mean) for tile, value in currents.items()}


def deviation_at_90(factor, run="90"):
    entries, recorded, rows, cols, pitch = read_table(CASES / "gradient_tt.csv")
    recorded = dict(recorded, **{"90": scaled(recorded[run], factor)})
    _, rows_out = compare_closed_form(entries, recorded, rows, cols, pitch)
    return next(row for row in rows_out if row["angle"] == 90)


@pytest.mark.parametrize("factor, caught", [(1.11, True), (1.09, False), (0.89, True), (0.91, False)])
def test_closed_form_comparison_limit(factor, caught):
    assert (deviation_at_90(factor)["deviation"] > 0.10) == caught


def test_closed_form_comparison_sees_a_reversed_sense():
    row = deviation_at_90(-1.0)
    assert math.copysign(1, row["bench_peak"]) != math.copysign(1, row["closed_peak"])


def test_closed_form_comparison_sees_exchanged_directions():
    assert deviation_at_90(1.0, run="0")["deviation"] > 0.5


# NETLIST

def test_every_tile_gets_a_shift_and_an_ammeter():
    text = (CASES / "gradient_2x2.spice").read_text()
    netlist, cell, ports = gradient.bench_netlist(text, TILES_2X2)
    assert cell == "array_2x2" and ports[:4] == ["OUTP", "OUTN", "VB", "VSS"]
    for r, c in TILES_2X2:
        assert f"Vshift_r{r}c{c} xr{r}c{c}_gradient_gate VB dc 0" in netlist
        assert f"Vsense_r{r}c{c} xr{r}c{c}_tail xr{r}c{c}_gradient_drain dc 0" in netlist
    assert "X48 xr0c1_gradient_drain xr0c1_gradient_gate VSS VSS" in netlist
    assert "X8 VSS xr0c0_gradient_gate xr0c0_gradient_drain VSS" in netlist
    assert "X11 VSS xr1c0_gradient_gate xr1c0_gradient_drain VSS" in netlist
    # the pair keeps the tail, and the dummy is dropped
    assert "X61 OUTP SWP[0] xr0c0_tail VSS" in netlist
    assert "\nX0 " not in netlist


@pytest.mark.parametrize("case, message", [
    ("gradient_2x2_missing_source.spice", "no source device found for 1 of 4 tiles, first row 1 col 0"),
    ("gradient_2x2_stray_source.spice", "does not list, first row 2 col 0"),
    ("gradient_2x2_extra_finger.spice", r"different numbers of source fingers: \[1, 2\]"),
    ("gradient_2x2_source_to_outn.spice", "X52 connects xr1c1_tail and OUTN"),
])
def test_bad_netlist_fails(case, message):
    with pytest.raises(Failure, match=message):
        gradient.bench_netlist((CASES / case).read_text(), TILES_2X2)


def test_netlist_without_subcircuit_fails():
    with pytest.raises(Failure, match="0 subcircuits"):
        gradient.bench_netlist("* nothing\n", TILES_2X2)


def test_unknown_port_fails():
    with pytest.raises(Failure, match="port VCAS"):
        gradient.instance_line("array_2x2", ["OUTP", "OUTN", "VB", "VCAS", "VSS"], lambda side, index: "on")


# NGSPICE OUTPUT

def printout(values, plots=("op1", "op2")):
    lines = []
    for label, plot in zip(("0", "plus"), plots):
        lines.append(f"run {label} {plot}")
        lines += [f"v.x1.vsense_r{r}c{c}#branch = {values.get((label, r, c), 6.4e-5):.6e}"
                  for r, c in sorted(TILES_2X2)]
    return "\n".join(lines)


def test_currents_are_read_by_run():
    currents = gradient.read_currents(printout({("plus", 1, 0): 6.5e-5}), TILES_2X2, ["0", "plus"])
    assert currents["plus"][1, 0] == pytest.approx(6.5e-5)
    assert currents["0"][1, 0] == pytest.approx(6.4e-5)


def test_empty_ngspice_output_fails():
    with pytest.raises(Failure, match="0 of 4 tile currents for run 0"):
        gradient.read_currents("", TILES_2X2, ["0"])


def test_missing_run_fails():
    with pytest.raises(Failure, match="run 45"):
        gradient.read_currents(printout({}), TILES_2X2, ["0", "45"])


def test_garbled_ngspice_line_fails():
    text = printout({}).replace("v.x1.vsense_r1c1#branch = 6.400000e-05", "v.x1.vsense_r1c1#branch = 6.4e-05x")
    with pytest.raises(Failure, match="garbled"):
        gradient.read_currents(text, TILES_2X2, ["0", "plus"])


def test_current_before_any_run_fails():
    with pytest.raises(Failure, match="garbled"):
        gradient.read_currents("v.x1.vsense_r0c0#branch = 6.4e-05\n" + printout({}), TILES_2X2, ["0"])


def test_repeated_plot_fails():
    with pytest.raises(Failure, match="run plus prints plot op1 of run 0"):
        gradient.read_currents(printout({}, plots=("op1", "op1")), TILES_2X2, ["0", "plus"])


def test_nan_current_fails():
    text = printout({}).replace("v.x1.vsense_r0c1#branch = 6.400000e-05", "v.x1.vsense_r0c1#branch = nan")
    with pytest.raises(Failure, match="not finite"):
        gradient.read_currents(text, TILES_2X2, ["0", "plus"])


def test_failing_ngspice_run_fails(tmp_path):
    (tmp_path / "broken.sp").write_text("broken deck\nM1 d g s b nokit_model w=1u l=1u\n.op\n.end\n")
    with pytest.raises(Failure, match="ngspice"):
        gradient.run_ngspice(tmp_path, "broken.sp")


# RECORDS AND THE COMMAND

def test_garbled_table_fails(tmp_path):
    path = tmp_path / "tiles.csv"
    path.write_text("run,row,col,index,x_um,y_um,current_a\n0,0,0,0,1.0,1.0,lots\n")
    with pytest.raises(Failure, match="line 2 is garbled"):
        read_table(path)


def run_command(tmp_path, map_path, **environment):
    env = {"PATH": "/usr/bin:/bin", "HOME": str(tmp_path)}
    env.update({key: str(value) for key, value in environment.items()})
    return subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.gds"), str(map_path)],
                          env=env, capture_output=True, text=True)


def test_command_outside_signoff_fails(tmp_path):
    result = run_command(tmp_path, CASES / "gradient_2x2.map")
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr
    assert " = " not in result.stdout


@pytest.mark.parametrize("map_name, message", [("map_garbled.map", "garbled"), ("gradient_2x2.map", "none.gds")])
def test_command_with_bad_input_fails(tmp_path, map_name, message):
    # a garbled map, then a good map with no layout
    result = run_command(tmp_path, CASES / map_name, SIGNOFF_DIR=tmp_path,
                         SIGNOFF_HEADER=tmp_path / "header.spice", SIGNOFF_NETLIST=CASES / "gradient_2x2.spice")
    assert result.returncode != 0
    assert message in result.stderr
    assert " = " not in result.stdout


@pytest.fixture(scope="module")
def array_4x4():
    subprocess.run(["make", "-s", "build/gds/array_4x4.gds"], cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    return ROOT / "build" / "gds" / "array_4x4.gds"


def test_tile_positions_of_a_built_array(array_4x4):
    positions, pitch = gradient.tile_positions(array_4x4, 4, 4)
    # four source fingers of L = 3 um make the tile 2 um wider than fingers of L = 2.5 um did
    assert pitch == pytest.approx((24.2, 17.4))
    assert positions[0, 0] == pytest.approx((-1.5 * 24.2, -1.5 * 17.4))
    assert positions[3, 1] == pytest.approx((-0.5 * 24.2, 1.5 * 17.4))


def test_layout_with_other_size_fails(array_4x4):
    with pytest.raises(Failure, match="holds 16 active tiles in 4 rows and 4 columns; the map has 2 x 2"):
        gradient.tile_positions(array_4x4, 2, 2)
