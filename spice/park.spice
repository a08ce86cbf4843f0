* Comparator input park
.subckt park vdd vss sel0 sel1 sel2 sel3 node

* NOR of the selects, skewed low
* Strong nfets and weak pfets put the threshold near 0.4 V, below the turn-on of any
* mux gate, so the park lets go before a select connects and holds only after it breaks.
XMq0 park_a sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMq1 park_b sel1 park_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMq2 park_c sel2 park_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMq3 park sel3 park_c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMr0 park sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMr1 park sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMr2 park sel2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMr3 park sel3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* hold the node at vss between selects
* Parked, the node no longer follows the ramp's reset through the comparator input, and a
* select then charges it from vss, from the cell's own inner node.
XMpark node park vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends
