* dac8_strip, a cut of an extraction for the clock-capacitance tests
.subckt dac8_strip D[0] CLK SWP[0] SWN[0] VDD VSS
X0 ckb CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.45 pd=1.95 as=0.45 ps=1.95 w=1.2 l=0.15
X1 ckb CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.825 pd=3.55 as=0.825 ps=3.55 w=3 l=0.35
X2 xreg0_m ckb D[0] VSS sky130_fd_pr__nfet_01v8_lvt ad=0.315 pd=1.59 as=0.4998 ps=2.87 w=0.84 l=0.15
X3 xlatch0_s ckb VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1764 pd=1.68 as=0.084 ps=0.82 w=0.42 l=0.5
Cw0 CLK D[0] 1e-15
Cw1 VSS CLK 2f
Cw4 xreg0_m xlatch0_s 5e-15
Cw5 SWP[0] SWN[0] 0.5f
.ends dac8_strip
