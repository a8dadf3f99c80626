* switch latch: open while CKB is high; S and R pulse only when D differs from the state, and the
* falling output of the nand pair waits for the rising one

.subckt wastile_latch D DB CKB SWP SWN VDD VSS
* set gate
XPS S E VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5
XPS2 S CKB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5
XNS s1 E VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15
XNS2 S CKB s1 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15
* reset gate
XPR R F VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5
XPR2 R CKB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5
XNR r1 F VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15
XNR2 R CKB r1 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15
* E = D and not SWP, F = DB and not SWN, precomputed while CKB is low so that the set and reset
* gates have two devices in series. The long nfet on the output keeps the condition true until
* that output is well above half the supply, because a condition that fell earlier let the loop
* settle at mid-supply at -40 C.
* Their pfets are 0.45 um long, which cuts the leakage of each one that is off at fs, 125 C to
* under a third of L = 0.35 um. At L = 0.6 um, F rose too late at ss, 1.08 V, -40 C.
XPE1 e1 DB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.45
XPE2 E SWP e1 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.45
XNE1 E DB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XNE2 E SWP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.6
XPF1 f1 D VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.45
XPF2 F SWN f1 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.45
XNF1 F D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XNF2 F SWN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.6
* output pair
XPQa SWP S VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5
XPQb SWP S VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5
XPQc SWP S VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5
XPQd SWP S VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5
XPQe SWP S VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5
XPQf SWP S VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5
XPQg SWP S VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5
XNQ q1 S VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15
XNQ2 SWP SWN q1 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15
XPQ2 SWP SWN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5
XPB2 SWN SWP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5
XPBa SWN R VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5
XPBb SWN R VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5
XPBc SWN R VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5
XPBd SWN R VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5
XPBe SWN R VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5
XPBf SWN R VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5
XPBg SWN R VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5
XNB b1 R VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15
XNB2 SWN SWP b1 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15
.ends
