* stack tile: the unit's source between the tiles below and above, its pair tied to the drain

.subckt wastile_stack_tile OUTP OUTN D VB S VSS
XMS D VB S VSS sky130_fd_pr__nfet_01v8 L=3 W=8 m=4
XMP D D D VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 m=2
XMN D D D VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 m=2
.ends
