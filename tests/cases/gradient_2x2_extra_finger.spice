* gradient_2x2.spice with a second source finger on the tile at row 0 col 1
.subckt array_2x2 OUTP OUTN VB VSS SWP[0] SWN[0] SWP[1] SWN[1] SWP[2] SWN[2] SWP[3] SWN[3]
X0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=2.4 pd=8.6 as=0 ps=0 w=8 l=2.5
X8 VSS VB xr0c0_tail VSS sky130_fd_pr__nfet_01v8 ad=4.8 pd=17.2 as=2.4 ps=8.6 w=8 l=2.5
X11 VSS VB xr1c0_tail VSS sky130_fd_pr__nfet_01v8 ad=4.8 pd=17.2
+ as=2.4 ps=8.6 w=8 l=2.5
X48 xr0c1_tail VB VSS VSS sky130_fd_pr__nfet_01v8 ad=2.4 pd=8.6 as=4.8 ps=17.2 w=8 l=2.5
X52 xr1c1_tail VB VSS VSS sky130_fd_pr__nfet_01v8 ad=2.4 pd=8.6 as=4.8 ps=17.2 w=8 l=2.5
X61 OUTP SWP[0] xr0c0_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=1.2 pd=4.6 as=2.4 ps=9.2 w=4 l=0.15
X99 OUTN SWN[0] xr0c0_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=1.2 pd=4.6 as=1.2 ps=4.6 w=4 l=0.15
X116 OUTP SWP[1] xr1c1_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=1.2 pd=4.6 as=2.4 ps=9.2 w=4 l=0.15
X25 OUTN SWN[1] xr1c1_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=1.2 pd=4.6 as=1.2 ps=4.6 w=4 l=0.15
X114 OUTP SWP[2] xr0c1_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=1.2 pd=4.6 as=2.4 ps=9.2 w=4 l=0.15
X21 OUTN SWN[2] xr0c1_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=1.2 pd=4.6 as=1.2 ps=4.6 w=4 l=0.15
X65 OUTP SWP[3] xr1c0_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=1.2 pd=4.6 as=2.4 ps=9.2 w=4 l=0.15
X101 OUTN SWN[3] xr1c0_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=1.2 pd=4.6 as=1.2 ps=4.6 w=4 l=0.15
X201 xr0c1_tail VB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2.5
C0 xr0c0_tail VSS 1.2f
C1 OUTP VSS 10.5f
.ends array_2x2
