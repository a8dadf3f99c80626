# Bias block of dac8

The bias block `dac8_bias` turns the user's 10 uA reference into the five gate lines of the converter's
sources, VB1 for the unary cells and VB2, VB4, VB8 and VB16 for the 2-, 4-, 8- and 16-deep stacks of
the binary bits. It is signed off on its own, before the converter is assembled, on the test structure
`bias_check` (signoff/bias.toml). The targets are the project's own (signoff/bias.limits.toml).

## Circuit as drawn

The block has two parts: a pfet mirror (`wastile_bias_mirror`, cells/wastile_bias_mirror.spice) and an
array of replicas built by the tiler from stack tiles (`dac8_bias_replicas`).

- **Reference.** The user sinks 10 uA out of IREF. It flows through five copy units, the reference,
  whose drain is IREF and whose gate is G, the gate of every copy.
- **Copy units.** A copy unit (cells/wastile_copy_unit.spice) is the sizing study's pfet_01v8_lvt
  copy, W = 16 um, L = 4 um, in series with a cascode, W = 16 um, L = 1 um, in one diffusion. All
  copies share the gate G and all cascodes the gate VCAS. 32, 16, 8, 4 and 2 units feed VB1, VB2,
  VB4, VB8 and VB16.
- **Amplifier.** A five-transistor amplifier drives G so that IREF, the reference's drain, sits at
  VB4, in the middle of the copies' drains (VB1 to VB16). Its input pair is nfet_01v8, W = 4 um,
  L = 1 um (XA1 on IREF, XA2 on VB4), its loads pfet_01v8_lvt, W = 8 um, L = 4 um, and its tail an
  nfet_01v8, W = 0.42 um, L = 4 um, on VB1, about 0.5 uA. A Miller capacitor XCC from G to IREF,
  eight pfet_01v8_lvt fingers of W = 12 um, L = 12.5 um in their own nwell on G with the gates on
  IREF, sets the loop's dominant pole.
- **Replicas.** Each gate line is the drain of a replica switch (nfet_01v8_lvt, 2 x 4/0.15, gate at
  VDD) above a replica of its own source: one unit tile for VB1 and a stack of 2, 4, 8 or 16 stack
  tiles for the others. The replica's other switch is held off with its drain on the same line.
- **Cascode bias.** VCAS is the gate of a pfet diode (W = 1 um, L = 2 um) that carries the current
  of a small nfet_01v8 (W = 1 um, L = 3 um) on VB1, about 2 uA. Its Vsg less a cascode's sets one
  source-drain voltage for the reference and every copy.
- **Start-up.** A weak pfet (W = 0.42 um, L = 8 um) and an nfet (W = 0.42 um, L = 0.5 um), both with
  their gates on IREF, make START the inverse of IREF. While the reference runs short of the user's
  10 uA, the sink holds IREF low and START is high: an nfet pulls VCAS to VSS and another
  (W = 0.42 um, L = 2 um) pulls G down.
- **Decoupling.** Each gate line carries an nfet_01v8 capacitor of two fingers, W = 8 um, L = 4 um.

The 67 copy units and 5 dummy units sit on a 9 x 8 grid in one nwell. The dummies are at the row ends,
and each group is placed in point-symmetric pairs about the grid centre (the reference's centroid is
13 um off in x, which is a gain error common to every output). The replica array has two columns of 16
sites inside a dummy ring and a p+ guard ring. The 16-deep replica fills the first column. The 8-, 4- and
2-deep replicas and the unary replica are stacked in the second, with one dummy site on top.

The amplifier and the Miller capacitor sit in a band 19.1 um tall above the cascode bias, with the
amplifier at the left and the capacitor's nwell to its right. IREF, G, VB4 and VB1 reach the band on
metal-3 buses along its bottom: IREF from a metal-4 spine at the block's left edge that joins the
reference's drain tracks, G from the left gate spine, and VB1 and VB4 from their metal-4 strips. VSS
comes up a metal-4 spine from the tap at the bottom edge, and VDD on the metal-2 spine. The start-up's
pull-down on G sits at the bottom left, below the gate spine.

### Why the copies are cascoded

A copy's source-drain voltage is the supply less its gate line, about 0.27 V at 1.08 V. A plain
diode of copy units sits at its own Vsg, 0.31 V to 0.84 V over the 20 points (the supply less the
IREF column of doc/sizing.md). The pfet_01v8_lvt copy has a low output resistance, so with a plain
diode the mirror's gain error follows the supply. It reaches -3.1 % at ss, 1.08 V, -40 C and +2.2 % at
fs, 1.32 V, 125 C (doc/sizing.md), and the stacks follow it. A cascode on every copy and on the
reference gives them all one source-drain voltage, set by VCAS, whatever their gate line. The cascode
does not remove the error entirely, for two reasons:

- At 1.08 V there is not enough headroom for the copies and their cascodes to saturate at once.
- At fs, 1.32 V, 125 C the reference's gate sits within 0.31 V of the supply (doc/bias_currents.md).
  The reference's cascode then runs near triode, while the copies' cascodes do not.

doc/bias_variants.md (`make bias-variants`) compares the variants tried, all on schematic decks at the
20 points. The plain diode, cascodes on a common gate, and the cascoded copies with a cascoded diode
(the cascode variant, the block as drawn before the amplifier) each miss 1 % somewhere. Wider and longer
cascodes (32/1.5) come closer but need a different unit diffusion. An ideal amplifier that holds the
reference's drain at VB1 holds 1 % everywhere, and so does the drawn amplifier.

### Why the amplifier, and why VB4

With the amplifier, the reference's drain sits where the copies' drains sit, so the reference and the
copies see one source-drain voltage whatever the supply and the corner, cascodes in triode or not.
Holding it at VB1 leaves the deepest stack low at 1.08 V and 125 C, because VB16 sits above VB1 and
the copies that feed it have less headroom (-0.84 % at fs, 1.08 V, 125 C, on the variants study's deck
in a trial run outside the repository). VB4 is in the middle of the gate lines and splits that
difference between the unary source and the 16-deep stack. The trial decks of that choice (holding at
VB1, VB2 or VB4) are not committed; doc/bias_variants.md gives the drawn one.

The amplifier's output must reach from 0.24 V to 1.01 V (the copies' gate at sf, 1.08 V, -40 C and at
fs, 1.32 V, 125 C) with its inputs near 0.75 V. The input pair is nfet_01v8, whose threshold is that
of the sources, at a current density far below theirs, so the tail sits a few hundred millivolts
below the inputs (0.26 V at fs, 1.08 V, 125 C, in an operating point of the loop study's deck printed
outside the repository) and the output can pull G down to 0.24 V. At sf, 1.08 V, -40 C, where G is
lowest, the extracted unary source is +0.06 % off and the worst stack +0.02 % (doc/bias_currents.md).

Every loop of the mirror passes through G: through the reference to IREF and XA1, through the copies
to VB4 and XA2 (positive feedback, with a gain near 1.2), through the copies to VB1 and the tail, and
through IREF to the start-up's pull-down. G carries the gates of 67 copy units, and IREF is the drain
of a cascoded reference, so the loop has two high-impedance nodes. The Miller capacitor splits them:
the loop's unity gain falls near gm1 / (2 pi Cc), and the second pole near the reference's gm over G's
capacitance. doc/bias_loop.md (`make bias-loop`) breaks the loop at G by Tian's method on the variants
study's schematic deck at the 20 points. The capacitor works in depletion and accumulation and gives
2.5 pF to 5.2 pF over the points; the tail is small, so the amplifier's gm is 4 uS to 7 uS.

### Start-up

The cascode bias has a state with no current. With VB1 at 0 V the VCAS diode carries nothing, so VCAS
sits near the supply and every cascode is off. The user's sink then pulls IREF to VSS, and nothing
leaves that state. The amplifier adds its own: its tail runs from VB1, so with no current it does not
drive G at all. Before the start-up devices were added, the start-up bench
(python/wastile/bias_startup.py, with a 20 us record then) ran once outside sign-off, at tt, 1.08 V,
-40 C on the schematic netlist of bias_check built at commit bfa1691. It found the lowest source at
5.3e-7 of its share at the end of the record.

START is the inverse of IREF (XSP and XSN, both gates on IREF). While the sink holds IREF low at
start-up, XSP is fully on and START is high; once the amplifier holds IREF at VB4, XSN holds START low.
Earlier versions, each run once outside sign-off:

- XSP with its gate on VSS drew up to 8 uA more from the supply at fs, 1.32 V, -40 C.
- With the amplifier and XSN's gate still on VB1, START fell as soon as VB1 rose, long before the
  reference reached 10 uA, and G crept down at the amplifier's slew rate. On the schematic at tt,
  1.2 V, 27 C the sources had not settled by the end of the 12 us record (`signoff sim
  signoff/bias.toml startup --schematic` on a configuration that pointed at the trial netlist).
- A weaker pull-down on G (L = 4 um or 8 um instead of 2 um) settled later: up to 7.9 us and 10.2 us
  at the eight schematic points tried. A smaller tail (L = 8 um) with half the Miller capacitor settled
  in up to 8.4 us at the 20 schematic points; the drawn tail (L = 4 um) and capacitor, with the same
  gm over Cc, settled in up to 7.0 us at the six points tried.

