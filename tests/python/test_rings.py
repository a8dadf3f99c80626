import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from wastile import rings

SCRIPT = Path(__file__).resolve().parents[2] / "python" / "wastile" / "rings.py"

# tile pitch in dbu of 1 nm: 10 x 12 um
PX, PY = 10000, 12000
WIDTH = 1000
CLEARANCE = 1000
BOUNDARY = (235, 4)
TAP = (65, 44)


# BUILDER

class Array:
    def __init__(self, folder, rows, cols, name=None):
        self.rows, self.cols = rows, cols
        self.name = name or f"array_{rows}x{cols}"
        self.path = folder / f"{self.name}.gds"
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(self.name)
        self.cells = {}

    def cell(self, name, width=PX, height=PY, empty=False):
        if name not in self.cells:
            cell = self.layout.create_cell(name)
            if not empty:
                cell.shapes(self.layout.layer(*BOUNDARY)).insert(db.Box(0, 0, width, height))
                # off centre, so a mirrored tile moves its tap
                cell.shapes(self.layout.layer(*TAP)).insert(db.Box(1000, 1000, 2000, 3000))
            self.cells[name] = cell
        return self.cells[name]

    def positions(self):
        for row in range(-1, self.rows + 1):
            for col in range(-1, self.cols + 1):
                yield row, col, 0 <= row < self.rows and 0 <= col < self.cols

    def place(self, name, row, col, shift=(0, 0), mirror=False):
        x, y = col * PX + shift[0], row * PY + shift[1]
        trans = db.Trans(db.Trans.M90, x + PX, y) if mirror else db.Trans(x, y)
        self.top.insert(db.CellInstArray(self.cell(name).cell_index(), trans))
        return self

    def tiles(self, skip=(), swap=None, shift=None, reverse=False, mirror=False,
              active="wastile_unit", dummy="wastile_unit_dummy"):
        swap = swap or {}
        shift = shift or {}
        places = list(self.positions())
        if reverse:
            places.reverse()
        for row, col, is_active in places:
            if (row, col) in skip:
                continue
            name = swap.get((row, col), active if is_active else dummy)
            self.place(name, row, col, shift=shift.get((row, col), (0, 0)), mirror=mirror)
        return self

    @property
    def tile_box(self):
        return db.Box(-PX, -PY, (self.cols + 1) * PX, (self.rows + 1) * PY)

    def ring_edges(self, widths=(WIDTH,) * 4, clearance=CLEARANCE):
        left, bottom, right, top = widths
        inner = self.tile_box.enlarged(clearance, clearance)
        outer = db.Box(inner.left - left, inner.bottom - bottom, inner.right + right, inner.top + top)
        return inner, outer

    def ring(self, cuts=(), widths=(WIDTH,) * 4, clearance=CLEARANCE, cell=None, layer=TAP):
        inner, outer = self.ring_edges(widths, clearance)
        region = db.Region(outer) - db.Region(inner)
        for cut in cuts:
            region -= db.Region(cut)
        (cell or self.top).shapes(self.layout.layer(*layer)).insert(region)
        return self

    def boxes(self, boxes, layer=TAP, cell=None):
        shapes = (cell or self.top).shapes(self.layout.layer(*layer))
        for box in boxes:
            shapes.insert(box)
        return self

    def write(self):
        self.layout.write(str(self.path))
        return self.path


def clean(folder, rows=4, cols=4, name=None):
    return Array(folder, rows, cols, name).tiles().ring()


def failures(path):
    return rings.check(path)[1]


def run(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                          capture_output=True, text=True, timeout=120)


GAP = re.compile(r"guard ring broken at \((\S+), (\S+)\)-\((\S+), (\S+)\) um$")


def gap_boxes(messages):
    boxes = []
    for message in messages:
        match = GAP.search(message)
        assert match, message
        boxes.append(tuple(float(value) for value in match.groups()))
    return boxes


def um(box):
    return tuple(value / 1000 for value in (box.left, box.bottom, box.right, box.top))


def inside(small, large):
    return (small[0] >= large[0] and small[1] >= large[1]
            and small[2] <= large[2] and small[3] <= large[3] and small[0] < small[2] and small[1] < small[3])


# CLEAN ARRAYS

@pytest.mark.parametrize("rows, cols", [(4, 4), (2, 3), (3, 2), (1, 1)])
def test_clean_array_passes(tmp_path, rows, cols):
    path = clean(tmp_path, rows, cols).write()
    assert rings.check(path) == (f"array_{rows}x{cols}", [], rows * cols)


def test_clean_array_prints_ok_line(tmp_path):
    result = run(clean(tmp_path).write())
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout == "ok   array_4x4: 16 active tiles, guard ring closed\n"


def test_cascode_cells_pass(tmp_path):
    array = Array(tmp_path, 3, 3).tiles(active="wastile_unit_cascode", dummy="wastile_unit_cascode_dummy")
    assert rings.check(array.ring().write())[1:] == ([], 9)


def test_mirrored_tiles_placed_by_bbox(tmp_path):
    assert failures(Array(tmp_path, 4, 4).tiles(mirror=True).ring().write()) == []


