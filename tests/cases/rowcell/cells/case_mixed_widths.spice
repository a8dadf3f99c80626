* two fingers of one row that differ in width

.subckt case_mixed_widths A Y VDD VSS
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.5
XP2 Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.26 L=0.5
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XN2 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
.ends
