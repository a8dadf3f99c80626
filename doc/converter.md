# The 8-bit converter: rules for the parts not built yet

The converter dac8 is not drawn yet. These rules come from the second review of the plan (see the
design review table) and bind the converter's cells, benches and views when they are built.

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

The converter states the earliest and the latest change of D[7:0] after the rising edge of CLK. The
binary bits D[3:0] reach their latches with no decoder in between, so they are delayed where needed
to meet the earliest change with every latch closed at every corner. The step and dynamic benches
run at both limits in every corner.

## Dynamic figures

sfdr_dbc comes from the continuous differential waveform, resampled over the whole coherent record,
with bins up to 50 MHz, so that a cell that switches late shows up as distortion. The SFDR of one
settled sample a period stays as the static cross-check against the linearity bench.

## Position of the unary sources

A check traces each unary cell's switch from its latch to the source it steers in the built layout
and compares the position with the centroid map, as `make check-order` does for the arrays.
