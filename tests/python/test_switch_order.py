import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from wastile import switch_order

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "python" / "wastile" / "switch_order.py"
CASES = ROOT / "tests" / "cases"
BUILDS = ("array_2x2", "array_3x3", "array_4x4_cascode")
MET2_LABEL = (69, 5)
MET4_LABEL = (71, 5)
MET2 = (69, 20)
VIA1 = (68, 44)
VIA2 = (69, 44)
MET1 = (68, 20)
MET3 = (70, 20)
MET4 = (71, 20)
DIFF = (65, 20)
POLY = (66, 20)
# licon, li1, mcon, met1 and via1, from poly up to met2
POLY_TO_MET2 = ((66, 44), (67, 20), (67, 44), MET1, VIA1)


# make rebuilds a layout and its map whenever a source is newer, so a stale build is never checked
@pytest.fixture(scope="session")
def build():
    targets = [f"build/{folder}/{name}.{folder}" for name in BUILDS for folder in ("gds", "map")]
    subprocess.run(["make", "-s", *targets], cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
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


def open_layout(gds):
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.top_cell()


def edit_layout(gds, change):
    layout, top = open_layout(gds)
    change(layout, top)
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


def label_points(layout, top, spec=MET2_LABEL):
    _, found = texts(layout, top, spec)
    return {shape.text_string: shape.text.trans.disp.to_p() for shape in found}


# a copy of the label text at the label anchor moved by shift; keep leaves the old label in place
def place_label(gds, text, anchor, shift=(0, 0), spec=MET2_LABEL, keep=False):
    def change(layout, top):
        points = label_points(layout, top, spec)
        shapes, found = texts(layout, top, spec)
        old = next(shape for shape in found if shape.text_string == text)
        shapes.insert(old.text.moved(points[anchor] - points[text] + db.Vector(*shift)))
        if not keep:
            shapes.erase(old)
    edit_layout(gds, change)


# the lower left corner of each wastile_unit, by row and column of the active grid
def tile_starts(gds):
    _, top = open_layout(gds)
    starts = [inst.trans.disp.to_p() for inst in top.each_inst() if inst.cell.name == "wastile_unit"]
    lefts = sorted({point.x for point in starts})
    bottoms = sorted({point.y for point in starts})
    return {(bottoms.index(point.y), lefts.index(point.x)): point for point in starts}


def um(point):
    return f"({point.x / 1000:g}, {point.y / 1000:g} um)"


def under(region, point):
    return region.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))


# a met2 strip, or a met3 strip on two via2, across two tracks at their labels
def bridge(gds, first, second, metal):
    def change(layout, top):
        points = label_points(layout, top)
        ends = [points[first], points[second]]
        assert ends[0].y == ends[1].y
        y = ends[0].y
        tracks = db.Region(top.shapes(layout.layer(*MET2))).merged()
        joined = [under(tracks, point).bbox() for point in ends]
        left = min(box.left for box in joined)
        right = max(box.right for box in joined)
        strip = db.Region(db.Box(left, y - 150, right, y + 150))
        if metal == "met2":
            assert tracks.interacting(strip).count() == 2
            top.shapes(layout.layer(*MET2)).insert(strip)
        else:
            assert db.Region(top.begin_shapes_rec(layout.layer(*MET3))).interacting(strip).is_empty()
            for box in joined:
                x = box.center().x
                top.shapes(layout.layer(*VIA2)).insert(db.Box(x - 100, y - 100, x + 100, y + 100))
            top.shapes(layout.layer(*MET3)).insert(strip)
    edit_layout(gds, change)


def pin_order(pin):
    return int(pin[4:-1]), "PN".index(pin[2])


def fails(code, out):
    assert code == 1, out
    assert "FAIL" in out
    assert "ok " not in out


def failing_output(gds, map_path):
    code, out, _ = run(gds, map_path)
    fails(code, out)
    return out


# REAL BUILDS

@pytest.mark.parametrize("name", BUILDS)
def test_real_build_passes(build, tmp_path, name):
    gds, map_path = copy(build, tmp_path, name)
    count = len(read_entries(map_path))
    code, out, err = run(gds, map_path)
    assert (code, out) == (0, f"ok   {name}: {count} indices traced, order matches the map\n"), err


