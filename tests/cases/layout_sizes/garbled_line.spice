* Known sizes with a garbled length on XMs

* another subcircuit with the same device names, which the reader must pass over
.subckt other vdd vss in out
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=9 l=9
.ends

.subckt cell vdd vss in out bias
* inverter, the pfet continued over three lines
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width
XMp out in vdd vdd sky130_fd_pr__pfet_01v8
+ w=0.84 l=0.15
* a comment between continuation lines
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* two tail units, one written with spaces around its equals signs
XMta tail bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w = 2 l = 2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtb tail bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* one device drawn as fingers, and a MIM
XMs tail in out vss sky130_fd_pr__nfet_01v8 w=8 l=0..5 ad=2.32 as=2.32 pd=16.6 ps=16.6
XCf out vss sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
.ends
