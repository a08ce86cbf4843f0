* A merged device of three fingers joined by two more
.subckt cell vdd vss in out
XM1 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=1 l=2 m=3 mult=3
XM2 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=3 as=0.4 ps=4 w=1 l=2
XM3 vss in out vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=5 as=0.6 ps=6 w=1 l=2
.ends cell
