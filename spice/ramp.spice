* Ramp generator
.subckt ramp vdd vss nref ramp_reset trim6 trim5 trim4 trim3 trim2 trim1 trim0 ramp

* base sink, one reference unit
* The unit is four W=2 L=20 in series, as in the reference diode, so the ramp current
* follows the bench reference to about 0.8% (1 sigma) together with the mirror below.
XMb1 b1 nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb2 b2 nref b1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb3 b3 nref b2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb4 rd nref b3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trim ladder, one cell-sized unit split into halves from trim6 down to trim0
* An M-2M ladder divides by W/L ratios in every region of operation, so its steps hold
* without strong inversion. Each rung is two cells in series to its output, and one cell
* leads on to the next node. The cell has the unit's W/L, so the ladder carries about one
* unit and the full range of the trim is about two thirds of the untrimmed current.
XMl6a l6 nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMl6b o6 nref l6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMh6 a5 nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMl5a l5 nref a5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMl5b o5 nref l5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMh5 a4 nref a5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMl4a l4 nref a4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMl4b o4 nref l4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMh4 a3 nref a4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMl3a l3 nref a3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMl3b o3 nref l3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMh3 a2 nref a3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMl2a l2 nref a2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMl2b o2 nref l2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMh2 a1 nref a2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMl1a l1 nref a1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMl1b o1 nref l1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMh1 a0 nref a1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMl0a l0 nref a0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMl0b o0 nref l0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMta lt nref a0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMtb vdd nref lt vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6

* steer each rung into the mirror or to vdd
* L=1 keeps the off leakage at 70 C far below the 0.2 nA of the smallest rung.
XMs6 rd trim6 o6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd6 o6 trim6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs5 rd trim5 o5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd5 o5 trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs4 rd trim4 o4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd4 o4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs3 rd trim3 o3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd3 o3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs2 rd trim2 o2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd2 o2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs1 rd trim1 o1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd1 o1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs0 rd trim0 o0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd0 o0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* mirror diode, eight W=4 L=10 in parallel
* Weak enough inversion to stay saturated up to 1.48 V on 1.62 V, and 0.6% matching between
* the two halves. L=20 matched better but its channel charge bent the top levels by 2 mV more
* at sf, and the kit's wider bins give several times the output conductance.
XMd11 rd rd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd12 rd rd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd13 rd rd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd14 rd rd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd15 rd rd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd16 rd rd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd17 rd rd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd18 rd rd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58

* charging source, a copy of the diode
XMc1 ramp rd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc2 ramp rd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc3 ramp rd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc4 ramp rd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc5 ramp rd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc6 ramp rd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc7 ramp rd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc8 ramp rd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reset switch, L=0.5 for low off leakage at 70 C
XMr ramp ramp_reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ramp capacitor, sized with the comparator input and the source drains for 37.5 mV a clock at mid code
XC1 ramp vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21

* wire loads
Cw_b1 b1 vss 0.5f
Cw_b2 b2 vss 0.5f
Cw_b3 b3 vss 0.5f
Cw_l0 l0 vss 0.5f
Cw_l1 l1 vss 0.5f
Cw_l2 l2 vss 0.5f
Cw_l3 l3 vss 0.5f
Cw_l4 l4 vss 0.5f
Cw_l5 l5 vss 0.5f
Cw_l6 l6 vss 0.5f
Cw_a0 a0 vss 0.5f
Cw_a1 a1 vss 0.5f
Cw_a2 a2 vss 0.5f
Cw_a3 a3 vss 0.5f
Cw_a4 a4 vss 0.5f
Cw_a5 a5 vss 0.5f
Cw_lt lt vss 0.5f
Cw_o0 o0 vss 0.5f
Cw_o1 o1 vss 0.5f
Cw_o2 o2 vss 0.5f
Cw_o3 o3 vss 0.5f
Cw_o4 o4 vss 0.5f
Cw_o5 o5 vss 0.5f
Cw_o6 o6 vss 0.5f
Cw_rd rd vss 5f
.ends
