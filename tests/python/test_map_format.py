import shutil
import subprocess
from pathlib import Path

import pytest

from wastile.spice import Failure
from wastile.switch_order import read_map

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
TCL_READER = ROOT / "tests" / "tcl" / "read_map.tcl"

# the verdict each case file must get from both readers; a new case file must be added here
ACCEPTED = {
    "map_good.map": "0 0 0, 1 1 1, 2 0 1, 3 1 0",
    "map_crlf.map": "0 0 0, 1 1 1, 2 0 1, 3 1 0",
    "map_leading_zeros.map": "0 0 0, 1 1 1, 2 0 1, 3 1 0",
    "map_tabs_and_spaces.map": "0 0 0, 1 1 1, 2 0 1, 3 1 0",
    "map_no_final_newline.map": "0 0 0, 1 1 1, 2 0 1, 3 1 0",
    "map_one_tile.map": "0 0 0",
    "map_huge_row.map": "0 0 0, 1 1 1, 2 0 1, 3 1 0, 4 99999999999999999999 5",
}
REFUSED = {
    "map_arabic_digit.map", "map_blank_line.map", "map_byte_order_mark.map", "map_commas.map",
    "map_comment_line.map", "map_duplicate.map", "map_duplicate_tile.map", "map_empty.map",
    "map_extra_field.map", "map_from_one.map", "map_gap.map", "map_garbled.map", "map_header_capital.map",
    "map_header_only.map", "map_header_trailing_space.map", "map_huge_index.map", "map_index_missing.map",
    "map_latin1_byte.map", "map_lone_cr.map", "map_negative.map", "map_newline_only.map",
    "map_no_header.map", "map_nul.map", "map_plus_sign.map", "map_short_line.map", "map_space_line.map",
    "map_trailing_blank_line.map", "map_two_trailing_blank_lines.map", "map_vertical_tab.map",
}


def python_verdict(path):
    try:
        entries = read_map(path)
    except Failure as error:
        return "refused", str(error)
    return "accepted", ", ".join(f"{index} {row} {col}" for index, (row, col) in sorted(entries.items()))


def tcl_verdict(path):
    tclsh = shutil.which("tclsh")
    assert tclsh, "tclsh is not installed"
    # bytes, so that a CR quoted from a garbled line does not split the verdict
    result = subprocess.run([tclsh, str(TCL_READER), str(path)], capture_output=True, timeout=60)
    assert result.returncode == 0, f"the Tcl reader failed on {path.name}: {result.stderr!r}"
    lines = result.stdout.decode("utf-8").split("\n")
    assert len(lines) == 2 and lines[1] == "", result.stdout
    verdict, _, text = lines[0].partition(": ")
    assert verdict in ("accepted", "refused"), lines[0]
    return verdict, text


def test_every_case_file_has_an_expected_verdict():
    found = {path.name for path in CASES.glob("map_*.map")}
    assert found == set(ACCEPTED) | REFUSED
    assert not set(ACCEPTED) & REFUSED


def test_both_readers_agree_on_every_case_file():
    disagreements = []
    for path in sorted(CASES.glob("map_*.map")):
        tcl, python = tcl_verdict(path), python_verdict(path)
        expected = ("accepted", ACCEPTED[path.name]) if path.name in ACCEPTED else ("refused",)
        if tcl[0] != python[0] or tcl[:len(expected)] != expected or python[:len(expected)] != expected:
            disagreements.append(f"{path.name}: Tcl {tcl}, Python {python}, expected {expected}")
    assert disagreements == []


@pytest.mark.parametrize("name", ["map_garbled.map", "map_duplicate.map", "map_gap.map", "map_empty.map"])
def test_both_readers_name_the_file_when_they_refuse(name):
    path = CASES / name
    assert str(path) in tcl_verdict(path)[1]
    assert str(path) in python_verdict(path)[1]


def test_both_readers_refuse_a_missing_file(tmp_path):
    path = tmp_path / "absent.map"
    assert tcl_verdict(path)[0] == "refused"
    assert python_verdict(path)[0] == "refused"


def test_both_readers_refuse_a_folder(tmp_path):
    assert tcl_verdict(tmp_path)[0] == "refused"
    assert python_verdict(tmp_path)[0] == "refused"


def test_the_tcl_reader_script_fails_without_a_file():
    result = subprocess.run(["tclsh", str(TCL_READER)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 2 and result.stdout == ""
