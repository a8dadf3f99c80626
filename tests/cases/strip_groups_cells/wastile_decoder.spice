* decoder case: a resistor from VDD to VSS
.subckt wastile_decoder A B Y1 Y2 Y3 VDD VSS
Rsupply VDD VSS 40k
.ends
