* top tile of a stack: the unit's source fed from the tile below, and the steering pair

.subckt wastile_stack_top OUTP OUTN VB S VSS SWP SWN
XMS tail VB S VSS sky130_fd_pr__nfet_01v8 L=3 W=8 m=4
XMP OUTP SWP tail VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 m=2
XMN OUTN SWN tail VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 m=2
.ends
