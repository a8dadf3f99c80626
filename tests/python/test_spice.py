import re
import shutil
from pathlib import Path

import pytest

from wastile.spice import Failure, logical_lines, number, read_values, run_ngspice, split_runs

CASES = Path(__file__).resolve().parents[1] / "cases"
DECK = "spice_divider.sp"


def output():
    return (CASES / "spice_divider.out").read_text()


def run_text(label):
    return "\n".join(split_runs(output())[label])


# RUNNING

@pytest.fixture
def deck_folder(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    shutil.copy(CASES / DECK, tmp_path / DECK)
    return tmp_path


def test_ngspice_runs_the_deck_and_keeps_its_output(deck_folder):
    text = run_ngspice(deck_folder, DECK)
    assert (deck_folder / "spice_divider.out").read_text() == text
    assert (deck_folder / ".spiceinit").read_text() == "set num_threads=1\nset ngbehavior=hs\n"
    assert "Compatibility modes selected: hs" in text
    runs = split_runs(text)
    assert read_values("\n".join(runs["base"]), ["v(b)", "i(v1)"]) == {"v(b)": 0.9, "i(v1)": -3e-4}
    assert read_values("\n".join(runs["even"]), ["v(b)", "i(v1)"]) == {"v(b)": 0.6, "i(v1)": -6e-4}


def test_ngspice_runs_without_a_behaviour(deck_folder):
    text = run_ngspice(deck_folder, DECK, behaviour=None)
    assert (deck_folder / ".spiceinit").read_text() == "set num_threads=1\n"
    assert "Compatibility modes selected" not in text


def test_missing_deck_fails(deck_folder):
    with pytest.raises(Failure, match="ngspice exited with 1 on missing.sp"):
        run_ngspice(deck_folder, "missing.sp")


def test_error_line_fails(deck_folder):
    (deck_folder / DECK).write_text((CASES / DECK).read_text().replace("alter R2 1k", "alter R9 1k"))
    with pytest.raises(Failure, match=f"ngspice on {DECK}: Error: no such device or model name r9"):
        run_ngspice(deck_folder, DECK)
    assert (deck_folder / "spice_divider.out").exists()


def test_ngspice_missing_from_path_fails(deck_folder, monkeypatch):
    monkeypatch.setenv("PATH", str(deck_folder))
    with pytest.raises(Failure, match="ngspice does not start"):
        run_ngspice(deck_folder, DECK)


# LINES AND RUNS

def test_continuation_lines_are_joined():
    assert logical_lines("R1 a b\n+ 1k\n+  tc=0\nR2 b 0 3k") == ["R1 a b 1k tc=0", "R2 b 0 3k"]


def test_continuation_without_a_line_before_stays():
    assert logical_lines("+ 1k\n +2k") == ["+ 1k", " +2k"]


def test_runs_are_split_by_label():
    runs = split_runs(output())
    assert list(runs) == [None, "base", "even"]
    assert "Circuit: * divider with r2 at 3k and then 1k" in runs[None]
    assert runs["base"][:2] == ["v(b) = 9.000000e-01", "i(v1) = -3.00000e-04"]


@pytest.mark.parametrize("line", ["run base", "run base op1 op2", "run ba-se op3", "  run base  op3"])
def test_other_lines_are_no_run_lines(line):
    runs = split_runs(output().replace("run even op2", line))
    assert list(runs) == [None, "base"]


def test_run_twice_fails():
    with pytest.raises(Failure, match="holds run base twice"):
        split_runs(output().replace("run even op2", "run base op2"))


def test_repeated_plot_fails():
    with pytest.raises(Failure, match="run even prints plot op1 of run base: its operating point failed"):
        split_runs(output().replace("run even op2", "run even op1"))


@pytest.mark.parametrize("text, value", [("9.0e-01", 0.9), ("-3", -3.0), (" 1e3 ", 1000.0), ("+.5", 0.5)])
def test_number_reads_a_value(text, value):
    assert number(text, "line", "voltage") == value


@pytest.mark.parametrize("text", ["", "0.9V", "9.0.1", "1 2", "e3"])
def test_garbled_number_fails(text):
    with pytest.raises(Failure, match=re.escape(f"ngspice output line is garbled: 'v(b) = {text}'")):
        number(text, f"v(b) = {text}", "voltage")


@pytest.mark.parametrize("text", ["nan", "inf", "-inf", "1e309"])
def test_number_that_is_not_finite_fails(text):
    with pytest.raises(Failure, match="gives a voltage that is not finite"):
        number(text, f"v(b) = {text}", "voltage")


# VALUES

def test_values_are_read_by_name():
    assert read_values(run_text("base")) == {"v(b)": 0.9, "i(v1)": -3e-4}


def test_values_of_the_whole_output_skip_other_lines():
    values = read_values("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
                         "Total elapsed time (seconds) = 0.02\nNote: a note\n"
                         " I(Vdd)=-1.5e-04 \nratio_2   =   2\n\n")
    assert values == {"i(vdd)": -1.5e-4, "ratio_2": 2.0}


def test_names_are_found_in_any_case():
    assert read_values(run_text("base"), ["V(B)", "i(v1)"])["v(b)"] == 0.9


@pytest.mark.parametrize("value", ["9.0e-01V", "", "9.0.1", "9.0e-01 9.0e-01", "0x1"])
def test_garbled_value_fails(value):
    text = run_text("base").replace("v(b) = 9.000000e-01", f"v(b) = {value}")
    with pytest.raises(Failure, match="garbled"):
        read_values(text, ["v(b)", "i(v1)"])


def test_rusage_printout_fails():
    with pytest.raises(Failure, match="garbled: 'Stack = 0 bytes.'"):
        read_values(run_text("base") + "\nTotal elapsed time (seconds) = 0.02\nStack = 0 bytes.\n")


@pytest.mark.parametrize("value", ["nan", "NaN", "inf", "-inf", "1e400"])
def test_value_that_is_not_finite_fails(value):
    text = run_text("base").replace("i(v1) = -3.00000e-04", f"i(v1) = {value}")
    with pytest.raises(Failure, match="not finite"):
        read_values(text)


def test_largest_finite_value_is_read():
    assert read_values("v(b) = 1.7e308")["v(b)"] == 1.7e308


@pytest.mark.parametrize("names, message", [
    (["v(b)", "i(v2)"], "gives no i(v2) (1 values missing)"),
    (["v(c)", "v(b)", "i(v2)"], "gives no v(c) (2 values missing)"),
])
def test_missing_name_fails(names, message):
    with pytest.raises(Failure, match=re.escape(message)):
        read_values(run_text("base"), names)


def test_repeated_name_with_one_value_is_kept():
    assert read_values(run_text("even"), ["v(b)"]) == {"v(b)": 0.6, "i(v1)": -6e-4}
    assert read_values("v(b) = 0.6\nv(b) = 6.000000e-01") == {"v(b)": 0.6}


@pytest.mark.parametrize("first, second", [("0.6", "0.9"), ("0.9", "0.6"), ("0.6", "0.6000000001")])
def test_repeated_name_with_another_value_fails(first, second):
    with pytest.raises(Failure, match=f"gives v\\(b\\) twice, as {first} and {second}"):
        read_values(f"v(b) = {first}\ni(v1) = 1\nV(B) = {second}")


@pytest.mark.parametrize("text", ["", "\n\n", "Note: Compatibility modes selected: hs\n",
                                  "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"])
def test_empty_output_fails(text):
    with pytest.raises(Failure, match="holds no 'name = value' line"):
        read_values(text)
    with pytest.raises(Failure, match=re.escape("gives no v(b) (1 values missing)")):
        read_values(text, ["v(b)"])


def test_values_of_two_runs_differ():
    with pytest.raises(Failure, match="gives v\\(b\\) twice, as 0.9 and 0.6"):
        read_values(output())
