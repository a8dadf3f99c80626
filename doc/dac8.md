# The 8-bit converter dac8

`wastile::dac8` (tcl/wastile/dac8.tcl) builds the converter in one Magic run from the same leaf cells
as the arrays, the strip and the bias block: `make build/gds/dac8.gds` writes build/gds/dac8.gds, the
schematic netlist build/spice/dac8.spice (hierarchical, from the leaf netlists, dummies included),
the unary map build/map/dac8.map and the stack list build/map/dac8.stacks. signoff/dac8.toml signs
it off with the locked limits of signoff/dac8.limits.toml.

![dac8 as built](dac8_layout.png)

The picture is drawn from build/gds/dac8.gds by python/wastile/layout_picture.py (`make
doc/dac8_layout.png`).

## Floorplan

| Part | Cell | Place | Size |
|---|---|---|---|
| digital strip | dac8_strip | along the bottom edge | 854.5 x 23.4 um |
| switch channel | top cell | above the strip, under the array | 38 lines |
| source array | dac8_array | above the channel, over the middle of the latches | 222.1 x 171.9 um with its gate buses |
| bias block | dac8_bias | left, above the channel | 171.4 x 418.5 um |
| supply trunks | top cell | left edge, metal 5 | 4 um each |

The strip runs along the bottom because it is the longest part and every latch must reach the array
with a wire of similar length. Its latches span 694 um, so the array is placed over their middle,
which keeps the longest switch line to about 320 um of channel plus the climb through the array's
column channel. The bias block sits on the left, where its five gate buses leave at its right edge
and jog on metal 4 down to the array's buses. The outputs leave the array's bottom on the metal-4
straps of the exit tile and run right to the edge at the OUTP and OUTN pins.

## Supplies

VSS comes in on a metal-5 trunk at the left edge, and VDD on a metal-5 strap along the strip's VDD
rail. The supply rails of the strip and of the array are metal 1, which is too thin for the
currents of the converter:

- Each strip rail is 855 um of metal 1, 0.7 um wide (about 150 ohm end to end), fed from its left
  end only when the strip is signed off on its own. In dac8 a metal-5 strap runs over each rail, with
  a via stack every 20 um. On the VDD rail the stacks keep 1.7 um clear of every metal-3 riser.
- Each row of the array carries up to 7 x 64 uA on a 0.6 um metal-1 rail to the guard ring. A
  metal-5 strap runs over every column of tiles, with a via stack on every tile's rail, and joins a
  metal-5 frame over the guard ring.
- The bias block takes its VSS from the top-left corner of that frame on a line of its own, so that
  the drop from the array to the VSS pin is common to the replicas that set the gate lines and to
  the sources that copy them.

These straps came from one-off operating points, outside the repository, of the extracted dac8 at
tt, 27 C, 1.2 V with every source on. On the layout of 4e2f3af, with the array's VSS leaving through
its guard ring alone and the bias block's VSS tied to the trunk, the sources' VSS terminals sat 2.3
to 6.3 mV above the pin and the current into OUTP was 1.9 % below the hand sum of the weights. With
the straps, the bias block's own straps and its line to the frame, they sat 1.1 to 3.5 mV above the
pin and the current was 0.37 % below the hand sum, on the netlist with the weak resistors left out
(see Benches).

The strip's length sets the converter's outline, so the floorplan leaves a large empty area above
the strip's right half. The layout is 870.4 x 460.7 um (400,976 um2, signoff's figure dac8.area_um2),
against the specification's stretch row of 50,000 um2, which the bias block alone (71,738 um2)
already exceeds. Folding the strip and turning the bias block on its side are the two moves that
would shrink it.

## Source array

The array is a site array of the tiler (`wastile::array` with a site list and `-route down`), a
7 x 7 interior inside the dummy ring and the guard ring, 9 x 9 tiles in all.

