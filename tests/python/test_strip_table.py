import shutil
from pathlib import Path

import pytest

from wastile.spice import Failure
from wastile.strip_table import CODES, SOURCES, bits, closed_form, parse_table, run, simulate_table

ROOT = Path(__file__).resolve().parents[2]
MODEL, BENCH = SOURCES
ROW_ONE = "assign row[1] = q[7:6] >= 2'd1;"
REGISTER = "always @(posedge CLK) q <= D;"


def table_lines():
    return [f"{code} {bits(closed_form(code))}" for code in range(CODES)]


def text_of(lines):
    return "".join(line + "\n" for line in lines)


def patched_root(folder, old, new, bug):
    """A copy of the strip and its bench under folder, with one line of the model replaced
    and the model's first line naming the bug."""
    model = (ROOT / MODEL).read_text()
    assert model.count(old) == 1
    first, rest = model.replace(old, new).split("\n", 1)
    assert first.startswith("// ")
    (folder / "verilog").mkdir()
    (folder / MODEL).write_text(f"// Deliberate test bug: {bug}.\n{rest}")
    shutil.copy(ROOT / BENCH, folder / BENCH)
    return folder


def bench_output(root, folder):
    sources = [str(root / name) for name in SOURCES]
    run(["iverilog", "-g2005", "-o", "strip.vvp", *sources], folder)
    return run(["vvp", "-n", "strip.vvp"], folder)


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
    root = patched_root(tmp_path, ROW_ONE, ROW_ONE.replace(">=", ">"), "T[1] is on only from m = 8")
    table = simulate_table(root)
    differing = {code for code in range(CODES) if table[code] != closed_form(code)}
    assert differing == set(range(64, 128))
    assert bits(table[64]) == "000000000000000" "0000"
    assert bits(table[127]) == "111000000000000" "1111"


@pytest.mark.parametrize("old, new, bug, message", [
    ("assign SWN = ~state;", "assign SWN = state;", "SWN copies SWP", "is not the complement"),
    ("if (!CLK)", "if (1'b1)", "the latches never hold", "after rising edge: .*expected code"),
    ("if (!CLK)", "if (CLK)", "the latches open while CLK is high", "after rising edge: .*expected code"),
    (REGISTER, REGISTER.replace("D;", "8'bx;"), "the register holds x", "hold x or z"),
])
def test_bench_reports_latch_faults(tmp_path, old, new, bug, message):
    root = patched_root(tmp_path, old, new, bug)
    with pytest.raises(Failure, match=f"testbench: ERROR .*{message}"):
        simulate_table(root)


@pytest.mark.parametrize("new, bug, caught", [
    ("always @* q = D;", "the input register is removed, so D reaches the decoders", "rising edge"),
    (REGISTER.replace("posedge", "negedge"), "the input register samples on the falling edge", "falling edge"),
])
def test_bench_reports_register_faults(tmp_path, new, bug, caught):
    lines = bench_output(patched_root(tmp_path, REGISTER, new, bug), tmp_path).splitlines()
    errors = [line for line in lines if line.startswith("ERROR")]
    # D is held across each clock of the table, so only the checks after it see the fault
    table = parse_table(text_of(line for line in lines if line not in errors))
    assert table == {code: closed_form(code) for code in range(CODES)}
    assert any(line.startswith(f"ERROR after {caught}: ") for line in errors)


def test_model_that_does_not_compile_fails(tmp_path):
    root = patched_root(tmp_path, "endmodule", "", "the model has no end")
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
    lines.insert(100, "ERROR after rising edge: D 99, SWP 0000000000000000000, expected code 156 "
                      "1111111111000000011")
    with pytest.raises(Failure, match="testbench: ERROR after rising edge: D 99"):
        parse_table(text_of(lines))


def test_parse_refuses_empty_output():
    with pytest.raises(Failure, match="the table is empty"):
        parse_table("")
