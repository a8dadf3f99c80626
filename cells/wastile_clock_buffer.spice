* clock buffer of the digital strip: one inverter of 34 fingers

.subckt wastile_clock_buffer CLK CKB VDD VSS
XP0 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35
XP1 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35
XP2 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35
XP3 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35
XP4 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35
XP5 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35
XP6 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35
XP7 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35
XP8 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35
XP9 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35
XP10 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35
XP11 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35
XP12 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35
XP13 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35
XP14 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35
XP15 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35
XP16 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35
XP17 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35
XP18 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35
XP19 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35
XP20 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35
XP21 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35
XP22 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35
XP23 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35
XP24 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35
XP25 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35
XP26 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35
XP27 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35
XP28 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35
XP29 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35
XP30 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35
XP31 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35
XP32 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35
XP33 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35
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
XN10 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.15
XN11 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.15
XN12 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.15
XN13 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.15
XN14 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.15
XN15 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.15
XN16 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.15
XN17 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.15
XN18 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.15
XN19 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.15
XN20 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.15
XN21 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.15
XN22 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.15
XN23 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.15
XN24 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.15
XN25 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.15
XN26 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.15
XN27 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.15
XN28 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.15
XN29 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.15
XN30 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.15
XN31 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.15
XN32 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.15
XN33 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.15
.ends
