* Pump gate diode with a quarter of the mirror's copies, the mirror at a tenth of its length
.subckt bias vdd vss pump_n pump_p
XMpnd pump_n pump_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMppm pump_p pump_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.6 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
