* CLK driver of the strip benches: one inverter between the ideal clock source and the CLK pin

.subckt strip_clock_driver IN OUT VDD VSS
XP OUT IN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15
.ends