@pytest.mark.parametrize("shift", [(0, 0), (5000, -3000)])
def test_array_placed_inside_another_cell_passes(build, tmp_path, shift):
    gds, map_path = copy(build, tmp_path, "array_2x2")

    def wrap(layout, top):
        wrapper = layout.create_cell("array_2x2_wrapper")
        wrapper.insert(db.CellInstArray(top.cell_index(), db.Trans(*shift)))
    edit_layout(gds, wrap)
    code, out, err = run(gds, map_path)
    assert (code, out) == (0, "ok   array_2x2: 4 indices traced, order matches the map\n"), err


def test_every_pair_is_checked(build, tmp_path):
    good_gds, good_map = copy(build, tmp_path, "array_2x2")
    bad_gds, bad_map = copy(build, tmp_path, "array_3x3")
    rename_labels(bad_gds, {"SWP[0]": "SWP[1]", "SWP[1]": "SWP[0]"})
    code, out, _ = run(good_gds, good_map, bad_gds, bad_map)
    assert code == 1
    assert "ok   array_2x2: 4 indices traced" in out
    assert "FAIL array_3x3: SWP[0] drives the tile" in out


# both files are named array_2x2, so only the path tells a user which one failed
@pytest.mark.parametrize("good_first", [True, False])
def test_files_with_one_name_are_told_apart(build, tmp_path, good_first):
    pairs = []
    for folder in ("good", "bad"):
        (tmp_path / folder).mkdir()
        pairs.append(copy(build, tmp_path / folder, "array_2x2"))
    good_gds, bad_gds = pairs[0][0], pairs[1][0]
    rename_labels(bad_gds, {"SWP[0]": "SWP[1]", "SWP[1]": "SWP[0]"})
    first, second = pairs if good_first else pairs[::-1]
    code, out, _ = run(*first, *second)
    assert code == 1
    lines = out.splitlines()
    ok = [line for line in lines if line.startswith("ok   ")]
    assert ok == [f"ok   {good_gds}: 4 indices traced, order matches the map"]
    assert lines.index(ok[0]) == (0 if good_first else len(lines) - 1)
    failing = [line for line in lines if line != ok[0]]
    assert failing and all(line.startswith(f"FAIL {bad_gds}: ") for line in failing), out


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


@pytest.mark.parametrize("text, shift", [("SWP[0]", (0, -1000)), ("SWN[3]", (0, 1000))])
def test_label_off_its_track_fails(build, tmp_path, text, shift):
    gds, map_path = copy(build, tmp_path, "array_2x2")
    point = label_points(*open_layout(gds))[text] + db.Vector(*shift)
    place_label(gds, text, text, shift)
    out = failing_output(gds, map_path)
    assert out == f"FAIL array_2x2: label {text} at {um(point)} touches no met2\n"


@pytest.mark.parametrize("text, anchor, shift, keep, reason", [
    ("OUTP", "OUTP", (0, -3000), False, "label OUTP at {point} touches no met4"),
    ("OUTN", "OUTN", (0, -3000), False, "label OUTN at {point} touches no met4"),
    ("OUTP", "OUTN", (0, 0), True, "labels OUTP sit on 2 separate nets"),
    ("OUTN", "OUTP", (0, 0), True, "labels OUTN sit on 2 separate nets"),
])
def test_output_label_off_its_rail_fails(build, tmp_path, text, anchor, shift, keep, reason):
    gds, map_path = copy(build, tmp_path, "array_2x2")
    point = label_points(*open_layout(gds), MET4_LABEL)[anchor] + db.Vector(*shift)
    place_label(gds, text, anchor, shift, spec=MET4_LABEL, keep=keep)
    out = failing_output(gds, map_path)
    assert out == f"FAIL array_2x2: {reason.format(point=um(point))}\n"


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


def test_pin_driving_a_gate_outside_the_tiles_fails(build, tmp_path):
    gds, map_path = copy(build, tmp_path, "array_2x2")
    point = label_points(*open_layout(gds))["SWP[0]"]
    x, y = point.x, point.y

    # a transistor below the array, its poly stacked up to the end of the SWP[0] track
    def add(layout, top):
        contact = db.Box(x - 100, y - 100, x + 100, y + 100)
        for spec in POLY_TO_MET2:
            top.shapes(layout.layer(*spec)).insert(contact)
        top.shapes(layout.layer(*POLY)).insert(db.Box(x - 150, y - 150, x + 150, y + 1000))
        top.shapes(layout.layer(*DIFF)).insert(db.Box(x - 600, y + 500, x + 600, y + 800))
    edit_layout(gds, add)
    out = failing_output(gds, map_path)
    gate = um(point + db.Vector(0, 650))
    assert out == f"FAIL array_2x2: SWP[0] drives a gate at {gate} outside the active tiles\n"