def test_mirrored_tiles_missing_dummy_named_by_bbox(tmp_path):
    path = Array(tmp_path, 4, 4).tiles(mirror=True, skip={(-1, -1)}).ring().write()
    assert failures(path) == ["dummy missing at ring position (-5, -6 um)"]


def test_array_reference_is_expanded(tmp_path):
    array = Array(tmp_path, 4, 4)
    unit = array.cell("wastile_unit")
    array.top.insert(db.CellInstArray(unit.cell_index(), db.Trans(0, 0), db.Vector(PX, 0), db.Vector(0, PY), 4, 4))
    for row, col, is_active in array.positions():
        if not is_active:
            array.place("wastile_unit_dummy", row, col)
    assert rings.check(array.ring().write())[1:] == ([], 16)


def test_tiles_inside_a_plain_subcell_count(tmp_path):
    array = Array(tmp_path, 2, 2)
    block = array.layout.create_cell("block")
    for row, col, is_active in array.positions():
        name = "wastile_unit" if is_active else "wastile_unit_dummy"
        block.insert(db.CellInstArray(array.cell(name).cell_index(), db.Trans(col * PX, row * PY)))
    array.top.insert(db.CellInstArray(block.cell_index(), db.Trans(0, 0)))
    assert rings.check(array.ring().write())[1:] == ([], 4)


def test_dummy_inside_active_area_passes(tmp_path):
    path = Array(tmp_path, 4, 4).tiles(swap={(1, 2): "wastile_unit_dummy"}).ring().write()
    assert rings.check(path)[1:] == ([], 15)


# GUARD RING SHAPES

def test_ring_of_four_sides_touching_along_edges_passes(tmp_path):
    array = Array(tmp_path, 4, 4).tiles()
    inner, outer = array.ring_edges()
    array.boxes([
        db.Box(outer.left, outer.bottom, inner.left, outer.top),
        db.Box(inner.right, outer.bottom, outer.right, outer.top),
        db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
        db.Box(inner.left, inner.top, inner.right, outer.top),
    ])
    assert failures(array.write()) == []


def test_ring_of_four_overlapping_sides_passes(tmp_path):
    array = Array(tmp_path, 2, 3).tiles()
    inner, outer = array.ring_edges()
    array.boxes([
        db.Box(outer.left, outer.bottom, inner.left, outer.top),
        db.Box(inner.right, outer.bottom, outer.right, outer.top),
        db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        db.Box(outer.left, inner.top, outer.right, outer.top),
    ])
    assert failures(array.write()) == []


# sides as long as the opening, so that they touch only at the corner points, or shorter still
@pytest.mark.parametrize("inset, corners", [
    (0, ["(-12, -14)-(-11, -13)", "(-12, 61)-(-11, 62)", "(51, -14)-(52, -13)", "(51, 61)-(52, 62)"]),
    (500, ["(-12, -14)-(-10.5, -12.5)", "(-12, 60.5)-(-10.5, 62)", "(50.5, -14)-(52, -12.5)",
           "(50.5, 60.5)-(52, 62)"]),
], ids=["touching-at-corner-points", "stopping-short"])
def test_ring_of_four_sides_that_do_not_meet_fails(tmp_path, inset, corners):
    array = Array(tmp_path, 4, 4).tiles()
    inner, outer = array.ring_edges()
    array.boxes([
        db.Box(outer.left, inner.bottom + inset, inner.left, inner.top - inset),
        db.Box(inner.right, inner.bottom + inset, outer.right, inner.top - inset),
        db.Box(inner.left + inset, outer.bottom, inner.right - inset, inner.bottom),
        db.Box(inner.left + inset, inner.top, inner.right - inset, outer.top),
    ])
    assert failures(array.write()) == [f"guard ring broken at {corner} um" for corner in corners]


def test_ring_of_pinwheel_sides_passes(tmp_path):
    array = Array(tmp_path, 4, 4).tiles()
    inner, outer = array.ring_edges()
    array.boxes([
        db.Box(outer.left, outer.bottom, inner.left, inner.top),
        db.Box(outer.left, inner.top, inner.right, outer.top),
        db.Box(inner.right, inner.bottom, outer.right, outer.top),
        db.Box(inner.left, outer.bottom, outer.right, inner.bottom),
    ])
    assert failures(array.write()) == []


def test_ring_in_ring_subcell_passes(tmp_path):
    array = Array(tmp_path, 4, 4).tiles()
    guard = array.layout.create_cell("wastile_ring_guard")
    array.ring(cell=guard)
    array.top.insert(db.CellInstArray(guard.cell_index(), db.Trans(0, 0)))
    assert failures(array.write()) == []


def test_ring_split_between_top_and_subcell_passes(tmp_path):
    array = Array(tmp_path, 4, 4).tiles()
    inner, outer = array.ring_edges()
    sides = array.layout.create_cell("wastile_ring_sides")
    # drawn at the origin of the subcell, placed at the ring's left edge
    array.boxes([db.Box(0, 0, inner.left - outer.left, outer.height()),
                 db.Box(inner.right - outer.left, 0, outer.width(), outer.height())], cell=sides)
    array.top.insert(db.CellInstArray(sides.cell_index(), db.Trans(outer.left, outer.bottom)))
    array.boxes([db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
                 db.Box(inner.left, inner.top, inner.right, outer.top)])
    assert failures(array.write()) == []


