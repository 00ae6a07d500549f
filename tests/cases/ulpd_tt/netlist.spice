* The cells of bench ulpd
* ulpd, extracted by Magic
.subckt ulpd A K VSS
X0 A K m A sky130_fd_pr__pfet_01v8 ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5 l=0.15
X1 m K A A sky130_fd_pr__pfet_01v8 ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5 l=0.15
X2 m A K K sky130_fd_pr__nfet_01v8 ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5 l=0.15
X3 m K A A sky130_fd_pr__pfet_01v8 ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5 l=0.15
X4 m A K K sky130_fd_pr__nfet_01v8 ad=0.35 pd=2.78 as=0.7125 ps=5.57 w=2.5 l=0.15
X5 m K A A sky130_fd_pr__pfet_01v8 ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5 l=0.15
X6 K A m K sky130_fd_pr__nfet_01v8 ad=0.7125 pd=5.57 as=0.35 ps=2.78 w=2.5 l=0.15
X7 A K m A sky130_fd_pr__pfet_01v8 ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5 l=0.15
X8 K A m K sky130_fd_pr__nfet_01v8 ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5 l=0.15
X9 m K A A sky130_fd_pr__pfet_01v8 ad=0.35 pd=2.78 as=0.7125 ps=5.57 w=2.5 l=0.15
X10 A K m A sky130_fd_pr__pfet_01v8 ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5 l=0.15
X11 A K m A sky130_fd_pr__pfet_01v8 ad=0.7125 pd=5.57 as=0.35 ps=2.78 w=2.5 l=0.15
Cw0 A K 7.71714e-15
Cw1 A VSS 1.80672e-14
Cw2 A m 4.21638e-15
Cw3 K m 2.61175e-15
Cw4 VSS m 1.1852e-16
.ends ulpd
