import shutil
from pathlib import Path

import pytest

from wastile.strip_table import CODES, SOURCES, bits, closed_form, parse_table, simulate_table
from wastile.switch_order import Failure

ROOT = Path(__file__).resolve().parents[2]
MODEL, BENCH = SOURCES
ROW_ONE = "assign row[1] = D[7:6] >= 2'd1;"


def table_lines():
    return [f"{code} {bits(closed_form(code))}" for code in range(CODES)]


def text_of(lines):
    return "".join(line + "\n" for line in lines)


def patched_root(folder, old, new):
    """A copy of the strip and its bench under folder, with one line of the model replaced."""
    model = (ROOT / MODEL).read_text()
    assert model.count(old) == 1
    (folder / "verilog").mkdir()
    (folder / MODEL).write_text(model.replace(old, new))
    shutil.copy(ROOT / BENCH, folder / BENCH)
    return folder


# CLOSED FORM

@pytest.mark.parametrize("code, expected", [
    (0, "000000000000000" "0000"),
    (1, "000000000000000" "1000"),
    (15, "000000000000000" "1111"),
    (16, "100000000000000" "0000"),
    (63, "111000000000000" "1111"),
    (64, "111100000000000" "0000"),
    (127, "111111100000000" "1111"),
    (128, "111111110000000" "0000"),
    (191, "111111111110000" "1111"),
    (192, "111111111111000" "0000"),
    (255, "111111111111111" "1111"),
])
def test_closed_form_by_hand(code, expected):
    assert bits(closed_form(code)) == expected


@pytest.mark.parametrize("code", [-1, CODES])
def test_closed_form_refuses_code_out_of_range(code):
    with pytest.raises(ValueError):
        closed_form(code)


# SIMULATION

def test_simulated_table_matches_closed_form():
    table = simulate_table(ROOT)
    for code in sorted(table):
        print(code, bits(table[code]))
    assert table == {code: closed_form(code) for code in range(CODES)}


def test_row_decoder_fault_changes_the_table(tmp_path):
    # with T[1] = (m div 4 > 1), codes 64 to 127 turn on only the row 0 cells of their column code
    root = patched_root(tmp_path, ROW_ONE, ROW_ONE.replace(">=", ">"))
    table = simulate_table(root)
    differing = {code for code in range(CODES) if table[code] != closed_form(code)}
    assert differing == set(range(64, 128))
    assert bits(table[64]) == "000000000000000" "0000"
    assert bits(table[127]) == "111000000000000" "1111"


@pytest.mark.parametrize("old, new, message", [
    ("assign SWN = ~state;", "assign SWN = state;", "is not the complement"),
    ("if (!CLK)", "if (1'b1)", "held at code"),
    ("if (!CLK)", "if (CLK)", "hold x or z"),
])
def test_bench_reports_latch_faults(tmp_path, old, new, message):
    root = patched_root(tmp_path, old, new)
    with pytest.raises(Failure, match=f"testbench: ERROR .*{message}"):
        simulate_table(root)


def test_model_that_does_not_compile_fails(tmp_path):
    root = patched_root(tmp_path, "endmodule", "")
    with pytest.raises(Failure, match="iverilog exited with"):
        simulate_table(root)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(Failure, match="iverilog does not start"):
        simulate_table(ROOT)


def test_missing_runner_fails(tmp_path, monkeypatch):
    (tmp_path / "iverilog").symlink_to(shutil.which("iverilog"))
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(Failure, match="vvp does not start"):
        simulate_table(ROOT)


# PARSING

def test_parse_full_table():
    assert parse_table(text_of(table_lines())) == {code: closed_form(code) for code in range(CODES)}


def test_parse_refuses_missing_code():
    lines = table_lines()
    del lines[200]
    with pytest.raises(Failure, match="has no code 200"):
        parse_table(text_of(lines))


def test_parse_refuses_repeated_code():
    lines = table_lines()
    lines[201] = lines[200]
    with pytest.raises(Failure, match="line 202 repeats code 200"):
        parse_table(text_of(lines))


@pytest.mark.parametrize("line", [
    "17 10000000000000001x00",
    "17  1000000000000001000",
    "017 1000000000000001000",
    "17 1000000000000001000 ",
    "17",
    "",
])
def test_parse_refuses_garbled_line(line):
    lines = table_lines()
    lines[17] = line
    with pytest.raises(Failure, match="line 18 is garbled"):
        parse_table(text_of(lines))


def test_parse_refuses_short_bit_string():
    lines = table_lines()
    lines[5] = lines[5][:-1]
    with pytest.raises(Failure, match="line 6 has 18 bits for code 5, not 19"):
        parse_table(text_of(lines))


def test_parse_refuses_code_past_the_last():
    lines = table_lines() + [f"256 {'0' * 19}"]
    with pytest.raises(Failure, match="code 256, past 255"):
        parse_table(text_of(lines))


def test_parse_refuses_error_line():
    lines = table_lines()
    lines.insert(100, "ERROR held at code 99: SWP 0000000000000000000, expected 1100000000000000011")
    with pytest.raises(Failure, match="testbench: ERROR held at code 99"):
        parse_table(text_of(lines))


def test_parse_refuses_empty_output():
    with pytest.raises(Failure, match="the table is empty"):
        parse_table("")
