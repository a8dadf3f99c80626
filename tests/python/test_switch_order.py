import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "python" / "wastile" / "switch_order.py"
BUILDS = ("array_2x2", "array_3x3", "array_4x4_cascode")
MET2_LABEL = (69, 5)
MET4_LABEL = (71, 5)
MET2 = (69, 20)
VIA1 = (68, 44)
VIA2 = (69, 44)
MET1 = (68, 20)


@pytest.fixture(scope="session")
def build():
    for name in BUILDS:
        if not all((ROOT / "build" / folder / f"{name}.{ext}").is_file()
                   for folder, ext in (("gds", "gds"), ("map", "map"))):
            subprocess.run(["make", f"build/gds/{name}.gds"], cwd=ROOT, check=True,
                           stdout=subprocess.DEVNULL)
    return ROOT / "build"


def copy(build, tmp_path, name):
    gds = tmp_path / f"{name}.gds"
    map_path = tmp_path / f"{name}.map"
    shutil.copyfile(build / "gds" / f"{name}.gds", gds)
    shutil.copyfile(build / "map" / f"{name}.map", map_path)
    return gds, map_path


def run(*paths):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                            capture_output=True, text=True, cwd=ROOT)
    return result.returncode, result.stdout, result.stderr


def read_entries(map_path):
    lines = map_path.read_text().split("\n")
    return {int(i): (int(r), int(c)) for i, r, c in (line.split() for line in lines[1:] if line)}


def write_entries(map_path, entries, order=None):
    lines = ["# index row col"]
    for index in order or sorted(entries):
        lines.append(f"{index} {entries[index][0]} {entries[index][1]}")
    map_path.write_text("\n".join(lines) + "\n")


def edit_layout(gds, change):
    layout = db.Layout()
    layout.read(str(gds))
    change(layout, layout.top_cell())
    layout.write(str(gds))


def texts(layout, top, spec):
    shapes = top.shapes(layout.layer(*spec))
    return shapes, [shape for shape in shapes.each() if shape.is_text()]


def rename_labels(gds, renames, spec=MET2_LABEL):
    def change(layout, top):
        _, found = texts(layout, top, spec)
        for shape in found:
            if shape.text_string in renames:
                shape.text_string = renames[shape.text_string]
    edit_layout(gds, change)


def delete_label(gds, text, spec=MET2_LABEL):
    def change(layout, top):
        shapes, found = texts(layout, top, spec)
        for shape in [shape for shape in found if shape.text_string == text]:
            shapes.erase(shape)
    edit_layout(gds, change)


def duplicate_label(gds, text):
    def change(layout, top):
        shapes, found = texts(layout, top, MET2_LABEL)
        for shape in [shape for shape in found if shape.text_string == text]:
            shapes.insert(shape.text)
    edit_layout(gds, change)


def cut_leaf(gds, spec, box):
    def change(layout, top):
        cell = layout.cell("wastile_unit")
        shapes = cell.shapes(layout.layer(*spec))
        region = db.Region(shapes)
        assert not region.interacting(db.Region(box)).is_empty()
        shapes.clear()
        shapes.insert(region - db.Region(box))
    edit_layout(gds, change)


def fails(code, out):
    assert code == 1, out
    assert "FAIL" in out
    assert "ok " not in out


# REAL BUILDS

@pytest.mark.parametrize("name", BUILDS)
def test_real_build_passes(build, tmp_path, name):
    gds, map_path = copy(build, tmp_path, name)
    count = len(read_entries(map_path))
    code, out, err = run(gds, map_path)
    assert (code, out) == (0, f"ok   {name}: {count} indices traced, order matches the map\n"), err


def test_every_pair_is_checked(build, tmp_path):
    good_gds, good_map = copy(build, tmp_path, "array_2x2")
    bad_gds, bad_map = copy(build, tmp_path, "array_3x3")
    rename_labels(bad_gds, {"SWP[0]": "SWP[1]", "SWP[1]": "SWP[0]"})
    code, out, _ = run(good_gds, good_map, bad_gds, bad_map)
    assert code == 1
    assert "ok   array_2x2: 4 indices traced" in out
    assert "FAIL array_3x3: SWP[0] drives the tile" in out


