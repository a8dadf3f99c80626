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
| setup of D before the rising CLK edge | 0.5 ns | bisected 0.000, 0.000 and 0.000 ns at tt, ss and ff |
| hold of D after the rising CLK edge | 0.5 ns | bisected 0.188, 0.375 and 0.094 ns |
| least CLK high time | 4.5 ns | bisected 2.41, 4.28 and 1.47 ns; clk_to_switch at ss, 1.08 V, -40 C sets it |
| least CLK low time | 4.5 ns | the high searches' passing end, 6 ns high and 4 ns low, passed at the three points |
| CLK input capacitance | 338 fF | charge into the pin over a rising edge at tt, 1.2 V, 27 C |

The bisections and the capacitance come from `make characterise-strip` at commit 1d12272
(doc/strip_timing.md), at tt, 1.2 V, 27 C, ss, 1.08 V, -40 C and ff, 1.32 V, -40 C, each with a
resolution of 94 ps (setup and hold) or 78 ps (high time). The stated hold leaves 125 ps over the
bisected value at ss, 1.08 V, -40 C, and the stated high time 0.22 ns over the bisected one there;
the repair of the supply current took 0.31 ns of that margin (3.97 ns at commit 7950ac4), as the
longer condition gates take longer to rise. As a hand check of the capacitance, the clock buffer's 34
fingers have 41.8 um2 of gate, about 355 fF at the 8.4 fF/um2 of a 4.1 nm oxide, and the extracted
CLK net carries 43 fF of wiring, so about 400 fF against the 338 fF measured, within a factor
of 2. The timing bench of every sign-off run holds D at exactly the stated setup and hold and CLK high for exactly the least stated high time, at the pins, so each
stated value is checked at the 20 points.

## Circuits as drawn

The latches use nfet_01v8_lvt and pfet_01v8_lvt only, as the specification requires
(tests/tcl/strip.test holds them to it). The rest of the strip uses pfet_01v8 where the timing at
ss, 1.08 V, -40 C still holds, because a standard-threshold pfet leaks far less at fs, 1.32 V,
125 C. The figures below are per micron of width at W = 1 um, from `make device-figures`
(doc/device_figures.md).

| Device | L (um) | On-current at ss, 1.08 V, -40 C (uA/um) | Off-current at fs, 1.32 V, 125 C (nA/um) |
|---|---|---|---|
| pfet_01v8_lvt | 0.35 | 29.9 | 1233 |
| pfet_01v8_lvt | 0.5 | 17.4 | 339 |
| pfet_01v8 | 0.15 | 11.3 | 47.5 |
| pfet_01v8 | 0.35 | 0.79 | 0.004 |
| nfet_01v8_lvt | 0.15 | 123 | 0.05 |

The nfets leak little at any threshold, so they stay lvt. A standard pfet gives about 40 % of the
current of an lvt pfet of L = 0.35 um at full gate drive, and much less while its gate is still
moving, so it serves only where an edge has time to spare: the feedback pfets of the register and
the buffers of the binary bits. In the decoders and the cell logic it made the decoded code miss the
high phase (attempt b below). The pfets of the clock buffer, the register's input gate and
inverters, the decoders and the cell logic stay lvt at L = 0.35 um. The latch's condition gates,
whose edges have most of the high phase, are lvt at L = 0.45 um. The earlier issue of this note
quoted 15.7 and 27.5 uA/um and 1.96 uA/um of leakage from a one-off deck; those figures belong to
W = 0.42 um, as doc/device_figures.md shows, and the per-micron figures depend on the width.

| Leaf | Function | Devices |
|---|---|---|
| wastile_clock_buffer | CKB = not CLK for the latches and the register | one inverter of 34 fingers, pfet_01v8_lvt 3/0.35, nfet 1.2/0.15 |
| wastile_flop | register bit; samples D when CKB falls, which is the rising edge of CLK | transmission-gate master and slave with inverters in their loops, a local inverter for the second clock phase, output inverter of two pfet fingers of 2.52/0.35; the pfets of both feedback paths are pfet_01v8 |
| wastile_latch | switch latch, open while CKB is high | condition gates E and F, set and reset gates, cross-coupled nand pair |
| wastile_cell_logic | ONB = not (TA or (TB and C)), ON | and-or-invert gate and one inverter |
| wastile_decoder | Y1 = A or B, Y2 = A, Y3 = A and B | nor, nand and inverters with two output fingers of 3/0.35; used as the row and the column decoder |
| wastile_delay | Y = A, YB = not A | two inverters with pfet_01v8, which give the latch of a binary bit its two inputs |

### Register

