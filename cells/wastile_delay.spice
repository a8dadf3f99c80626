* delay of a binary bit to its latch: YB = not A after three inverters and Y = A after four

.subckt wastile_delay A Y YB VDD VSS
XP1 d1 A VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5
XN1 d1 A VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP2 d2 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5
XN2 d2 d1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP3 YB d2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.26 L=0.5
XN3 YB d2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15
XP4 Y YB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.26 L=0.5
XN4 Y YB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15
.ends
