# Wastile

Wastile is a Tcl library of drawn SKY130 leaf cells and the Magic procedures that tile them into
current-source arrays and whole current-steering DACs. It is meant for the
calibration loops of low-voltage sensor chips, and every block runs from 1.2 V (1.08 V to 1.32 V).

The unit cell is an nfet_01v8 current source (W = 32 um in four fingers, L = 3 um) under an
nfet_01v8_lvt steering pair (W = 8 um in two fingers each, L = 0.15 um), with a substrate tap and its
share of the rails. A cascode variant puts an nfet_03v3_nvt (W = 8 um, L = 0.5 um) between the source
and the pair. The tiler places R x C unit cells in common-centroid or raster order inside a ring of
dummy cells and a p+ guard ring tied to VSS.

## Set-up

Two commands do all the set-up on a machine with the tools below:

```
make          # builds every signed-off array into build/
make test     # runs the Tcl and Python tests; the last line reads 'N passed, N failed'
```

A case that fails and is kept in stays on the list in tests/known_misses with its reason. `make
test` runs each listed case on its own and prints its outcome on a line before the closing line, for
example `known miss: study-1.4 (order_study.test) fails as listed`. Such a case counts neither as
passed nor as failed. A listed case that passes says so, so that the list can be shortened. A listed
case that stops with an error instead of a wrong result, or that no longer exists, counts as failed.
The tests that read a built array call make for it first, so an array whose sources have changed is
rebuilt before it is checked.

The project needs Magic, Netgen, KLayout with its Python module (`$PYTHON_EXE`), ngspice, tclsh,
Icarus Verilog (iverilog and vvp), the sky130A PDK under `$PDK_ROOT`, and the sign-off tool
`signoff`. `make signoff` runs `signoff run` on signoff/array.toml, signoff/strip.toml,
signoff/bias.toml and signoff/dac8.toml. A block
is signed off only when the last line of its run reads SIGNOFF PASS. A last line of SIGNOFF OPEN means that every failure is on the list in
signoff/pending, which CI prints after every run.

## Building an array

The tiler runs inside Magic in batch mode:

```
echo 'source tcl/wastile/wastile.tcl; wastile::array -rows 4 -cols 4 -order centroid -variant unit -name array_4x4; quit -noprompt' \
    | magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
```

It writes build/mag/NAME.mag, build/gds/NAME.gds, the schematic netlist build/spice/NAME.spice
(written from the leaf netlists in cells/, not from the layout) and build/map/NAME.map, which lists
the switching index of each active tile with its row and column. Rows and columns outside 2 to 16,
an unknown order or variant, and any kit other than sky130 are refused before anything is written.

| Pin | Layer | Function |
|---|---|---|
| OUTP, OUTN | met4 | outputs, joined by the met4 straps of every tile |
| VB | met4 | gate line of the sources |
| VCAS | met4 | cascode gate line (unit_cascode only) |
| VSS | met1 | ground, substrate taps and the guard ring |
| SWP[i], SWN[i] | met2 | gates of the steering pair of the tile with switching index i |

The switch tracks of the lower half of the rows leave at the bottom edge and those of the upper
half at the top edge. Index 0 switches first. In centroid order the tiles with indices 2k and
2k+1 are point-symmetric about the array centre, and with an odd count the centre tile is last.

Small arrays gain little from the centroid order. With two or three columns it gives no lower INL
than the raster order under a gradient along the rows (doc/order_study.md gives 1.0 for 2 x 2). At
some other gradient directions it gives a higher INL than the raster order in every array of two or
three columns and in some of four or five, 4 x 4 among them. This comes from a sweep of the
direction over the order maps, run once at 1553649 and not kept; its script is in the message of
commit da4f2d7.

## Checks of our own

DRC and LVS cannot see some faults of an array. Dummies are dropped as shorted devices, every tile has
its own tap, and the tiles are identical, so LVS matches a switch track whichever tile it reaches.
Two checks read every built GDS with KLayout:

- `make check-rings` fails when the guard ring is missing or broken, a dummy of the ring is missing,
  or an active tile lacks a neighbour on one of its four sides.
- `make check-order` traces each SWP[i] and SWN[i] pin to the gates it drives and fails when the tile
  differs from the map file, P and N are exchanged, a pin drives gates in two tiles, two pins or OUTP
  and OUTN are one net, or the GDS has more than one top cell. On dac8 it traces each switch line
  from its latch's output to the pair it steers and each stack's chain down to VSS, against
  build/map/dac8.map and build/map/dac8.stacks (python/wastile/dac8_order.py).