| Sites | Count | Gate line | Place |
|---|---|---|---|
| unary sources (stack_top on VSS) | 15 | VB1 | unary cell i at the centroid map's place of switching index i (i = 4r + c of the logic matrix) |
| 16-deep stack, cell 15 (1 LSB) | 16 | VB16 | point-symmetric about the centre |
| 8-deep stack, cell 16 (2 LSB) | 8 | VB8 | point-symmetric about the centre |
| 4-deep stack, cell 17 (4 LSB) | 4 | VB4 | point-symmetric about the centre |
| 2-deep stack, cell 18 (8 LSB) | 2 | VB2 | point-symmetric about the centre |
| dummies | 4 | | the centre and three places left over |

```
row 6    16  dd  16  U9  dd  16   8
row 5    16  U3  16   4  U1  U5   8
row 4    U7 U13  16   4  16 U11   8
row 3     8   2  16  dd  16   2   8
row 2     8 U10  16   4  16 U12  U6
row 1     8  U4  U0   4  16  U2  16
row 0     8  16 U14  U8  16  dd  16
col       0   1   2   3   4   5   6
```

(U*i* is unary cell *i*, a number is the depth of the stack that holds the tile, dd a dummy.)

A stack's tile takes its source from the tile below it where the two are stacked. A point-symmetric
stack cannot be one column, because no tile is its own mirror image except the centre, so the tiler
now routes a chain join between any two sites: the driving tile's drain strap comes down on metal 2
to a height of its own in the free band between the gate rail and the output rails, crosses on
metal 3, rises or falls on metal 4 over the driving column's switch channel and returns on metal 3
to the taking tile's source strap. dac8 has eight such joins. Every switch track leaves at the bottom
edge (row r on channel tracks 2r and 2r + 1), so the channel under the array holds all 38 lines.

## Switch channel

Each switch line rises from its strip pin on metal 3, turns to metal 2 at the channel's foot, runs
along its own metal-3 track and falls on metal 2 to the array's pin, whose track then climbs the
column channel to the tile. Tracks are assigned by the left-edge method from the bottom. Where a
strip pin lies within 1 um of another line's array pin, the strip line's track is placed lower, so
that the two metal-2 risers never overlap; a cycle of such constraints is refused.

## Pins

| Pin | Layer | Place | Function |
|---|---|---|---|
| D[7:0] | met3 | the strip's top edge | code, sampled on the rising CLK edge |
| CLK | met3 | the strip's top edge | 100 MHz clock; the latches are transparent while CLK is low |
| IREF | met3 | the bias block's mirror | the user sinks 10 uA out of this pin (doc/converter.md) |
| OUTP, OUTN | met4 | right edge | outputs, each to a 250 ohm load at the supply |
| VDD, VSS | met5 | bottom of the left trunks | supply and ground |

## Benches

The step bench (python/wastile/dac8_step.py, bench `step` of signoff/dac8.toml) runs on the extracted
dac8 at each point. The loads are 250 ohm from each output to the bench's supply, an ideal 10 uA is
sunk out of IREF to VSS, and CLK runs at 100 MHz with 50 % duty through the strip benches' clock
driver (benches/strip_clock_driver.spice). A short first run corrects the clock source so that the
pin's first edge and high time fall on their nominal values.

- The DC levels at codes 0 and 255 come from one operating point each, with the register's outputs
  and slave nodes held by ideal sources (doc/converter.md, Codes of the static benches). ifs_ma is the
  current into OUTP at code 255, and the LSB is (Vd(255) - Vd(0)) / 255 with Vd = V(OUTN) - V(OUTP).
  From a cold start these operating points found a second state of the bias block at two of the 20
  points (both outputs sinking 4.6 mA at code 255 at ff, 1.32 V, -40 C, and OUTN sinking 3.5 mA at
  code 0 at tt, 1.32 V, -40 C, in the sign-off run of eeb4de7). They now start from the gate lines'
  and the mirror's voltages at the transient's own operating point, which runs first, and a pair of
  levels whose output currents do not add up to the same full scale within 2 %, or with more than
  1 % of it into OUTP at code 0, voids the run.
- One transient then holds 0x7F and steps to 0x80 twice: once with D changing at the stated hold
  after the rising edge before its capturing edge (the earliest change), and once at the stated setup
  before the capturing edge (the latest). Each step is switched at the falling edge after its
  capturing edge, and Vd is recorded for 40 ns after it.
