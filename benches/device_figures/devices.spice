device figures per micron: on-current, off-current and gate charge
* The driver (python/wastile/device_figures.py) writes the kit's library at the corner, .temp and
* .param supply after this title line. Every probe k has one instance of the same size in each
* section, and the driver reads the sizes from these lines. Probes 12 to 15 are the widths of the
* strip's pfets.

* The default gmin of 1e-12 S across every junction adds about 1.2 pA to each off-current, more
* than an nfet leaks at tt, so it is lowered here.
.option gmin=1e-15

VSUP sup 0 {supply}

* ON-CURRENT
* |Vgs| = |Vds| = supply, ammeter in the drain
XON1 don1 sup 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
VON1 sup don1 0
XON2 don2 sup 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35
VON2 sup don2 0
XON3 don3 sup 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
VON3 sup don3 0
XON4 don4 sup 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
VON4 sup don4 0
XON5 don5 sup 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.35
VON5 sup don5 0
XON6 don6 sup 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5
VON6 sup don6 0
XON7 don7 0 sup sup sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35
VON7 don7 0 0
XON8 don8 0 sup sup sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
VON8 don8 0 0
XON9 don9 0 sup sup sky130_fd_pr__pfet_01v8 W=1 L=0.15
VON9 don9 0 0
XON10 don10 0 sup sup sky130_fd_pr__pfet_01v8 W=1 L=0.35
VON10 don10 0 0
XON11 don11 0 sup sup sky130_fd_pr__pfet_01v8 W=1 L=0.5
VON11 don11 0 0
XON12 don12 0 sup sup sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
VON12 don12 0 0
XON13 don13 0 sup sup sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5
VON13 don13 0 0
XON14 don14 0 sup sup sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35
VON14 don14 0 0
XON15 don15 0 sup sup sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5
VON15 don15 0 0

* OFF-CURRENT
* Vgs = 0, |Vds| = supply
XOFF1 doff1 0 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
VOFF1 sup doff1 0
XOFF2 doff2 0 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35
VOFF2 sup doff2 0
XOFF3 doff3 0 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
VOFF3 sup doff3 0
XOFF4 doff4 0 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
VOFF4 sup doff4 0
XOFF5 doff5 0 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.35
VOFF5 sup doff5 0
XOFF6 doff6 0 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5
VOFF6 sup doff6 0
XOFF7 doff7 sup sup sup sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35
VOFF7 doff7 0 0
XOFF8 doff8 sup sup sup sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
VOFF8 doff8 0 0
XOFF9 doff9 sup sup sup sky130_fd_pr__pfet_01v8 W=1 L=0.15
VOFF9 doff9 0 0
XOFF10 doff10 sup sup sup sky130_fd_pr__pfet_01v8 W=1 L=0.35
VOFF10 doff10 0 0
XOFF11 doff11 sup sup sup sky130_fd_pr__pfet_01v8 W=1 L=0.5
VOFF11 doff11 0 0
XOFF12 doff12 sup sup sup sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
VOFF12 doff12 0 0
XOFF13 doff13 sup sup sup sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5
VOFF13 doff13 0 0
XOFF14 doff14 sup sup sup sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35
VOFF14 doff14 0 0
XOFF15 doff15 sup sup sup sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5
VOFF15 doff15 0 0

* GATE CHARGE
* gate from 0 to the supply in 1 ns, drain and source at VSS (nfet) or at the supply (pfet)
XGATE1 0 g1 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
VGATE1 g1 0 pwl(0 0 0.1n 0 1.1n {supply})
XGATE2 0 g2 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35
VGATE2 g2 0 pwl(0 0 0.1n 0 1.1n {supply})
XGATE3 0 g3 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
VGATE3 g3 0 pwl(0 0 0.1n 0 1.1n {supply})
XGATE4 0 g4 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
VGATE4 g4 0 pwl(0 0 0.1n 0 1.1n {supply})
XGATE5 0 g5 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.35
VGATE5 g5 0 pwl(0 0 0.1n 0 1.1n {supply})
XGATE6 0 g6 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5
VGATE6 g6 0 pwl(0 0 0.1n 0 1.1n {supply})
XGATE7 sup g7 sup sup sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35
VGATE7 g7 0 pwl(0 0 0.1n 0 1.1n {supply})
XGATE8 sup g8 sup sup sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
VGATE8 g8 0 pwl(0 0 0.1n 0 1.1n {supply})
XGATE9 sup g9 sup sup sky130_fd_pr__pfet_01v8 W=1 L=0.15
VGATE9 g9 0 pwl(0 0 0.1n 0 1.1n {supply})
XGATE10 sup g10 sup sup sky130_fd_pr__pfet_01v8 W=1 L=0.35
VGATE10 g10 0 pwl(0 0 0.1n 0 1.1n {supply})
XGATE11 sup g11 sup sup sky130_fd_pr__pfet_01v8 W=1 L=0.5
VGATE11 g11 0 pwl(0 0 0.1n 0 1.1n {supply})
XGATE12 sup g12 sup sup sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
VGATE12 g12 0 pwl(0 0 0.1n 0 1.1n {supply})
XGATE13 sup g13 sup sup sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5
VGATE13 g13 0 pwl(0 0 0.1n 0 1.1n {supply})
XGATE14 sup g14 sup sup sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35
VGATE14 g14 0 pwl(0 0 0.1n 0 1.1n {supply})
XGATE15 sup g15 sup sup sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5
VGATE15 g15 0 pwl(0 0 0.1n 0 1.1n {supply})

.control
tran 5p 1.2n 0 5p
let last = length(time) - 1
let q = -integ(i(vgate1))
let charge1 = q[last]
let q = -integ(i(vgate2))
let charge2 = q[last]
let q = -integ(i(vgate3))
let charge3 = q[last]
let q = -integ(i(vgate4))
let charge4 = q[last]
let q = -integ(i(vgate5))
let charge5 = q[last]
let q = -integ(i(vgate6))
let charge6 = q[last]
let q = -integ(i(vgate7))
let charge7 = q[last]
let q = -integ(i(vgate8))
let charge8 = q[last]
let q = -integ(i(vgate9))
let charge9 = q[last]
let q = -integ(i(vgate10))
let charge10 = q[last]
let q = -integ(i(vgate11))
let charge11 = q[last]
let q = -integ(i(vgate12))
let charge12 = q[last]
let q = -integ(i(vgate13))
let charge13 = q[last]
let q = -integ(i(vgate14))
let charge14 = q[last]
let q = -integ(i(vgate15))
let charge15 = q[last]
echo run charges $curplot
print charge1 charge2 charge3 charge4 charge5
print charge6 charge7 charge8 charge9 charge10
print charge11 charge12 charge13 charge14 charge15

op
echo run currents $curplot
print i(von1) i(von2) i(von3) i(von4) i(von5)
print i(von6) i(von7) i(von8) i(von9) i(von10)
print i(von11) i(von12) i(von13) i(von14) i(von15)
print i(voff1) i(voff2) i(voff3) i(voff4) i(voff5)
print i(voff6) i(voff7) i(voff8) i(voff9) i(voff10)
print i(voff11) i(voff12) i(voff13) i(voff14) i(voff15)
.endc
.end
