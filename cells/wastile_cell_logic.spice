* local logic of a unary cell: ON = TA or (TB and C); ONB is the and-or-invert output

.subckt wastile_cell_logic TA TB C ON ONB VDD VSS
XPA ONB TA m VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XPB m TB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XPC m C VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XNA ONB TA VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
XNB n1 TB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
XNC ONB C n1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
XPI ON ONB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XNI ON ONB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15
.ends
