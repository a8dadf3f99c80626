# Digital strip of dac8

The strip `dac8_strip` holds the digital half of the converter: an input register of eight
flip-flops, a switch latch for each of the 19 cells, the local logic of the 15 unary cells, the row
and column thermometer decoders, a buffer on each binary bit and the clock buffer. It is signed off
on its own in signoff/strip.toml, with the project's own limits in signoff/strip.limits.toml, before
the converter is assembled.

## Interface and latency

D[7:0] is sampled on the rising edge of CLK. The decoders settle while CLK is high, and the latches
open at the falling edge. The latency is stated here and in doc/converter.md alone:

> A code held on D from the setup time before rising edge k to the hold time after it is switched
> at falling edge k.

| Pin | Direction | Layer | Function |
|---|---|---|---|
| D[7:0] | input | met3, top edge | code, sampled on the rising edge of CLK |
| CLK | input | met3, top edge | 100 MHz; the latches are open while CLK is low |
| SWP[0..18], SWN[0..18] | output | met3, top edge | gates of the steering pairs; indices 0 to 14 are unary cells by 4r + c, 15 to 18 are D[0] to D[3] |
| VDD, VSS | supply | met1, left end | 1.2 V and ground |

The timing of D and CLK is stated at the pins, with CLK driven by the inverter of
benches/strip_clock_driver.spice (pfet_01v8_lvt W = 16 um, L = 0.35 um and nfet_01v8_lvt W = 8 um,
L = 0.15 um, from VDD):

| Parameter | Stated | Basis |
|---|---|---|
| setup of D before the rising CLK edge | 0.5 ns | bisected 0.000, 0.094 and 0.000 ns at tt, ss and ff |
| hold of D after the rising CLK edge | 0.5 ns | bisected 0.188, 0.375 and 0.094 ns |
| least CLK high time | 4.5 ns | bisected 2.09, 3.97 and 1.31 ns; clk_to_switch at ss, 1.08 V, -40 C sets it |
| least CLK low time | 4.5 ns | the high searches' passing end, 6 ns high and 4 ns low, passed at the three points |
| CLK input capacitance | 338 fF | charge into the pin over a rising edge at tt, 1.2 V, 27 C |

The bisections and the capacitance come from `make characterise-strip` at commit 7950ac4
(doc/strip_timing.md), at tt, 1.2 V, 27 C, ss, 1.08 V, -40 C and ff, 1.32 V, -40 C, each with a
resolution of 94 ps (setup and hold) or 78 ps (high time). The stated hold leaves 125 ps over the
bisected value at ss, 1.08 V, -40 C. As a hand check of the capacitance, the clock buffer's 34
fingers have 41.8 um2 of gate, about 355 fF at the 8.4 fF/um2 of a 4.1 nm oxide, and the extracted
CLK net carries 43 fF of wiring, so about 400 fF against the 338 fF measured, within a factor
of 2. The timing bench of every sign-off run holds D at exactly the stated setup and hold and CLK high for exactly the least stated high time, at the pins, so each
stated value is checked at the 20 points.

## Circuits as drawn

The latches use nfet_01v8_lvt and pfet_01v8_lvt only, as the specification requires, and so does
the rest of the strip for now. The pfets of the latch's output pair and set and reset gates are
drawn at L = 0.5 um to limit their leakage; the pfets of the clock buffer, the register, the
decoders, the cell logic, the binary buffers and the latch's condition gates are drawn at the
model's least length of 0.35 um, because at ss, 1.08 V, -40 C a pfet_01v8_lvt gives 15.7 uA/um at
L = 0.5 um and 27.5 uA/um at L = 0.35 um (single-device operating points at |Vgs| = |Vds| = VDD,
from a one-off deck outside the repository), and the decoded code must reach its latch within the
high phase there.

