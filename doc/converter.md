# The 8-bit converter: rules for the parts not built yet

The converter dac8 is not drawn yet. These rules come from the second review of the plan (see the
design review table) and bind the converter's cells, benches and views when they are built.

## Reference input

The bias block takes its reference through a diode of five pfet_01v8_lvt copy units to VDD. The user
sinks 10 uA out of IREF to VSS, and the pin sits near 0.6 V (0.580 V at tt, 27 C and 1.2 V in
benches/review/iref_polarity.sp). A current pushed into IREF lifts the pin above the supply and turns
every copy off. The pin table, the xschem symbol and the datasheet describe IREF as a current sink
pin, and the step bench draws the reference out of the pin.

| Pin | Direction | Function |
|---|---|---|
| IREF | analog | the user sinks 10 uA out of this pin to VSS; the pin sits near 0.6 V |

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
