# Digital strip of dac8

The strip `dac8_strip` holds the digital half of the converter: a switch latch for each of the 19
cells, the local logic of the 15 unary cells, the row and column thermometer decoders, a delay on
each binary bit and the clock buffer. It is signed off on its own in signoff/strip.toml, with the
project's own limits in signoff/strip.limits.toml, before the converter is assembled.

## Circuits as drawn

Every device is nfet_01v8_lvt or pfet_01v8_lvt. The nfets are drawn at L = 0.15 um, except the
nfets of the latch's two condition inverters (L = 0.6 um). Every pfet is drawn at L = 0.5 um,
because at L = 0.35 um the pfet leaks 1.23 uA/um at fs, 1.32 V and 125 C (0.34 uA/um at
L = 0.5 um, both from the one-off operating points named under Targets not met), which alone would
spend the strip's supply budget in the 19 latches.

| Leaf | Function | Devices |
|---|---|---|
| wastile_clock_buffer | CKB = not CLK for the 19 latches | one inverter of ten fingers, pfet 3/0.5, nfet 1.2/0.15 |
| wastile_latch | switch latch, open while CKB is high | conditional set and reset gates, two condition inverters, cross-coupled nand pair |
| wastile_cell_logic | ON = TA or (TB and C), and ONB | and-or-invert gate and two inverters |
| wastile_decoder | Y1 = A or B, Y2 = A, Y3 = A and B | nor, nand and inverters; used as the row and the column decoder |
| wastile_delay | Y = A, YB = not A | four inverters, so that the binary bits pass as many stages as the decoded ones |

The latch sets through S = nand(D, CKB, NSP) and resets through R = nand(DB, CKB, NSN). NSP and NSN
are inverters of SWP and SWN, so a set or reset pulse only happens when the data differs from the
state, and S and R stay high while the code holds. This keeps the large gates of the output pair
from being charged every clock period. The output pair is SWP = nand(S, SWN) and SWN = nand(R, SWP):
the output that rises is pulled up by S or R directly, and the output that falls waits until the
rising one has passed the threshold of its nfet, so the pair crosses high and both switches are
never off together.

The condition inverters are skewed (pfet 0.84/0.5, nfet 0.42/0.6) so that they switch well above
half the supply. With the condition taken straight from the other output, as first drawn, the
set loop had a second stable state with both outputs near 0.5 V. The truth bench found it at 7 of
the 20 points, all at -40 C, with 50 to 330 wrong switch states.

With m = D[7:4], logic cell i = 4r + c takes TA = T[r+1], TB = T[r] and C = C[c], where the row
decoder gives T[1..3] from D[7:6] and the column decoder gives C[0..2] from D[5:4]. T[0] is tied to
VDD and T[4] and C[3] to VSS at the strip's left end. tests/tcl/strip.test checks this wiring
against m > i for all 16 values of m, and tests/python/test_strip_table.py checks the Verilog model
(verilog/dac8_strip.v) against the same closed form.

## Layout

Each leaf is drawn by `wastile::draw_row_cell` (tcl/wastile/rowcell.tcl) from its netlist in cells/
and an ordered list of gate columns in tcl/wastile/strip.tcl. The devices' sizes are read from the
netlist, so a size is written once. All leaves share one row: a VSS rail and p+ tap at the bottom,
the nfets, a band of ten metal-2 tracks, the pfets in an n-well, and an n+ tap under the VDD rail at
the top, 15.04 um in all. Every net of a leaf has its own track, and metal-1 stubs run straight
from each contact or gate pad to it. The pins are metal-3 pads on the tracks, at least two columns
apart.

`wastile::strip` places the leaves in one row, in the order clock buffer, row decoder, column
decoder, then logic and latch of cells 0 to 14, then delay and latch of cells 15 to 18. A channel
above the row holds the metal-2 tracks between leaves, reached by metal-3 risers from the pins. The
clock line CKB runs on metal 4 above the channel, because on metal 2 between the decoder lines its
wiring came to 234 fF (the sum of the capacitors on ckb in `signoff extract signoff/strip.toml
dac8_strip` at commit 5151383). The strip is 598.9 um by 23.4 um (13,988 um2), so the converter will have to
fold it to sit beside the source array.

| Pin | Direction | Layer | Function |
|---|---|---|---|
| D[7:0] | input | met3, top edge | code; changes after the rising edge of CLK, within the window below |
| CLK | input | met3, top edge | 100 MHz; the latches are open while CLK is low |
| SWP[0..18], SWN[0..18] | output | met3, top edge | gates of the steering pairs; indices 0 to 14 are unary cells by 4r + c, 15 to 18 are D[0] to D[3] |
| VDD, VSS | supply | met1, left end | 1.2 V and ground |

## Benches

