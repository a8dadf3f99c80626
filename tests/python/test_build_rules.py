import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SOURCES = ["tcl/wastile/leaf.tcl", "tcl/wastile/tiler.tcl", "tcl/wastile/order.tcl", "tcl/build.tcl",
           "cells/wastile_unit.spice", "cells/wastile_unit_cascode_dummy.spice"]
TARGETS = {"build/gds/array_2x2.gds": "-name array_2x2", "build/map/array_2x2.map": "-name array_2x2",
           "build/gds/array_4x4_cascode.gds": "-name array_4x4_cascode",
           "build/map/array_4x4_cascode.map": "-name array_4x4_cascode"}


def make(*arguments, cwd=ROOT):
    return subprocess.run(["make", *arguments], cwd=cwd, capture_output=True, text=True, timeout=600)


@pytest.fixture(scope="module")
def built():
    result = make("-s", *TARGETS)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("target", TARGETS)
def test_fixture_is_up_to_date_after_make(built, target):
    assert make("-q", target).returncode == 0


@pytest.mark.parametrize("source", SOURCES)
@pytest.mark.parametrize("target", TARGETS)
def test_a_newer_source_rebuilds_the_fixture(built, source, target):
    result = make("-n", "-W", source, target)
    assert result.returncode == 0, result.stderr
    assert "WASTILE_LEAVES=build" in result.stdout
    assert TARGETS[target] in result.stdout


def test_stale_layout_and_map_are_rebuilt_in_a_copy(tmp_path):
    files = subprocess.run(["git", "ls-files", "Makefile", "tcl", "cells"], cwd=ROOT, capture_output=True,
                           text=True, check=True).stdout.split()
    assert "Makefile" in files and "cells/wastile_unit.spice" in files
    for name in files:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, tmp_path / name)
    targets = ["build/gds/array_2x2.gds", "build/map/array_2x2.map"]
    first = make("-s", *targets, cwd=tmp_path)
    assert first.returncode == 0, first.stdout + first.stderr
    built_at = {target: (tmp_path / target).stat().st_mtime_ns for target in targets}

    # a source edited after the build, and a map lost on its own
    later = max(built_at.values()) / 1e9 + 10
    os.utime(tmp_path / "cells" / "wastile_unit.spice", (later, later))
    assert make("-q", targets[0], cwd=tmp_path).returncode == 1
    second = make("-s", *targets, cwd=tmp_path)
    assert second.returncode == 0, second.stdout + second.stderr
    assert all((tmp_path / target).stat().st_mtime_ns > built_at[target] for target in targets)

    (tmp_path / targets[1]).unlink()
    third = make("-s", targets[1], cwd=tmp_path)
    assert third.returncode == 0, third.stdout + third.stderr
    assert (tmp_path / targets[1]).read_text().startswith("# index row col\n")
