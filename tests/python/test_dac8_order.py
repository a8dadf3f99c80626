import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from wastile import dac8_order

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "python" / "wastile" / "dac8_order.py"
CASES = ROOT / "tests" / "cases"
MAP = CASES / "order_3x3.map"
STACKS = CASES / "stacks_good.stacks"

LAYERS = {"diff": (65, 20), "poly": (66, 20), "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44),
          "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
          "via3": (70, 44), "met4": (71, 20), "lvtn": (125, 44), "boundary": (235, 4)}
LABELS = {"met1": (68, 5), "met3": (70, 5)}
CUTS = ("licon", "mcon", "via1", "via2", "via3")
STACK = ("li1", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4")

# tile pitch and places in nm; the array cell sits at ARRAY, the latches at the origin
PITCH = 20000
ARRAY = (50000, 60000)
LATCH_PITCH = 5000
CHANNEL_Y = 10000
CHANNEL_PITCH = 600
UNARY = {0: (1, 1), 1: (0, 2), 2: (2, 0)}
CHAINS = {3: [(0, 0), (1, 0)], 4: [(1, 2), (2, 1)]}
STUB_Y = {"P": 12000, "N": 14000}
GATE_X = {"P": 8000, "N": 13000}


# BUILDER
# A 3 x 3 converter in miniature: each source tile has a source device, whose drain meets the
# tails of an lvt steering pair on li1, and the pair's gate stubs on li1 across a track channel.
# Each latch's SWP and SWN pins run on met2 and met3 to one track each, which drops on its stub.

def box(x0, y0, x1, y1):
    return db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


class Converter:
    def __init__(self, folder, name="dac8", rows=3, cols=3):
        self.folder, self.name, self.rows, self.cols = folder, name, rows, cols
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.array = self.layout.create_cell(f"{name}_array")
        self.top.insert(db.CellInstArray(self.array.cell_index(), db.Trans(*ARRAY)))
        self.kinds = {}
        for kind in dac8_order.SITE_CELLS:
            cell = self.layout.create_cell(kind)
            cell.shapes(self.layer("boundary")).insert(db.Box(0, 0, PITCH, PITCH))
            self.kinds[kind] = cell
        self.latch = self.draw_latch()

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def draw(self, cell, name, shape):
        cell.shapes(self.layer(name)).insert(shape)

    # a contact or via of 200 nm with 400 nm pads of the layers it joins
    def stack(self, cell, x, y, low, high):
        names = STACK[STACK.index(low):STACK.index(high) + 1]
        for name in names:
            half = 100 if name in CUTS else 200
            self.draw(cell, name, db.Box(x - half, y - half, x + half, y + half))

    def contact(self, cell, x, y):
        self.draw(cell, "licon", db.Box(x - 100, y - 100, x + 100, y + 100))
        self.draw(cell, "li1", db.Box(x - 200, y - 200, x + 200, y + 200))

    def draw_latch(self):
        latch = self.layout.create_cell("wastile_latch")
        self.draw(latch, "boundary", db.Box(0, 0, 4000, 6000))
        for text, x in (("SWP", 1200), ("SWN", 2800)):
            self.draw(latch, "met3", db.Box(x - 400, 2000, x + 400, 5000))
            latch.shapes(self.layout.layer(*LABELS["met3"])).insert(db.Text(text, db.Trans(x, 4500)))
        # a gate of the latch's own on SWP, which the trace must pass over
        self.draw(latch, "diff", db.Box(500, 500, 3500, 1500))
        self.draw(latch, "poly", db.Box(1100, 200, 1300, 2600))
        self.contact(latch, 1200, 2400)
        self.stack(latch, 1200, 2400, "li1", "met3")
        return latch

    def tile_origin(self, place):
        row, col = place
        return (col + 1) * PITCH, (row + 1) * PITCH

    def absolute(self, place, x, y):
        x0, y0 = self.tile_origin(place)
        return ARRAY[0] + x0 + x, ARRAY[1] + y0 + y

    def track_x(self, place, side, extra=False):
        k = 6 if extra else 2 * place[0] + (0 if side == "P" else 1)
        return 16000 + k * 500

    # SITES

    def sites(self, unary=None, chains=None, pair_at=None):
        unary = UNARY if unary is None else unary
        chains = CHAINS if chains is None else chains
        tops = set(unary.values()) | {tiles[-1] for tiles in chains.values()}
        lower = {place for tiles in chains.values() for place in tiles[:-1]}
        for row in range(-1, self.rows + 1):
            for col in range(-1, self.cols + 1):
                place = (row, col)
                kind = ("wastile_stack_top" if place in tops else
                        "wastile_stack_tile" if place in lower else "wastile_site_dummy")
                x0, y0 = self.tile_origin(place)
                self.array.insert(db.CellInstArray(self.kinds[kind].cell_index(), db.Trans(x0, y0)))
                if kind != "wastile_site_dummy":
                    self.device(place, kind == "wastile_stack_top")
        for place in unary.values():
            self.to_vss(place)
        self.rails()
        return self

    def device(self, place, steering):
        a, x0, y0 = self.array, *self.tile_origin(place)

        # source device: source on the left, drain on the right up to the tail bar
        self.draw(a, "diff", box(x0 + 1000, y0 + 1000, x0 + 5000, y0 + 3000))
        self.draw(a, "poly", box(x0 + 2800, y0 + 500, x0 + 3200, y0 + 3500))
        self.contact(a, x0 + 1500, y0 + 2000)
        self.stack(a, x0 + 1500, y0 + 2000, "li1", "met2")
        self.contact(a, x0 + 4500, y0 + 2000)
        self.draw(a, "li1", box(x0 + 4300, y0 + 1800, x0 + 4700, y0 + 5200))
        self.draw(a, "li1", box(x0 + 4300, y0 + 4800, x0 + 11700, y0 + 5200))
        self.stack(a, x0 + 5500, y0 + 5000, "li1", "met2")

        # steering pair: tail, P, drain P; tail, N, drain N
        self.draw(a, "lvtn", box(x0 + 5500, y0 + 5500, x0 + 15500, y0 + 8500))
        for side, left in (("P", 6000), ("N", 11000)):
            gate_x, stub_y = x0 + GATE_X[side], y0 + STUB_Y[side]
            self.draw(a, "diff", box(x0 + left, y0 + 6000, x0 + left + 4000, y0 + 8000))
            self.draw(a, "poly", box(gate_x - 200, y0 + 5500, gate_x + 200, stub_y + 200))
            self.contact(a, x0 + left + 500, y0 + 7000)
            self.draw(a, "li1", box(x0 + left + 300, y0 + 4800, x0 + left + 700, y0 + 7200))
            self.contact(a, x0 + left + 3500, y0 + 7000)
            if not steering:
                continue
            self.contact(a, gate_x, stub_y)
            self.draw(a, "li1", box(gate_x - 200, stub_y - 200, x0 + 19800, stub_y + 200))
        if steering:
            self.stack(a, x0 + 9500, y0 + 7000, "li1", "met1")
            self.draw(a, "met1", box(x0 + 9300, y0 + 6800, x0 + 9700, y0 + 16400))
            self.stack(a, x0 + 14500, y0 + 7000, "li1", "met2")
            self.draw(a, "met2", box(x0 + 14300, y0 + 6800, x0 + 14700, y0 + 17400))
            self.stack(a, x0 + 14500, y0 + 17200, "met2", "met3")

    def to_vss(self, place):
        x0, y0 = self.tile_origin(place)
        self.draw(self.array, "met1", box(x0 + 1300, y0 + 500, x0 + 1700, y0 + 2200))

    # OUTP on met1 and OUTN on met3 along each row, VSS on met1, each joined in a bar
    def rails(self):
        a = self.array
        left, right = PITCH, (self.cols + 1) * PITCH
        for row in range(self.rows):
            y0 = (row + 1) * PITCH
            self.draw(a, "met1", box(1000, y0 + 16000, right, y0 + 16400))
            self.draw(a, "met3", box(2000, y0 + 17000, right, y0 + 17400))
            self.draw(a, "met1", box(left, y0 + 500, right + 1400, y0 + 900))
        bottom, top = PITCH, (self.rows + 1) * PITCH
        self.draw(a, "met1", box(1000, bottom, 1400, top))
        self.draw(a, "met3", box(2000, bottom, 2400, top))
        self.draw(a, "met1", box(right + 1000, bottom, right + 1400, top))
        for text, layer, x in (("OUTP", "met1", 1200), ("OUTN", "met3", 2200), ("VSS", "met1", right + 1200)):
            point = db.Trans(ARRAY[0] + x, ARRAY[1] + bottom + 100)
            self.top.shapes(self.layout.layer(*LABELS[layer])).insert(db.Text(text, point))

    # CHAINS

    def chains(self, chains=None, skip=()):
        chains = CHAINS if chains is None else chains
        for cell, tiles in chains.items():
            self.to_vss(tiles[0])
            for lower, upper in zip(tiles, tiles[1:]):
                if (lower, upper) in skip:
                    continue
                if upper == (lower[0] + 1, lower[1]):
                    self.direct(lower)
                else:
                    self.route(lower, upper)
        return self

    def direct(self, lower):
        x0, y0 = self.tile_origin(lower)
        self.draw(self.array, "met2", box(x0 + 5300, y0 + 5000, x0 + 5700, y0 + PITCH + 1200))
        self.draw(self.array, "met2", box(x0 + 1300, y0 + PITCH + 800, x0 + 5700, y0 + PITCH + 1200))
        self.draw(self.array, "met2", box(x0 + 1300, y0 + PITCH + 800, x0 + 1700, y0 + PITCH + 2200))

    # drain pad up to met4, across, and down to the source pad of the taking tile
    def route(self, lower, upper):
        xl, yl = self.tile_origin(lower)
        xu, yu = self.tile_origin(upper)
        (x0, y0), (x1, y1) = (xl + 5500, yl + 5000), (xu + 1500, yu + 2000)
        self.stack(self.array, x0, y0, "met2", "met4")
        self.stack(self.array, x1, y1, "met2", "met4")
        self.draw(self.array, "met4", box(x0 - 200, y0 - 200, x0 + 200, y1 + 200))
        self.draw(self.array, "met4", box(x0 - 200, y1 - 200, x1 + 200, y1 + 200))

    # LATCHES AND SWITCH LINES

    def latches(self, count):
        for index in range(count):
            self.top.insert(db.CellInstArray(self.latch.cell_index(), db.Trans(index * LATCH_PITCH, 0)))
        return self

    # routes maps (side, index) to the (place, side) of the stub it must reach
    def lines(self, routes, cut=(), extra=None):
        extra = extra or {}
        for (side, index), (place, stub_side) in routes.items():
            pin_x = index * LATCH_PITCH + (1200 if side == "P" else 2800)
            channel_y = CHANNEL_Y + (2 * index + (side == "N")) * CHANNEL_PITCH
            self.draw(self.top, "via2", box(pin_x - 100, 4400, pin_x + 100, 4600))
            self.draw(self.top, "met2", box(pin_x - 150, 4300, pin_x + 150, channel_y + 150))
            self.stack(self.top, pin_x, channel_y, "met2", "met3")
            ends = [(place, stub_side, False)]
            if (side, index) in extra:
                ends.append((*extra[side, index], True))
            for target, stub, spare in ends:
                x, stub_y = self.absolute(target, self.track_x(target, stub, spare), STUB_Y[stub])
                self.draw(self.top, "met3", box(pin_x - 200, channel_y - 200, x + 200, channel_y + 200))
                self.stack(self.top, x, channel_y, "met2", "met3")
                self.draw(self.top, "met2", box(x - 150, channel_y, x + 150, stub_y + 200))
                if (side, index) not in cut:
                    self.stack(self.top, x, stub_y, "li1", "met2")
        return self

    def write(self):
        path = self.folder / f"{self.name}.gds"
        self.layout.write(str(path))
        return path


def routes(swap=None, crossed=()):
    wanted = dict(UNARY)
    wanted.update({cell: tiles[-1] for cell, tiles in CHAINS.items()})
    if swap:
        a, b = swap
        wanted[a], wanted[b] = wanted[b], wanted[a]
    found = {}
    for index, place in wanted.items():
        for side in "PN":
            stub = {"P": "N", "N": "P"}[side] if index in crossed else side
            found[side, index] = (place, stub)
    return found


def converter(folder, **options):
    lines = {key: options.pop(key) for key in ("cut", "extra") if key in options}
    built = Converter(folder).sites().chains(skip=options.pop("skip", ())).latches(options.pop("latches", 5))
    return built.lines(options.pop("routes", routes()), **lines)


def check(gds, map_path=MAP, stacks=STACKS):
    return dac8_order.check(str(gds), str(map_path), str(stacks))


def refusal(gds, map_path=MAP, stacks=STACKS):
    with pytest.raises(dac8_order.Failure) as caught:
        check(gds, map_path, stacks)
    return str(caught.value)


def run(*paths):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                            capture_output=True, text=True, cwd=ROOT)
    return result.returncode, result.stdout, result.stderr


