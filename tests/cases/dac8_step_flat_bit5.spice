* dac8, extracted by Magic
.subckt dac8 D[0] D[1] D[2] D[3] D[4] D[5] D[6] D[7] CLK IREF OUTP OUTN VDD VSS
X0 xstrip_q0 xstrip_xreg0_s VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35
X1 xstrip_q1 xstrip_xreg1_s VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35
X2 xstrip_q2 xstrip_xreg2_s VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35
X3 xstrip_q3 xstrip_xreg3_s VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35
X4 xstrip_q4 xstrip_xreg4_s VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35
X5 xstrip_q5 xstrip_xreg5_m VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35
X6 xstrip_q6 xstrip_xreg6_s VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35
X7 xstrip_q7 xstrip_xreg7_s VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35
X8 OUTP swp[0] xarray_tail0 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
R9 swp[0] swp[0]__a_10_20 1.5
X10 OUTP swn[0] xarray_tail0 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
R11 swn[0] swn[0]__a_10_20 1.5
X12 OUTP swp[1] xarray_tail1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
R13 swp[1] swp[1]__a_10_20 1.5
X14 OUTP swn[1] xarray_tail1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
R15 swn[1] swn[1]__a_10_20 1.5
X16 OUTP swp[2] xarray_tail2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
R17 swp[2] swp[2]__a_10_20 1.5
X18 OUTP swn[2] xarray_tail2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
R19 swn[2] swn[2]__a_10_20 1.5
X20 OUTP swp[3] xarray_tail3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
R21 swp[3] swp[3]__a_10_20 1.5
X22 OUTP swn[3] xarray_tail3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
R23 swn[3] swn[3]__a_10_20 1.5
X24 OUTP swp[4] xarray_tail4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
R25 swp[4] swp[4]__a_10_20 1.5
X26 OUTP swn[4] xarray_tail4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
R27 swn[4] swn[4]__a_10_20 1.5
X28 OUTP swp[5] xarray_tail5 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
R29 swp[5] swp[5]__a_10_20 1.5
X30 OUTP swn[5] xarray_tail5 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
R31 swn[5] swn[5]__a_10_20 1.5
X32 OUTP swp[6] xarray_tail6 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
R33 swp[6] swp[6]__a_10_20 1.5
X34 OUTP swn[6] xarray_tail6 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
R35 swn[6] swn[6]__a_10_20 1.5
X36 OUTP swp[7] xarray_tail7 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
R37 swp[7] swp[7]__a_10_20 1.5
X38 OUTP swn[7] xarray_tail7 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
R39 swn[7] swn[7]__a_10_20 1.5
X40 OUTP swp[8] xarray_tail8 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
R41 swp[8] swp[8]__a_10_20 1.5
X42 OUTP swn[8] xarray_tail8 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
R43 swn[8] swn[8]__a_10_20 1.5
X44 OUTP swp[9] xarray_tail9 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
R45 swp[9] swp[9]__a_10_20 1.5
X46 OUTP swn[9] xarray_tail9 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
R47 swn[9] swn[9]__a_10_20 1.5
X48 OUTP swp[10] xarray_tail10 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
R49 swp[10] swp[10]__a_10_20 1.5
X50 OUTP swn[10] xarray_tail10 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
R51 swn[10] swn[10]__a_10_20 1.5
X52 OUTP swp[11] xarray_tail11 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
R53 swp[11] swp[11]__a_10_20 1.5
X54 OUTP swn[11] xarray_tail11 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
R55 swn[11] swn[11]__a_10_20 1.5
X56 OUTP swp[12] xarray_tail12 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
R57 swp[12] swp[12]__a_10_20 1.5
X58 OUTP swn[12] xarray_tail12 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
R59 swn[12] swn[12]__a_10_20 1.5
X60 OUTP swp[13] xarray_tail13 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
R61 swp[13] swp[13]__a_10_20 1.5
X62 OUTP swn[13] xarray_tail13 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
R63 swn[13] swn[13]__a_10_20 1.5
X64 OUTP swp[14] xarray_tail14 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
R65 swp[14] swp[14]__a_10_20 1.5
X66 OUTP swn[14] xarray_tail14 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
R67 swn[14] swn[14]__a_10_20 1.5
X68 OUTP swp[15] xarray_tail15 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
R69 swp[15] swp[15]__a_10_20 1.5
X70 OUTP swn[15] xarray_tail15 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
R71 swn[15] swn[15]__a_10_20 1.5
X72 OUTP swp[16] xarray_tail16 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
R73 swp[16] swp[16]__a_10_20 1.5
X74 OUTP swn[16] xarray_tail16 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
R75 swn[16] swn[16]__a_10_20 1.5
X76 OUTP swp[17] xarray_tail17 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
R77 swp[17] swp[17]__a_10_20 1.5
X78 OUTP swn[17] xarray_tail17 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
R79 swn[17] swn[17]__a_10_20 1.5
X80 OUTP swp[18] xarray_tail18 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
R81 swp[18] swp[18]__a_10_20 1.5
X82 OUTP swn[18] xarray_tail18 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
R83 swn[18] swn[18]__a_10_20 1.5
C0 OUTP VSS 1e-13
.ends
