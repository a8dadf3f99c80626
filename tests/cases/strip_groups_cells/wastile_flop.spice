* register bit case: a resistor from VDD to VSS
.subckt wastile_flop D CKB Q VDD VSS
Rsupply VDD VSS 20k
.ends
