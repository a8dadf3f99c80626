* input register bit: master-slave flip-flop that samples D on the falling edge of CKB, the
* rising edge of CLK; S holds the inverse of Q

.subckt wastile_flop D CKB Q VDD VSS
* local clock
XPK CK CKB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.26 L=0.35
XNK CK CKB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
* master, open while CKB is high. The pfets of the two feedback paths use the standard threshold,
* which leaks about a twentieth as much at fs, 125 C. The master's input gate and both its
* inverters stay lvt: with a standard pfet in the loop, a D that rose 0.5 ns before the edge
* was lost at ss, 1.08 V, -40 C, as MF had not risen when the loop closed.
XPT1 D CK M VDD sky130_fd_pr__pfet_01v8_lvt W=1.26 L=0.35
XNT1 D CKB M VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
XPT2 MF CKB M VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15
XNT2 MF CK M VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
XPI1 MB M VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.35
XNI1 MB M VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
XPF1 MF MB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.35
XNF1 MF MB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
* slave, open while CKB is low
XPT3 MB CKB S VDD sky130_fd_pr__pfet_01v8_lvt W=1.26 L=0.35
XNT3 MB CK S VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
XPT4 SF CK S VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15
XNT4 SF CKB S VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
XPF2 SF Q VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XNF2 SF Q VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XPI2a Q S VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2.52 L=0.35
XPI2b Q S VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2.52 L=0.35
XNI2 Q S VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15
.ends
