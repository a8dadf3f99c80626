* a device line with a missing terminal

.subckt case_garbled A Y VDD VSS
XP Y A VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.5
XN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
.ends
