* unit current cell with the nvt cascode between source and pair

.subckt wastile_unit_cascode OUTP OUTN VB VCAS VSS SWP SWN
XMS mid VB VSS VSS sky130_fd_pr__nfet_01v8 L=3 W=8 m=4
XMC tail VCAS mid VSS sky130_fd_pr__nfet_03v3_nvt L=0.5 W=4 m=2
XMP OUTP SWP tail VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 m=2
XMN OUTN SWN tail VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 m=2
.ends
