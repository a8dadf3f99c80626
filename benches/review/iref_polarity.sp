IREF polarity of the bias input: a pfet diode fed both ways
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt

* the diode of five copy units and one copy unit, sourced by the pin table's reading
XD1 iref_in iref_in vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 m=5
XC1 copy_in iref_in vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1
VL1 copy_in 0 0.6
IIN 0 iref_in 10u

* the same, with the reference drawn out of the pin as the bias section has it
XD2 iref_out iref_out vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 m=5
XC2 copy_out iref_out vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1
VL2 copy_out 0 0.6
IOUT iref_out 0 10u

VDD vdd 0 1.2
.control
op
let pin_into_v = v(iref_in)
let copy_into_ua = i(VL1) * 1e6
let pin_out_v = v(iref_out)
let copy_out_ua = i(VL2) * 1e6
print pin_into_v copy_into_ua pin_out_v copy_out_ua
.endc
.end