# CORRECT LAYOUTS

def test_correct_layout_passes(tmp_path):
    gds = converter(tmp_path).write()
    assert check(gds) == (5, [])


def test_correct_layout_prints_ok_line(tmp_path):
    gds = converter(tmp_path).write()
    code, out, err = run(gds, MAP, STACKS)
    assert (code, out) == (0, "ok   dac8: 5 cells traced from their latches, tiles and stack chains "
                              "match the map and the stacks file\n"), err


def test_latches_placed_in_another_order_are_taken_left_to_right(tmp_path):
    built = Converter(tmp_path).sites().chains()
    for index in (3, 0, 4, 1, 2):
        built.top.insert(db.CellInstArray(built.latch.cell_index(), db.Trans(index * LATCH_PITCH, 0)))
    assert check(built.lines(routes()).write()) == (5, [])


# SWITCH LINES

def test_swapped_unary_lines_fail(tmp_path):
    gds = converter(tmp_path, routes=routes(swap=(0, 2))).write()
    assert check(gds)[1] == [
        "SWP[0] from latch 0 drives the tile at row 2 col 0; the map puts index 0 at row 1 col 1",
        "SWN[0] from latch 0 drives the tile at row 2 col 0; the map puts index 0 at row 1 col 1",
        "SWP[2] from latch 2 drives the tile at row 1 col 1; the map puts index 2 at row 2 col 0",
        "SWN[2] from latch 2 drives the tile at row 1 col 1; the map puts index 2 at row 2 col 0",
    ]


