* A continuation line on line 5 that follows a comment
.subckt cell vdd vss in out
XM1 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28
* the size of XM1
+ w=1 l=2
.ends cell