- settle_ns is the time from the 50 % point of that falling CLK edge at the pin to the last moment at
  which Vd is more than 0.5 LSB from its value 40 ns after the edge, and glitch_pvs the area of Vd
  less that value over the first 8 ns. The bench prints the worse of the two steps, the latest pair
  crossing of that step (crossing_ns), its peak error (peak_lsb), and the setup and hold that it
  measured at the pins.

Signoff extracts dac8 with wire resistance (`parasitics = "rc"`). Magic's resistance extraction, as
signoff runs it, joins every pair of contacts in a wide region, so the netlist holds about 387,000
resistors, 356,000 of them on VSS, and one ngspice factorisation of it takes about 0.2 s. The bench
therefore simulates two copies of it (python/wastile/mesh_reduction.py):

- the operating points run on the extraction less its weak resistors: a resistor is left out when
  its conductance is below 1 % of the total at either of its nodes, and the strongest spanning tree
  of every net is always kept (about 38,000 resistors remain);
- the transient runs on that netlist with the pieces of VDD and VSS joined to their pins as well, so
  the supplies are ideal inside the converter while the steps run. The operating points keep the
  supplies' drop, which sets the weights.

At tt, 27 C, 1.2 V with every source on, the operating point of the reduced netlist gave V(OUTP)
within 0.02 mV of the whole extraction's (one-off runs outside the repository, on the extraction of
593e2f9). Joining the supplies in the transient is not as harmless. In one-off runs of the bench's
decks at ef0b794 at the same point, the transient with the supplies kept gave settle_ns 1.59 ns,
crossing_ns 0.819 ns and glitch_pvs 12.24 pV s in 1,173 s, and with them joined 35.35 ns, 0.762 ns and
12.01 pV s in 438 s (both at trtol 1). The clock's feedthrough onto Vd, which repeats at every CLK
edge, peaked at 0.38 LSB in the last period with the supplies kept and at 0.53 LSB with them
joined, on either side of the 0.5 LSB band, so settle_ns jumps from the step itself to the last clock
edge before the final value. The supplies are joined all the same, because keeping them costs 2.7
times the time, and twenty such runs would not fit CI on two cores. settle_ns as signed off is
therefore pessimistic wherever the feedthrough sits near 0.5 LSB. `make dac8-study` runs the bench's
decks once more on the whole extraction and compares the figures (doc/dac8_methods.md).

## Measured figures

Figures of the step bench at the 20 points, from `signoff run signoff/dac8.toml --only spec` at
d609d47 (8 cores, seven or eight runs at a time). step_settle_ns and tail_lsb are printed for
information: the settling of the step alone up to the next rising CLK edge, and the largest error in
the last clock period before the final value.

| Point | ifs_ma (mA) | settle_ns | step_settle_ns | glitch_pvs (pV s) | crossing_ns | tail_lsb | LSB (mV) |
|---|---|---|---|---|---|---|---|
| tt 1.08 V -40 C | 1.0149 | 35.42 | 1.85614 | 13.60 | 0.954 | 0.552 | 1.9899 |
| tt 1.08 V 125 C | 1.0200 | 1.89 | 1.88552 | 11.14 | 1.005 | 0.447 | 2.0000 |
| tt 1.32 V -40 C | 1.0149 | 35.30 | 1.41824 | 13.33 | 0.590 | 0.609 | 1.9900 |
| tt 1.32 V 125 C | 1.0173 | 1.44 | 1.44053 | 10.89 | 0.695 | 0.458 | 1.9948 |
| ss 1.08 V -40 C | 1.0150 | 35.57 | 2.28523 | 17.35 | 1.228 | 0.615 | 1.9902 |
| ss 1.08 V 125 C | 1.0207 | 35.60 | 2.28274 | 14.65 | 1.213 | 0.553 | 2.0014 |
| ss 1.32 V -40 C | 1.0148 | 35.35 | 1.62424 | 15.00 | 0.706 | 0.649 | 1.9898 |
| ss 1.32 V 125 C | 1.0170 | 35.39 | 1.68434 | 12.53 | 0.815 | 0.535 | 1.9941 |
| ff 1.08 V -40 C | 1.0148 | 5.30 | 1.53113 | 11.46 | 0.758 | 0.473 | 1.9898 |
| ff 1.08 V 125 C | 1.0195 | 1.99 | 1.9901 | 9.03 | 0.823 | 0.327 | 1.9991 |
| ff 1.32 V -40 C | 1.0152 | 34.98 | 5 | 32.87 | 0.502 | 1.283 | 1.9905 |
| ff 1.32 V 125 C | 1.0182 | 1.26 | 1.26123 | 9.35 | 0.595 | 0.362 | 1.9964 |
| sf 1.08 V -40 C | 1.0145 | 1.83 | 1.82817 | 12.51 | 1.109 | 0.408 | 1.9892 |
| sf 1.08 V 125 C | 1.0184 | 1.80 | 1.79778 | 10.36 | 1.028 | 0.367 | 1.9968 |
| sf 1.32 V -40 C | 1.0150 | 35.23 | 1.35998 | 11.27 | 0.637 | 0.518 | 1.9902 |
| sf 1.32 V 125 C | 1.0183 | 1.38 | 1.38269 | 9.76 | 0.709 | 0.423 | 1.9966 |
| fs 1.08 V -40 C | 1.0158 | 35.58 | 2.00601 | 15.77 | 0.955 | 0.697 | 1.9917 |
| fs 1.08 V 125 C | 1.0224 | 5.59 | 3.01454 | 11.60 | 1.022 | 0.473 | 2.0047 |
| fs 1.32 V 125 C | 1.0171 | 1.49 | 1.49101 | 11.57 | 0.698 | 0.432 | 1.9943 |