def test_swapped_binary_lines_fail(tmp_path):
    gds = converter(tmp_path, routes=routes(swap=(3, 4))).write()
    failures = check(gds)[1]
    assert ("SWP[3] from latch 3 drives the tile at row 2 col 1; the stacks file puts the top of the "
            "stack of cell 3 at row 1 col 0") in failures
    assert len(failures) == 4


def test_line_reaching_no_gate_fails(tmp_path):
    gds = converter(tmp_path, cut={("P", 1)}).write()
    assert check(gds)[1] == ["SWP[1] from latch 1 reaches no steering gate",
                             "the P side of the pair at row 0 col 2 is driven by no switch line"]


def test_line_reaching_two_tiles_fails(tmp_path):
    gds = converter(tmp_path, extra={("N", 0): ((0, 2), "N")}).write()
    # the second tile's own line is joined to SWN[0] there
    assert check(gds)[1] == [
        "SWN[0] and SWN[1] are one net",
        "SWN[0] from latch 0 drives steering gates in 2 tiles: row 0 col 2, row 1 col 1",
        "SWN[1] from latch 1 drives steering gates in 2 tiles: row 0 col 2, row 1 col 1",
        "the N side of the pair at row 0 col 2 is driven by SWN[0] and SWN[1]",
        "the N side of the pair at row 1 col 1 is driven by SWN[0] and SWN[1]",
    ]


