* dummy site of a site array, every terminal tied to VSS

.subckt wastile_site_dummy VSS
XMS VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=3 W=8 m=4
XMP VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 m=2
XMN VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 m=2
.ends
