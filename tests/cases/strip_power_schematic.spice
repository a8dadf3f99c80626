* dac8_strip: a cut of the netlist that wastile::strip writes, for the gate-area tests

.subckt wastile_clock_buffer CLK CKB VDD VSS
XP0 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35
XP1 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35
XN0 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.15
.ends

.subckt wastile_flop D CKB Q VDD VSS
* local clock, whose own gate net CK is not the strip's clock
XPK CK CKB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.26 L=0.35
XNK CK CKB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
XPT1 D CK M VDD sky130_fd_pr__pfet_01v8_lvt W=1.26 L=0.35
XNT1 D ckb M VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
XPI2 Q M VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2.52 L=0.35
XNI2 Q M VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15
.ends

.subckt dac8_strip D[0] CLK Q0 VDD VSS
Xclock CLK CKB VDD VSS wastile_clock_buffer
Xreg0 D[0] CKB Q0 VDD VSS wastile_flop
Xreg1 Q0 VSS Q1 VDD VSS wastile_flop
.ends
