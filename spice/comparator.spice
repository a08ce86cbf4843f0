* Ramp comparator
.subckt comparator vdd vss inp inn nbias pbias out

* shared tail, ten pbias units (135 nA at tt)
XMpt tp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail steering to the n pair
* The steering gate sits on pbias, 0.77 to 0.94 V below vdd over the corners. Above that
* common mode the tail moves from the p pair to the n pair, so the total tail current and the
* weak-inversion gm stay nearly constant, and the delay does not change where both pairs conduct.
* W=16, twice an input device, so the handover is centred on pbias.
XMs sd pbias tp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMsd sd sd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnt tn sd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* p input pair
* lvt keeps 0.35 V on the tail at the handover with vdd at 1.62 V. W=8 because narrow lvt
* pfets match poorly (3.2 mV sigma here against 5.9 mV at W=2), and the input stays near 25 fF.
XMp1 pb1 inp tp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMp2 pb2 inn tp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* p pair diodes and folding mirrors
* lvt diodes near 0.45 V leave the p pair at least 0.22 V at level 0 on every corner.
* L=4 for matching, since these four devices set most of the offset below the handover.
XMb1 pb1 pb1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb2 pb2 pb2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb1o na2 pb1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb2o na1 pb2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* n input pair, standard Vt so that its tail keeps 0.34 V up to 1.42 V on a 1.62 V supply
XMn1 na1 inp tn vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMn2 na2 inn tn vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* summing diodes
* na1 carries the currents that rise with inp (n1 and p2), na2 those that fall (n2 and p1).
* lvt pfets keep both diodes within 0.5 V of vdd, the n pair drain headroom at the top level.
XMa1 na1 na1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa2 na2 na2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* difference at x
* Both pfet mirror outputs sit near 0.45 V (x and nc), so their drain voltages match and the
* difference has no systematic offset.
XMa1o x na1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa2o nc na2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc nc nc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMco x nc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gain stage
* Five pbias units, half the tail, against an lvt nfet of twice the W/L of the nc diode. It
* trips with x about 25 mV below the balance point of x, which is small at the input.
* L=2 rather than 4 keeps the gate load on x low.
XMg y x vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgl y pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output inverters, three for a 1.5 ns edge into the kit buffer
XMi1n z1 y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi1p z1 y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMi2n z2 z1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi2p z2 z1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMon out z2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMop out z2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* wire loads
Cw_tp tp vss 3f
Cw_tn tn vss 2f
Cw_sd sd vss 1f
Cw_pb1 pb1 vss 1f
Cw_pb2 pb2 vss 1f
Cw_na1 na1 vss 1f
Cw_na2 na2 vss 1f
Cw_nc nc vss 1f
Cw_x x vss 1f
Cw_y y vss 1f
Cw_z1 z1 vss 1f
Cw_z2 z2 vss 1f
.ends
