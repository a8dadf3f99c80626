# Unit cell and tiled arrays

## The unit tile

Each tile holds one current cell and its share of every rail, so that tiles abut on one pitch
without extra wiring. From the bottom up, a tile contains:

- a p+ tap strip under the VSS rail (met1),
- the source, nfet_01v8 with W = 32 um in four fingers of 8 um and L = 3 um, whose gates are joined
  by a poly bar below the diffusion and contacted up to the VB rail (met3),
- a second tap strip above the source, fed from the source columns on li, so that the pair lies
  within the latch-up distance of a tap even in a lone tile,
- the tail bus (met1) from the source drains to the pair,
- the steering pair, nfet_01v8_lvt with W = 8 um in two fingers of 4 um each and L = 0.15 um, laid
  out as tail, P, drain P, P, tail, N, drain N, N, tail, with its drains stacked up to the OUTP and
  OUTN rails (met3),
- two gate stubs (met1) that cross the switch channel on the right of the tile.

The channel holds 16 met2 tracks at a 0.5 um pitch. The tiler drops a via on the stub at the track
of the tile's switching index and runs the track to the top or bottom edge of the array, so the tile
itself carries no track. Three met4 straps run the full height of every tile and meet the OUTP, OUTN
and VB rails through via3, so the rails of all rows and columns form one mesh for each net.

The cascode tile adds an nfet_03v3_nvt (W = 8 um in two fingers, L = 0.5 um) between the source and
the pair, with its own VCAS rail and strap. Its drain column lines up with the middle tail column of
the pair. The dummy tiles keep the geometry and tie every terminal of every device to VSS, and they
have no gate stubs.

| Tile | Width | Height |
|---|---|---|
| unit, unit dummy | 24.2 um | 17.4 um |
| cascode, cascode dummy | 24.2 um | 24.0 um |

## The array

The tiler places the active tiles with a one-tile dummy ring around them and a 1 um p+ guard ring
1 um outside the dummies. The guard ring carries li, met1 and contacts along its whole length, and
the VSS rail of every tile row reaches it on met1, so the ring and the rails form one VSS net.

The switch tracks of rows r with 2r < R leave at the bottom edge on track pair r, and those of the
other rows leave at the top edge on track pair R - 1 - r. With at most 16 rows, no column needs more
than the 16 tracks of the channel. The pins of the tracks are labelled on met2 beyond the guard
ring, and OUTP, OUTN, VB and VCAS are labelled on met4 over the lower left dummy.

## Checks of the layout order

LVS cannot tell the tiles apart, so it cannot see a track that reaches the wrong tile. Two checks
of our own read the built GDS with KLayout:

- `make check-rings` fails when the guard ring is missing or broken, a dummy of the ring is
  missing, or an active tile lacks a neighbour on one of its four sides.
- `make check-order` traces each SWP[i] and SWN[i] pin through met2, the vias and li to the gates
  that it drives, and fails when the tile differs from the map file, or when a P pin drives a
  device whose drain is not on OUTP (or an N pin one not on OUTN). It also fails when a pin drives
  gates in two tiles, when two switch pins are one net, and when OUTP and OUTN are one net.

Both checks fail, naming the file, when a GDS cannot be read or has no top cell or more than one.
The ring check also wants the top cell to be named like the file. Both find the tiles at any depth
below the top cell, so an array placed inside another cell is checked as it stands. A crash inside
either check is reported as a FAIL line for that array, and the other arrays are still checked. Where
two files of the same name are checked in one run, each line names the file by its path.

### Where the guard ring is broken

The guard ring is the p+ tap outside the tiles, with shapes that touch only at a corner kept apart,
since they do not conduct. It passes when one of its shapes has a hole that holds every tile. When
it does not, the check walks each side of the ring along a leg as wide as that side's ring and
reports a box for every break:

- a stretch of the leg that no ring shape crosses,
- a step from one shape to another that it does not touch (ends that overlap without touching, or
  two shapes that meet at a point),
- a corner where the shapes at the ends of two legs are not joined.

