* Ramp generator
.subckt ramp vdd vss nref ramp_reset trim6 trim5 trim4 trim3 trim2 trim1 trim0 ramp

* base sink, one reference unit
* The unit is four W=2 L=20 in series, as in the reference diode, so the ramp current
* follows the bench reference to about 0.8% (1 sigma) together with the mirror below.
XMb1 b1 nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb2 b2 nref b1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb3 b3 nref b2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb4 x nref b3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trim ladder, one unit split into halves from trim6 down to trim0
* An M-2M ladder divides by W/L ratios in every region of operation, so its steps hold
* without strong inversion. Each rung is two cells in series to its output, and one cell
* leads on to the next node. A cell is two W=1.1 L=20 in series, so the ladder carries 0.92
* (ss) to 1.02 (ff) of a unit and codes 0 and 127 give 0.66 to 0.68 and 1.32 to 1.34 times
* the current of code 64. With cells of one W=0.5 L=20, whose narrow-width threshold is not
* the unit's, the current at code 64 fell by 1.4% from 0 to 70 C at sf, against 0.4% now.
* Cells of the unit's own four W=2 devices would track it exactly, at 69 more devices.
XMl6a1 l6a1 nref vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMl6a2 l6 nref l6a1 vss sky130_fd_pr__nfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMl6b1 l6b1 nref l6 vss sky130_fd_pr__nfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMl6b2 o6 nref l6b1 vss sky130_fd_pr__nfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMh61 h61 nref vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMh62 a5 nref h61 vss sky130_fd_pr__nfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMl5a1 l5a1 nref a5 vss sky130_fd_pr__nfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMl5a2 l5 nref l5a1 vss sky130_fd_pr__nfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMl5b1 l5b1 nref l5 vss sky130_fd_pr__nfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMl5b2 o5 nref l5b1 vss sky130_fd_pr__nfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMh51 h51 nref a5 vss sky130_fd_pr__nfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMh52 a4 nref h51 vss sky130_fd_pr__nfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMl4a1 l4a1 nref a4 vss sky130_fd_pr__nfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMl4a2 l4 nref l4a1 vss sky130_fd_pr__nfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMl4b1 l4b1 nref l4 vss sky130_fd_pr__nfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMl4b2 o4 nref l4b1 vss sky130_fd_pr__nfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMh41 h41 nref a4 vss sky130_fd_pr__nfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMh42 a3 nref h41 vss sky130_fd_pr__nfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMl3a1 l3a1 nref a3 vss sky130_fd_pr__nfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMl3a2 l3 nref l3a1 vss sky130_fd_pr__nfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMl3b1 l3b1 nref l3 vss sky130_fd_pr__nfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMl3b2 o3 nref l3b1 vss sky130_fd_pr__nfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMh31 h31 nref a3 vss sky130_fd_pr__nfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMh32 a2 nref h31 vss sky130_fd_pr__nfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMl2a1 l2a1 nref a2 vss sky130_fd_pr__nfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMl2a2 l2 nref l2a1 vss sky130_fd_pr__nfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMl2b1 l2b1 nref l2 vss sky130_fd_pr__nfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMl2b2 o2 nref l2b1 vss sky130_fd_pr__nfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMh21 h21 nref a2 vss sky130_fd_pr__nfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMh22 a1 nref h21 vss sky130_fd_pr__nfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMl1a1 l1a1 nref a1 vss sky130_fd_pr__nfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMl1a2 l1 nref l1a1 vss sky130_fd_pr__nfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMl1b1 l1b1 nref l1 vss sky130_fd_pr__nfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMl1b2 o1 nref l1b1 vss sky130_fd_pr__nfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMh11 h11 nref a1 vss sky130_fd_pr__nfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMh12 a0 nref h11 vss sky130_fd_pr__nfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMl0a1 l0a1 nref a0 vss sky130_fd_pr__nfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMl0a2 l0 nref l0a1 vss sky130_fd_pr__nfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMl0b1 l0b1 nref l0 vss sky130_fd_pr__nfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMl0b2 o0 nref l0b1 vss sky130_fd_pr__nfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMta1 ta1 nref a0 vss sky130_fd_pr__nfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMta2 lt nref ta1 vss sky130_fd_pr__nfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMtb1 tb1 nref lt vss sky130_fd_pr__nfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMtb2 vdd nref tb1 vss sky130_fd_pr__nfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78