def test_ring_abutting_the_dummies_passes(tmp_path):
    assert failures(Array(tmp_path, 4, 4).tiles().ring(clearance=0).write()) == []


def test_ring_narrowed_to_one_dbu_passes(tmp_path):
    array = Array(tmp_path, 4, 4).tiles()
    inner, outer = array.ring_edges()
    assert failures(array.ring(cuts=[db.Box(outer.left, 20000, inner.left - 1, 21000)]).write()) == []


# GUARD RING GAPS

GAPS_4X4 = {
    "left": (db.Box(-12000, 20000, -11000, 21000), "(-12, 20)-(-11, 21) um"),
    "right": (db.Box(51000, 30000, 52000, 31500), "(51, 30)-(52, 31.5) um"),
    "bottom": (db.Box(7000, -14000, 9000, -13000), "(7, -14)-(9, -13) um"),
    "top": (db.Box(33000, 61000, 33500, 62000), "(33, 61)-(33.5, 62) um"),
    "corner": (db.Box(51000, -14000, 52000, -13000), "(51, -14)-(52, -13) um"),
    "one dbu": (db.Box(-12000, 20000, -11000, 20001), "(-12, 20)-(-11, 20.001) um"),
}


@pytest.mark.parametrize("side", GAPS_4X4)
def test_ring_gap_named(tmp_path, side):
    cut, place = GAPS_4X4[side]
    path = Array(tmp_path, 4, 4).tiles().ring(cuts=[cut]).write()
    assert failures(path) == [f"guard ring broken at {place}"]


def test_ring_with_two_gaps_names_both(tmp_path):
    cuts = [GAPS_4X4["left"][0], GAPS_4X4["top"][0]]
    path = Array(tmp_path, 4, 4).tiles().ring(cuts=cuts).write()
    assert failures(path) == [f"guard ring broken at {GAPS_4X4['left'][1]}",
                              f"guard ring broken at {GAPS_4X4['top'][1]}"]


@pytest.mark.parametrize("widths", [(1000, 1000, 2000, 1000), (2000, 1000, 1000, 1000)])
def test_ring_of_unequal_widths_gaps_named(tmp_path, widths):
    array = Array(tmp_path, 4, 4).tiles()
    inner, outer = array.ring_edges(widths)
    cuts = [db.Box(outer.left, 20000, inner.left, 21000), db.Box(inner.right, 30000, outer.right, 31000)]
    reported = gap_boxes(failures(array.ring(cuts=cuts, widths=widths).write()))
    assert reported == [um(cut) for cut in cuts]


@pytest.mark.parametrize("widths", [(1000, 1000, 2000, 1000), (2000, 1000, 1000, 1000)])
def test_ring_side_missing_named(tmp_path, widths):
    array = Array(tmp_path, 4, 4).tiles()
    inner, outer = array.ring_edges(widths)
    cut = db.Box(outer.left, inner.bottom, inner.left, inner.top)
    reported = gap_boxes(failures(array.ring(cuts=[cut], widths=widths).write()))
    assert reported and all(inside(box, um(cut)) for box in reported), reported
    assert reported[0][1] == um(cut)[1] and reported[0][3] == um(cut)[3]


def test_ring_open_at_a_corner_fails(tmp_path):
    array = Array(tmp_path, 4, 4).tiles()
    inner, outer = array.ring_edges()
    path = array.ring(cuts=[db.Box(outer.left, outer.bottom, inner.left + 2000, inner.bottom)]).write()
    assert failures(path) == ["guard ring broken at (-12, -14)-(-9, -13) um"]


def test_ring_corner_joined_at_a_point_only_fails(tmp_path):
    array = Array(tmp_path, 4, 4).tiles()
    inner, outer = array.ring_edges()
    array.ring(cuts=[db.Box(outer.left, outer.bottom, inner.left, inner.bottom)])
    array.boxes([db.Box(outer.left, inner.bottom - 500, inner.left - 500, inner.bottom),
                 db.Box(inner.left - 500, outer.bottom, inner.left, inner.bottom - 500)])
    assert failures(array.write()) == ["guard ring broken at (-12, -14)-(-11, -13) um"]


def test_ring_into_the_place_of_a_missing_dummy_has_no_closed_loop(tmp_path):
    # the ring is whole, but a tap reaches from it into the tile grid where a corner dummy is missing
    array = Array(tmp_path, 4, 4).tiles(skip={(-1, -1)}).ring()
    array.boxes([db.Box(-11500, -13500, -5000, -7000)])
    assert failures(array.write()) == ["dummy missing at ring position (-5, -6 um)",
                                       "guard ring broken: no closed loop around the tiles (-10, -12)-(50, 60) um"]


# UNEVEN RINGS

