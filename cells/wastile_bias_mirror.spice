* bias mirror: reference and copy units with their cascodes, the amplifier that holds the reference's
* drain at VB4, cascode bias, start-up and gate-line decoupling

.subckt wastile_bias_mirror IREF VB1 VB2 VB4 VB8 VB16 VDD VSS
* reference (drain IREF) and copies, all on the gate G
XUR_0 IREF G VCAS VDD wastile_copy_unit
XUR_1 IREF G VCAS VDD wastile_copy_unit
XUR_2 IREF G VCAS VDD wastile_copy_unit
XUR_3 IREF G VCAS VDD wastile_copy_unit
XUR_4 IREF G VCAS VDD wastile_copy_unit
XU1_0 VB1 G VCAS VDD wastile_copy_unit
XU1_1 VB1 G VCAS VDD wastile_copy_unit
XU1_2 VB1 G VCAS VDD wastile_copy_unit
XU1_3 VB1 G VCAS VDD wastile_copy_unit
XU1_4 VB1 G VCAS VDD wastile_copy_unit
XU1_5 VB1 G VCAS VDD wastile_copy_unit
XU1_6 VB1 G VCAS VDD wastile_copy_unit
XU1_7 VB1 G VCAS VDD wastile_copy_unit
XU1_8 VB1 G VCAS VDD wastile_copy_unit
XU1_9 VB1 G VCAS VDD wastile_copy_unit
XU1_10 VB1 G VCAS VDD wastile_copy_unit
XU1_11 VB1 G VCAS VDD wastile_copy_unit
XU1_12 VB1 G VCAS VDD wastile_copy_unit
XU1_13 VB1 G VCAS VDD wastile_copy_unit
XU1_14 VB1 G VCAS VDD wastile_copy_unit
XU1_15 VB1 G VCAS VDD wastile_copy_unit
XU1_16 VB1 G VCAS VDD wastile_copy_unit
XU1_17 VB1 G VCAS VDD wastile_copy_unit
XU1_18 VB1 G VCAS VDD wastile_copy_unit
XU1_19 VB1 G VCAS VDD wastile_copy_unit
XU1_20 VB1 G VCAS VDD wastile_copy_unit
XU1_21 VB1 G VCAS VDD wastile_copy_unit
XU1_22 VB1 G VCAS VDD wastile_copy_unit
XU1_23 VB1 G VCAS VDD wastile_copy_unit
XU1_24 VB1 G VCAS VDD wastile_copy_unit
XU1_25 VB1 G VCAS VDD wastile_copy_unit
XU1_26 VB1 G VCAS VDD wastile_copy_unit
XU1_27 VB1 G VCAS VDD wastile_copy_unit
XU1_28 VB1 G VCAS VDD wastile_copy_unit
XU1_29 VB1 G VCAS VDD wastile_copy_unit
XU1_30 VB1 G VCAS VDD wastile_copy_unit
XU1_31 VB1 G VCAS VDD wastile_copy_unit
XU2_0 VB2 G VCAS VDD wastile_copy_unit
XU2_1 VB2 G VCAS VDD wastile_copy_unit
XU2_2 VB2 G VCAS VDD wastile_copy_unit
XU2_3 VB2 G VCAS VDD wastile_copy_unit
XU2_4 VB2 G VCAS VDD wastile_copy_unit
XU2_5 VB2 G VCAS VDD wastile_copy_unit
XU2_6 VB2 G VCAS VDD wastile_copy_unit
XU2_7 VB2 G VCAS VDD wastile_copy_unit
XU2_8 VB2 G VCAS VDD wastile_copy_unit
XU2_9 VB2 G VCAS VDD wastile_copy_unit
XU2_10 VB2 G VCAS VDD wastile_copy_unit
XU2_11 VB2 G VCAS VDD wastile_copy_unit
XU2_12 VB2 G VCAS VDD wastile_copy_unit
XU2_13 VB2 G VCAS VDD wastile_copy_unit
XU2_14 VB2 G VCAS VDD wastile_copy_unit
XU2_15 VB2 G VCAS VDD wastile_copy_unit
XU4_0 VB4 G VCAS VDD wastile_copy_unit
XU4_1 VB4 G VCAS VDD wastile_copy_unit
XU4_2 VB4 G VCAS VDD wastile_copy_unit
XU4_3 VB4 G VCAS VDD wastile_copy_unit
XU4_4 VB4 G VCAS VDD wastile_copy_unit
XU4_5 VB4 G VCAS VDD wastile_copy_unit
XU4_6 VB4 G VCAS VDD wastile_copy_unit
XU4_7 VB4 G VCAS VDD wastile_copy_unit
XU8_0 VB8 G VCAS VDD wastile_copy_unit
XU8_1 VB8 G VCAS VDD wastile_copy_unit
XU8_2 VB8 G VCAS VDD wastile_copy_unit
XU8_3 VB8 G VCAS VDD wastile_copy_unit
XU16_0 VB16 G VCAS VDD wastile_copy_unit
XU16_1 VB16 G VCAS VDD wastile_copy_unit
* dummies
XUD_0 VDD VDD VDD VDD wastile_copy_unit
XUD_1 VDD VDD VDD VDD wastile_copy_unit
XUD_2 VDD VDD VDD VDD wastile_copy_unit
XUD_3 VDD VDD VDD VDD wastile_copy_unit
XUD_4 VDD VDD VDD VDD wastile_copy_unit
* amplifier: drives G so that IREF, the reference's drain, sits at VB4
XA1 AD IREF TAIL VSS sky130_fd_pr__nfet_01v8 L=1 W=4
XA2 G VB4 TAIL VSS sky130_fd_pr__nfet_01v8 L=1 W=4
XA3 AD AD VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=8
XA4 G AD VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=8
XAT TAIL VB1 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=0.42
* Miller capacitor from G to IREF: a pfet in its own nwell on G, gate on IREF
XCC G IREF G G sky130_fd_pr__pfet_01v8_lvt L=12.5 W=12 m=8
* cascode bias
XMB VCAS VCAS VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=1
XMK VCAS VB1 VSS VSS sky130_fd_pr__nfet_01v8 L=3 W=1
* start-up: VCAS and G are pulled down while IREF is low, that is while the reference runs short
XSP START IREF VDD VDD sky130_fd_pr__pfet_01v8_lvt L=8 W=0.42
XSN START IREF VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42
XST VCAS START VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1
XSG G START VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=0.42
* gate-line decoupling
XD1 VSS VB1 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=8 m=2
XD2 VSS VB2 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=8 m=2
XD4 VSS VB4 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=8 m=2
XD8 VSS VB8 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=8 m=2
XD16 VSS VB16 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=8 m=2
.ends
