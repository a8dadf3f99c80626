* two-bit thermometer decoder: Y1 = A or B, Y2 = A, Y3 = A and B

.subckt wastile_decoder A B Y1 Y2 Y3 VDD VSS
XP1 o1 A p1 VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35
XP2 p1 B VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35
XN1 o1 A VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
XN2 o1 B VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
XP3a Y1 o1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35
XP3b Y1 o1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35
XN3 Y1 o1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15
XP4 a1 A VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XN4 a1 A VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
XP5a Y2 a1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35
XP5b Y2 a1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35
XN5 Y2 a1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15
XP6 o3 A VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.35
XP7 o3 B VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.35
XN6 o3 A n6 VSS sky130_fd_pr__nfet_01v8_lvt W=1.68 L=0.15
XN7 n6 B VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.68 L=0.15
XP8a Y3 o3 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35
XP8b Y3 o3 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35
XN8 Y3 o3 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15
.ends
