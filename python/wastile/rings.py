#!/usr/bin/env python3
import argparse
import sys
from collections import Counter, namedtuple
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wastile.gds import GdsError, read_gds  # noqa: E402

ACTIVE_CELLS = ("wastile_unit", "wastile_unit_cascode")
DUMMY_CELLS = ("wastile_unit_dummy", "wastile_unit_cascode_dummy")
TAP = db.LayerInfo(65, 44)

Tile = namedtuple("Tile", "box active name")


class Units:
    def __init__(self, dbu):
        self.dbu = dbu

    def value(self, dbu_value):
        text = f"{dbu_value * self.dbu:.6f}".rstrip("0").rstrip(".")
        return "0" if text == "-0" else text

    def centre(self, box):
        return f"({self.value((box.left + box.right) / 2)}, {self.value((box.bottom + box.top) / 2)} um)"

    def box(self, box):
        return (f"({self.value(box.left)}, {self.value(box.bottom)})-"
                f"({self.value(box.right)}, {self.value(box.top)}) um")

    def size(self, width, height):
        return f"{self.value(width)} x {self.value(height)} um"


# READING

def read_layout(path):
    try:
        return read_gds(path), None
    except GdsError as error:
        return None, str(error)


def collect_tiles(layout, cell, trans, tiles):
    for inst in cell.each_inst():
        child = layout.cell(inst.cell_index)
        for inst_trans in inst.cell_inst.each_cplx_trans():
            full = trans * inst_trans
            if child.name in ACTIVE_CELLS or child.name in DUMMY_CELLS:
                tiles.append(Tile(child.bbox().transformed(full), child.name in ACTIVE_CELLS, child.name))
            else:
                collect_tiles(layout, child, full, tiles)


# TILE CHECKS

def pitch_of(tiles, units, failures):
    sizes = Counter((tile.box.width(), tile.box.height()) for tile in tiles)
    pitch = max(sizes, key=lambda size: (sizes[size], size))
    for tile in tiles:
        size = (tile.box.width(), tile.box.height())
        if size != pitch:
            failures.append(f"tile {tile.name} at {units.centre(tile.box)} is {units.size(*size)}, "
                            f"not the pitch {units.size(*pitch)}")
    return pitch


def check_overlaps(tiles, units, failures):
    ordered = sorted(tiles, key=lambda tile: (tile.box.left, tile.box.bottom))
    for i, tile in enumerate(ordered):
        for other in ordered[i + 1:]:
            if other.box.left >= tile.box.right:
                break
            common = tile.box & other.box
            if not common.empty() and common.width() > 0 and common.height() > 0:
                failures.append(f"tiles overlap at {units.box(common)}")


def check_grid(tiles, pitch, units, failures):
    px, py = pitch
    actives = [tile for tile in tiles if tile.active]
    # the grid phase most active tiles share, so one stray tile does not put all the others off grid
    phases = Counter((tile.box.left % px, tile.box.bottom % py) for tile in actives)
    phase = max(phases, key=lambda key: (phases[key], key))
    off_grid = [tile for tile in actives if (tile.box.left % px, tile.box.bottom % py) != phase]
    for tile in off_grid:
        failures.append(f"active tile at {units.centre(tile.box)} is off the pitch grid")

    on_grid = [tile for tile in actives if tile not in off_grid]
    x0 = min(tile.box.left for tile in on_grid)
    y0 = min(tile.box.bottom for tile in on_grid)
    column_count = (max(tile.box.right for tile in on_grid) - x0) // px
    row_count = (max(tile.box.top for tile in on_grid) - y0) // py
    at = {(tile.box.left, tile.box.bottom): tile for tile in tiles}
    sides = (("left", -px, 0), ("right", px, 0), ("top", 0, py), ("bottom", 0, -py))

    def place(tile):
        return round((tile.box.bottom - y0) / py), round((tile.box.left - x0) / px)

    for tile in sorted(actives, key=place):
        row, column = place(tile)
        for side, dx, dy in sides:
            if (tile.box.left + dx, tile.box.bottom + dy) not in at:
                failures.append(f"active tile at row {row} col {column} {units.centre(tile.box)} "
                                f"has no neighbour on the {side}")

    for row in range(-1, row_count + 1):
        for column in range(-1, column_count + 1):
            if row not in (-1, row_count) and column not in (-1, column_count):
                continue
            left, bottom = x0 + column * px, y0 + row * py
            tile = at.get((left, bottom))
            if tile is None or tile.active:
                failures.append("dummy missing at ring position "
                                f"{units.centre(db.Box(left, bottom, left + px, bottom + py))}")


# GUARD RING

def ring_region(layout, top, tiles):
    layer = layout.find_layer(TAP)
    if layer is None:
        return db.Region()
    tile_area = db.Region()
    for tile in tiles:
        tile_area.insert(tile.box)
    # shapes that only touch at a corner do not conduct, so they stay apart
    return (db.Region(top.begin_shapes_rec(layer)) - tile_area).merged(True, 0)


