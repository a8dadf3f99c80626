* clock buffer of the digital strip: one inverter of ten fingers

.subckt wastile_clock_buffer CLK CKB VDD VSS
XP0 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5
XP1 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5
XP2 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5
XP3 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5
XP4 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5
XP5 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5
XP6 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5
XP7 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5
XP8 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5
XP9 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5
XN0 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.15
XN1 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.15
XN2 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.15
XN3 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.15
XN4 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.15
XN5 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.15
XN6 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.15
XN7 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.15
XN8 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.15
XN9 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.15
.ends