| Leaf | Function | Devices |
|---|---|---|
| wastile_clock_buffer | CKB = not CLK for the latches and the register | one inverter of 34 fingers, pfet 3/0.35, nfet 1.2/0.15 |
| wastile_flop | register bit; samples D when CKB falls, which is the rising edge of CLK | transmission-gate master and slave with inverters in their loops, a local inverter for the second clock phase, output inverter of two pfet fingers of 2.52/0.35 |
| wastile_latch | switch latch, open while CKB is high | condition gates E and F, set and reset gates, cross-coupled nand pair |
| wastile_cell_logic | ON = TA or (TB and C), and ONB | and-or-invert gate and two inverters |
| wastile_decoder | Y1 = A or B, Y2 = A, Y3 = A and B | nor, nand and inverters with two output fingers of 3/0.35; used as the row and the column decoder |
| wastile_delay | Y = A, YB = not A | two inverters, which give the latch of a binary bit its two inputs |

### Register

Each flip-flop is clocked from CKB, the same line that closes the latches, and not from the CLK
pin. A new code therefore leaves the register only after CKB has fallen, when the latches have
closed (design review, R11), and the code row checks this at the 20 points. The binary bits, which pass no decoder, need no delay for this,
so the four-inverter delays of the first strip are now two-inverter buffers. `make
characterise-strip` reports the margin at ff, 1.32 V, -40 C, from the falling CKB edge to the first
change at any latch input: 416 ps.

In the master, D reaches node M through a transmission gate while CKB is high. When CKB falls, the
master holds M through a second transmission gate from its loop, and the slave passes MB to S,
whose inverter drives Q. Every register bit sits beside the gates that it drives: bits 4 to 7 next
to the decoders at the left end, bits 0 to 3 next to their buffers at the right end.

### Latch

The latch sets through S = nand(E, CKB) and resets through R = nand(F, CKB), where
E = nor(DB, SWP) and F = nor(D, SWN). The condition is computed while the latch is closed, so the
set and reset gates have two devices in series, and S or R only pulses when the data differs from
the state. The nfet of each condition gate that reads an output is 0.6 um long, so the condition
holds until that output is well above half the supply; a condition that fell earlier let the set
loop settle near mid-supply at -40 C in the first strip. The output pair is SWP = nand(S, SWN) and
SWN = nand(R, SWP), with seven pfet fingers of 3/0.5 on each output. The output that rises is pulled
up by S or R directly, and the output that falls waits until the rising one has passed the
threshold of its nfet, so the pair crosses high and both switches are never off together.

With m = D[7:4], logic cell i = 4r + c takes TA = T[r+1], TB = T[r] and C = C[c], where the row
decoder gives T[1..3] from the registered D[7:6] and the column decoder gives C[0..2] from the
registered D[5:4]. T[0] is tied to VDD and T[4] and C[3] to VSS at the strip's left end.
tests/tcl/strip.test checks this wiring against m > i for all 16 values of m and checks that every
bit passes its own register, and tests/python/test_strip_table.py checks the Verilog model
(verilog/dac8_strip.v, with the register and its latency) against the same closed form.

## Layout

Each leaf is drawn by `wastile::draw_row_cell` (tcl/wastile/rowcell.tcl) from its netlist in cells/
and an ordered list of gate columns in tcl/wastile/strip.tcl. The devices' sizes are read from the
netlist, so a size is written once. All leaves share one row: a VSS rail and p+ tap at the bottom,
the nfets, a band of ten metal-2 tracks, the pfets in an n-well, and an n+ tap under the VDD rail at
the top. Every net of a leaf has its own track. The two devices of each transmission gate of the register
sit in different gate columns, because their gates carry opposite clock phases.

`wastile::strip` places the leaves in one row: the clock buffer, register bits 7 to 4, the row and
column decoders, logic and latch of cells 0 to 14, then register bit, buffer and latch of cells 15 to
18. A channel above the row holds the metal-2 tracks between leaves, and the clock line CKB runs on
metal 4 above it. The strip is 20,273 um2 (the lvs figure of signoff/strip.toml), against 13,988 um2
as first drawn, so the converter will have to fold it to sit beside the source array.

## Benches

