* unit current cell: source and steering pair

.subckt wastile_unit OUTP OUTN VB VSS SWP SWN
XMS tail VB VSS VSS sky130_fd_pr__nfet_01v8 L=3 W=8 m=4
XMP OUTP SWP tail VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 m=2
XMN OUTN SWN tail VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 m=2
.ends
