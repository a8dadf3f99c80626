import subprocess
import sys
from pathlib import Path

import pytest

from wastile import bias_bench as bench
from wastile import bias_study as study
from wastile.spice import Failure

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "python" / "wastile" / "bias_study.py"
VDD = 1.2
SUPPLY = 135e-6
IREF = 0.6
POINT = "tt_temp_27.0_vdd_1.2"
COMMAND = "cd /project && bash -e -o pipefail -c 'python3 python/wastile/bias_bench.py'\n"


# FIGURES

def figures(scales=None, supply=SUPPLY):
    """Figures as printed and read back, each source's current scaled by scales[depth]."""
    scales = scales or {}
    outp = {depth: nominal * scales.get(depth, 1.0) for depth, nominal in bench.NOMINAL.items()}
    outn = {depth: 0.0 for depth in bench.NOMINAL}
    lines = bench.printout(bench.figures(outp, outn, supply, IREF, VDD))
    return study.read_figures("\n".join(lines), "test")


def test_equal_runs_pass():
    rows = study.compare(figures(), figures())
    assert [name for name, *_ in rows] == ["unary", "stack_2", "stack_4", "stack_8", "stack_16", "full_scale",
                                           "bias_supply"]
    assert all(abs(difference) < 1e-4 for *_, difference in rows)


def test_currents_come_back_from_the_figures():
    found = study.currents(figures({1: 1.003, 8: 0.99}, supply=140e-6), "test")
    assert found["unary"] == pytest.approx(64e-6 * 1.003, rel=1e-6)
    assert found["stack_8"] == pytest.approx(8e-6 * 0.99, rel=1e-5)
    assert found["stack_16"] == pytest.approx(4e-6, rel=1e-5)
    assert found["full_scale"] == pytest.approx(1.02e-3 + 15 * 0.192e-6 - 0.08e-6, rel=1e-6)
    assert found["bias_supply"] == pytest.approx(140e-6, rel=1e-6)


@pytest.mark.parametrize("depth", list(bench.NOMINAL))
@pytest.mark.parametrize("scale, past", [(1.0049, False), (0.9951, False), (1.0051, True), (0.9949, True)])
def test_source_current_at_the_limit(depth, scale, past):
    extracted = figures({depth: scale})
    if past:
        with pytest.raises(Failure, match="differ by more than 0.5 %"):
            study.compare(extracted, figures())
    else:
        rows = study.compare(extracted, figures())
        name = "unary" if depth == 1 else f"stack_{depth}"
        assert dict((row[0], row[3]) for row in rows)[name] == pytest.approx(100 * (scale - 1), abs=1e-3)


@pytest.mark.parametrize("supply, past", [(135.66e-6, False), (134.34e-6, False), (135.69e-6, True), (134.31e-6, True)])
def test_supply_current_at_the_limit(supply, past):
    if past:
        with pytest.raises(Failure, match="bias_supply"):
            study.compare(figures(supply=supply), figures())
    else:
        study.compare(figures(supply=supply), figures())


def test_failure_names_the_largest_difference():
    # full scale moves by (15 x 0.448 - 0.044) uA, 0.655 %
    with pytest.raises(Failure, match=r"^3 of 7 currents differ by more than 0\.5 %; the most, unary, by \+0\.700 %$"):
        study.compare(figures({1: 1.007, 8: 0.9945}), figures())


@pytest.mark.parametrize("name", ["unary_error_pct", "fs_error_pct", "idd_bias_ua", "ratio_2", "ratio_16"])
@pytest.mark.parametrize("side", ["extracted", "schematic"])
def test_missing_figure_fails(name, side):
    runs = {"extracted": figures(), "schematic": figures()}
    del runs[side][name]
    with pytest.raises(Failure, match=f"the {side} run has no figure {name}"):
        study.compare(runs["extracted"], runs["schematic"])


def test_non_finite_figure_fails():
    extracted = figures()
    extracted["ratio_4"] = float("nan")
    with pytest.raises(Failure, match="ratio_4 is not finite"):
        study.compare(extracted, figures())


def test_ratio_that_is_not_positive_fails():
    extracted = figures()
    extracted["ratio_8"] = 0.0
    with pytest.raises(Failure, match="ratio_8 is 0, not positive"):
        study.compare(extracted, figures())


@pytest.mark.parametrize("line, message", [
    ("ratio_2 = 2.0x", "garbled"), ("ratio_2 = ", "garbled"), ("ratio_2 = nan", "not finite"),
    ("ratio_2 = inf", "not finite"), ("unary_error_pct = 0.2", "gives unary_error_pct twice"),
    ("bias_bench: the operating point has no i(vdd)", "the bench failed"),
])
def test_bad_printout_fails(line, message):
    text = "unary_error_pct = 0.1\n" + line + "\n"
    with pytest.raises(Failure, match=message):
        study.read_figures(text, "test")


def test_printout_skips_other_lines():
    assert study.read_figures("Note: a run\nunary_error_pct = -0.25\n\n", "test") == {"unary_error_pct": -0.25}


# SIM FOLDERS

