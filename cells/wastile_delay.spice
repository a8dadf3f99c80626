* buffer of a binary bit to its latch: YB = not A and Y = A

.subckt wastile_delay A Y YB VDD VSS
* standard-threshold pfets, as a binary bit passes no decoder and has slack
XP1 YB A VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15
XN1 YB A VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.26 L=0.15
XP2 Y YB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15
XN2 Y YB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.26 L=0.15
.ends