The `startup` bench runs the extracted bias_check from a 2 us supply ramp to the end of a 12 us
record. Its sink fades out below 30 mV on the pin, as a mirror's output would. The bench reports the
lowest source current over its share, averaged over the last microsecond, and the time until every
source stays within 1 % of that end value.

## Stack tile

`wastile_stack_tile` has the unit tile's geometry. Its source fingers are joined on metal 2 and
brought to the bottom edge at x = 10 um, and its drain (the source's tail bus) goes up on metal 2 to the
top edge. Both ends stop 150 nm short of the edge, and the tiler joins them between two sites of one
stack. The steering pair is tied to the drain, as a dummy's is tied to VSS. `wastile_stack_top` is the
top tile of a stack: it takes its source from the tile below and keeps a working pair. A unary source
is a stack top whose source the tiler ties to the VSS rail.

## Sites in the tiler

`wastile::array -sites LIST -gates {VB1 VB2 VB4 VB8 VB16}` builds an array from a list of sites
`{row col kind nets}`, where kind is stack_top or stack_tile and nets maps the tile's ports (OUTP,
OUTN, VB, S, and SWP and SWN or D) to nets. Every other place of the interior is a dummy, and the
array keeps the dummy ring and the guard ring. Site tiles stop their rails and straps 150 nm short of
their edges. The tiler joins neighbours that share a net, taps each site's gate on one of five metal-4
gate lines that run through every column, and brings the outputs out at the bottom edge on their
straps. The gate lines go up to five metal-3 buses above the array. The call refuses a site list whose
stacks do not chain, whose switch nets repeat, or whose outputs cannot reach the edge in one piece
(tests/tcl/sites.test). The 19 arrays are built by the old path and keep their layout. The .mag
files of array_4x4, array_4x4_cascode and their four leaf tiles were compared, timestamps aside, with
those built at commit 74cbe50. The arrays and the two active tiles are equal, and the two dummy tiles
differ only in their checkpaint line, a header of Magic's own that is not written to GDS. The other
17 arrays were not compared. All 19 pass DRC and LVS in the CI run named below.

## bias_check

The test structure places dac8_bias on the left and an array of one unary tile and one stack of each
depth on the right, each source in its own column of 16 rows. The gate buses of both arrays are joined,
every P switch is tied to VDD on a metal-3 bus beyond the guard ring, and every N switch is tied to the
ring.

Pins of dac8_bias:

| Pin | Direction | Function |
|---|---|---|
| IREF | analog | the user sinks 10 uA out of this pin to VSS; the pin sits at VB4, between 0.73 V and 0.82 V (doc/bias_currents.md) |
| VB1, VB2, VB4, VB8, VB16 | output | gate lines, on metal 3 at the block's right edge |
| VDD, VSS | supply | 1.2 V and ground |

Pins of bias_check:

| Pin | Direction | Function |
|---|---|---|
| IREF | analog | as on dac8_bias |
| OUTP1, OUTN1 | output | the unary source's output pair (P switch on) |
| OUTP2 ... OUTP16, OUTN2 ... OUTN16 | output | the output pairs of the 2- to 16-deep stacks, named by depth |
| VDD, VSS | supply | 1.2 V and ground |

| Cell | Size (um) | Area (um2) |
|---|---|---|
| wastile_stack_tile | 24.2 x 17.4 | 421 |
| dac8_bias | | 71,738 |
| bias_check | | 145,202 |

The areas are the lvs figures of the sign-off run named below. The amplifier's band added 3,274 um2
to dac8_bias (68,464 um2 before it, in the CI run of commit 2d19c9a).

## Benches