Each flip-flop is clocked from CKB, the same line that closes the latches, and not from the CLK
pin. A new code therefore leaves the register only after CKB has fallen, when the latches have
closed (design review, R11), and the code row checks this at the 20 points. The binary bits, which pass no decoder, need no delay for this,
so the four-inverter delays of the first strip are now two-inverter buffers. `make
characterise-strip` reports the margin at ff, 1.32 V, -40 C, from the falling CKB edge to the first
change at any latch input: 379 ps (416 ps before the repair of the supply current).

In the master, D reaches node M through a transmission gate while CKB is high. When CKB falls, the
master holds M through a second transmission gate from its loop, and the slave passes MB to S,
whose inverter drives Q. The master's input gate and both its inverters must be lvt: with
standard pfets in the input gate and in the inverter that drives MF, a D that rose 0.5 ns before
the edge had not reached MF when the loop closed at ss, 1.08 V, -40 C, and the register kept the
old bit (attempt d below). Every register bit sits beside the gates that it drives: bits 4 to 7 next
to the decoders at the left end, bits 0 to 3 next to their buffers at the right end.

### Latch

The latch sets through S = nand(E, CKB) and resets through R = nand(F, CKB), where
E = nor(DB, SWP) and F = nor(D, SWN). The condition is computed while the latch is closed, so the
set and reset gates have two devices in series, and S or R only pulses when the data differs from
the state. The nfet of each condition gate that reads an output is 0.6 um long, so the condition
holds until that output is well above half the supply; a condition that fell earlier let the set
loop settle near mid-supply at -40 C in the first strip. The pfets of the condition gates are
0.45 um long, which cuts the leakage of each one that is off at fs, 1.32 V, 125 C to under a third
of what it is at 0.35 um. At 0.6 um, F rose 90 ps after the falling CLK edge at ss, 1.08 V, -40 C
and the delay row failed (attempt a below). The output pair is SWP = nand(S, SWN) and
SWN = nand(R, SWP), with seven pfet fingers of 3/0.5 on each output. The output that rises is pulled
up by S or R directly, and the output that falls waits until the rising one has passed the
threshold of its nfet, so the pair crosses high and both switches are never off together. Seven
fingers is what the 47 fF load needs within the delay row: with six, and set and reset nfets of
W = 3 um, clk_to_switch grew by 63 ps at ss, 1.08 V, -40 C (attempt c below), more than the margin
of the row.

The cell logic gives ONB straight from its and-or-invert gate and ON through one inverter. The
latch's E gate reads ONB, so a code that turns a cell on reaches E one inverter earlier than before.
ON must still rise before the latch's falling output passes half the supply, or F would rise and
reset the latch again, so its inverter stays lvt.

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
sit in different gate columns, because their gates carry opposite clock phases. Standard and lvt
devices share a row and even a diffusion, as the gate columns keep every lvt gate far enough from a
standard one for the kit's rules. The latch places its set and reset gates side by side in the
middle of the cell, and the register its local clock inverter between its two transmission-gate
groups, so that CKB's track inside each leaf spans a few gate columns and not the whole cell. This
cut the extracted capacitance of CKB from 389 to 304 fF.

`wastile::strip` places the leaves in one row: the clock buffer, register bits 7 to 4, the row and
column decoders, logic and latch of cells 0 to 14, then register bit, buffer and latch of cells 15 to
18. A channel above the row holds the metal-2 tracks between leaves, and the clock line CKB runs on
metal 4 above it. The strip is 19,957 um2 (the lvs figure of signoff/strip.toml), against 13,988 um2
as first drawn, so the converter will have to fold it to sit beside the source array. The decoder
lines T1 to T3 and C0 to C2 run along the 15 unary cells and carry 89 to 125 fF each; they are as
long as the row of cells, and only the fold of the converter's assembly can shorten them.

## Benches

Both benches run on the extracted strip at the 20 points (five processes, 1.08 and 1.32 V, -40 and
125 C) through python/wastile/strip_bench.py. Each switch output carries 47 fF to VSS: 39.5 fF is
the largest wiring capacitance of a switch line in the extracted array_16x16 (SWP[178], from
`signoff extract signoff/array.toml array_16x16`), and 7.5 fF is the gate charge of one steering
switch (nfet_01v8_lvt, two fingers of 4/0.15) over a 1.2 V swing at tt, with its source held at
0.30 V, the lowest tail voltage of the budgets. `make device-figures` gives 7.50 fF there,
6.76 fF with the source at the tail voltage of tt and 8.72 fF with the source at VSS, which no
cell reaches (doc/device_figures.md).

