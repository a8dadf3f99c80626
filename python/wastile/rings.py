#!/usr/bin/env python3
import argparse
import sys
from collections import Counter, namedtuple
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wastile.gds import GdsError, display_names, only_top_cell, read_gds  # noqa: E402

# site tiles of the converter's arrays count with the tiler's own
ACTIVE_CELLS = ("wastile_unit", "wastile_unit_cascode", "wastile_stack_top", "wastile_stack_tile")
DUMMY_CELLS = ("wastile_unit_dummy", "wastile_unit_cascode_dummy", "wastile_site_dummy")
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
        layout = read_gds(path)
        return layout, only_top_cell(layout), None
    except GdsError as error:
        return None, None, str(error)


# Tiles grouped by the placement of the cell that holds them, each group one array, with that
# cell's name and its box in the top cell.
def tile_groups(layout, top):
    groups = {}

    def walk(cell, trans, key):
        for inst in cell.each_inst():
            child = layout.cell(inst.cell_index)
            for inst_trans in inst.cell_inst.each_cplx_trans():
                full = trans * inst_trans
                if child.name in ACTIVE_CELLS + DUMMY_CELLS:
                    groups.setdefault(key, (cell.name, cell.bbox().transformed(trans), []))[2].append(
                        Tile(child.bbox().transformed(full), child.name in ACTIVE_CELLS, child.name))
                else:
                    walk(child, full, key + ((inst.cell_index, str(inst_trans)),))

    walk(top, db.ICplxTrans(), ())
    return list(groups.values())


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

def ring_region(layout, top, tiles, window=None):
    layer = layout.find_layer(TAP)
    if layer is None:
        return None
    tile_area = db.Region()
    for tile in tiles:
        tile_area.insert(tile.box)
    taps = db.Region(top.begin_shapes_rec(layer))
    if window is not None:
        taps &= db.Region(window)
    # shapes that only touch at a corner do not conduct, so they stay apart
    return (taps - tile_area).merged(True, 0)


def encloses(ring, tiles_box):
    for polygon in ring.each():
        for hole in range(polygon.holes()):
            opening = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if (db.Region(tiles_box) - opening).is_empty():
                return True
    return False


def side_widths(ring, tiles_box):
    # how far each side's ring reaches in from the outer edge, over the span of the tiles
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
    depth = {"left": tiles_box.left - outer.left, "right": outer.right - tiles_box.right,
             "bottom": tiles_box.bottom - outer.bottom, "top": outer.top - tiles_box.top}
    # a side with no ring over the span of the tiles is taken as wide as the narrowest other side
    fallback = min(widths.values(), default=None)
    return {side: min(widths.get(side, depth[side] if fallback is None else fallback), depth[side])
            for side in depth}


def leg_box(outer, side, width):
    return {
        "left": db.Box(outer.left, outer.bottom, outer.left + width, outer.top),
        "right": db.Box(outer.right - width, outer.bottom, outer.right, outer.top),
        "bottom": db.Box(outer.left, outer.bottom, outer.right, outer.bottom + width),
        "top": db.Box(outer.left, outer.top - width, outer.right, outer.top),
    }[side]


def coherent(ring, area):
    # shapes that only touch at a corner do not conduct, so they stay apart
    ring = ring.dup()
    ring.min_coherence = True
    return list((ring & area).merged(True, 0).each())


def walk(spans, low, high):
    # Walk a leg from end to end, staying on one piece while it reaches on. A stretch that no piece
    # crosses, or a step onto a piece that the last one does not touch, is a break. Returns the
    # breaks, the stretches left open at the two ends, and the pieces at the two ends.
    if not spans:
        return [], (low, high), None, None, None
    first = min(start for start, _, _ in spans)
    head = (low, first) if first > low else None
    breaks = []
    position, current, first_piece = max(first, low), None, None
    while position < high:
        here = [(end, piece) for start, end, piece in spans if start <= position < end]
        if not here:
            following = [start for start, _, _ in spans if start > position]
            if not following:
                break
            breaks.append((position, min(following)))
            position, current = min(following), None
            continue
        own = [end for end, piece in here if piece == current]
        if own:
            position = max(own)
            continue
        end, piece = max(here)
        if current is not None:
            breaks.append((min(start for start, stop, other in spans if other == piece and start <= position),
                           position))
        if first_piece is None:
            first_piece = piece
        position, current = end, piece
    tail = (position, high) if position < high else None
    return breaks, head, tail, first_piece, current


CORNERS = ((("left", "low"), ("bottom", "low")), (("left", "high"), ("top", "low")),
           (("right", "low"), ("bottom", "high")), (("right", "high"), ("top", "high")))