def sim_folder(path, extracted=True, lines=None, point=POINT, title="* tt temp=27.0 vdd=1.2", command=COMMAND):
    """A folder as 'signoff sim ... --out' leaves it, holding one run of the bias bench."""
    run = path / "spec" / "bias" / point
    run.mkdir(parents=True)
    (path / ".signoff").write_text("")
    (run / "command.log.cmd").write_text(command)
    (run / "header.spice").write_text(f"{title}\n.param vdd=1.2\n")
    opening = "* bias_check, extracted by Magic" if extracted else "* bias_check"
    (run / "cells.spice").write_text(f"* The cells of bench bias\n{opening}\n.subckt bias_check IREF\n.ends\n")
    if lines is None:
        lines = bench.printout(bench.figures({d: n for d, n in bench.NOMINAL.items()},
                                             {d: 0.0 for d in bench.NOMINAL}, SUPPLY, IREF, VDD))
    (run / "command.log").write_text("".join(line + "\n" for line in lines))
    return path


def run_command(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)


def test_command_passes_equal_runs(tmp_path):
    result = run_command("--extracted", str(sim_folder(tmp_path / "e")),
                         "--schematic", str(sim_folder(tmp_path / "s", extracted=False)))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "unary: extracted 64.0000 uA, schematic 64.0000 uA, +0.000 %"
    assert lines[-1] == "every current within 0.5 %"


def test_command_fails_past_the_limit(tmp_path):
    lines = bench.printout(bench.figures({**bench.NOMINAL, 4: 16.1e-6}, {d: 0.0 for d in bench.NOMINAL},
                                         SUPPLY, IREF, VDD))
    result = run_command("--extracted", str(sim_folder(tmp_path / "e", lines=lines)),
                         "--schematic", str(sim_folder(tmp_path / "s", extracted=False)))
    assert result.returncode != 0
    assert "stack_4: extracted 16.1000 uA, schematic 16.0000 uA, +0.625 %" in result.stdout.splitlines()
    assert "the most, stack_4, by +0.625 %" in result.stderr


def test_command_fails_on_a_missing_figure(tmp_path):
    lines = [line for line in bench.printout(bench.figures(dict(bench.NOMINAL), {d: 0.0 for d in bench.NOMINAL},
                                                           SUPPLY, IREF, VDD)) if not line.startswith("ratio_8 ")]
    result = run_command("--extracted", str(sim_folder(tmp_path / "e")),
                         "--schematic", str(sim_folder(tmp_path / "s", extracted=False, lines=lines)))
    assert result.returncode != 0
    assert "the schematic run has no figure ratio_8" in result.stderr
    assert result.stdout == ""


def test_command_fails_on_a_failed_run(tmp_path):
    result = run_command("--extracted", str(sim_folder(tmp_path / "e", lines=["bias_bench: ngspice exited with 1"])),
                         "--schematic", str(sim_folder(tmp_path / "s", extracted=False)))
    assert result.returncode != 0
    assert "the bench failed" in result.stderr


@pytest.mark.parametrize("swapped", ["extracted", "schematic"])
def test_command_refuses_a_run_on_the_other_netlist(tmp_path, swapped):
    extracted = sim_folder(tmp_path / "e", extracted=swapped != "extracted")
    schematic = sim_folder(tmp_path / "s", extracted=swapped == "schematic")
    result = run_command("--extracted", str(extracted), "--schematic", str(schematic))
    assert result.returncode != 0
    assert f"is not a run on the {swapped} netlist" in result.stderr


@pytest.mark.parametrize("options", [
    {"point": "ss_temp_27.0_vdd_1.2", "title": "* ss temp=27.0 vdd=1.2"},
    {"point": "tt_temp_27.0_vdd_1.08", "title": "* tt temp=27.0 vdd=1.08"},
    {"point": "tt_temp_125.0_vdd_1.2", "title": "* tt temp=125.0 vdd=1.2"},
    {"command": "cd /project && bash -e -o pipefail -c 'python3 python/wastile/strip_bench.py truth'\n"},
])
def test_command_needs_the_bias_run_at_the_typical_point(tmp_path, options):
    result = run_command("--extracted", str(sim_folder(tmp_path / "e", **options)),
                         "--schematic", str(sim_folder(tmp_path / "s", extracted=False)))
    assert result.returncode != 0
    assert "holds no run of bias_bench.py at tt, 27 C, 1.2 V" in result.stderr


def test_run_found_among_other_points(tmp_path):
    folder = sim_folder(tmp_path / "e", point="ss_temp_27.0_vdd_1.2", title="* ss temp=27.0 vdd=1.2")
    other = tmp_path / "other"
    sim_folder(other)
    (other / "spec" / "bias" / POINT).rename(folder / "spec" / "bias" / POINT)
    assert study.bench_run(folder) == folder / "spec" / "bias" / POINT


def test_two_runs_at_the_point_fail(tmp_path):
    folder = sim_folder(tmp_path / "e")
    other = tmp_path / "other"
    sim_folder(other)
    (other / "spec" / "bias").rename(folder / "spec" / "bias_again")
    with pytest.raises(Failure, match="holds 2 runs"):
        study.bench_run(folder)


def test_missing_folder_fails(tmp_path):
    result = run_command("--extracted", str(tmp_path / "none"), "--schematic", str(tmp_path / "none"))
    assert result.returncode != 0
    assert "holds no run" in result.stderr


def test_header_without_a_title_fails(tmp_path):
    folder = sim_folder(tmp_path / "e", title=".param vdd=1.2")
    with pytest.raises(Failure, match="has no title line"):
        study.bench_run(folder)
