* cell logic case: a resistor from VDD to VSS
.subckt wastile_cell_logic TA TB C ON ONB VDD VSS
Rsupply VDD VSS 15k
.ends