Both benches run on the extracted strip at the 20 points (five processes, 1.08 and 1.32 V, -40 and
125 C) through python/wastile/strip_bench.py. Each switch output carries 47 fF to VSS: 39.5 fF is
the largest wiring capacitance of a switch line in the extracted array_16x16 (SWP[178], from
`signoff extract signoff/array.toml array_16x16`), and 7.5 fF is the gate charge of one steering
pair (nfet_01v8_lvt, two fingers of 4/0.15) over a 1.2 V swing with its source held, at tt. The
39.5 fF is the sum of the extracted capacitors on that net. The 7.5 fF comes from a one-off ngspice
transient outside the repository (4.4 fF with the source left to follow), and no committed command
reproduces it.

- truth: CLK low, DC operating points at every value of D[7:4] and a walking one on D[3:0] (with
  D[7:4] at 0 and at 15), 24 codes in one ngspice load; every output above 0.9 VDD or below 0.1 VDD
  is compared with the table of the Verilog model.
- timing: one transient at 100 MHz across the major carry, 0x7F to 0x80 and back with D changing at
  the rising edge, then again 3 ns after it. It prints code_errors, clk_to_switch_ns, skew_ps,
  crossing and idd_ua, the mean supply current over five whole periods.

## Timing of D

The strip states D may change from the rising CLK edge (0 ns) to 3 ns after it, and the timing
bench runs at both. `make characterise-strip` bisects the true limits on the extracted strip at
commit 604b82b (doc/strip_timing.md, generated). An earliest change passes when no switch state is
wrong. A latest change must also keep the pairs within 100 ps of each other.

| Point | True earliest (ns) | True latest (ns) |
|---|---|---|
| tt, 1.2 V, 27 C | -1.34 | 3.38 |
| ss, 1.08 V, -40 C | -2.91 | 1.69 |
| ff, 1.32 V, -40 C | -0.80 | 4.03 |

The earliest change at the edge has at least 0.8 ns of margin at the three points. The latest
change of 3 ns holds at tt and ff but not at the slow point, where the unary code reaches its latch
after the falling edge (see the skew below). The switch states are still right there, since the
latch is open when the code arrives.

The same file compares clk_to_switch_ns at tt with a hand estimate. One finger of the clock buffer
driving four copies of itself switches in 301 ps on average at tt, and the path from CLK to a
crossing has four stages (clock buffer, set or reset gate, the rising output, the falling output
that waits for it), so 1.20 ns. The bench gives 0.91 ns, a ratio of 0.76.

## Measured figures

The timing bench at the 20 points, from `make strip-figures` (`signoff sim signoff/strip.toml timing`
on the extracted strip) at commit cdc1d9b, 16.7 minutes on 8 cores shared with other runs. The CI
run of commit 8506e63 (`bash .ci/run` on a clean clone, 8 cores, 1292 s in all) gave the same
timing figures, no truth error at any of the 20 points, and SIGNOFF PASS for the strip.

| Check | Result | Seconds |
|---|---|---|
| drc | 6 of 6 cells clean in KLayout and Magic | 14 |
| lvs | 6 of 6 cells match, with device sizes | 7 |
| pex | 6 of 6 cells extracted (2134 fF of wiring in dac8_strip) | 7 |
| spec | truth, code and crossing met at the 20 points | 641 |

A truth run took 27 to 80 s and a timing run 157 to 198 s, from the file times of their folders,
with eight runs at once on 8 cores.


| Process | VDD (V) | T (C) | code_errors | clk_to_switch_ns | skew_ps | crossing | idd_ua |
|---|---|---|---|---|---|---|---|
| tt | 1.08 | -40 | 0 | 1.56 | 339 | 0.858 | 146 |
| tt | 1.32 | -40 | 0 | 0.69 | 11 | 0.826 | 183 |
| tt | 1.08 | 125 | 0 | 1.34 | 153 | 0.836 | 166 |
| tt | 1.32 | 125 | 0 | 0.79 | 13 | 0.803 | 206 |
| ss | 1.08 | -40 | 0 | 2.98 | 1227 | 0.871 | 143 |
| ss | 1.32 | -40 | 0 | 0.87 | 15 | 0.837 | 180 |
| ss | 1.08 | 125 | 0 | 2.13 | 642 | 0.855 | 158 |
| ss | 1.32 | 125 | 0 | 0.94 | 20 | 0.821 | 197 |
| ff | 1.08 | -40 | 0 | 0.93 | 17 | 0.838 | 148 |
| ff | 1.32 | -40 | 0 | 0.56 | 9 | 0.808 | 186 |
| ff | 1.08 | 125 | 0 | 0.97 | 22 | 0.812 | 190 |
| ff | 1.32 | 125 | 0 | 0.66 | 10 | 0.781 | 233 |
| sf | 1.08 | -40 | 0 | 2.76 | 1101 | 0.799 | 140 |
| sf | 1.32 | -40 | 0 | 0.82 | 12 | 0.782 | 176 |
| sf | 1.08 | 125 | 0 | 1.52 | 258 | 0.803 | 154 |
| sf | 1.32 | 125 | 0 | 0.83 | 14 | 0.775 | 192 |
| fs | 1.08 | -40 | 0 | 1.26 | 148 | 0.892 | 152 |
| fs | 1.32 | -40 | 0 | 0.64 | 11 | 0.854 | 190 |
| fs | 1.08 | 125 | 0 | 1.38 | 193 | 0.862 | 223 |
| fs | 1.32 | 125 | 0 | 0.78 | 14 | 0.826 | 269 |

