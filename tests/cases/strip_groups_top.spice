* dac8_strip case: an instance of every leaf, with the copies of the leaves that the layout build embeds

.subckt wastile_clock_buffer CLK CKB VDD VSS
Rembedded VDD VSS 1
.ends

.subckt wastile_flop D CKB Q VDD VSS
Rembedded VDD VSS 1
.ends

.subckt wastile_decoder A B Y1 Y2 Y3 VDD VSS
Rembedded VDD VSS 1
.ends

.subckt wastile_cell_logic TA TB C ON ONB VDD VSS
Rembedded VDD VSS 1
.ends

.subckt wastile_latch D DB CKB SWP SWN VDD VSS
Rembedded VDD VSS 1
.ends

.subckt wastile_delay A Y YB VDD VSS
Rembedded VDD VSS 1
.ends

.subckt dac8_strip D[0] CLK SWP[0] SWN[0] VDD VSS
Xclock CLK CKB VDD VSS wastile_clock_buffer
Xreg0 D[0] CKB Q0 VDD VSS wastile_flop
Xrow Q0 Q0 T1 T2 T3 VDD VSS wastile_decoder
Xcolumn Q0 VSS C0 C1 C2 VDD VSS wastile_decoder
Xlogic3 T1 VDD VSS ON3 ONB3 VDD VSS wastile_cell_logic
Xlatch12 ON3 ONB3 CKB SWP[0] SWN[0] VDD VSS wastile_latch
Xdelay0 Q0 ON15 ONB15 VDD VSS wastile_delay
.ends