def test_p_line_on_the_n_gate_fails(tmp_path):
    gds = converter(tmp_path, routes=routes(crossed={2})).write()
    assert check(gds)[1] == [
        "SWP[2] from latch 2 drives the N side of the pair at row 2 col 0, not its P side",
        "SWN[2] from latch 2 drives the P side of the pair at row 2 col 0, not its N side",
    ]


def test_line_on_both_sides_of_its_pair_fails(tmp_path):
    gds = converter(tmp_path, extra={("P", 0): ((1, 1), "N")}).write()
    assert check(gds)[1] == [
        "SWP[0] and SWN[0] are one net",
        "SWP[0] from latch 0 drives both sides of the pair at row 1 col 1",
        "SWN[0] from latch 0 drives both sides of the pair at row 1 col 1",
        "the P side of the pair at row 1 col 1 is driven by SWP[0] and SWN[0]",
        "the N side of the pair at row 1 col 1 is driven by SWP[0] and SWN[0]",
    ]


def test_lines_shorted_together_fail(tmp_path):
    built = converter(tmp_path)
    # a met2 strip across the pin risers of SWN[0] and SWP[1]
    built.draw(built.top, "met2", box(2800 - 150, 8000, LATCH_PITCH + 1200 + 150, 8300))
    failures = check(built.write())[1]
    assert failures[0] == "SWN[0] and SWP[1] are one net"
    assert "SWN[0] from latch 0 drives steering gates in 2 tiles: row 0 col 2, row 1 col 1" in failures