* steer each rung into the mirror or to vdd
* L=1 keeps the off leakage at 70 C far below the 0.2 nA of the smallest rung.
XMs6 x trim6 o6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd6 o6 trim6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs5 x trim5 o5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd5 o5 trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs4 x trim4 o4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd4 o4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs3 x trim3 o3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd3 o3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs2 x trim2 o2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd2 o2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs1 x trim1 o1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd1 o1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs0 x trim0 o0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd0 o0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* mirror input, eight copies of a charging device
* One copy is the diode. The other seven have their drains on x, which XMa holds a gate
* voltage below vb. Seven eighths of the input then see a drain voltage set from vss, as
* the charging devices do, so the mirror ratio no longer follows vdd (0.9% over 1.62 to
* 1.98 V with a diode of all eight). The loop through XMa has a gain of seven and is
* damped by the 2 pF of the gate line against about 30 fF on x: a 10% step of the reference
* settles in about 40 us without overshoot at tt, ss and ff.
XMi g g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMy1 x g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMy2 x g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMy3 x g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMy4 x g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMy5 x g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMy6 x g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMy7 x g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
* weak inversion at the diode's 4.6 nA, with 0.16 V of drain at ss (1.62 V, 0 C) where 0.04 V saturates it
XMa g vb x vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate of XMa, two of its copies on one more mirror output
* This puts x at about one copy's gate voltage, 0.37 to 0.51 V over the corners, below the
* gate line less XMa's saturation at 1.62 V and above the ladder's lowest nodes.
XMv vb g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMv1 vb vb vs vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMv2 vs vs vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up
* With the gate line at vdd the mirror, vb and XMa are all off, a second stable state.
* XMst lifts vb from the gate line there. Once the mirror runs it sits 0.3 V or more below
* its threshold (8.9 pA at ff, 70 C and 1.98 V against the 4.7 nA of the branch).
XMst vdd g vb vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* charging source, eight copies
* W=4 L=10 in weak enough inversion to stay saturated up to 1.48 V on 1.62 V, and 0.6%
* matching between the input and output halves. L=20 matched better but its channel
* charge bent the top levels by 2 mV more at sf, and the kit's wider bins give several
* times the output conductance.
XMc1 ramp g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc2 ramp g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc3 ramp g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc4 ramp g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc5 ramp g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc6 ramp g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc7 ramp g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc8 ramp g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
Cw_l6a1 l6a1 vss 0.5f
Cw_l6b1 l6b1 vss 0.5f
Cw_h61 h61 vss 0.5f
Cw_l5a1 l5a1 vss 0.5f
Cw_l5b1 l5b1 vss 0.5f
Cw_h51 h51 vss 0.5f
Cw_l4a1 l4a1 vss 0.5f
Cw_l4b1 l4b1 vss 0.5f
Cw_h41 h41 vss 0.5f
Cw_l3a1 l3a1 vss 0.5f
Cw_l3b1 l3b1 vss 0.5f
Cw_h31 h31 vss 0.5f
Cw_l2a1 l2a1 vss 0.5f
Cw_l2b1 l2b1 vss 0.5f
Cw_h21 h21 vss 0.5f
Cw_l1a1 l1a1 vss 0.5f
Cw_l1b1 l1b1 vss 0.5f
Cw_h11 h11 vss 0.5f
Cw_l0a1 l0a1 vss 0.5f
Cw_l0b1 l0b1 vss 0.5f
Cw_ta1 ta1 vss 0.5f
Cw_tb1 tb1 vss 0.5f
Cw_vb vb vss 0.5f
Cw_vs vs vss 0.5f
Cw_x x vss 5f
Cw_g g vss 5f
.ends
