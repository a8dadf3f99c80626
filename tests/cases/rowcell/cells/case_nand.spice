* two-input nand

.subckt case_nand A B Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.5
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.5
XNA Y A n1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
XNB n1 B VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
.ends
