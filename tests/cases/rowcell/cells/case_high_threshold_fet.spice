* a high-threshold device, which the strip does not use

.subckt case_high_threshold_fet A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
.ends