def gap_boxes(ring, tiles_box):
    outer = ring.bbox()
    legs = {side: leg_box(outer, side, width) for side, width in side_widths(ring, tiles_box).items()}
    boxes = []
    pieces = {}
    ends = {}
    open_ends = {}

    def stretch(side, start, end):
        # across the leg, the box spans the ring found just beyond each end of the break
        leg = legs[side]
        if side in ("left", "right"):
            near = ((ring & db.Region(db.Box(leg.left, start - 1, leg.right, start)))
                    + (ring & db.Region(db.Box(leg.left, end, leg.right, end + 1)))).bbox()
            low, high = (near.left, near.right) if not near.empty() else (leg.left, leg.right)
            return db.Box(low, start, high, end)
        near = ((ring & db.Region(db.Box(start - 1, leg.bottom, start, leg.top)))
                + (ring & db.Region(db.Box(end, leg.bottom, end + 1, leg.top)))).bbox()
        low, high = (near.bottom, near.top) if not near.empty() else (leg.bottom, leg.top)
        return db.Box(start, low, end, high)

    for side, leg in legs.items():
        pieces[side] = coherent(ring, db.Region(leg))
        along_y = side in ("left", "right")
        spans = [(polygon.bbox().bottom, polygon.bbox().top, i) if along_y
                 else (polygon.bbox().left, polygon.bbox().right, i)
                 for i, polygon in enumerate(pieces[side])]
        low, high = (outer.bottom, outer.top) if along_y else (outer.left, outer.right)
        breaks, head, tail, first, last = walk(spans, low, high)
        boxes.extend(stretch(side, start, end) for start, end in breaks)
        ends[side, "low"], ends[side, "high"] = first, last
        open_ends[side, "low"], open_ends[side, "high"] = head, tail

    # an end left open is no break when the piece there turns the corner into the other leg
    for one, other in CORNERS:
        if open_ends[one] is None and open_ends[other] is None:
            continue
        joined = False
        if ends[one] is not None and ends[other] is not None:
            corner = coherent(ring, db.Region(legs[one[0]]) + db.Region(legs[other[0]]))
            a = db.Region(pieces[one[0]][ends[one]])
            b = db.Region(pieces[other[0]][ends[other]])
            joined = any(not (db.Region(polygon) & a).is_empty() and not (db.Region(polygon) & b).is_empty()
                         for polygon in corner)
        if not joined:
            for side, end in (one, other):
                if open_ends[side, end] is not None:
                    boxes.append(stretch(side, *open_ends[side, end]))

    # a corner break is seen from both of its legs
    merged = []
    for box in boxes:
        touching = [other for other in merged if other.touches(box)]
        while touching:
            for other in touching:
                merged.remove(other)
                box += other
            touching = [other for other in merged if other.touches(box)]
        merged.append(box)
    return sorted(merged, key=lambda box: (box.left, box.bottom))


def check_ring(layout, top, tiles, units, failures, window=None):
    ring = ring_region(layout, top, tiles, window)
    if ring is None:
        failures.append(f"guard ring missing: the file has no tap layer {TAP}")
        return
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

def check_array(layout, top, tiles, units, window=None):
    failures = []
    active_count = sum(tile.active for tile in tiles)
    if not active_count:
        return ["no active tiles"], 0
    pitch = pitch_of(tiles, units, failures)
    if failures:
        return failures, active_count
    check_overlaps(tiles, units, failures)
    check_grid(tiles, pitch, units, failures)
    check_ring(layout, top, tiles, units, failures, window)
    return failures, active_count


# A file of one array is checked as a whole, wherever its tiles and ring are drawn. In a file of
# several arrays, each array's ring is looked for within the box of the cell that holds its tiles,
# and its messages and count are given by that cell's name.
def check(path):
    name = Path(path).stem
    layout, top, reason = read_layout(path)
    if layout is None:
        return name, [f"GDS {path} {reason}"], 0
    if top.name != name:
        return name, [f"GDS {path} has the top cell {top.name}, not {name}"], 0
    units = Units(layout.dbu)

    groups = tile_groups(layout, top)
    tiles = [tile for _, _, group in groups for tile in group]
    empty = sorted({tile.name for tile in tiles if tile.box.empty()})
    if empty:
        return name, [f"tile cell {cell} is empty" for cell in empty], 0
    if len(groups) < 2:
        failures, active_count = check_array(layout, top, tiles, units)
        return name, failures, active_count

    holders = Counter(holder for holder, _, _ in groups)
    failures = []
    counts = {}
    for holder, box, group in sorted(groups, key=lambda found: (found[0], found[1].left, found[1].bottom)):
        array = holder if holders[holder] == 1 else f"{holder} at {units.centre(box)}"
        found, counts[array] = check_array(layout, top, group, units, box)
        failures.extend(f"{array}: {failure}" for failure in found)
    return name, failures, counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the dummy ring and p+ guard ring of tiled arrays.")
    parser.add_argument("gds", nargs="+", help="array GDS, top cell named like the file")
    args = parser.parse_args(argv)
    status = 0
    for path, name in zip(args.gds, display_names(args.gds)):
        try:
            _, failures, active_count = check(path)
        except Exception as error:
            failures, active_count = [f"check crashed: {error!r}"], 0
        if failures:
            status = 1
            for failure in failures:
                print(f"FAIL {name}: {failure}")
        elif isinstance(active_count, dict):
            for array, count in active_count.items():
                print(f"ok   {name}: {array}: {count} active tiles, guard ring closed")
        else:
            print(f"ok   {name}: {active_count} active tiles, guard ring closed")
    return status


if __name__ == "__main__":
    sys.exit(main())