A box spans the break along the side and the ring found just beyond its ends across it, so a ring
that is wider or narrower in places still gets a box that fits the break. A break seen from two legs
at a corner is given once. Only a ring that closes but reaches into the tile grid, where a dummy is
missing, gets no box and is reported as having no closed loop around the tiles.

### Map files

The tiler writes build/map/NAME.map, and the order check (Python) and `wastile::read_map` (Tcl)
read it. Both readers accept and refuse exactly the same files, and tests/python/test_map_format.py
runs both on every tests/cases/map_*.map file. A map file is:

- ASCII only (printable characters, tab, CR and LF),
- split into lines at LF, with CRs at the end of a line dropped and one final LF allowed,
- a first line that reads exactly `# index row col`,
- then one line for each active tile with three non-negative decimal integers (index, row and
  column), separated by spaces or tabs, with spaces or tabs allowed at either end, and leading
  zeros read as decimal.

No blank or comment line may follow the header. A map must list at least one tile, with no index or
tile twice, and its indices must run from 0 to one less than the number of tiles.

Each check has planted faults in tests/faults that signoff applies to a copy of the project
(no_guard_ring, no_dummy_ring and swapped_switch_tracks).

## Figures

The table gives the area and the extracted wiring capacitance that signoff reported for each signed-off
array in the CI run of commit ff84702 (`bash .ci/run` on a clean clone, 8 cores, 692 s in all). Every
array passed DRC (KLayout's deck and Magic's full rules, 561 s for all 19), LVS with device sizes
(81 s) and extraction (81 s), and the three planted faults were caught (86 s).

| Cell | Area (um2) | Wiring capacitance (fF) |
|---|---|---|
| array_2x2 | 8044 | 304 |
| array_2x3 | 9970 | 404 |
| array_2x15 | 33086 | 1604 |
| array_2x16 | 35012 | 1704 |
| array_3x2 | 9802 | 416 |
| array_3x3 | 12149 | 560 |
| array_3x15 | 40318 | 2282 |
| array_3x16 | 42665 | 2425 |
| array_15x2 | 30901 | 2040 |
| array_15x3 | 38301 | 2843 |
| array_15x15 | 127106 | 12476 |
| array_15x16 | 134506 | 13279 |
| array_16x2 | 32659 | 2200 |
| array_16x3 | 40481 | 3069 |
| array_16x15 | 134338 | 13504 |
| array_16x16 | 142160 | 14373 |
| array_4x4 | 17097 | 887 |
| array_8x8 | 45310 | 3264 |
| array_4x4_cascode | 23015 | 1200 |

As a hand check, array_16x16 spans 18 tiles of 24.2 um plus 2 um of ring on each side, 439.6 um, by
18 tiles of 17.4 um plus 2 um of ring and 3 um of pin reach on each side, 323.2 um. That gives
142,079 um2 against the 142,160 um2 that signoff measured, the rest being the VSS rail stubs and
labels beyond the ring.

## Linear-gradient bench

The bench `gradient` of signoff/array.toml (python/wastile/gradient.py) measures how well the
centroid order cancels a linear threshold gradient on the extracted array_16x16. It runs once at
each of the 20 points of the row centroid_ratio (five processes, 1.08 and 1.32 V, -40 and 125 C).

The bench copies the extracted netlist and finds the source fingers of each active tile, which
are the nfet_01v8 devices between VB and the tile's tail net. Every finger of a tile gets its gate
from one voltage source in series with VB and its drain through one 0 V ammeter. VB comes from a
diode-connected unit (W = 32 um in four fingers, L = 3 um) fed 64 uA from the supply. OUTP and
OUTN are held 255 mV below the supply, which is the full-scale swing of the converter, and every
SWP pin is high, so each tile steers its current to OUTP.

The threshold shift of a tile is linear in the position of its centre in the layout, and spans
2 mV from one edge of the active area to the other along 0, 45 or 90 degrees. The gate source
carries minus that shift. The bench takes the tile pitch from the built GDS and the switching
order from the map file. One operating point is solved for each direction, and two more with a
uniform shift of +0.5 and -0.5 mV give gm/Id for the closed form below. From the tile currents it
computes the endpoint INL of the centroid order and of the raster order, in units of the mean tile
current, and reports the worst of each over the three directions and their ratio.

