gate charge of one steering switch with its source held and with its source following
* The driver (python/wastile/device_figures.py) writes the kit's library, .temp and the .param lines
* of the supply, the tail current and the unit cell's switch and source (switch_w, switch_l,
* switch_fingers, source_w, source_l, source_fingers) after this title line. It checks the models
* below against the cell's. Every switch drain is held at the supply, and the gate of each case
* rises from 0 to the supply in 1 ns.

VSUP sup 0 {supply}

* SOURCE BIAS
* The diode's voltage reaches the sources through an ideal buffer, because the tails of one case
* would otherwise couple into the next case's gate line through the large sources.
IBIAS sup diode {tail_current}
XBIAS diode diode 0 0 sky130_fd_pr__nfet_01v8 W={source_w} L={source_l} m={source_fingers}
EBIAS vb 0 diode 0 1

* SOURCE AT VSS
VSVSS svss 0 0
XVSS sup gvss svss 0 sky130_fd_pr__nfet_01v8_lvt W={switch_w} L={switch_l} m={switch_fingers}
VVSS gvss 0 pwl(0 0 0.1n 0 1.1n {supply})

* SOURCE AT 0.30 V
* least tail voltage at ss, 1.08 V, -40 C
VSLOW slow 0 0.3
XLOW sup glow slow 0 sky130_fd_pr__nfet_01v8_lvt W={switch_w} L={switch_l} m={switch_fingers}
VLOW glow 0 pwl(0 0 0.1n 0 1.1n {supply})

* SOURCE AT THE TAIL VOLTAGE
* The tail of a cell whose other switch is on, copied by an ideal buffer, holds the switch's source.
XREFN sup sup tref 0 sky130_fd_pr__nfet_01v8_lvt W={switch_w} L={switch_l} m={switch_fingers}
XREFS tref vb 0 0 sky130_fd_pr__nfet_01v8 W={source_w} L={source_l} m={source_fingers}
EHELD sheld 0 tref 0 1
XHELD sup gheld sheld 0 sky130_fd_pr__nfet_01v8_lvt W={switch_w} L={switch_l} m={switch_fingers}
VHELD gheld 0 pwl(0 0 0.1n 0 1.1n {supply})

* SOURCE FOLLOWING
* the cell with its other switch off
XFOLLOWP sup gfollow sfollow 0 sky130_fd_pr__nfet_01v8_lvt W={switch_w} L={switch_l} m={switch_fingers}
XFOLLOWN sup 0 sfollow 0 sky130_fd_pr__nfet_01v8_lvt W={switch_w} L={switch_l} m={switch_fingers}
XFOLLOWS sfollow vb 0 0 sky130_fd_pr__nfet_01v8 W={source_w} L={source_l} m={source_fingers}
VFOLLOW gfollow 0 pwl(0 0 0.1n 0 1.1n {supply})

* IDEAL TAIL
* An ideal current source in place of the cell's source. With both gates low it pulls the tail
* below VSS until the switches' body diodes carry its current, which the cell never does.
XIDEALP sup gideal sideal 0 sky130_fd_pr__nfet_01v8_lvt W={switch_w} L={switch_l} m={switch_fingers}
XIDEALN sup 0 sideal 0 sky130_fd_pr__nfet_01v8_lvt W={switch_w} L={switch_l} m={switch_fingers}
IIDEAL sideal 0 {tail_current}
VIDEAL gideal 0 pwl(0 0 0.1n 0 1.1n {supply})

* SWITCHING
* the cell with its other switch's gate falling over the same ramp
XSWITCHP sup gswitch sswitch 0 sky130_fd_pr__nfet_01v8_lvt W={switch_w} L={switch_l} m={switch_fingers}
XSWITCHN sup gother sswitch 0 sky130_fd_pr__nfet_01v8_lvt W={switch_w} L={switch_l} m={switch_fingers}
XSWITCHS sswitch vb 0 0 sky130_fd_pr__nfet_01v8 W={source_w} L={source_l} m={source_fingers}
VSWITCH gswitch 0 pwl(0 0 0.1n 0 1.1n {supply})
VOTHER gother 0 pwl(0 {supply} 0.1n {supply} 1.1n 0)

.control
tran 5p 1.2n 0 5p
let last = length(time) - 1
let q = -integ(i(vvss))
let charge_vss = q[last]
let q = -integ(i(vlow))
let charge_low = q[last]
let q = -integ(i(vheld))
let charge_held = q[last]
let q = -integ(i(vfollow))
let charge_follow = q[last]
let q = -integ(i(videal))
let charge_ideal = q[last]
let q = -integ(i(vswitch))
let charge_switch = q[last]
let start_vss = v(svss)[0]
let stop_vss = v(svss)[last]
let start_low = v(slow)[0]
let stop_low = v(slow)[last]
let start_held = v(sheld)[0]
let stop_held = v(sheld)[last]
let start_follow = v(sfollow)[0]
let stop_follow = v(sfollow)[last]
let start_ideal = v(sideal)[0]
let stop_ideal = v(sideal)[last]
let start_switch = v(sswitch)[0]
let stop_switch = v(sswitch)[last]
echo run pair $curplot
print charge_vss charge_low charge_held charge_follow charge_ideal charge_switch
print start_vss start_low start_held start_follow start_ideal start_switch
print stop_vss stop_low stop_held stop_follow stop_ideal stop_switch
.endc
.end
