* dac8_strip case, extracted by Magic
.subckt dac8_strip D[0] CLK SWP[0] SWN[0] VDD VSS
X0 VDD xlatch12_s SWP[0] VDD sky130_fd_pr__pfet_01v8_lvt ad=0.84 pd=4.56 as=0.84 ps=4.56 w=3 l=0.5
Cw0 CLK ckb 2e-15
Cw1 ckb VSS
Cw2 VDD ckb 1e-15
Cw3 ckb xlatch12_s 3e-15
Cw4 xlatch12_s VSS 5e-15
Cw5 xreg0_m xreg0_mb 4e-15
Cw6 CLK VSS 2e-14
Cw7 D[0] VSS 1.5e-15
Cw8 SWP[0] VSS 3.5e-14
Cw9 SWN[0] VSS 3.6e-14
Cw10 q0 VSS 6e-15
Cw11 t1 VSS 7e-15
Cw12 t2 VSS 7.1e-15
Cw13 t3 VSS 7.2e-15
Cw14 c0 VSS 4e-15
Cw15 c1 VSS 4.1e-15
Cw16 c2 VSS 4.2e-15
Cw17 on3 onb3 5e-16
Cw18 on3 VSS 2e-15
Cw19 onb3 VSS 2.2e-15
Cw20 on15 VSS 1.1e-15
Cw21 onb15 VDD 1.2e-15
.ends dac8_strip