def uneven_top(array, cut=None):
    inner, outer = array.ring_edges()
    region = (db.Region(outer) - db.Region(inner)) + db.Region(db.Box(0, inner.top, 10000, outer.top + 2000))
    if cut:
        region -= db.Region(cut)
    return array.boxes([region])


def test_ring_widened_on_one_side_passes(tmp_path):
    assert failures(uneven_top(Array(tmp_path, 4, 4).tiles()).write()) == []


@pytest.mark.parametrize("cut, place", [
    (db.Box(-12000, 20000, -11000, 21000), "(-12, 20)-(-11, 21) um"),
    (db.Box(5000, 61000, 6000, 64000), "(5, 61)-(6, 64) um"),
    (db.Box(30000, 61000, 31000, 62000), "(30, 61)-(31, 62) um"),
], ids=["elsewhere", "through-the-wide-part", "beside-the-wide-part"])
def test_ring_widened_on_one_side_gap_named(tmp_path, cut, place):
    path = uneven_top(Array(tmp_path, 4, 4).tiles(), cut).write()
    assert failures(path) == [f"guard ring broken at {place}"]


def test_ring_thinned_over_a_stretch_gap_named(tmp_path):
    array = Array(tmp_path, 4, 4).tiles()
    inner, outer = array.ring_edges()
    path = array.ring(cuts=[db.Box(outer.left, 10000, -11500, 30000), db.Box(outer.left, 20000, inner.left, 21000)])
    assert failures(path.write()) == ["guard ring broken at (-11.5, 20)-(-11, 21) um"]


def test_ring_with_one_side_set_further_out_gap_named(tmp_path):
    array = Array(tmp_path, 4, 4).tiles()
    inner, outer = array.ring_edges()
    region = (db.Region(outer) - db.Region(inner)) - db.Region(db.Box(outer.left, inner.bottom, inner.left, inner.top))
    region += db.Region(db.Box(outer.left - 3000, outer.bottom, outer.left - 2000, outer.top))
    region += db.Region(db.Box(outer.left - 3000, outer.bottom, outer.left, inner.bottom))
    region += db.Region(db.Box(outer.left - 3000, inner.top, outer.left, outer.top))
    region -= db.Region(db.Box(outer.left - 3000, 20000, inner.left, 21000))
    assert failures(array.boxes([region]).write()) == ["guard ring broken at (-15, 20)-(-14, 21) um"]


def test_ring_side_of_two_steps_touching_at_a_point_fails(tmp_path):
    array = Array(tmp_path, 4, 4).tiles()
    inner, outer = array.ring_edges()
    array.boxes([db.Box(outer.left, outer.bottom, inner.left, outer.top),
                 db.Box(inner.right, outer.bottom, outer.right, outer.top + 1000),
                 db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
                 db.Box(outer.left, inner.top, 20000, outer.top),
                 db.Box(20000, outer.top, outer.right, outer.top + 1000)])
    assert failures(array.write()) == ["guard ring broken at (20, 61)-(20, 63) um"]


def test_ring_ends_that_overlap_without_touching_fail(tmp_path):
    array = Array(tmp_path, 4, 4).tiles()
    inner, outer = array.ring_edges()
    array.ring(cuts=[db.Box(outer.left, 19000, inner.left, 21000)])
    array.boxes([db.Box(outer.left, 19000, -11500, 20000), db.Box(-11400, 19500, inner.left, 21000)])
    assert failures(array.write()) == ["guard ring broken at (-12, 19.5)-(-11, 20) um"]


def test_ring_gap_with_a_tap_island_in_it_names_both_sides(tmp_path):
    array = Array(tmp_path, 4, 4).tiles()
    inner, outer = array.ring_edges()
    array.ring(cuts=[db.Box(outer.left, 20000, inner.left, 23000)])
    array.boxes([db.Box(outer.left, 21000, inner.left, 22000)])
    assert failures(array.write()) == ["guard ring broken at (-12, 20)-(-11, 21) um",
                                       "guard ring broken at (-12, 22)-(-11, 23) um"]


def test_ring_on_one_side_only_fails(tmp_path):
    array = Array(tmp_path, 4, 4).tiles()
    inner, outer = array.ring_edges()
    array.boxes([db.Box(outer.left, outer.bottom, inner.left, outer.top)])
    assert failures(array.write()) == ["guard ring broken: no ring right of the tiles (x > 50 um)"]


def test_ring_around_half_the_array_fails(tmp_path):
    array = Array(tmp_path, 4, 4).tiles()
    array.boxes([db.Region(db.Box(-12000, -14000, 25000, 62000)) - db.Region(db.Box(-11000, -13000, 24000, 61000))])
    assert failures(array.write()) == ["guard ring broken: no ring right of the tiles (x > 50 um)"]


def test_stray_dummy_outside_the_ring_fails(tmp_path):
    path = Array(tmp_path, 4, 4).tiles().ring().place("wastile_unit_dummy", 0, 8).write()
    assert failures(path) == ["guard ring broken: no ring right of the tiles (x > 90 um)"]