def test_map_lines_in_another_order_pass(build, tmp_path):
    gds, map_path = copy(build, tmp_path, "array_3x3")
    entries = read_entries(map_path)
    write_entries(map_path, entries, order=sorted(entries, reverse=True))
    code, out, _ = run(gds, map_path)
    assert code == 0, out


# MAP AGAINST LAYOUT

def pair_in_order(entries, lower_first):
    for a in sorted(entries):
        for b in sorted(entries):
            if a < b and (entries[a] < entries[b]) == lower_first:
                return a, b
    raise AssertionError("no such pair in the map")


@pytest.mark.parametrize("lower_first", [True, False])
def test_swapped_map_entries_fail(build, tmp_path, lower_first):
    gds, map_path = copy(build, tmp_path, "array_3x3")
    entries = read_entries(map_path)
    a, b = pair_in_order(entries, lower_first)
    ra, ca = entries[a]
    rb, cb = entries[b]
    entries[a], entries[b] = entries[b], entries[a]
    write_entries(map_path, entries)
    code, out, _ = run(gds, map_path)
    fails(code, out)
    assert f"SWP[{a}] drives the tile at row {ra} col {ca}, the map says row {rb} col {cb}" in out
    assert f"SWP[{b}] drives the tile at row {rb} col {cb}, the map says row {ra} col {ca}" in out
    assert f"SWN[{a}] drives" in out and f"SWN[{b}] drives" in out


def test_label_past_the_last_index_fails(build, tmp_path):
    gds, map_path = copy(build, tmp_path, "array_2x2")
    entries = read_entries(map_path)
    last = max(entries)
    lost = entries.pop(last)
    write_entries(map_path, entries)
    code, out, _ = run(gds, map_path)
    fails(code, out)
    assert f"label SWP[{last}] has index {last}, which the map does not list" in out
    assert f"the active tile at row {lost[0]} col {lost[1]} is driven by no index" in out


# LABEL EDITS

def test_exchanged_swp_labels_fail(build, tmp_path):
    gds, map_path = copy(build, tmp_path, "array_2x2")
    entries = read_entries(map_path)
    rename_labels(gds, {"SWP[0]": "SWP[1]", "SWP[1]": "SWP[0]"})
    code, out, _ = run(gds, map_path)
    fails(code, out)
    r0, c0 = entries[0]
    r1, c1 = entries[1]
    assert f"SWP[0] drives the tile at row {r1} col {c1}, the map says row {r0} col {c0}" in out
    assert f"SWP[1] drives the tile at row {r0} col {c0}, the map says row {r1} col {c1}" in out
    assert f"indices 0 and 1 drive the same tile at row {r0} col {c0}" in out
    assert "SWN[0] drives" not in out and "SWN[1] drives" not in out


def test_exchanged_track_pairs_fail(build, tmp_path):
    gds, map_path = copy(build, tmp_path, "array_2x2")
    entries = read_entries(map_path)
    rename_labels(gds, {"SWP[0]": "SWP[1]", "SWP[1]": "SWP[0]", "SWN[0]": "SWN[1]", "SWN[1]": "SWN[0]"})
    code, out, _ = run(gds, map_path)
    fails(code, out)
    r0, c0 = entries[0]
    r1, c1 = entries[1]
    for side in "PN":
        assert f"SW{side}[0] drives the tile at row {r1} col {c1}, the map says row {r0} col {c0}" in out
        assert f"SW{side}[1] drives the tile at row {r0} col {c0}, the map says row {r1} col {c1}" in out
    assert len(out.splitlines()) == 4


