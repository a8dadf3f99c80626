* switch latch case: a resistor from VDD to VSS
.subckt wastile_latch D DB CKB SWP SWN VDD VSS
Rsupply VDD VSS 12k
.ends
