* Bias line switch
.subckt line_switch vdd vss on soft clamp inner out

* control complements
XMonn on_b on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMonp on_b on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMcln clamp_b clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMclp clamp_b clamp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* close only while on and not clamped
XMen1 close on_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMen2 close clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMen3 close_mid on_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.12 pd=2.26 ps=1.13
XMen4 close clamp close_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.24 pd=1.13 ps=2.26

* drive the switch and dummy gates
* The two gate lines switch together through current-starved inverters with edges of
* about 3 ns, so each device and its dummies move at once. Chained inverters left a pin
* pulse of 56 uV for 0.2 ns between an edge and its dummy's, and long-channel inverters
* kicked the gates 0.8 V past the rails through their own overlap.
XMan open_h close vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMap open_h close vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMbn open_l open_h vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMbp open_l open_h vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMhn gate_p open_l starve_hn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.71
XMhp gate_p open_l starve_hp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.12 pd=2.26 ps=1.13
XMln gate_n open_h starve_ln vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.71
XMlp gate_n open_h starve_lp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.12 pd=2.26 ps=1.13
XMhsn starve_hn vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.06 as=0.12 pd=0.71 ps=1.42
XMhsp starve_hp vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.06 as=0.12 pd=0.71 ps=1.42
XMlsn starve_ln vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.06 as=0.12 pd=0.71 ps=1.42
XMlsp starve_lp vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.06 as=0.12 pd=0.71 ps=1.42

* transmission gate, 1 to 140 kOhm over corners and levels
XMsn inner gate_n out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsp inner gate_p out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* drive the soft path, open while clamped
XMsfn soft_b soft vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsfp soft_b soft vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMse1 soft_h soft_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMse2 soft_h clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMse3 soft_mid soft_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.12 pd=2.26 ps=1.13
XMse4 soft_h clamp soft_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.24 pd=1.13 ps=2.26
XMsln soft_l soft_h vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMslp soft_l soft_h vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* soft path, closed for the frame in which the line comes up
* A pin at 0 V joined straight to the inner node took gate_n 0.7 V below vss and both
* output devices on for tens of us. Through these long devices the buffer sources a few
* uA at most and stays in class AB. Low-Vt devices keep the path below about 1 MOhm at
* mid-range on 1.62 V and 0 C, where both standard devices sit near threshold.
XMrn inner soft_h out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMrp inner soft_l out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* half-size soft path dummies on both sides
* The soft path opens as the switch closes. Its 90 fC of channel charge otherwise
* pulled the pin 4 mV down at that edge.
XMrxn out soft_l out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMryn inner soft_l inner vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMrxp out soft_h out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMryp inner soft_h inner vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* half-size dummies on both sides
* Each takes back half of the channel charge that the switch leaves or draws at an edge.
* Both sides need them: with dummies on the pin alone, the closing edge left 0.6 fC on
* the line and the inner node, which the buffer took 3 us to remove.
XMxn out gate_p out vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMxp out gate_n out vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMyn inner gate_p inner vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMyp inner gate_n inner vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clamp after the switch has opened
* The NOR is skewed low, so the clamp turns on only once gate_n is below any nfet
* threshold and lets go before the switch starts to close.
XMkn1 hold clamp_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMkn2 hold gate_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMkp1 hold_mid clamp_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.06 pd=1.42 ps=0.71
XMkp2 hold gate_n hold_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.06 as=0.12 pd=0.71 ps=1.42
* L=1 keeps its leakage onto a pin in hold near 1 pA at ff and 70 C
XMpull out hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends
