* two contact columns that need opposite track orders

.subckt case_crossed_columns A B P Q VDD VSS
XP1 P A Q VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.5
XN1 Q A P VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP2 P B VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.5
XN2 Q B VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
.ends