def test_ring_corners_only_fails(tmp_path):
    array = Array(tmp_path, 2, 2).tiles()
    inner, outer = array.ring_edges()
    array.boxes([db.Box(outer.left, outer.bottom, inner.left, inner.bottom),
                 db.Box(inner.right, inner.top, outer.right, outer.top)])
    messages = failures(array.write())
    assert messages and all(m.startswith("guard ring broken at ") for m in messages), messages


def test_no_ring_fails(tmp_path):
    assert failures(Array(tmp_path, 4, 4).tiles().write()) == ["guard ring missing"]


def test_ring_on_diffusion_instead_of_tap_fails(tmp_path):
    path = Array(tmp_path, 4, 4).tiles().ring(layer=(65, 20)).write()
    assert failures(path) == ["guard ring missing"]


def test_ring_drawn_over_the_dummies_counts_as_missing(tmp_path):
    array = Array(tmp_path, 4, 4).tiles()
    array.boxes([db.Region(db.Box(-9000, -11000, 49000, 59000)) - db.Region(db.Box(-1000, -1000, 41000, 49000))])
    assert failures(array.write()) == ["guard ring missing"]


# DUMMY RING AND NEIGHBOURS

@pytest.mark.parametrize("corner, centre", [
    ((-1, -1), "(-5, -6 um)"), ((-1, 4), "(45, -6 um)"), ((4, -1), "(-5, 54 um)"), ((4, 4), "(45, 54 um)"),
])
def test_missing_corner_dummy_fails(tmp_path, corner, centre):
    path = Array(tmp_path, 4, 4).tiles(skip={corner}).ring().write()
    assert failures(path) == [f"dummy missing at ring position {centre}"]


@pytest.mark.parametrize("place, expected", [
    ((-1, 2), ["active tile at row 0 col 2 (25, 6 um) has no neighbour on the bottom",
               "dummy missing at ring position (25, -6 um)"]),
    ((3, -1), ["active tile at row 3 col 0 (5, 42 um) has no neighbour on the left",
               "dummy missing at ring position (-5, 42 um)"]),
    ((1, 4), ["active tile at row 1 col 3 (35, 18 um) has no neighbour on the right",
              "dummy missing at ring position (45, 18 um)"]),
    ((4, 0), ["active tile at row 3 col 0 (5, 42 um) has no neighbour on the top",
              "dummy missing at ring position (5, 54 um)"]),
])
def test_missing_edge_dummy_fails(tmp_path, place, expected):
    path = Array(tmp_path, 4, 4).tiles(skip={place}).ring().write()
    assert failures(path) == expected


def test_dummy_ring_removed_fails(tmp_path):
    array = Array(tmp_path, 4, 4)
    for row, col, is_active in array.positions():
        if is_active:
            array.place("wastile_unit", row, col)
    # the ring keeps its place around where the dummies were
    messages = failures(array.ring().write())
    assert len([m for m in messages if m.startswith("dummy missing at ring position")]) == 20
    assert len([m for m in messages if "has no neighbour" in m]) == 16
    assert "active tile at row 0 col 0 (5, 6 um) has no neighbour on the left" in messages
    assert "active tile at row 3 col 3 (35, 42 um) has no neighbour on the top" in messages


def test_dummy_row_shifted_one_dbu_fails(tmp_path):
    path = Array(tmp_path, 4, 4).tiles(shift={(1, 4): (1, 0)}).ring().write()
    assert failures(path) == ["active tile at row 1 col 3 (35, 18 um) has no neighbour on the right",
                              "dummy missing at ring position (45, 18 um)"]


@pytest.mark.parametrize("reverse", [False, True])
def test_missing_active_tile_names_rows_and_columns(tmp_path, reverse):
    path = Array(tmp_path, 2, 4).tiles(skip={(0, 3)}, reverse=reverse).ring().write()
    assert failures(path) == ["active tile at row 0 col 2 (25, 6 um) has no neighbour on the right",
                              "active tile at row 1 col 3 (35, 18 um) has no neighbour on the bottom"]


def test_hole_in_active_area_fails(tmp_path):
    path = Array(tmp_path, 4, 4).tiles(skip={(1, 2)}).ring().write()
    assert failures(path) == ["active tile at row 0 col 2 (25, 6 um) has no neighbour on the top",
                              "active tile at row 1 col 1 (15, 18 um) has no neighbour on the right",
                              "active tile at row 1 col 3 (35, 18 um) has no neighbour on the left",
                              "active tile at row 2 col 2 (25, 30 um) has no neighbour on the bottom"]


# TILE SIZES AND OVERLAPS

@pytest.mark.parametrize("first", [True, False])
def test_tile_of_other_size_fails(tmp_path, first):
    array = Array(tmp_path, 4, 4)
    array.cell("wastile_unit_cascode_dummy", height=PY - 1)
    if first:
        array.place("wastile_unit_cascode_dummy", -1, -1)
    array.tiles(skip={(-1, -1)})
    if not first:
        array.place("wastile_unit_cascode_dummy", -1, -1)
    assert failures(array.ring().write()) == [
        "tile wastile_unit_cascode_dummy at (-5, -6.0005 um) is 10 x 11.999 um, not the pitch 10 x 12 um"]


