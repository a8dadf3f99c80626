import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import python_misses

ROOT = Path(__file__).resolve().parents[2]

TCL_CASES = {
    "demo-1.1": "test demo-1.1 {a case that passes} {expr {1 + 1}} 2",
    "demo-1.2": "test demo-1.2 {a listed case that fails} {expr {1 + 1}} 3",
    "demo-1.3": "test demo-1.3 {a listed case that passes} {expr {2 + 2}} 4",
    "demo-1.4": "test demo-1.4 {a listed case that raises an error} {error planted} 0",
}
PYTHON_CASES = {
    "test_passes": "assert 1 + 1 == 2",
    "test_fails_as_listed": "assert 1 + 1 == 3",
    "test_passes_though_listed": "assert 2 + 2 == 4",
    "test_raises_though_listed": "raise RuntimeError('planted')",
}


def tree(tmp_path, rows, cases):
    for name in ("tests/run.sh", "tests/tcl/all.tcl", "tests/python/conftest.py"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / name, tmp_path / name)
    tcl = [TCL_CASES[case] for case in cases if case in TCL_CASES]
    (tmp_path / "tests/tcl/demo.test").write_text(
        "package require tcltest 2.5\nnamespace import ::tcltest::*\n" + "\n".join(tcl) + "\ncleanupTests\n")
    python = [f"def {case}():\n    {PYTHON_CASES[case]}\n" for case in cases if case in PYTHON_CASES]
    (tmp_path / "tests/python/test_demo.py").write_text("\n\n".join(python))
    (tmp_path / "tests/known_misses").write_text("# suite file case reason\n" + "".join(row + "\n" for row in rows))
    environment = dict(os.environ, PYTHON_EXE=sys.executable)
    result = subprocess.run(["bash", str(tmp_path / "tests/run.sh")], capture_output=True, text=True,
                            env=environment, timeout=300)
    lines = result.stdout.splitlines()
    return result.returncode, [line for line in lines if line.startswith("known miss: ")], lines[-1], lines


FAILING = ["demo-1.1", "demo-1.2", "test_passes", "test_fails_as_listed"]
LISTED = ["tcl demo.test demo-1.2 a planted miss", "python test_demo.py test_fails_as_listed a planted miss"]


def test_listed_cases_fail_as_listed_and_count_neither_way(tmp_path):
    status, misses, closing, lines = tree(tmp_path, LISTED, FAILING)
    assert misses == ["known miss: demo-1.2 (demo.test) fails as listed",
                      "known miss: test_fails_as_listed (test_demo.py) fails as listed"]
    assert lines[-3:] == misses + [closing]
    assert (status, closing) == (0, "2 passed, 0 failed")


@pytest.mark.parametrize("case, line, status", [
    ("demo-1.4", "demo-1.4 (demo.test) fails with an error, not as listed; counted as failed", 1),
    ("test_raises_though_listed",
     "test_raises_though_listed (test_demo.py) fails with an error, not as listed; counted as failed", 1),
    ("demo-1.3", "demo-1.3 (demo.test) passes now; take it off the list", 0),
    ("test_passes_though_listed", "test_passes_though_listed (test_demo.py) passes now; take it off the list", 0),
])
def test_a_listed_case_that_does_not_fail_as_listed_says_so(tmp_path, case, line, status):
    suite, file = ("tcl", "demo.test") if case in TCL_CASES else ("python", "test_demo.py")
    result = tree(tmp_path, LISTED + [f"{suite} {file} {case} a planted miss"], FAILING + [case])
    assert f"known miss: {line}" in result[1]
    assert (result[0], result[2]) == (status, f"2 passed, {status} failed")


@pytest.mark.parametrize("row, line", [
    ("tcl demo.test demo-9.9 a case that is not there",
     "known miss: demo-9.9 (demo.test) did not run; counted as failed"),
    ("python test_demo.py test_not_there a case that is not there",
     "known miss: test_not_there (test_demo.py) did not run; counted as failed"),
])
def test_a_listed_case_that_is_not_there_fails(tmp_path, row, line):
    status, misses, closing, _ = tree(tmp_path, LISTED + [row], FAILING)
    assert line in misses
    assert (status, closing) == (1, "2 passed, 1 failed")


@pytest.mark.parametrize("row", [
    "tcl demo.test demo-1.2",
    "ruby demo.test demo-1.2 a suite that is not known",
    "tcl absent.test demo-1.2 a file that is not there",
])
def test_a_garbled_row_fails_the_run(tmp_path, row):
    status, _, closing, lines = tree(tmp_path, LISTED + [row], FAILING)
    assert status == 1
    assert any(line.startswith("run.sh: tests/known_misses line 4 is garbled") for line in lines)


def test_a_missing_list_fails_the_run(tmp_path):
    tree(tmp_path, LISTED, FAILING)
    (tmp_path / "tests/known_misses").unlink()
    result = subprocess.run(["bash", str(tmp_path / "tests/run.sh")], capture_output=True, text=True,
                            env=dict(os.environ, PYTHON_EXE=sys.executable), timeout=300)
    assert result.returncode == 1
    assert result.stdout.splitlines()[-2:] == ["run.sh: tests/known_misses is missing", "0 passed, 1 failed"]


def test_an_unlisted_failure_still_fails_the_run(tmp_path):
    status, _, closing, _ = tree(tmp_path, LISTED, FAILING + ["demo-1.4", "test_raises_though_listed"])
    assert (status, closing) == (1, "2 passed, 2 failed")


def test_the_list_is_read_for_python_rows(tmp_path):
    path = tmp_path / "known_misses"
    path.write_text("# comment\n\ntcl a.test a-1 why\npython test_a.py test_b[x-1] why not\n")
    assert python_misses(path) == {("test_a.py", "test_b[x-1]"): "why not"}


@pytest.mark.parametrize("text", ["python test_a.py test_b\n", "perl a.t case reason\n"])
def test_a_garbled_python_list_is_refused(tmp_path, text):
    path = tmp_path / "known_misses"
    path.write_text(text)
    with pytest.raises(pytest.UsageError, match="line 1 is garbled"):
        python_misses(path)