@pytest.mark.parametrize("index", [0, 3])
def test_exchanged_p_and_n_labels_fail(build, tmp_path, index):
    gds, map_path = copy(build, tmp_path, "array_2x2")
    rename_labels(gds, {f"SWP[{index}]": f"SWN[{index}]", f"SWN[{index}]": f"SWP[{index}]"})
    code, out, _ = run(gds, map_path)
    fails(code, out)
    assert out == (f"FAIL array_2x2: SWP[{index}] and SWN[{index}] are swapped: "
                   f"SWP[{index}] steers OUTN and SWN[{index}] steers OUTP\n")


def test_exchanged_p_and_n_labels_fail_in_cascode(build, tmp_path):
    gds, map_path = copy(build, tmp_path, "array_4x4_cascode")
    rename_labels(gds, {"SWP[5]": "SWN[5]", "SWN[5]": "SWP[5]"})
    code, out, _ = run(gds, map_path)
    fails(code, out)
    assert "SWP[5] and SWN[5] are swapped" in out


@pytest.mark.parametrize("text", ["SWP[0]", "SWN[1]"])
def test_removed_label_fails(build, tmp_path, text):
    gds, map_path = copy(build, tmp_path, "array_2x2")
    delete_label(gds, text)
    code, out, _ = run(gds, map_path)
    fails(code, out)
    assert f"label {text} is missing" in out


def test_duplicated_label_fails(build, tmp_path):
    gds, map_path = copy(build, tmp_path, "array_2x2")
    duplicate_label(gds, "SWP[2]")
    code, out, _ = run(gds, map_path)
    fails(code, out)
    assert "label SWP[2] appears 2 times" in out


def test_label_without_an_index_fails(build, tmp_path):
    gds, map_path = copy(build, tmp_path, "array_2x2")
    rename_labels(gds, {"SWN[2]": "SWN[x]"})
    code, out, _ = run(gds, map_path)
    fails(code, out)
    assert "label SWN[x] is not SWP[i] or SWN[i]" in out
    assert "label SWN[2] is missing" in out


def test_missing_output_label_fails(build, tmp_path):
    gds, map_path = copy(build, tmp_path, "array_2x2")
    delete_label(gds, "OUTN", spec=MET4_LABEL)
    code, out, _ = run(gds, map_path)
    fails(code, out)
    assert "label OUTN is missing" in out


def test_track_without_its_via_fails(build, tmp_path):
    gds, map_path = copy(build, tmp_path, "array_2x2")

    def cut(layout, top):
        _, found = texts(layout, top, MET2_LABEL)
        point = next(shape.text.trans.disp.to_p() for shape in found if shape.text_string == "SWP[0]")
        metal = db.Region(top.shapes(layout.layer(*MET2)))
        track = metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
        vias = top.shapes(layout.layer(*VIA1))
        doomed = [shape for shape in vias.each() if not track.interacting(db.Region(shape.polygon)).is_empty()]
        assert doomed
        for shape in doomed:
            vias.erase(shape)
    edit_layout(gds, cut)
    code, out, _ = run(gds, map_path)
    fails(code, out)
    assert "SWP[0] drives no gate" in out


@pytest.mark.parametrize("shift", [5, -5])
def test_active_tile_off_the_grid_fails(build, tmp_path, shift):
    gds, map_path = copy(build, tmp_path, "array_2x2")

    def move(layout, top):
        inst = next(inst for inst in top.each_inst() if inst.cell.name == "wastile_unit")
        inst.trans = db.Trans(inst.trans.disp + db.Vector(shift, 0))
    edit_layout(gds, move)
    code, out, _ = run(gds, map_path)
    fails(code, out)
    assert "the 4 active tiles do not fill a grid of 2 rows and 3 columns" in out


# LEAF EDITS
# Coordinates in the unit tile from leaf.tcl: the pair's diffusion columns sit at
# x = 5300, 6050, 6800, 7550 and 8300, the tail bus tops out at y = 10800, the
# pair starts at y = 11400 and the OUTP rail is centred on y = 12400.

