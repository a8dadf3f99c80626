* dac8 without its strip
.subckt dac8 D[0] D[1] D[2] D[3] D[4] D[5] D[6] D[7] CLK IREF OUTP OUTN VDD VSS
R1 OUTP OUTN 1k
.ends
