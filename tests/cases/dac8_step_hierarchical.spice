* dac8 schematic
.subckt wastile_flop D CKB Q VDD VSS
XP0 S M VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35
XP1 Q S VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35
.ends
.subckt dac8_strip D[0] D[1] D[2] D[3] D[4] D[5] D[6] D[7] CLK SWP[0] SWP[1] SWP[2] SWP[3] SWP[4] SWP[5] SWP[6] SWP[7] SWP[8] SWP[9] SWP[10] SWP[11] SWP[12] SWP[13] SWP[14] SWP[15] SWP[16] SWP[17] SWP[18] SWN[0] SWN[1] SWN[2] SWN[3] SWN[4] SWN[5] SWN[6] SWN[7] SWN[8] SWN[9] SWN[10] SWN[11] SWN[12] SWN[13] SWN[14] SWN[15] SWN[16] SWN[17] SWN[18] VDD VSS
Xreg0 D[0] CKB Q0 VDD VSS wastile_flop
Xreg1 D[1] CKB Q1 VDD VSS wastile_flop
Xreg2 D[2] CKB Q2 VDD VSS wastile_flop
Xreg3 D[3] CKB Q3 VDD VSS wastile_flop
Xreg4 D[4] CKB Q4 VDD VSS wastile_flop
Xreg5 D[5] CKB Q5 VDD VSS wastile_flop
Xreg6 D[6] CKB Q6 VDD VSS wastile_flop
Xreg7 D[7] CKB Q7 VDD VSS wastile_flop
.ends
.subckt dac8 D[0] D[1] D[2] D[3] D[4] D[5] D[6] D[7] CLK IREF OUTP OUTN VDD VSS
Xstrip D[0] D[1] D[2] D[3] D[4] D[5] D[6] D[7] CLK SWP[0] SWP[1] SWP[2] SWP[3] SWP[4] SWP[5] SWP[6] SWP[7] SWP[8] SWP[9] SWP[10] SWP[11] SWP[12] SWP[13] SWP[14] SWP[15] SWP[16] SWP[17] SWP[18] SWN[0] SWN[1] SWN[2] SWN[3] SWN[4] SWN[5] SWN[6] SWN[7] SWN[8] SWN[9] SWN[10] SWN[11] SWN[12] SWN[13] SWN[14] SWN[15] SWN[16] SWN[17] SWN[18] VDD VSS dac8_strip
.ends