def test_tile_overlap_fails(tmp_path):
    array = Array(tmp_path, 4, 4).tiles().place("wastile_unit_dummy", 0, 0, shift=(500, 0))
    assert failures(array.ring().write()) == ["tiles overlap at (0.5, 0)-(10, 12) um",
                                              "tiles overlap at (10, 0)-(10.5, 12) um"]


def test_duplicate_tile_fails(tmp_path):
    array = Array(tmp_path, 4, 4).tiles().place("wastile_unit", 2, 2)
    assert failures(array.ring().write()) == ["tiles overlap at (20, 24)-(30, 36) um"]


@pytest.mark.parametrize("reverse", [False, True])
def test_active_tile_one_dbu_into_neighbour_fails(tmp_path, reverse):
    path = Array(tmp_path, 4, 4).tiles(shift={(0, 0): (-1, 0)}, reverse=reverse).ring().write()
    assert failures(path) == [
        "tiles overlap at (-0.001, 0)-(0, 12) um",
        "active tile at (4.999, 6 um) is off the pitch grid",
        "active tile at row 0 col 0 (4.999, 6 um) has no neighbour on the left",
        "active tile at row 0 col 0 (4.999, 6 um) has no neighbour on the right",
        "active tile at row 0 col 0 (4.999, 6 um) has no neighbour on the top",
        "active tile at row 0 col 0 (4.999, 6 um) has no neighbour on the bottom",
        "active tile at row 0 col 1 (15, 6 um) has no neighbour on the left",
        "active tile at row 1 col 0 (5, 18 um) has no neighbour on the bottom",
    ]


def test_empty_tile_cell_fails(tmp_path):
    array = Array(tmp_path, 2, 2)
    array.cell("wastile_unit_dummy", empty=True)
    assert failures(array.tiles().ring().write()) == ["tile cell wastile_unit_dummy is empty"]


# MISSING CONTENT

def test_only_dummies_fails(tmp_path):
    path = Array(tmp_path, 2, 2).tiles(active="wastile_unit_dummy").ring().write()
    assert failures(path) == ["no active tiles"]


def test_no_tiles_fails(tmp_path):
    assert failures(Array(tmp_path, 2, 2).ring().write()) == ["no active tiles"]


def test_top_cell_named_otherwise_fails(tmp_path):
    array = clean(tmp_path)
    array.path = tmp_path / "array_8x8.gds"
    assert failures(array.write()) == [f"GDS {array.path} has the top cell array_4x4, not array_8x8"]


@pytest.mark.parametrize("stray_first", [True, False])
def test_two_top_cells_fail(tmp_path, stray_first):
    array = Array(tmp_path, 4, 4)
    if stray_first:
        array.layout.create_cell("array_stray")
    array.tiles().ring()
    if not stray_first:
        array.layout.create_cell("array_stray")
    array.layout.cell("array_stray").shapes(array.layout.layer(*TAP)).insert(db.Box(0, 0, 1000, 1000))
    path = array.write()
    assert failures(path) == [f"GDS {path} has 2 top cells (array_4x4, array_stray), not one"]


def test_no_top_cell_fails(tmp_path):
    layout = db.Layout()
    path = tmp_path / "array_4x4.gds"
    layout.write(str(path))
    assert failures(path) == [f"GDS {path} has no top cell"]


def test_no_tap_layer_in_the_file_fails(tmp_path):
    array = Array(tmp_path, 4, 4)
    for name in ("wastile_unit", "wastile_unit_dummy"):
        array.cells[name] = array.layout.create_cell(name)
        array.cells[name].shapes(array.layout.layer(*BOUNDARY)).insert(db.Box(0, 0, PX, PY))
    path = array.tiles().write()
    assert failures(path) == ["guard ring missing: the file has no tap layer 65/44"]


# COMMAND LINE

def unreadable(tmp_path, kind):
    path = tmp_path / "array_4x4.gds"
    if kind == "missing":
        return path
    if kind == "directory":
        path.mkdir()
        return path
    if kind == "empty":
        path.write_bytes(b"")
        return path
    if kind == "random":
        path.write_bytes(random.Random(1).randbytes(4096))
        return path
    if kind == "random after header":
        path.write_bytes(b"\x00\x06\x00\x02" + random.Random(2).randbytes(4096))
        return path
    if kind == "plain text":
        path.write_text("array_4x4 is drawn by tcl/build.tcl\n")
        return path
    if kind == "cif text":
        path.write_text("DS 1;\n9 array_4x4;\nL TAP;\nB 10 10 5 5;\nDF;\nC 1;\nE\n")
        return path
    data = clean(tmp_path, name="whole").write().read_bytes()
    cut = {"truncated half": len(data) // 2, "truncated end": len(data) - 4}[kind]
    path.write_bytes(data[:cut])
    return path


@pytest.mark.parametrize("kind", ["missing", "directory", "empty", "random", "random after header",
                                  "plain text", "cif text", "truncated half", "truncated end"])
def test_unreadable_file_fails(tmp_path, kind):
    path = unreadable(tmp_path, kind)
    result = run(path)
    assert result.returncode == 1, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"FAIL array_4x4: GDS {path} "), result.stdout