def test_line_reaching_another_latch_fails(tmp_path):
    built = converter(tmp_path)
    # SWP[4]'s riser bridged on met2 to the gate of latch 3's own SWP, past latch 3's pin
    built.draw(built.top, "met2", box(3 * LATCH_PITCH + 1050, 2250, 4 * LATCH_PITCH + 1350, 2550))
    built.draw(built.top, "met2", box(4 * LATCH_PITCH + 1050, 2250, 4 * LATCH_PITCH + 1350, 4600))
    failures = check(built.write())[1]
    assert "SWP[3] and SWP[4] are one net" in failures
    assert ("SWP[4] from latch 4 drives a gate outside its latch and the steering pairs of dac8_array, "
            "the first at (16.2, 1 um)") in failures


# STACK CHAINS

def test_broken_direct_chain_fails(tmp_path):
    gds = converter(tmp_path, skip={((0, 0), (1, 0))}).write()
    assert check(gds)[1] == ["the chain of cell 3 breaks below the tile at row 1 col 0: "
                             "its source reaches neither VSS nor the drain of another tile"]


def test_broken_routed_chain_fails(tmp_path):
    gds = converter(tmp_path, skip={((1, 2), (2, 1))}).write()
    assert check(gds)[1] == ["the chain of cell 4 breaks below the tile at row 2 col 1: "
                             "its source reaches neither VSS nor the drain of another tile"]


def test_chain_in_another_order_fails(tmp_path):
    gds = converter(tmp_path).write()
    assert check(gds, stacks=CASES / "stacks_reordered.stacks")[1] == [
        "SWP[4] from latch 4 drives the tile at row 2 col 1; the stacks file puts the top of the stack "
        "of cell 4 at row 1 col 2",
        "SWN[4] from latch 4 drives the tile at row 2 col 1; the stacks file puts the top of the stack "
        "of cell 4 at row 1 col 2",
        "the chain of cell 4 is 1 tile deep from VSS to its top tile; the stacks file gives depth 2",
        "step 0 of the chain of cell 4 is the tile at row 1 col 2; the stacks file puts row 2 col 1 there",
    ]


def test_chain_wired_in_another_order_fails(tmp_path):
    chains = {3: [(0, 0), (1, 0)], 4: [(2, 1), (1, 2)]}
    built = Converter(tmp_path).sites(chains={3: CHAINS[3], 4: [(1, 2), (2, 1)]})
    # the stack is wired upside down: its top tile sits on VSS and feeds the lower tile's source
    built.chains(chains=chains).latches(5).lines(routes())
    assert check(built.write())[1] == [
        "the chain of cell 4 is 1 tile deep from VSS to its top tile; the stacks file gives depth 2",
        "step 0 of the chain of cell 4 is the tile at row 2 col 1; the stacks file puts row 1 col 2 there",
    ]


def test_chain_deeper_than_its_stack_fails(tmp_path):
    gds = converter(tmp_path).write()
    assert check(gds, stacks=CASES / "stacks_shallow.stacks")[1] == [
        "the chain of cell 3 is 2 tiles deep from VSS to its top tile; the stacks file gives depth 1",
        "step 0 of the chain of cell 3 is the tile at row 0 col 0; the stacks file puts row 1 col 0 there",
    ]