- **currents** (python/wastile/bias_bench.py): 10 uA sunk out of IREF and every output held 255 mV
  below the supply, one operating point. It prints unary_error_pct (against 64 uA), stack_error_pct (the
  stack furthest from its share, signed) with stack_worst_depth, fs_error_pct (15 unary sources and the
  four stacks against 1.02 mA), idd_bias_ua (the supply current, IREF included), iref_v, and ratio_2 to
  ratio_16 (the unary current over each stack's).
  - The deck starts ngspice with IREF at half the supply. With no first guess, the ideal sink lets
    ngspice settle at some points on a solution with IREF hundreds of volts below VSS.
  - The bench refuses any IREF outside 0 V to the supply.
- **startup** (python/wastile/bias_startup.py): the supply ramp described above.

## Measured

doc/bias_currents.md holds the table of the currents at the 20 points, generated by `make bias-figures`
at commit 7b062c0. The rows of signoff/bias.limits.toml are the unary source and the worst stack within
1 % of their shares, full scale within 5 %, the bias supply at most 150 uA, and the two start-up rows.
The goal is full scale within 2 %.

`signoff run signoff/bias.toml` at commit 0412342 (8 cores) ended with SIGNOFF PASS bias. The table
gives its figures at the 20 points.

| Row | Limit | Range at the 20 points | Worst point |
|---|---|---|---|
| unary (%) | -1 to 1 | +0.06 to +0.58 | fs, 1.08 V, 125 C |
| stack (%) | -1 to 1 | -0.31 to +0.14 | fs, 1.08 V, 125 C (depth 16) |
| full_scale (%) | -5 to 5 (goal -2 to 2) | +0.06 to +0.54 | fs, 1.08 V, 125 C |
| supply (uA) | at most 150 | 135.7 to 136.6 | ff, 1.08 V, 125 C |
| startup (ratio) | at least 0.98 | 0.997 to 1.001 | fs, 1.08 V, 125 C |
| startup_time (us) | at most 10 | 5.9 to 7.2 | fs, 1.32 V, -40 C |

Its drc took 54 s, lvs 22 s, pex 21 s, and spec 177 s for the 40 bench runs. The run folders' file
times give 10 to 28 s for a currents run and 35 to 43 s for a start-up run, with eight runs at a time.
IREF sits between 0.73 V and 0.82 V.

Before the amplifier, the same block with a cascoded diode as its reference (the cascode variant of
doc/bias_variants.md) missed the 1 % targets: the unary source by +1.63 % and the stacks by +1.55 %,
both at fs, 1.32 V, 125 C, in the CI run of commit 2d19c9a. The start-up then took 4.3 to 6.0 us; the
amplifier's slow slewing of G makes it 5.9 to 7.2 us.

The loop's phase margin is 60.4 to 76.0 degrees and its gain margin 14.5 to 18.5 dB at the 20 points,
on schematic decks (doc/bias_loop.md, `make bias-loop` at commit 3dfc36b).

## Second methods

- `make bias-study` runs the currents bench at tt, 27 C, 1.2 V on the extracted and on the schematic
  bias_check, and python/wastile/bias_study.py fails when any current differs by more than 0.5 %.
  Extraction here is capacitance only, so the two agree to 1e-6. This checks the bench and the
  netlists, not wire drops.
- `make bias-variants` also runs the drawn mirror in the sizing study's own deck, where the replicas
  and sources are written by the sizing code and not by the tiler, at the same point. It compares the
  currents with the extracted run within 0.5 % (doc/bias_variants.md).
- The copy ratios are compared with the hand count of units. 32 units feed VB1 and 16, 8, 4 and 2
  feed the stacks, so the unary current over each stack's must be 2, 4, 8 and 16. The extracted run at
  tt, 27 C, 1.2 V printed ratio_2 = 2.0011, ratio_4 = 4.0031, ratio_8 = 8.0072 and ratio_16 = 16.0155
  (`make bias-study` at commit 6d029d8, before the amplifier), all within 0.1 % of the count. With the
  amplifier, `make bias-study` at commit 0412342 gave the extracted currents 64.0614, 32.0139, 16.0029,
  8.0004 and 3.9999 uA, equal to the schematic's to 1e-6, and ratios 2.0011, 4.0031, 8.0072 and
  16.0156, also within 0.1 %.
- The loop study's unity-gain frequency is compared at tt, 27 C, 1.2 V with gm1 / (2 pi Cc), from the
  operating point's gm of XA1 and gate capacitance of XCC: 315 kHz against 330 kHz (doc/bias_loop.md),
  checked within 35 %. Tian's method itself is checked in tests/python/test_bias_loop.py on a loop
  whose gain is known in closed form, where a break that dropped the load would give twice the gain.

## Not covered

- A stack's tiles chain upward within one column of sites only. The converter's stacks, placed
  symmetrically about the array centre, will need chains that turn between columns. The site list
  refuses such a chain today, with an error that names the site.
- Mismatch is not simulated here. The converter's yield rows cover it. The cascodes add their own
  threshold mismatch to the copies' where the copies run near triode, which the sizing study did not
  include.
- The converter's rows and the pending list are unchanged.
- The disturbance of the gate lines by the array's switching (the kickback study) is not measured.
- The loop study runs on schematic decks. The extracted block's loop is not broken and measured; the
  start-up bench on the extracted bias_check, which settles within 7.3 us at every point, is the only
  evidence of the extracted loop's behaviour.
- The amplifier's input offset under mismatch moves IREF away from VB4. With cascoded copies the
  currents depend little on it, but this is not simulated.
- The user's sink must hold 10 uA down to 0.73 V, less its own margin; a sink that needs more headroom
  is not served. The pin table says so.