@pytest.mark.parametrize("crash_first", [True, False])
def test_crash_inside_the_check_is_a_failure(tmp_path, monkeypatch, capsys, crash_first):
    good = clean(tmp_path).write()
    crashing = clean(tmp_path, 2, 3).write()
    checked = rings.check

    def check(path):
        if Path(path) == crashing:
            raise RuntimeError("a planted crash")
        return checked(path)
    monkeypatch.setattr(rings, "check", check)
    assert rings.main([str(crashing), str(good)] if crash_first else [str(good), str(crashing)]) == 1
    lines = capsys.readouterr().out.splitlines()
    crash_line = "FAIL array_2x3: check crashed: RuntimeError('a planted crash')"
    ok_line = "ok   array_4x4: 16 active tiles, guard ring closed"
    assert lines == ([crash_line, ok_line] if crash_first else [ok_line, crash_line])


@pytest.mark.parametrize("good_first", [True, False])
def test_one_good_one_bad_array(tmp_path, good_first):
    good = clean(tmp_path).write()
    bad = Array(tmp_path, 2, 3, "array_bad").tiles(skip={(-1, -1)}).ring().write()
    paths = [good, bad] if good_first else [bad, good]
    result = run(*paths)
    ok_line = "ok   array_4x4: 16 active tiles, guard ring closed"
    fail_line = "FAIL array_bad: dummy missing at ring position (-5, -6 um)"
    assert result.returncode == 1
    assert result.stdout.splitlines() == ([ok_line, fail_line] if good_first else [fail_line, ok_line])


@pytest.mark.parametrize("good_first", [True, False])
def test_files_with_one_name_are_told_apart(tmp_path, good_first):
    (tmp_path / "good").mkdir()
    (tmp_path / "bad").mkdir()
    good = clean(tmp_path / "good").write()
    bad = Array(tmp_path / "bad", 4, 4).tiles(skip={(-1, -1)}).ring().write()
    result = run(*([good, bad] if good_first else [bad, good]))
    ok_line = f"ok   {good}: 16 active tiles, guard ring closed"
    fail_line = f"FAIL {bad}: dummy missing at ring position (-5, -6 um)"
    assert result.returncode == 1
    assert result.stdout.splitlines() == ([ok_line, fail_line] if good_first else [fail_line, ok_line])


def test_two_good_arrays_pass(tmp_path):
    result = run(clean(tmp_path).write(), clean(tmp_path, 2, 3).write())
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["ok   array_4x4: 16 active tiles, guard ring closed",
                                          "ok   array_2x3: 6 active tiles, guard ring closed"]


def test_no_arguments_is_a_usage_error():
    result = run()
    assert result.returncode == 2
    assert result.stdout == ""


# SEVERAL ARRAYS

SITES = {"active": "wastile_stack_top", "dummy": "wastile_site_dummy"}


class Block(Array):
    # an array in a cell of its own, drawn into another array's layout and placed in its top
    def __init__(self, owner, rows, cols, name, origin):
        self.rows, self.cols, self.name = rows, cols, name
        self.layout, self.cells = owner.layout, owner.cells
        self.top = self.layout.create_cell(name)
        owner.top.insert(db.CellInstArray(self.top.cell_index(), db.Trans(*origin)))


def converter(folder, ring=(True, True), skip=((), ())):
    owner = Array(folder, 1, 1, "dac8")
    for (name, rows, cols, origin), has_ring, missing in zip(
            (("dac8_array", 3, 3, (0, 0)), ("dac8_bias_replicas", 4, 2, (-100000, 0))), ring, skip):
        block = Block(owner, rows, cols, name, origin).tiles(skip=missing, **SITES)
        if has_ring:
            block.ring()
    return owner


def test_site_tiles_count(tmp_path):
    path = Array(tmp_path, 3, 2).tiles(swap={(2, 1): "wastile_stack_tile"}, **SITES).ring().write()
    assert rings.check(path) == ("array_3x2", [], 6)


def test_two_arrays_in_their_own_cells_pass(tmp_path):
    path = converter(tmp_path).write()
    assert rings.check(path) == ("dac8", [], {"dac8_array": 9, "dac8_bias_replicas": 8})
    result = run(path)
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["ok   dac8: dac8_array: 9 active tiles, guard ring closed",
                                          "ok   dac8: dac8_bias_replicas: 8 active tiles, guard ring closed"]


@pytest.mark.parametrize("first", [True, False])
def test_one_of_two_arrays_without_its_ring_fails(tmp_path, first):
    path = converter(tmp_path, ring=(not first, first)).write()
    missing = "dac8_array" if first else "dac8_bias_replicas"
    assert failures(path) == [f"{missing}: guard ring missing"]


def test_ring_of_one_array_cut_is_named_with_its_cell(tmp_path):
    owner = converter(tmp_path, ring=(True, False))
    inner, outer = Array(tmp_path, 4, 2).ring_edges()
    cut = db.Box(outer.left, 20000, inner.left, 21000)
    replicas = owner.layout.cell("dac8_bias_replicas")
    owner.boxes([db.Region(outer) - db.Region(inner) - db.Region(cut)], cell=replicas)
    assert failures(owner.write()) == ["dac8_bias_replicas: guard ring broken at (-112, 20)-(-111, 21) um"]