def test_chain_tile_shorted_to_vss_fails(tmp_path):
    built = converter(tmp_path)
    built.to_vss((1, 0))
    failures = check(built.write())[1]
    assert failures == ["the chain of cell 3 is 1 tile deep from VSS to its top tile; "
                        "the stacks file gives depth 2",
                        "step 0 of the chain of cell 3 is the tile at row 1 col 0; "
                        "the stacks file puts row 0 col 0 there"]


# STACKS FILE

@pytest.mark.parametrize("file, reason", [
    ("stacks_garbled.stacks", "line 5 is garbled: '4 2 one 2 1'"),
    ("stacks_extra_field.stacks", "line 5 is garbled: '4 2 1 2 1 0'"),
    ("stacks_empty.stacks", "is empty"),
    ("stacks_header_only.stacks", "lists no tiles"),
    ("stacks_wrong_header.stacks", "line 1 is '# cell depth step row col', not 'cell depth step row col'"),
    ("stacks_missing_step.stacks", "has no step 1 of cell 4, which is 2 deep"),
    ("stacks_step_past_depth.stacks", "line 3 gives step 2 of cell 3, which is 2 deep"),
    ("stacks_depth_changes.stacks", "line 3 gives cell 3 depth 3, an earlier line 2"),
    ("stacks_repeated_step.stacks", "line 5 repeats step 0 of cell 4"),
    ("stacks_repeated_tile.stacks", "line 5 repeats row 0 col 0 (cell 3 step 0)"),
    ("stacks_latin1_byte.stacks",
     "holds the byte 0xe9 at offset 62, which is not printable ASCII, tab, CR or LF"),
])
def test_bad_stacks_file_fails(tmp_path, file, reason):
    gds = converter(tmp_path).write()
    path = CASES / file
    assert refusal(gds, stacks=path) == f"stacks {path} {reason}"


def test_missing_stacks_file_fails(tmp_path):
    gds = converter(tmp_path).write()
    code, out, _ = run(gds, MAP, tmp_path / "absent.stacks")
    assert code == 1
    assert out == f"FAIL dac8: stacks {tmp_path / 'absent.stacks'}: No such file or directory\n"


def test_missing_map_fails(tmp_path):
    gds = converter(tmp_path).write()
    path = tmp_path / "absent.map"
    assert refusal(gds, map_path=path) == f"map {path}: No such file or directory"


def test_garbled_map_fails(tmp_path):
    gds = converter(tmp_path).write()
    path = CASES / "map_garbled.map"
    assert refusal(gds, map_path=path) == f"map {path} line 4 is garbled: '2 0 one'"


def test_stacks_cells_that_do_not_follow_the_map_fail(tmp_path):
    gds = converter(tmp_path).write()
    path = CASES / "stacks_cell_gap.stacks"
    assert refusal(gds, stacks=path) == (f"stacks {path} names cells 3, 5; after the 3 unary cells of map "
                                         f"{MAP} they must run 3 to 4")


def test_stack_on_a_unary_tile_fails(tmp_path):
    gds = converter(tmp_path).write()
    path = CASES / "stacks_on_a_unary_tile.stacks"
    assert refusal(gds, stacks=path) == (f"stacks {path} puts step 1 of cell 4 at row 1 col 1, "
                                         f"where map {MAP} puts index 0")


# LIMITS

def test_stack_one_column_past_the_interior_fails(tmp_path):
    gds = converter(tmp_path).write()
    path = CASES / "stacks_col_past.stacks"
    assert refusal(gds, stacks=path) == (f"stacks {path} puts step 1 of cell 4 at row 2 col 3, outside the "
                                         "3 x 3 interior of dac8_array")


def test_map_one_row_past_the_interior_fails(tmp_path):
    gds = converter(tmp_path).write()
    path = CASES / "order_3x3_row_past.map"
    assert refusal(gds, map_path=path) == (f"map {path} puts index 2 at row 3 col 0, outside the 3 x 3 "
                                           "interior of dac8_array")


def test_one_cell_more_than_latches_fails(tmp_path):
    gds = converter(tmp_path).write()
    assert refusal(gds, stacks=CASES / "stacks_extra_cell.stacks") == \
        "dac8 holds 5 placements of wastile_latch; the map and the stacks file name 6 cells"


def test_one_latch_more_than_cells_fails(tmp_path):
    gds = converter(tmp_path, latches=6).write()
    assert refusal(gds) == ("dac8 holds 6 placements of wastile_latch; "
                            "the map and the stacks file name 5 cells")


