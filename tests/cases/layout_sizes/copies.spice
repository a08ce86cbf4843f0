* Copies

.subckt cell vdd vss in out bias
* a diode of four copies and its mirror of two
XMd bias bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMm out bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m = 2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* one device with no copy count, and one with half a copy
XMs out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=2.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
