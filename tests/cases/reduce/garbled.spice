* Fingers with a parameter given as an expression on line 4
.subckt cell vdd vss in out
XM1 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=2
XM2 out in vss vss sky130_fd_pr__nfet_01v8 ad={0.14} pd=1.28 as=0.14 ps=1.28 w=1 l=2
.ends cell