Both benches run on the extracted strip at the 20 points (five processes, 1.08 and 1.32 V, -40 and
125 C) through python/wastile/strip_bench.py. Each switch output carries 47 fF to VSS: 39.5 fF is
the largest wiring capacitance of a switch line in the extracted array_16x16 (SWP[178], from
`signoff extract signoff/array.toml array_16x16`), and 7.5 fF is the gate charge of one steering
pair (nfet_01v8_lvt, two fingers of 4/0.15) over a 1.2 V swing with its source held, at tt. The
7.5 fF comes from a one-off ngspice transient outside the repository (4.4 fF with the source left
to follow), and no committed command reproduces it.

- truth: with a register, no operating point is combinational from D to the switches, so the
  bench sets the register through `.ic` on its outputs q<k> and slave nodes xreg<k>_s, given by
  parameters, and holds CLK low. One ngspice load holds all 24 codes (every value of D[7:4] and a
  walking one on D[3:0] under D[7:4] = 0 and 15); for each code `alterparam` and `reset` set the
  next state, and the operating point is the first point of a one-step transient. Every output above
  0.9 VDD or below 0.1 VDD is compared with the table of the Verilog model, and every register
  output with the code. `.nodeset` with `op` was tried first: it lost the register state whenever
  ngspice fell back on gmin stepping (code 144 at ss, 1.08 V, -40 C). The bench prints
  truth_seconds_per_code, read from ngspice's own `rusage` lines.
