* Parallel fingers, one of them with its source and drain swapped, shorted dummies, a device on one net and wiring
.subckt cell vdd vss in out
XM1 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.29 ps=2.58 w=1 l=2
Cw0 out vss 1.5e-15
XM2 vss in out vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.2 ps=2.4 w=1 l=2
* a MIM between the fingers
XC1 out vdd sky130_fd_pr__cap_mim_m3_1 l=5 w=5
XM3 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.6 as=0.12 ps=1.2 w=1 l=2
XD1 out out out vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0 ps=0 w=1 l=2
Cw1 in vss 2.25e-16
XM4 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
XD2 out out out vss sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=4.5 ps=40 w=1 l=2
XD3 out out out vss sky130_fd_pr__nfet_01v8
+ ad=0.1 pd=1 as=0 ps=0
+ w=1 l=2
XE1 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2
Cw2 out vdd 3e-16
.ends cell