@pytest.mark.parametrize("name", ["array_2x2", "array_4x4_cascode"])
def test_no_active_tile_fails(build, tmp_path, name):
    gds, map_path = copy(build, tmp_path, name)

    # the cells go with their instances, or they would stand as further top cells
    def strip(layout, top):
        doomed = [cell.cell_index() for cell in layout.each_cell()
                  if cell.name in ("wastile_unit", "wastile_unit_cascode")]
        assert doomed
        for index in doomed:
            layout.delete_cell(index)
    edit_layout(gds, strip)
    out = failing_output(gds, map_path)
    assert out == (f"FAIL {name}: no instance of wastile_unit or wastile_unit_cascode "
                   f"under the top cell {name}\n")


def test_two_tiles_at_one_place_fail(build, tmp_path):
    gds, map_path = copy(build, tmp_path, "array_2x2")
    start = tile_starts(gds)[0, 0]

    def add(layout, top):
        top.insert(db.CellInstArray(layout.cell("wastile_unit").cell_index(), db.Trans(start.x, start.y)))
    edit_layout(gds, add)
    out = failing_output(gds, map_path)
    assert out == f"FAIL array_2x2: two active tiles start at {um(start)}\n"


# SHORTS

@pytest.mark.parametrize("name, first, second, metal", [
    ("array_2x2", "SWP[0]", "SWP[2]", "met3"),
    ("array_2x2", "SWN[1]", "SWN[3]", "met3"),
    ("array_2x2", "SWN[0]", "SWP[2]", "met2"),
    ("array_4x4_cascode", "SWN[8]", "SWP[0]", "met2"),
])
def test_pin_driving_two_tiles_fails(build, tmp_path, name, first, second, metal):
    gds, map_path = copy(build, tmp_path, name)
    entries = read_entries(map_path)
    bridge(gds, first, second, metal)
    code, out, _ = run(gds, map_path)
    fails(code, out)
    tiles = sorted(entries[pin_order(pin)[0]] for pin in (first, second))
    assert tiles[0] != tiles[1]
    spread = ", ".join(f"row {row} col {col}" for row, col in tiles)
    pins = sorted((first, second), key=pin_order)
    assert out.splitlines() == [f"FAIL {name}: {pins[0]} and {pins[1]} are one net"] + [
        f"FAIL {name}: {pin} drives gates in 2 tiles: {spread}" for pin in pins]


@pytest.mark.parametrize("name, index, metal", [
    ("array_2x2", 0, "met2"),
    ("array_2x2", 3, "met3"),
    ("array_4x4_cascode", 5, "met2"),
])
def test_p_and_n_of_one_index_shorted_fail(build, tmp_path, name, index, metal):
    gds, map_path = copy(build, tmp_path, name)
    bridge(gds, f"SWP[{index}]", f"SWN[{index}]", metal)
    out = failing_output(gds, map_path)
    assert out.splitlines() == [f"FAIL {name}: SWP[{index}] and SWN[{index}] are one net"]


@pytest.mark.parametrize("name", ["array_2x2", "array_4x4_cascode"])
def test_outputs_joined_by_metal_fail(build, tmp_path, name):
    gds, map_path = copy(build, tmp_path, name)

    def join(layout, top):
        points = label_points(layout, top, MET4_LABEL)
        metal = db.Region(top.begin_shapes_rec(layout.layer(*MET4))).merged()
        rails = [under(metal, points[output]).bbox() for output in ("OUTP", "OUTN")]
        bottom = min(box.bottom for box in rails)
        left = min(box.left for box in rails)
        right = max(box.right for box in rails)
        strip = db.Region(db.Box(left, bottom - 400, right, bottom + 200))
        assert metal.interacting(strip).count() == 2
        top.shapes(layout.layer(*MET4)).insert(strip)
    edit_layout(gds, join)
    code, out, _ = run(gds, map_path)
    fails(code, out)
    assert out == f"FAIL {name}: OUTP and OUTN are one net\n"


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