def test_p_drain_off_its_output_fails(build, tmp_path):
    gds, map_path = copy(build, tmp_path, "array_2x2")
    cut_leaf(gds, VIA2, db.Box(5850, 12200, 6250, 12600))
    code, out, _ = run(gds, map_path)
    fails(code, out)
    for index in range(4):
        assert f"SWP[{index}] gate at" in out
    assert out.count("has no output on its sides, not OUTP on one side") == 8
    assert "SWN" not in out and "tail" not in out


def test_tail_column_cut_fails(build, tmp_path):
    gds, map_path = copy(build, tmp_path, "array_2x2")
    cut_leaf(gds, MET1, db.Box(5100, 10850, 5500, 11350))
    code, out, _ = run(gds, map_path)
    fails(code, out)
    for index in range(4):
        assert f"SWP[{index}] and SWN[{index}] gates have their other sides on 2 nets, not one tail" in out
    assert len(out.splitlines()) == 4


# UNREADABLE INPUTS

def test_missing_gds_fails(build, tmp_path):
    _, map_path = copy(build, tmp_path, "array_2x2")
    code, out, _ = run(tmp_path / "absent.gds", map_path)
    fails(code, out)
    assert "No such file" in out


def test_empty_gds_fails(build, tmp_path):
    gds, map_path = copy(build, tmp_path, "array_2x2")
    gds.write_bytes(b"")
    code, out, _ = run(gds, map_path)
    fails(code, out)
    assert "is empty" in out


def test_random_bytes_gds_fails(build, tmp_path):
    gds, map_path = copy(build, tmp_path, "array_2x2")
    gds.write_bytes(os.urandom(4096))
    code, out, _ = run(gds, map_path)
    fails(code, out)


def test_truncated_gds_fails(build, tmp_path):
    gds, map_path = copy(build, tmp_path, "array_2x2")
    gds.write_bytes(gds.read_bytes()[:5000])
    code, out, _ = run(gds, map_path)
    fails(code, out)
    assert "does not read" in out


@pytest.mark.parametrize("text, reason", [
    ("# index row col\n0 0 0\n1 1 one\n2 0 1\n3 1 0\n", "line 3 is garbled"),
    ("# index row col\n0 0 0\n1 1 1 1\n2 0 1\n3 1 0\n", "line 3 is garbled"),
    ("# index row col\n0 0 0\n\n1 1 1\n2 0 1\n3 1 0\n", "line 3 is garbled"),
    ("0 0 0\n1 1 1\n2 0 1\n3 1 0\n", "line 1 is '0 0 0'"),
    ("# index row col\n", "lists no tiles"),
    ("", "is empty"),
    ("# index row col\n0 0 0\n1 1 1\n0 0 1\n3 1 0\n", "repeats index 0"),
    ("# index row col\n0 0 0\n1 1 1\n2 0 0\n3 1 0\n", "repeats row 0 col 0"),
    ("# index row col\n0 0 0\n1 1 1\n2 0 1\n4 1 0\n", "has no index 3"),
])
def test_bad_map_fails(build, tmp_path, text, reason):
    gds, map_path = copy(build, tmp_path, "array_2x2")
    map_path.write_text(text)
    code, out, _ = run(gds, map_path)
    fails(code, out)
    assert reason in out


def test_random_bytes_map_fails(build, tmp_path):
    gds, map_path = copy(build, tmp_path, "array_2x2")
    map_path.write_bytes(b"# index row col\n" + bytes(range(128, 256)))
    code, out, _ = run(gds, map_path)
    fails(code, out)


def test_missing_map_fails(build, tmp_path):
    gds, _ = copy(build, tmp_path, "array_2x2")
    code, out, _ = run(gds, tmp_path / "absent.map")
    fails(code, out)
    assert "No such file" in out


@pytest.mark.parametrize("count", [0, 1, 3])
def test_unpaired_arguments_are_a_usage_error(build, tmp_path, count):
    gds, map_path = copy(build, tmp_path, "array_2x2")
    code, out, err = run(*[gds, map_path, gds][:count])
    assert code == 2
    assert out == ""
    assert "usage" in err