def test_missing_dummy_of_one_array_is_named_with_its_cell(tmp_path):
    path = converter(tmp_path, skip=((), ((-1, -1),))).write()
    assert failures(path) == ["dac8_bias_replicas: dummy missing at ring position (-105, -6 um)"]


def test_second_ring_around_the_other_array_does_not_count(tmp_path):
    owner = converter(tmp_path, ring=(True, False))
    inner, outer = Array(tmp_path, 3, 3).ring_edges(clearance=3000)
    owner.boxes([db.Region(outer) - db.Region(inner)], cell=owner.layout.cell("dac8_array"))
    assert failures(owner.write()) == ["dac8_bias_replicas: guard ring missing"]


def test_ring_drawn_outside_the_cell_of_its_tiles_is_not_seen(tmp_path):
    owner = converter(tmp_path, ring=(True, False))
    inner, outer = Array(tmp_path, 4, 2).ring_edges()
    owner.boxes([(db.Region(outer) - db.Region(inner)).moved(-100000, 0)])
    assert failures(owner.write()) == ["dac8_bias_replicas: guard ring missing"]


def test_one_cell_placed_twice_is_named_by_place(tmp_path):
    owner = converter(tmp_path)
    replicas = owner.layout.cell("dac8_bias_replicas")
    owner.top.insert(db.CellInstArray(replicas.cell_index(), db.Trans(-200000, 0)))
    result = rings.check(owner.write())
    assert result[1] == []
    assert sorted(result[2]) == ["dac8_array", "dac8_bias_replicas at (-190, 24 um)",
                                 "dac8_bias_replicas at (-90, 24 um)"]


def test_array_without_active_tiles_among_several_fails(tmp_path):
    owner = converter(tmp_path)
    Block(owner, 1, 1, "dac8_spare", (200000, 0)).tiles(active="wastile_site_dummy").ring()
    assert failures(owner.write()) == ["dac8_spare: no active tiles"]


# BUILT ARRAYS
@pytest.mark.parametrize("name", ["array_2x2", "array_3x3", "array_4x4_cascode"])
def test_built_array_passes(name, tmp_path):
    root = Path(__file__).resolve().parents[2]
    gds = root / "build" / "gds" / f"{name}.gds"
    # make rebuilds the layout whenever a source is newer, so a stale build is never checked
    subprocess.run(["make", "-s", f"build/gds/{name}.gds"], cwd=root, check=True, stdout=subprocess.DEVNULL)
    copy = tmp_path / gds.name
    shutil.copyfile(gds, copy)
    result = subprocess.run([sys.executable, str(SCRIPT), str(copy)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.startswith(f"ok   {name}:")


# LEG WALK

@pytest.mark.parametrize("reverse", [False, True])
def test_walk_stays_on_one_piece_and_takes_the_furthest_reach(reverse):
    # piece 1 reaches furthest from 0, piece 0 only to 5; piece 2 is an island within piece 1
    spans = [(0, 5, 0), (0, 10, 1), (3, 4, 2)]
    assert rings.walk(spans[::-1] if reverse else spans, 0, 10) == ([], None, None, 1, 1)


@pytest.mark.parametrize("reverse", [False, True])
def test_walk_names_a_stretch_that_no_piece_crosses(reverse):
    spans = [(0, 4, 0), (6, 10, 1)]
    assert rings.walk(spans[::-1] if reverse else spans, 0, 10) == ([(4, 6)], None, None, 0, 1)


@pytest.mark.parametrize("reverse", [False, True])
def test_walk_names_a_step_between_pieces_that_do_not_touch(reverse):
    # piece 1 overlaps piece 0 from 3 to 5, and a point contact at 8 is a step too
    spans = [(0, 5, 0), (3, 8, 1), (8, 10, 2)]
    assert rings.walk(spans[::-1] if reverse else spans, 0, 10) == ([(3, 5), (8, 8)], None, None, 0, 2)


def test_walk_returns_the_open_ends():
    assert rings.walk([(2, 7, 0)], 0, 10) == ([], (0, 2), (7, 10), 0, 0)


def test_walk_of_an_empty_leg_leaves_it_open():
    assert rings.walk([], 0, 10) == ([], (0, 10), None, None, None)


def test_built_converter_passes(tmp_path):
    root = Path(__file__).resolve().parents[2]
    gds = root / "build" / "gds" / "dac8.gds"
    subprocess.run(["make", "-s", "build/gds/dac8.gds"], cwd=root, check=True, stdout=subprocess.DEVNULL)
    copy = tmp_path / gds.name
    shutil.copyfile(gds, copy)
    result = subprocess.run([sys.executable, str(SCRIPT), str(copy)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines() == ["ok   dac8: dac8_array: 45 active tiles, guard ring closed",
                                          "ok   dac8: dac8_bias_replicas: 31 active tiles, guard ring closed"]
