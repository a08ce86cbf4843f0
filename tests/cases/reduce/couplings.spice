* Couplings between static ladder nets, to a signal net and to vss
.subckt cell vdd vss nref ramp trim
XM1 ramp nref mid vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=20
XM2 mid nref vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=20
Cw0 mid trim 2e-16
Cw1 mid ramp 3e-16
Cw2 mid vss 4e-16
Cw3 trim vdd 5e-16
.ends cell
