* Pump gate mirror wider than its diode
.subckt bias vdd vss pump_n pump_p
XMpnd pump_n pump_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMppm pump_p pump_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 m=32 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
