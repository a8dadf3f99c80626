* delay case: a resistor from VDD to VSS
.subckt wastile_delay A Y YB VDD VSS
Rsupply VDD VSS 60k
.ends