- truth: with a register, no operating point is combinational from D to the switches, so the
  bench holds the register's outputs q<k> and slave nodes xreg<k>_s with ideal sources and holds
  CLK low. One ngspice load holds all 24 codes (every value of D[7:4] and a walking one on D[3:0]
  under D[7:4] = 0 and 15); for each code `alter` sets the D sources and the holding sources, and
  one operating point follows, which goes to gmin stepping at once (`noopiter`). Every output above
  0.9 VDD or below 0.1 VDD is compared with the table of the Verilog model, and every register
  output with the code. The sources replace the `.ic` of the first method (design review, R8),
  whose values changed only through `alterparam` and a `reset` that loads the netlist again;
  `make strip-step-study` shows that every switch output of every code agrees with that method
  within 1e-12 of VDD at tt (doc/strip_step.md). `.nodeset` with `op` was tried before both: it
  lost the register state whenever ngspice fell back on gmin stepping (code 144 at ss, 1.08 V,
  -40 C). The bench prints truth_seconds_per_code, read from ngspice's own `rusage` lines.
- timing: one transient at 100 MHz across the major carry. The ideal clock source drives the CLK pin
  through the driver inverter and an ammeter. Two short runs with D held, through the first edge
  and through the loading edge, first calibrate the source so that the pin rises at the nominal
  times and stays high for the stated time, and the bench fails if any pin edge or high time is
  more than 5 ps off. The record
  opens with a warm-up period and a period that loads 0x7F, then changes D to 0x80 and back at the
  stated setup before capturing edges 1 and 2, and at the stated hold after edges 2 and 3. Each
  change is paired with the falling edge after its capturing edge. Over the window from the
  capturing edge to the next rising edge, every pair must keep its old levels while CLK is high (a
  runt counts), show the new state just before the next rising edge, and cross exactly once if it
  changes and never if it does not. The bench prints code_errors, clk_to_switch_ns, skew_ps,
  crossing, idd_ua (the mean supply current over whole periods after the loading period, including
  the driver inverter's) and, for information, the high time, setup and hold measured at the pins.
- The timing run uses KLU, ngspice's hs mode, a largest step of 500 ps and a truncation-error
  tolerance trtol of 1 (the default is 7), which keeps the steps short on every edge and long
  between them, about 900 points a record. Each pair crossing is found on cubics through the two
  samples on either side, as a straight line between samples put the crossing level up to 0.0045
  of VDD low at a largest step of 200 ps. `make strip-step-study` compares this with the 10 ps
  step of the first bench at tt, 1.2 V, 27 C (doc/strip_step.md, generated at commit 1d12272): every pair crossing moves by at
  most 1.29 ps, clk_to_switch by 0.73 ps, the crossing level by 0.00058 of VDD and idd by
  0.115 %, and the truth bench's levels agree within 1e-12 of VDD. A timing run took 43 s
  against 199 s and a truth run 36 s against 119 s there, with other runs sharing the
  machine. Alone on the machine, a timing run at ss, 1.08 V, -40 C, the slowest point, took 42.6 s
  from the deck's start to ngspice's end (`signoff sim signoff/strip.toml timing --corner ss --at
  vdd=1.08 --at temp=-40 -j 1` at commit 1d12272), above the 40 s aimed at. With a single
  calibration run at trtol 2 it took 36.5 s (commit 981c856), but that run left the loading edge
  5.3 ps off at CLK high 1 ns, past the bench's own tolerance, so the aim is missed by 2.6 s.
  About 13 s of every run is loading the kit's models and the netlist.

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
| 34 fingers, seven pull-up fingers, bench at high 4.5 ns (commit 86020c5) | 0.983 ns |
| as drawn: CKB gates side by side in each leaf, standard pfets in the register's feedback paths and the binary buffers, condition gates at L = 0.45 um (cells of commit c5efe5c) | see the table below |

The path has four stages, and at 1.08 V and -40 C every stage switches late in its input's swing.
CKB reaches half the supply about 240 ps after CLK, S falls about 220 ps later, SWP rises through
its seven pfets, and SWN starts to fall only once SWP is at about 0.55 VDD, the threshold of its
nfet, so the pair crosses near 0.9 VDD. In the one-off decks, the extracted strip of an earlier
variant was about 230 ps slower than its schematic with lumped loads. CKB carried 390 fF of
extracted wiring at commit 86020c5, 150 fF of it to VSS and the rest to the lines it crosses; with
the clock gates side by side in each leaf it carries 304 fF. With the other changes of the supply
repair, the delay at ss, 1.08 V, -40 C went from 0.983 to 0.949 ns.

## Measured figures

The figures of both benches at the 20 points come from the CI run of commit aec86bc (`CI=true bash
.ci/run` on a clean clone, pinned to 6 cores with `taskset -c 2-7`, 1152 s in all, with a second
clean clone running the same command pinned to the other 2 cores). signoff/strip.toml ended
SIGNOFF OPEN: drc, lvs and pex passed on the 7 cells, and the spec rows truth, code, crossing,
clk_to_switch and skew were met at every point, while idd and idd_budget were missed at every point
and are on signoff/pending. The spec check took 261 s, against 885 s at commit 86020c5 on 8 cores. The clean clone pinned to 2
cores (`taskset -c 0,1`) took 2186 s in all, against 4378 s at commit 0176896, and its strip spec
check 782 s, against 2968 s.
A truth run took 22 to 34 s (0.76 to 1.29 s a code) and a timing run 34 to 53 s, from the file
times of their folders, with six runs at once.

| Process | VDD (V) | T (C) | truth_errors | code_errors | clk_to_switch_ns | skew_ps | crossing | idd_ua |
|---|---|---|---|---|---|---|---|---|
| tt | 1.08 | -40 | 0 | 0 | 0.704 | 8.3 | 0.883 | 303 |
| tt | 1.08 | 125 | 0 | 0 | 0.747 | 8.0 | 0.863 | 376 |
| tt | 1.32 | -40 | 0 | 0 | 0.426 | 4.4 | 0.856 | 385 |
| tt | 1.32 | 125 | 0 | 0 | 0.507 | 4.8 | 0.836 | 472 |
| ss | 1.08 | -40 | 0 | 0 | 0.949 | 22.0 | 0.894 | 295 |
| ss | 1.08 | 125 | 0 | 0 | 0.930 | 12.1 | 0.881 | 338 |
| ss | 1.32 | -40 | 0 | 0 | 0.520 | 5.7 | 0.866 | 375 |
| ss | 1.32 | 125 | 0 | 0 | 0.602 | 6.1 | 0.851 | 426 |
| ff | 1.08 | -40 | 0 | 0 | 0.554 | 6.1 | 0.865 | 313 |
| ff | 1.08 | 125 | 0 | 0 | 0.610 | 6.0 | 0.842 | 485 |
| ff | 1.32 | -40 | 0 | 0 | 0.355 | 3.4 | 0.841 | 398 |
| ff | 1.32 | 125 | 0 | 0 | 0.430 | 3.9 | 0.818 | 599 |
| sf | 1.08 | -40 | 0 | 0 | 0.834 | 9.6 | 0.833 | 287 |
| sf | 1.08 | 125 | 0 | 0 | 0.775 | 8.5 | 0.837 | 330 |
| sf | 1.32 | -40 | 0 | 0 | 0.470 | 5.4 | 0.822 | 368 |
| sf | 1.32 | 125 | 0 | 0 | 0.525 | 5.3 | 0.814 | 418 |
| fs | 1.08 | -40 | 0 | 0 | 0.696 | 7.6 | 0.909 | 320 |
| fs | 1.08 | 125 | 0 | 0 | 0.755 | 8.1 | 0.884 | 580 |
| fs | 1.32 | -40 | 0 | 0 | 0.416 | 4.1 | 0.877 | 405 |
| fs | 1.32 | 125 | 0 | 0 | 0.506 | 4.8 | 0.854 | 702 |

The delay is worst at ss, 1.08 V, -40 C (0.949 ns, 51 ps inside the row) and the skew there too
(22.0 ps). The lowest crossing is 0.814 of VDD at sf, 1.32 V, 125 C. The supply current is worst at
fs, 1.32 V, 125 C (702 uA, from 791 uA at commit 86020c5).

## Supply current

idd is the mean current out of VDD across the major carry at 100 MHz, including the bench's clock
driver, and it is worst at fs, 1.32 V, 125 C, where the lvt pfets leak most. `make strip-power`
splits it there (doc/strip_power.md, generated at commit 1d12272, the design as drawn):

| Part | Current (uA) | How it is found |
|---|---|---|
| Leakage | 221.4 | operating points with D and the register held at 0x7F: 189.5 uA with CLK low, 260.4 uA with CLK high, weighted by 4.5 ns high in 10 ns |
| Clock switching | 177.6 | the timing run with D held at 0x7F, less the leakage |
| Data switching | 303.3 | idd less the run with D held |
| idd | 702.4 | the timing run across the major carry |

As a hand check of the clock part, the CLK and CKB nets carry 341 fF of extracted wiring and
84.2 um2 of gate, 1049 fF at 8.4 fF/um2, which at 1.32 V and 100 MHz is 138 uA, against 177.6 uA
simulated (ratio 1.28). The leakage grows by 70.9 uA while CLK is high, where the clock buffer's 102 um of pfet_01v8_lvt is
off. By the capacitance of each net and its rising edges (an estimate that misses junctions and
short-circuit current), the data switching goes to the latches (62 uA), the switch outputs with
their 47 fF loads (53 uA), the register (46 uA), the decoder lines (43 uA) and the cell logic
(14 uA). `make strip-attempts` splits idd by leaf group instead, on a schematic strip with the
extracted wiring of the top-level nets lumped to VSS (doc/strip_attempts.md). There the latches
draw 215 uA at fs, 1.32 V, 125 C, the clock buffer 139 uA, the register 91 uA, the decoders 69 uA,
the bench's driver 61 uA, the cell logic 36 uA and the binary buffers 11 uA.

### Attempts

Against commit 86020c5 the repair cut idd at fs, 1.32 V, 125 C from 791 to 702.4 uA. On the
extraction of 86020c5, python/wastile/strip_power.py gives 300 uA of leakage and 189 uA of clock
switching. The leakage fell from 300 to 221.4 uA (standard pfets in the register's feedback paths and the binary buffers, longer
condition gates, one inverter less in each cell logic), and the clock part from 189 to 177.6 uA
(CKB from 389 to 304 fF). The attempts that went further are kept as patches of the leaf netlists in
benches/strip_attempts, and `make strip-attempts` runs each of them on the schematic strip at
ss, 1.08 V, -40 C and fs, 1.32 V, 125 C (doc/strip_attempts.md). Attempts a and d pass on the
schematic strip, which is faster than the extracted one; they failed on the extracted strip in
one-off runs outside the repository (`signoff extract` and the timing bench of the work trees
before commit c5efe5c).

| Attempt | Change | idd at fs, 1.32 V, 125 C against 622.5 uA as drawn (schematic strip) | At ss, 1.08 V, -40 C |
|---|---|---|---|
| a | condition gates of the latch at L = 0.6 um | -10.6 uA | extracted: F rose 90 ps after the falling CLK edge and clk_to_switch was 1.20 ns |
| b | standard pfets of the same width in the decoders and the cell logic | -62.0 uA | the decoded code reaches the latches after the falling edge: clk_to_switch 2.29 ns, skew 1.52 ns |
| c | six pull-up fingers and set and reset nfets of W = 3 um | -23.4 uA | clk_to_switch grows by 62 ps (0.779 to 0.841 ns), more than the row's margin of 50 ps on the extracted strip |
| d | standard pfets in the register master's input gate and MF inverter | -11.4 uA | extracted, together with a: a D that rose 0.5 ns before the edge was lost, code_errors 44 |
| e | clock buffer of three inverters (2, 6 and 20 fingers) | -22.4 uA | CKB falls 0.3 ns later and the register takes the held code: code_errors 62 |

Even if every attempt had held its timing, together they would have saved about 130 uA, far from
the 461 uA that separate the strip from the budget.

### Why the budget is out of reach in this floorplan

The delay row at ss, 1.08 V, -40 C fixes the parts that dominate at fs, 1.32 V, 125 C. From the
device figures of doc/device_figures.md at W = 3 um:

- the latches' pull-ups: 19 latches, each with one bank of seven pfet_01v8_lvt fingers of 3/0.5 off
  at 171 nA/um, leak about 68 uA;
- the clock buffer's 102 um of pfet_01v8_lvt at L = 0.35 um leak about 98 uA while CLK is high, 44 uA
  over the period;
- the clock lines take 177.6 uA of switching, which the CLK pin's input and CKB's 304 fF of wiring
  and 19 latch and 8 register inputs set;
- the 47 fF loads and the wiring of the five outputs that change take about 53 uA.

These alone come to about 340 uA, above the 242 uA budget before any current of the register,
the decoders, the cell logic or the bench's driver. Meeting the budget needs about half the clock
lines' capacitance and less pull-up width at the same delay, which asks for a shorter strip with
shorter clock and decoder lines. The strip is one row of 855 um; the converter's assembly (issue
15) has to fold it, and the fold is the next chance to cut both. The 150 uA target needs more than
that.

## Targets not met

The strip's supply current meets neither its target of 150 uA nor the 242 uA that the converter's
supply row leaves it, at any of the 20 points. Both rows stay on signoff/pending with their worst
figure (702.4 uA at fs, 1.32 V, 125 C in the CI run of aec86bc). The analysis and the five attempts
above show the budget out of reach in the present floorplan.