## Targets not met

The strip's issue sets six targets at the 20 points. Three of them hold everywhere and are rows of
signoff/strip.limits.toml: no truth error, no wrong switch state across the major carry, and a
crossing of at least 0.55 VDD. The other three are not met, and they are not rows yet, because a row
that fails would fail CI and the locked pending list takes only 'tool:' rows. Their figures come
from `make strip-figures` (the timing bench at all 20 points), in the table below.

| Figure | Target | Met at | Worst |
|---|---|---|---|
| clk_to_switch_ns | at most 1.0 | 12 of 20 (every 1.32 V point, and ff at 1.08 V) | 2.98 ns at ss, 1.08 V, -40 C |
| skew_ps | at most 100 | 12 of 20 (the same points) | 1227 ps at ss, 1.08 V, -40 C |
| idd_ua | at most 150 | 4 of 20 (tt, ss, ff and sf at 1.08 V, -40 C) | 269 uA at fs, 1.32 V, 125 C |

The delay and the supply current pull against each other through the pfet. At L = 0.5 um,
pfet_01v8_lvt gives 17.6 uA/um at ss, 1.08 V and -40 C, against 124 uA/um for nfet_01v8_lvt at
L = 0.15 um, and it leaks 0.34 uA/um at fs, 1.32 V and 125 C. These device figures, and the ratios
below, are single-device operating points at |Vgs| = VDD and 0 from one-off ngspice decks outside the
repository; no committed command reproduces them. The rising output of a pair must bring 47 fF plus its own wiring and drain, about
75 fF, to 0.6 VDD within a few hundred picoseconds at the slow point, which takes about 200 uA, or
11 um of pfet at L = 0.5 um. In the low output of each of the 19 pairs that pfet leaks about 3.9 uA
at the fast, hot point, 74 uA in all. The switch loads alone take 31 uA there (ten outputs of 47 fF
at 1.32 V, each charged every other period across the carry), and the clock line at least 25 uA,
before any gate of the logic switches. A longer pfet leaks less for the same current
(leakage over on-current 0.019 at L = 0.5 um, 0.011 at 0.7 um, 0.007 at 1.0 um), but its gate grows
with L squared, and that gate is charged on every change of the code. We found no sizing of this
latch with one pull-up stage that meets both targets, and the figures above are those of the latch
as drawn, whose pull-ups (four fingers of 3 um) favour the delay.

The skew at 1.08 V comes from the data, not from the clock. When D changes 3 ns after the rising
edge, the unary cell's code reaches its latch after the falling edge at the slow points, because the
decoder lines (100 to 170 fF of wiring and logic gates) rise through pfets. The binary bits, with no
decoder, switch on time. Faster decoder lines would bring the skew in, at the cost of more pfet
leakage.

Three latches were drawn and measured on the extracted strip before this one:

- The first conditional latch, with the set condition taken from the other output (commit 5151383),
  switched in 0.90 ns at tt and drew 175 uA at tt and 266 uA at fs, 1.32 V, 125 C in a transient
  that changed the code every period. Its set loop had a second stable state near mid-supply. With
  the data path of commit cdc1d9b, the truth bench gave 50 to 330 wrong switch states at 7 of the 20
  points, all at -40 C (`signoff run` of a configuration with the truth row alone, on the work tree
  before commit cdc1d9b).
- A differential pass latch on CKB with a weak cross-coupled keeper (pfet 0.42/0.6) held a single
  state, but its outputs crossed at 0.95 to 0.99 VDD and it switched in 1.35 ns at tt and 3.5 ns at
  ss, 1.08 V, -40 C, where the unary path missed its window.
- The same pass latch with a keeper of 1.5/0.5 switched in 1.0 to 1.3 ns at tt, but at sf and
  -40 C the fast keeper out-pulled the slow pass device: 26 and 202 wrong switch states in the truth
  bench at 1.08 and 1.32 V (`signoff run signoff/strip.toml --only spec` on the work tree before
  commit cdc1d9b).

The figures of the first latch at tt and fs, and those of the weak-keeper pass latch, were measured with decks outside the repository on the extracted strip, with the same
loads and clock as the timing bench. They are recorded here for the next attempt, not as figures of
the project.
