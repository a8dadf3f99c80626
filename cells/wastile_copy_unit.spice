* copy unit of the bias block: pfet copy and its cascode in one diffusion

.subckt wastile_copy_unit D G GC VDD
XMC mid G VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=16
XMK D GC mid VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=16
.ends
