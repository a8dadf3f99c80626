# Digital strip of dac8

The strip `dac8_strip` holds the digital half of the converter: a switch latch for each of the 19
cells, the local logic of the 15 unary cells, the row and column thermometer decoders, a delay on
each binary bit and the clock buffer. It is signed off on its own in signoff/strip.toml, with the
project's own limits in signoff/strip.limits.toml, before the converter is assembled.

## Circuits as drawn

Every device is nfet_01v8_lvt or pfet_01v8_lvt. The nfets are drawn at L = 0.15 um except in the
latch's condition inverters and nothing else. Every pfet is drawn at L = 0.5 um, because at
L = 0.35 um the pfet leaks 1.23 uA/um at fs, 1.32 V and 125 C (0.34 uA/um at L = 0.5 um), which
alone would spend the strip's supply budget in the 19 latches.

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
set loop had a second stable state with both outputs near 0.5 V. The truth bench found it at 6 of
the 20 points (every -40 C point but sf), with 50 to 330 wrong switch states.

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
wiring came to 234 fF. The strip is 598.9 um by 23.4 um (13,988 um2), so the converter will have to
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
pair (nfet_01v8_lvt, two fingers of 4/0.15) over a 1.2 V swing with its source held, at tt.

- truth: CLK low, DC operating points at every value of D[7:4] and a walking one on D[3:0] (with
  D[7:4] at 0 and at 15), 24 codes in one ngspice load; every output above 0.9 VDD or below 0.1 VDD
  is compared with the table of the Verilog model.
- timing: one transient at 100 MHz across the major carry, 0x7F to 0x80 and back with D changing at
  the rising edge, then again 3 ns after it. It prints code_errors, clk_to_switch_ns, skew_ps,
  crossing and idd_ua, the mean supply current over five whole periods.
