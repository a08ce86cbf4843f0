* Pump gate diode with an odd copy count
.subckt bias vdd vss pump_n pump_p
XMpnd pump_n pump_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=7 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMppm pump_p pump_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