# LAYOUT THAT CANNOT BE CHECKED

def test_latch_without_its_label_fails(tmp_path):
    built = converter(tmp_path)
    shapes = built.latch.shapes(built.layout.layer(*LABELS["met3"]))
    shapes.erase(next(shape for shape in shapes.each() if shape.text.string == "SWN"))
    assert refusal(built.write()) == "wastile_latch has 0 labels SWN, not one"


def test_latch_label_off_its_pin_fails(tmp_path):
    built = converter(tmp_path)
    shapes = built.latch.shapes(built.layout.layer(*LABELS["met3"]))
    label = next(shape for shape in shapes.each() if shape.text.string == "SWP")
    label.text = db.Text("SWP", db.Trans(1200, 5500))
    assert refusal(built.write()) == ("wastile_latch label SWP at (1.2, 5.5 um) lies on no met3 shape "
                                      "of the latch itself")


def test_missing_vss_label_fails(tmp_path):
    built = converter(tmp_path)
    shapes = built.top.shapes(built.layout.layer(*LABELS["met1"]))
    shapes.erase(next(shape for shape in shapes.each() if shape.text.string == "VSS"))
    assert refusal(built.write()) == "the top cell dac8 has no label VSS"


def test_missing_source_array_fails(tmp_path):
    built = converter(tmp_path)
    built.array.name = "dac8_sources"
    assert refusal(built.write()) == "the source array dac8_array is placed 0 times under dac8, not once"


@pytest.mark.parametrize("content", [b"", b"not a layout\n", b"\x00\x06\x00\x02" + bytes(range(256))])
def test_unreadable_gds_fails(tmp_path, content):
    gds = tmp_path / "dac8.gds"
    gds.write_bytes(content)
    code, out, _ = run(gds, MAP, STACKS)
    assert code == 1
    assert out.startswith(f"FAIL dac8: GDS {gds} ") and out.count("\n") == 1


def test_missing_gds_fails(tmp_path):
    code, out, _ = run(tmp_path / "dac8.gds", MAP, STACKS)
    assert code == 1
    assert out.startswith(f"FAIL dac8: GDS {tmp_path / 'dac8.gds'} cannot be opened")


@pytest.mark.parametrize("crash_first", [True, False])
def test_crash_in_the_check_is_a_failure(tmp_path, monkeypatch, capsys, crash_first):
    good = converter(tmp_path).write()
    crashing = tmp_path / "crashing.gds"
    shutil.copyfile(good, crashing)
    real_check = dac8_order.check

    def crash(gds, map_path, stacks):
        if Path(gds) == crashing:
            raise RuntimeError("boom")
        return real_check(gds, map_path, stacks)
    monkeypatch.setattr(dac8_order, "check", crash)
    triples = [(crashing, "FAIL crashing: check crashed: RuntimeError('boom')"),
               (good, "ok   dac8: 5 cells traced from their latches, tiles and stack chains match the map "
                      "and the stacks file")]
    if not crash_first:
        triples.reverse()
    arguments = [str(path) for gds, _ in triples for path in (gds, MAP, STACKS)]
    assert dac8_order.main(arguments) == 1
    assert capsys.readouterr().out.splitlines() == [line for _, line in triples]


@pytest.mark.parametrize("count", [0, 2, 4])
def test_arguments_not_in_threes_are_a_usage_error(tmp_path, count):
    code, out, err = run(*[tmp_path / "dac8.gds", MAP, STACKS, MAP][:count])
    assert (code, out) == (2, "")
    assert "usage" in err


# REAL BUILD

def test_built_converter_passes(tmp_path):
    targets = ["build/gds/dac8.gds", "build/map/dac8.map", "build/map/dac8.stacks"]
    # make rebuilds the converter whenever a source is newer, so a stale build is never checked
    subprocess.run(["make", "-s", *targets], cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    copies = []
    for target in targets:
        copies.append(tmp_path / Path(target).name)
        shutil.copyfile(ROOT / target, copies[-1])
    code, out, err = run(*copies)
    assert (code, out) == (0, "ok   dac8: 19 cells traced from their latches, tiles and stack chains "
                              "match the map and the stacks file\n"), err
