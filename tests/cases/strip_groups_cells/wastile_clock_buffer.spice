* clock buffer case: a resistor from VDD to VSS
.subckt wastile_clock_buffer CLK CKB VDD VSS
Rsupply VDD VSS 10k
.ends