Three choices keep a run under a minute. The kit's nfet_01v8 expands into its own set of bin
models for every finger, and the expansion time grows with about the square of the finger count.
One load of the whole extracted array took 165 s, while the operating point itself took 0.9 s. The
bench drops the dummy fingers, whose four terminals are all on VSS and which carry no current at
DC, and that brought a load down to about 100 s. It runs ngspice with ngbehavior=hs, which took
36 s instead of 119 s and gave bit-identical tile currents. All five operating points share one
load, since each is set by `alter` on the gate sources rather than by a reset. These times come
from single ngspice runs of the deck at tt, -40 C and 1.08 V on the work tree just before commit
3dce551, with `rusage all` for the load time. doc/gradient.md compares the two ngspice modes again
each time the study runs.

The second methods are in doc/gradient.md, which `make gradient-study` writes at tt, 1.2 V and
27 C:

- the raster INL against its closed form for a linear gradient, in every direction (a test
  repeats this on the recorded tile currents and fails above 10 %),
- the current into OUTP while the pins switch the tiles in centroid and in raster order, against
  the sum of the ammeter currents, which shows that the pins steer the tiles the ammeters name,
- the same deck in ngspice's default mode against the bench's run in hs mode.

### Figures

The table gives the bench's figures at the 20 corner points, from the CI run of commit ff84702
(`bash .ci/run` on a clean clone, 8 cores, 692 s in all, SIGNOFF PASS for the array
configuration). INL is in mean tile currents. The ratio is the same at every point, because each
tile's error is gm/Id times its shift, so both orders scale together. The raster INL follows gm/Id,
which is highest at -40 C.

| Process | VDD (V) | Temp (C) | centroid_ratio | inl_centroid_lsb | inl_raster_lsb |
|---|---|---|---|---|---|
| tt | 1.08 | -40 | 0.0147 | 0.0100 | 0.684 |
| tt | 1.08 | 125 | 0.0147 | 0.0069 | 0.470 |
| tt | 1.32 | -40 | 0.0147 | 0.0101 | 0.685 |
| tt | 1.32 | 125 | 0.0147 | 0.0070 | 0.474 |
| ss | 1.08 | -40 | 0.0147 | 0.0099 | 0.677 |
| ss | 1.08 | 125 | 0.0147 | 0.0068 | 0.463 |
| ss | 1.32 | -40 | 0.0147 | 0.0100 | 0.681 |
| ss | 1.32 | 125 | 0.0147 | 0.0069 | 0.471 |
| ff | 1.08 | -40 | 0.0147 | 0.0101 | 0.689 |
| ff | 1.08 | 125 | 0.0147 | 0.0070 | 0.475 |
| ff | 1.32 | -40 | 0.0147 | 0.0101 | 0.689 |
| ff | 1.32 | 125 | 0.0147 | 0.0070 | 0.477 |
| sf | 1.08 | -40 | 0.0147 | 0.0101 | 0.687 |
| sf | 1.08 | 125 | 0.0147 | 0.0069 | 0.473 |
| sf | 1.32 | -40 | 0.0147 | 0.0101 | 0.686 |
| sf | 1.32 | 125 | 0.0147 | 0.0070 | 0.475 |
| fs | 1.08 | -40 | 0.0147 | 0.0100 | 0.679 |
| fs | 1.08 | 125 | 0.0147 | 0.0068 | 0.465 |
| fs | 1.32 | -40 | 0.0147 | 0.0100 | 0.683 |
| fs | 1.32 | 125 | 0.0147 | 0.0069 | 0.473 |

The spec check took 182 s for the 20 runs on 8 cores. report.json gives no time for each run, so
the time of a run was taken from the file times of its folder (from the header signoff writes to
the tile table the bench writes): 32 to 68 s, against 15 s in the CI budget of the plan. Earlier CI
runs of the array with the source at L = 2.5 um took 23 to 55 s (commit b86b0bf) and 48 to 134 s
(commit c65cc9f) a run.