def encloses(ring, tiles_box):
    for polygon in ring.each():
        for hole in range(polygon.holes()):
            opening = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if (db.Region(tiles_box) - opening).is_empty():
                return True
    return False


def gap_boxes(ring, tiles_box):
    # expected annulus: the ring bbox less the opening that the ring's width on each side implies
    outer = ring.bbox()
    bands = {
        "left": db.Box(outer.left, tiles_box.bottom, tiles_box.left, tiles_box.top),
        "right": db.Box(tiles_box.right, tiles_box.bottom, outer.right, tiles_box.top),
        "bottom": db.Box(tiles_box.left, outer.bottom, tiles_box.right, tiles_box.bottom),
        "top": db.Box(tiles_box.left, tiles_box.top, tiles_box.right, outer.top),
    }
    widths = {}
    for side, band in bands.items():
        part = (ring & db.Region(band)).bbox()
        if part.empty():
            continue
        widths[side] = {
            "left": part.right - outer.left,
            "right": outer.right - part.left,
            "bottom": part.top - outer.bottom,
            "top": outer.top - part.bottom,
        }[side]
    if widths:
        fallback = min(widths.values())
        opening = db.Box(outer.left + widths.get("left", fallback), outer.bottom + widths.get("bottom", fallback),
                         outer.right - widths.get("right", fallback), outer.top - widths.get("top", fallback))
    else:
        opening = tiles_box
    if opening.empty() or opening.width() <= 0 or opening.height() <= 0:
        opening = tiles_box
    missing = db.Region(outer) - db.Region(opening) - ring
    # each side and corner apart, so a missing side does not come out as one box over the whole array
    xs = (outer.left, opening.left, opening.right, outer.right)
    ys = (outer.bottom, opening.bottom, opening.top, outer.top)
    gaps = []
    for i in range(3):
        for j in range(3):
            if i == 1 and j == 1:
                continue
            zone = db.Region(db.Box(xs[i], ys[j], xs[i + 1], ys[j + 1]))
            gaps.extend(polygon.bbox() for polygon in (missing & zone).merged(True, 0).each())
    return sorted(gaps, key=lambda box: (box.left, box.bottom))


def check_ring(layout, top, tiles, units, failures):
    ring = ring_region(layout, top, tiles)
    if ring.is_empty():
        failures.append("guard ring missing")
        return
    tiles_box = db.Box()
    for tile in tiles:
        tiles_box += tile.box
    if encloses(ring, tiles_box):
        return
    span = ring.bbox()
    short = [
        (span.left >= tiles_box.left, f"left of the tiles (x < {units.value(tiles_box.left)} um)"),
        (span.right <= tiles_box.right, f"right of the tiles (x > {units.value(tiles_box.right)} um)"),
        (span.bottom >= tiles_box.bottom, f"below the tiles (y < {units.value(tiles_box.bottom)} um)"),
        (span.top <= tiles_box.top, f"above the tiles (y > {units.value(tiles_box.top)} um)"),
    ]
    if any(absent for absent, _ in short):
        for absent, place in short:
            if absent:
                failures.append(f"guard ring broken: no ring {place}")
        return
    gaps = gap_boxes(ring, tiles_box)
    for gap in gaps:
        failures.append(f"guard ring broken at {units.box(gap)}")
    if not gaps:
        failures.append(f"guard ring broken: no closed loop around the tiles {units.box(tiles_box)}")


# ARRAY

def check(path):
    name = Path(path).stem
    layout, reason = read_layout(path)
    if layout is None:
        return name, [f"cannot read GDS: {reason}"], 0
    units = Units(layout.dbu)
    top = layout.cell(name)
    if top is None:
        return name, [f"no cell named {name}"], 0

    tiles = []
    collect_tiles(layout, top, db.ICplxTrans(), tiles)
    empty = sorted({tile.name for tile in tiles if tile.box.empty()})
    if empty:
        return name, [f"tile cell {cell} is empty" for cell in empty], 0
    active_count = sum(tile.active for tile in tiles)
    if not active_count:
        return name, ["no active tiles"], 0

    failures = []
    pitch = pitch_of(tiles, units, failures)
    if failures:
        return name, failures, active_count
    check_overlaps(tiles, units, failures)
    check_grid(tiles, pitch, units, failures)
    check_ring(layout, top, tiles, units, failures)
    return name, failures, active_count


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the dummy ring and p+ guard ring of tiled arrays.")
    parser.add_argument("gds", nargs="+", help="array GDS, top cell named like the file")
    args = parser.parse_args(argv)
    status = 0
    for path in args.gds:
        try:
            name, failures, active_count = check(path)
        except Exception as error:
            name, failures, active_count = Path(path).stem, [f"check crashed: {error!r}"], 0
        if failures:
            status = 1
            for failure in failures:
                print(f"FAIL {name}: {failure}")
        else:
            print(f"ok   {name}: {active_count} active tiles, guard ring closed")
    return status


if __name__ == "__main__":
    sys.exit(main())
