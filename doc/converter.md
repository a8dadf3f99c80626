# The 8-bit converter: rules for the parts not built yet

These rules come from the second review of the plan (see the design review table) and bind the
converter's cells, benches and views. The converter dac8 is drawn and described in doc/dac8.md; its
linearity and dynamic benches are not built yet.

## Reference input

The bias block takes its reference through five pfet_01v8_lvt copy units from VDD, the reference,
whose drain is IREF. The user sinks 10 uA out of IREF to VSS. A current pushed into IREF lifts the pin above the supply and turns
every copy off (benches/review/iref_polarity.sp, with copy units of W = 2 um, L = 1 um). The pin table,
the xschem symbol and the datasheet describe IREF as a current sink pin, and the step bench draws the
reference out of the pin.

With a plain diode of the copy units that the sizing study chose (W = 16 um, L = 4 um), the pin would
sit at the diode's gate voltage, between 0.25 V (sf, 1.08 V, -40 C) and 1.01 V (fs, 1.32 V, 125 C) on
the schematic (doc/sizing.md). The drawn bias block holds the reference's drain at VB4 with an
amplifier that drives the copies' gate (doc/bias.md), so IREF sits at VB4, between 0.73 V and 0.82 V on
the extracted bias_check (doc/bias_currents.md). The user's sink must work down to 0.73 V less its own
margin, and a sink that needs more than 0.73 V is not served.

| Pin | Direction | Function |
|---|---|---|
| IREF | analog | the user sinks 10 uA out of this pin to VSS; the pin sits at VB4, between 0.73 V and 0.82 V |

## Sizes

These sizes come from doc/sizing.md and bind the bias block and the stack tiles.

| Device | Size | Note |
|---|---|---|
| unit source | nfet_01v8, four fingers of W = 8 um, L = 3 um | drawn in the unit tile; stacks repeat it |
| steering pair and replica switch | nfet_01v8_lvt, two fingers of W = 4 um, L = 0.15 um | as in the unit tile |
| copy unit | pfet_01v8_lvt, W = 16 um, L = 4 um, 2 uA | 5 in the reference, 32, 16, 8, 4 and 2 into the replicas |
| copy cascode | pfet_01v8_lvt, W = 16 um, L = 1 um | one under each copy unit, gate on VCAS (doc/bias.md) |

Each replica's gate line is taken from the drain of its replica switch, whose gate is at the supply.
At 1.08 V the switch is then saturated like the array's switches, and the replica's tail sits within
6 mV of the array's. At 1.32 V the gate line is too low to keep the replica switch saturated, and the
replica's tail sits up to 56 mV below the array's, which the unit source's output resistance turns
into a small common error (doc/sizing.md, every weight within 1 % of its share).

## Timing of D

D[7:0] is registered on the rising edge of CLK, and the latency is stated here and in doc/strip.md
alone: a code held on D from the setup time before rising edge k to the hold time after it is
switched at falling edge k. The datasheet states setup and hold of D at the pins and the least CLK
high and low times (doc/strip.md). The register is clocked from the buffered clock CKB, which also
closes the latches, so a new code reaches no open latch at any corner. The step and dynamic benches
drive CLK through the strip benches' clock driver (benches/strip_clock_driver.spice), change D at
the stated setup and hold, and pair each change with the falling edge after its capturing edge.

## Codes of the static benches

With the register, no operating point is combinational from D to the switches. The linearity
bench and the DC points of the step bench will set each code as the strip's truth bench does: ideal
sources hold the register's outputs and slave nodes (q<k> and xreg<k>_s in the extracted netlist),
one ngspice load holds every code, and `alter` sets the D sources and the holding sources before
one operating point per code. `.nodeset` with `op` is not used, because it lost the register state
at code 144 at ss, 1.08 V, -40 C whenever ngspice fell back on gmin stepping.

On the extracted strip this takes about 1.1 s a code at tt, 1.2 V, 27 C, against 6.2 s with the
first method of `.ic` and `reset` (doc/strip_step.md, two runs at a time on a shared machine). The
linearity bench needs about 25 codes at transistor level (0, 1, 2, 4, 8, every multiple of 16, 255
and the codes on both sides of each major carry), so on the strip alone it would spend about 27 s a
run on the codes, plus the loading, against its budget of 10 s a run. The converter is larger than
the strip, so issue 16 must either accept the cost in CI time or find a cheaper way to set the
register.

## Dynamic figures

sfdr_dbc comes from the continuous differential waveform, resampled over the whole coherent record,
with bins up to 50 MHz, so that a cell that switches late shows up as distortion. The SFDR of one
settled sample a period stays as the static cross-check against the linearity bench.

## Position of the unary sources

A check traces each unary cell's switch from its latch to the source it steers in the built layout
and compares the position with the centroid map, as `make check-order` does for the arrays
(python/wastile/dac8_order.py, run by `make check-order` on dac8). It also follows each stack's
chain from its top tile down to VSS against build/map/dac8.stacks. The fault swapped_unary_lines of
signoff/dac8.toml exchanges the switch lines of unary cells 3 and 5 in layout and schematic alike and
must fail it.