- ifs_ma lies between 1.0145 and 1.0224 mA at the 19 points with a figure, within the row's 0.969 to
  1.071 mA.
- settle_ns is above the row's 8 ns at 9 of those points, worst 35.60 ns at ss, 1.08 V, 125 C. At
  each of them the step itself settles in 1.4 to 2.3 ns (step_settle_ns), and the figure is set by
  the clock's feedthrough onto Vd, which peaks at 0.52 to 0.70 LSB in the last clock period before
  the final value. As the Benches section says, the transient joins the supplies, which raises that
  feedthrough, so these figures are pessimistic.
- At fs, 1.32 V, -40 C the operating point of code 255 found a second state of the bias block (both
  outputs sinking 9.2 mA in all), and the bench voided the run. At ff, 1.32 V, -40 C the transient's
  own operating point found the same state (VB1 at 1.09 V, VB16 at 0.30 V), so that row was
  simulated in the wrong state and is not a figure of the converter. The bench at b30f1f9 starts the
  transient's gate lines from a guess and voids a run whose gate lines spread by more than 0.15 V.
  With it (`signoff sim signoff/dac8.toml step --corner fs --at vdd=1.32 --at temp=-40`, and the same
  at ff), fs, 1.32 V, -40 C gave ifs_ma 1.0149 mA, settle_ns 35.37 ns, step_settle_ns 1.51 ns and
  glitch_pvs 15.42 pV s, and at ff, 1.32 V, -40 C the transient ran in the right state but the
  operating point of code 255 still found the second state (9.23 mA in all), so that run stays void.
- glitch_pvs lies between 9.0 and 17.4 pV s at the points in the right state. The glitch row is a
  stretch row with no limit.
- A run took 253 to 719 s from its first deck to its figures.
- The supply row is not measured on dac8, because its dynamic bench is not built yet, but the
  converter as drawn already misses it. The row leaves the strip 242 uA after the steered full scale
  of about 1.02 mA and the bias block's 136 uA (doc/bias.md), and the strip alone draws up to
  702.4 uA across the major carry (fs, 1.32 V, 125 C in the CI run of aec86bc, doc/strip.md, Supply
  current).

The second methods at tt, 27 C, 1.2 V are in doc/dac8_methods.md. Full scale is 0.41 % below the hand
sum of the weights (within 0.5 %) and 0.50 % below the bias structure's full scale (just outside
0.5 %). The step alone settles 44 % later than the latch crossing plus the output time constant
predict (outside 30 %), because the estimate counts only the extracted wiring on each output (417 fF)
and leaves out the pairs' drain junctions and the recovery of the switching tails, and settle_ns is
set by the clock's feedthrough, not by the step.
