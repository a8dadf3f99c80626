* dummy of the cascode unit cell, every terminal tied to VSS

.subckt wastile_unit_cascode_dummy VSS
XMS VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=3 W=8 m=4
XMC VSS VSS VSS VSS sky130_fd_pr__nfet_03v3_nvt L=0.5 W=4 m=2
XMP VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 m=2
XMN VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 m=2
.ends