def test_gate_with_one_side_fails(build, tmp_path):
    gds, map_path = copy(build, tmp_path, "array_2x2")
    starts = tile_starts(gds)
    entries = read_entries(map_path)
    # the diffusion left of the first SWP finger, which spans x = 5600 to 5750
    cut_leaf(gds, DIFF, db.Box(4900, 11300, 5600, 15500))
    out = failing_output(gds, map_path)
    gates = {index: um(starts[entries[index]] + db.Vector(5675, 13400)) for index in entries}
    assert out.splitlines() == [
        f"FAIL array_2x2: SWP[{index}] gate at {gates[index]} has 1 source/drain side, not 2"
        for index in sorted(entries)]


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


def test_gds_in_another_database_unit_fails(build, tmp_path):
    gds, map_path = copy(build, tmp_path, "array_2x2")

    # the same design in 5 nm units
    def coarsen(layout, top):
        layout.transform(db.ICplxTrans(0.2))
        layout.dbu = 0.005
    edit_layout(gds, coarsen)
    out = failing_output(gds, map_path)
    assert out == f"FAIL array_2x2: GDS {gds} has a database unit of 0.005 um, not 0.001\n"


def test_gds_without_cells_fails(build, tmp_path):
    gds, map_path = copy(build, tmp_path, "array_2x2")
    db.Layout().write(str(gds))
    out = failing_output(gds, map_path)
    assert out == f"FAIL array_2x2: GDS {gds} has no top cell\n"


@pytest.mark.parametrize("file, reason", [
    ("map_garbled.map", "line 4 is garbled: '2 0 one'"),
    ("map_extra_field.map", "line 3 is garbled: '1 1 1 1'"),
    ("map_blank_line.map", "line 3 is garbled: ''"),
    ("map_no_header.map", "line 1 is '0 0 0', not '# index row col'"),
    ("map_header_only.map", "lists no tiles"),
    ("map_empty.map", "is empty"),
    ("map_duplicate.map", "line 4 repeats index 1"),
    ("map_duplicate_tile.map", "line 4 repeats row 0 col 0 (index 0)"),
    ("map_gap.map", "has no index 2; indices must run 0 to 3"),
    ("map_index_missing.map", "has no index 2; indices must run 0 to 2"),
])
def test_bad_map_fails(build, tmp_path, file, reason):
    gds, _ = copy(build, tmp_path, "array_2x2")
    map_path = CASES / file
    code, out, _ = run(gds, map_path)
    fails(code, out)
    assert out == f"FAIL array_2x2: map {map_path} {reason}\n"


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


# the stray cell sorts before the array's name in one case and after it in the other
@pytest.mark.parametrize("stray, names", [
    ("aaa_stray", "aaa_stray, array_2x2"),
    ("zzz_stray", "array_2x2, zzz_stray"),
])
def test_second_top_cell_fails(build, tmp_path, stray, names):
    gds, map_path = copy(build, tmp_path, "array_2x2")

    def add(layout, top):
        cell = layout.create_cell(stray)
        cell.shapes(layout.layer(*MET1)).insert(db.Box(0, 0, 1000, 1000))
    edit_layout(gds, add)
    code, out, _ = run(gds, map_path)
    fails(code, out)
    assert out == f"FAIL array_2x2: GDS {gds} has 2 top cells ({names}), not one\n"


# CRASHES

@pytest.mark.parametrize("crash_first", [True, False])
def test_crash_in_the_check_is_a_failure(build, tmp_path, monkeypatch, capsys, crash_first):
    gds, map_path = copy(build, tmp_path, "array_2x2")
    crashing = tmp_path / "crashing.gds"
    shutil.copyfile(gds, crashing)
    real_check = switch_order.check

    def check(gds_path, map_file):
        if Path(gds_path) == crashing:
            raise RuntimeError("boom")
        return real_check(gds_path, map_file)
    monkeypatch.setattr(switch_order, "check", check)
    pairs = [(crashing, "FAIL crashing: check crashed: RuntimeError('boom')"),
             (gds, "ok   array_2x2: 4 indices traced, order matches the map")]
    if not crash_first:
        pairs.reverse()
    status = switch_order.main([str(path) for pair_gds, _ in pairs for path in (pair_gds, map_path)])
    assert status == 1
    assert capsys.readouterr().out.splitlines() == [line for _, line in pairs]


@pytest.mark.parametrize("count", [0, 1, 3])
def test_unpaired_arguments_are_a_usage_error(build, tmp_path, count):
    gds, map_path = copy(build, tmp_path, "array_2x2")
    code, out, err = run(*[gds, map_path, gds][:count])
    assert code == 2
    assert out == ""
    assert "usage" in err
