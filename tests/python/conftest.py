import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
KNOWN_MISSES = ROOT / "tests" / "known_misses"

sys.path.insert(0, str(ROOT / "python"))


@pytest.fixture
def edited_cells(tmp_path):
    """A root whose cells/ holds the unit, the copy unit and the bias mirror with one text replaced."""
    def edit(old, new):
        (tmp_path / "cells").mkdir(exist_ok=True)
        for cell in ("wastile_copy_unit", "wastile_bias_mirror", "wastile_unit"):
            text = (ROOT / "cells" / f"{cell}.spice").read_text()
            (tmp_path / "cells" / f"{cell}.spice").write_text(text.replace(old, new))
        return tmp_path
    return edit


@pytest.fixture
def kit(monkeypatch, tmp_path):
    """A stand-in for the kit's model library under PDK_ROOT, enough for decks that name it."""
    library = tmp_path / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return library


def python_misses(path=KNOWN_MISSES):
    misses = {}
    for number, row in enumerate(path.read_text(encoding="utf-8").split("\n"), start=1):
        if not row.strip() or row.startswith("#"):
            continue
        fields = row.split(None, 3)
        if len(fields) < 4 or fields[0] not in ("tcl", "python"):
            raise pytest.UsageError(f"{path} line {number} is garbled: '{row}'")
        if fields[0] == "python":
            misses[fields[1], fields[2]] = fields[3]
    return misses


# KNOWN MISSES
# A listed case runs as an expected failure of its assertions. Any other exception is a plain
# failure, so a case that crashes is not hidden by the list.

MISSES = {}
NODES = {}
OUTCOMES = {}
FILES = set()


def pytest_configure(config):
    MISSES.update(python_misses())


def pytest_collection_modifyitems(config, items):
    for item in items:
        key = (item.path.name, item.name)
        FILES.add(item.path.name)
        if key in MISSES:
            NODES[item.nodeid] = key
            item.add_marker(pytest.mark.xfail(raises=AssertionError, strict=False,
                                              reason="listed in tests/known_misses"))


def pytest_runtest_logreport(report):
    key = NODES.get(report.nodeid)
    if key is None:
        return
    if hasattr(report, "wasxfail"):
        OUTCOMES[key] = "passes now; take it off the list" if report.passed else "fails as listed"
    elif report.failed:
        OUTCOMES[key] = "fails with an error, not as listed; counted as failed"


def pytest_terminal_summary(terminalreporter):
    for file, case in sorted(MISSES):
        if (file, case) in OUTCOMES:
            terminalreporter.write_line(f"known miss: {case} ({file}) {OUTCOMES[file, case]}")
        elif file in FILES:
            terminalreporter.write_line(f"known miss: {case} ({file}) did not run; counted as failed")