- timing: one transient at 100 MHz across the major carry. The ideal clock source drives the CLK pin
  through the driver inverter and an ammeter. Short runs with D held first calibrate the source so
  that the pin rises at the nominal times and stays high for the stated time, and the bench fails if
  any pin edge or high time is more than 5 ps off. The record opens with a warm-up period and a
  period that loads 0x7F, then changes D to 0x80 and back at the stated setup before capturing edges
  1 and 2, and at the stated hold after edges 2 and 3. Each change is paired with the falling edge
  after its capturing edge. Over the window from the capturing edge to the next rising edge, every
  pair must keep its old levels while CLK is high (a runt counts), show the new state just before
  the next rising edge, and cross exactly once if it changes and never if it does not. The bench
  prints code_errors, clk_to_switch_ns, skew_ps, crossing, idd_ua (the mean supply current over
  whole periods after the loading period, including the driver inverter's) and, for information,
  the high time, setup and hold measured at the pins.

## Delay

The clk_to_switch target of 1.0 ns at ss, 1.08 V, -40 C took the following attempts. The first row
is the figure that the strip repair's issue gives for the first strip. The second and third come
from one-off ngspice decks outside the repository on the extracted strip of the work tree before
commit 7950ac4, with D changing 2.5 ns before the rising edge and CLK through the driver inverter
named; the last three from `signoff sim signoff/strip.toml timing --corner ss --at vdd=1.08 --at
temp=-40` on the same work trees, with D at 0.5 ns setup and hold.

| Attempt | clk_to_switch at ss, 1.08 V, -40 C |
|---|---|
| first strip, all D changes at the rising edge (issue's run of 1ab6589) | 1.69 ns |
| clock buffer of 26 fingers at L = 0.35 um, condition gates E and F, six pull-up fingers; driver 8/0.35 and 4/0.15 | 1.12 ns |
| the same with a second pull-down on the falling output from an inverted set pulse | 1.21 ns, so it was taken out |
| 34 fingers, seven pull-up fingers, driver 16/0.35 and 8/0.15, bench at high 4 ns | 0.994 ns |
| 40 fingers and eight pull-up fingers, bench at high 4 ns | 0.996 ns, so it was taken out |
| as drawn (34 fingers, seven pull-up fingers), bench at high 4.5 ns | 0.983 ns |

The path has four stages, and at 1.08 V and -40 C every stage switches late in its input's swing.
CKB reaches half the supply about 240 ps after CLK, S falls about 220 ps later, SWP rises through
its seven pfets, and SWN starts to fall only once SWP is at about 0.55 VDD, the threshold of its
nfet, so the pair crosses near 0.9 VDD. In the one-off decks, the extracted strip of an earlier
variant was about 230 ps slower than its schematic with lumped loads. CKB alone carries 390 fF of
extracted wiring as drawn, 150 fF of it to VSS and the rest to the lines it crosses.

## Measured figures

The figures of both benches at the 20 points come from the CI run of commit 0d97a15 (`CI=true bash
.ci/run` on a clean clone, 8 cores, 1692 s in all, with `make characterise-strip` running beside it
for its first twelve minutes). signoff/strip.toml ended SIGNOFF OPEN: drc, lvs and pex passed on the
7 cells, and the spec rows truth, code, crossing, clk_to_switch and skew were met at every point,
while idd and idd_budget were missed at every point and are on signoff/pending. A truth run took
103 to 190 s (4 to 8 s a code) and a timing run 182 to 206 s, from the file times of their folders,
with eight runs at once on 8 cores.

| Process | VDD (V) | T (C) | truth_errors | code_errors | clk_to_switch_ns | skew_ps | crossing | idd_ua |
|---|---|---|---|---|---|---|---|---|
| tt | 1.08 | -40 | 0 | 0 | 0.742 | 20.3 | 0.889 | 317 |
| tt | 1.08 | 125 | 0 | 0 | 0.785 | 21.6 | 0.869 | 399 |
| tt | 1.32 | -40 | 0 | 0 | 0.447 | 10.3 | 0.863 | 402 |
| tt | 1.32 | 125 | 0 | 0 | 0.532 | 12.3 | 0.843 | 499 |
| ss | 1.08 | -40 | 0 | 0 | 0.983 | 29.9 | 0.901 | 308 |
| ss | 1.08 | 125 | 0 | 0 | 0.974 | 30.1 | 0.886 | 354 |
| ss | 1.32 | -40 | 0 | 0 | 0.546 | 13.0 | 0.874 | 392 |
| ss | 1.32 | 125 | 0 | 0 | 0.631 | 15.8 | 0.858 | 444 |
| ff | 1.08 | -40 | 0 | 0 | 0.582 | 14.8 | 0.872 | 327 |
| ff | 1.08 | 125 | 0 | 0 | 0.640 | 15.7 | 0.848 | 538 |
| ff | 1.32 | -40 | 0 | 0 | 0.371 | 8.2 | 0.847 | 415 |
| ff | 1.32 | 125 | 0 | 0 | 0.450 | 9.9 | 0.824 | 660 |
| sf | 1.08 | -40 | 0 | 0 | 0.878 | 20.8 | 0.843 | 301 |
| sf | 1.08 | 125 | 0 | 0 | 0.814 | 21.6 | 0.844 | 343 |
| sf | 1.32 | -40 | 0 | 0 | 0.493 | 10.7 | 0.831 | 384 |
| sf | 1.32 | 125 | 0 | 0 | 0.550 | 12.6 | 0.822 | 434 |
| fs | 1.08 | -40 | 0 | 0 | 0.733 | 22.2 | 0.915 | 335 |
| fs | 1.08 | 125 | 0 | 0 | 0.795 | 22.0 | 0.889 | 656 |
| fs | 1.32 | -40 | 0 | 0 | 0.436 | 10.5 | 0.883 | 422 |
| fs | 1.32 | 125 | 0 | 0 | 0.531 | 12.3 | 0.860 | 791 |

The delay is worst at ss, 1.08 V, -40 C (0.983 ns, 17 ps inside the row) and the skew at ss, 1.08 V,
125 C (30.1 ps). The supply current is worst at fs, 1.32 V, 125 C (791 uA).

## Targets not met

The strip's supply current does not meet its target of 150 uA nor the 242 uA that the converter's
supply row leaves it, and both rows stay on signoff/pending with their worst figure. The timing
repair made it worse. An operating point of the extracted strip at fs, 1.32 V, 125 C with D at 0x7F
draws 253 uA with CLK low and 362 uA with CLK high (one-off deck outside the repository, commit
7950ac4's layout): the register, the decoders, the logic and the clock buffer now have pfets of
L = 0.35 um, which leak about 1.96 uA/um there against 0.58 uA/um at L = 0.5 um, and the clock
buffer's 102 um of pfet leaks while CLK is high. The switching current of the larger clock buffer
and CKB line adds to it. The specification allows nfet_01v8 and pfet_01v8 outside the latches where
timing still holds at ss, 1.08 V, -40 C, and the next repair of the strip takes the supply current.
