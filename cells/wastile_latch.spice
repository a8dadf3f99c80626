* switch latch: open while CKB is high; S and R pulse only when D differs from the state, and the
* falling output of the nand pair waits for the rising one

.subckt wastile_latch D DB CKB SWP SWN VDD VSS
* set gate
XPS S D VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5
XPS3 S NSP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5
XPS2 S CKB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5
XNS s1 D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15
XNS2 s2 NSP s1 VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15
XNS3 S CKB s2 VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15
* reset gate
XPR R DB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5
XPR3 R NSN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5
XPR2 R CKB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5
XNR r1 DB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15
XNR2 r2 NSN r1 VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15
XNR3 R CKB r2 VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15
* The set and reset conditions come from inverters that switch well above half the supply, so
* that an output stuck near mid-supply still counts as not set. Taken from the other output, the
* condition let the loop settle at mid-supply at -40 C.
XPC1 NSP SWP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.5
XPC2 NSN SWN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.5
XNC1 NSP SWP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.6
XNC2 NSN SWN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.6
* output pair
XPQa SWP S VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5
XPQb SWP S VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5
XPQc SWP S VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5
XPQd SWP S VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5
XNQ q1 S VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15
XNQ2 SWP SWN q1 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15
XPQ2 SWP SWN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5
XPB2 SWN SWP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5
XPBa SWN R VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5
XPBb SWN R VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5
XPBc SWN R VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5
XPBd SWN R VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5
XNB b1 R VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15
XNB2 SWN SWP b1 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15
.ends
