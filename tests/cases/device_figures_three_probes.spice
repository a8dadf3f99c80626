device figures per micron, three probes of the devices deck

.option gmin=1e-15
VSUP sup 0 {supply}

* ON-CURRENT
XON1 don1 sup 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
VON1 sup don1 0
XON2 don2 0 sup sup sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 m=2
VON2 don2 0 0
XON3 don3 0 sup sup sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
VON3 don3 0 0

* OFF-CURRENT
XOFF1 doff1 0 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
VOFF1 sup doff1 0
XOFF2 doff2 sup sup sup sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 m=2
VOFF2 doff2 0 0
XOFF3 doff3 sup sup sup sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
VOFF3 doff3 0 0

* GATE CHARGE
XGATE1 0 g1 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
VGATE1 g1 0 pwl(0 0 0.1n 0 1.1n {supply})
XGATE2 sup g2 sup sup sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 m=2
VGATE2 g2 0 pwl(0 0 0.1n 0 1.1n {supply})
XGATE3 sup g3 sup sup sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
VGATE3 g3 0 pwl(0 0 0.1n 0 1.1n {supply})

.control
tran 5p 1.2n 0 5p
let last = length(time) - 1
let q = -integ(i(vgate1))
let charge1 = q[last]
let q = -integ(i(vgate2))
let charge2 = q[last]
let q = -integ(i(vgate3))
let charge3 = q[last]
echo run charges $curplot
print charge1 charge2 charge3

op
echo run currents $curplot
print i(von1) i(von2) i(von3)
print i(voff1) i(voff2) i(voff3)
.endc
.end