- Both checks also run on dac8, whose layout holds two site arrays (the source array and the bias
  block's replicas), each checked inside its own rings.

`make order-study` writes doc/order_study.md, the INL of both orders under linear gradients, and
`make review` runs the decks of the design review's cases.

## The gradient bench

signoff runs the bench `gradient` (python/wastile/gradient.py) on the extracted array_16x16 at each
corner point of the row centroid_ratio. It adds a linear threshold gradient of 2 mV across the active
area at 0, 45 and 90 degrees and an ammeter on each source, and prints the worst endpoint INL of the
centroid and the raster order and their ratio. One run took 23 to 134 s in three CI runs (doc/array.md). `make gradient-study`
compares the bench at tt, 1.2 V and 27 C with the closed form for raster order and with the output
current while the pins switch the tiles, and writes doc/gradient.md (about 6 minutes).

## The sizing study

`make sizing` (python/wastile/sizing_study.py) measures A_VT of nfet_01v8, nfet_01v8_lvt and
pfet_01v8_lvt from mismatch runs on pairs, sizes the unit source and the bias block's copy units for
the converter's INL and DNL yield with the article's design procedure and a behavioural Monte Carlo,
recomputes the article's two worked examples, and simulates the unit and the 2- to 16-deep stacks on
their own replica gate lines at all 20 corner points. It writes doc/sizing.md. Its runs go to
build/sizing, one ngspice thread each, with fixed seeds and sample counts.

## The digital strip

`make` also builds `dac8_strip`, the digital half of the 8-bit converter, and its six leaf cells
(wastile_clock_buffer, wastile_flop, wastile_latch, wastile_cell_logic, wastile_decoder and
wastile_delay) into build/gds, with the strip's schematic netlist in build/spice. The leaves are
drawn by a row-cell generator from their netlists in cells/. D[7:0] is registered on the rising
edge of CLK, and a code held from the setup time before rising edge k to the hold time after it is
switched at falling edge k. verilog/dac8_strip.v is the behavioural model with that latency, and
`python3 python/wastile/strip_table.py` prints its table of 256 codes, made by clocking the model.
signoff/strip.toml runs two benches (python/wastile/strip_bench.py) on the extracted strip: a static
truth table against the Verilog model, which holds the register's nodes with sources, and a transient across
the major carry with D at the stated setup and hold and CLK, driven through the inverter of
benches/strip_clock_driver.spice, high for the least stated time. doc/strip.md describes the
circuits, the pins and the measured figures, and says which targets of the strip are not met yet.
`make characterise-strip` bisects setup, hold and the least CLK high time at three corner points,
reports the hold margin at the fast point and the CLK pin's capacitance, and writes
doc/strip_timing.md. `make strip-power` splits the strip's supply current at fs, 1.32 V, 125 C into
leakage, clock and data switching (doc/strip_power.md), `make strip-attempts` splits it by leaf
group for the cells as drawn and for each design attempt in benches/strip_attempts
(doc/strip_attempts.md), and `make strip-step-study` compares the benches' step and operating-point
settings with those before (doc/strip_step.md). `make device-figures` writes doc/device_figures.md,
the on- and off-current per micron of the 1.8 V fets and the gate charge of a steering switch.

## The bias block

`make` also builds `dac8_bias`, the converter's bias block, the stack tile `wastile_stack_tile` and
the test structure `bias_check`, which holds the bias block beside an array of one unary source and
one stack of each depth. The block mirrors the 10 uA sunk out of IREF into the five gate lines through
cascoded pfet copy units and replicas of each source, with an amplifier that holds the reference's
drain at VB4. Its replicas and the test array are built by the
tiler from a site list (`wastile::array -sites ... -gates ...`). signoff/bias.toml runs two benches
on the extracted bias_check: the source currents with the outputs held at the full-scale swing
(python/wastile/bias_bench.py), and a start-up from a supply ramp (python/wastile/bias_startup.py).
`make bias-figures` writes the table of doc/bias_currents.md, `make bias-study` compares the
extracted and the schematic currents at tt, `make bias-variants` writes doc/bias_variants.md, the
mirror variants tried, and `make bias-loop` writes doc/bias_loop.md, the amplifier's loop gain at the
20 points. doc/bias.md describes the circuit, the pins and the measured figures.

## The converter

`make` also builds `dac8`, the 8-bit converter (`wastile::dac8`, tcl/wastile/dac8.tcl): the strip
along the bottom, a switch channel above it, the 7 x 7 source array with its dummy and guard rings
over the middle of the latches, the bias block on the left, and metal-5 supply straps. It writes
build/gds/dac8.gds, the hierarchical schematic netlist build/spice/dac8.spice, the unary map
build/map/dac8.map and the stack list build/map/dac8.stacks. signoff/dac8.toml signs it off with the
locked limits: DRC, LVS with device sizes, extraction with wire resistance, the fault
swapped_unary_lines against `make check-order`, and the step bench (python/wastile/dac8_step.py)
for ifs_ma, settle_ns and glitch_pvs at the 20 points. `make dac8-study` compares full scale and
settling at tt with their second methods and writes doc/dac8_methods.md, and
`make doc/dac8_layout.png` draws the layout's picture. doc/dac8.md describes the floorplan, the
pins and the measured figures.

## Layout of the repository

| Folder | Holds |
|---|---|
| tcl/wastile | the Tcl package: leaf cells, tiler with site lists, order maps, netlist writer, row-cell generator, strip, bias mirror, bias block and converter |
| cells | leaf netlists |
| verilog | behavioural model of the strip and its testbench |
| python/wastile | the ring and order checks, the ngspice runner (spice.py), the gradient bench and its study, the sizing study, the strip's benches, table, characterisation and supply-current studies, the device figures, the bias benches and studies, the converter's step bench and study, the layout picture |
| benches | ngspice decks (benches/review holds the cases of the design review, benches/device_figures the device decks) and the strip's design attempts as patches (benches/strip_attempts) |
| signoff | sign-off configuration, locked limits and the list of open items |
| doc | design notes and the design review table |
| tests | Tcl and Python tests, tests/cases (inputs written here), tests/faults (planted faults), tests/known_misses (failing cases kept in) |
