* Bias generator
.subckt bias vdd vss iref nbias pbias ncas pcas pump_n pump_p

* reference diode, 25 nA a unit
XMref iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pbias diode, 50 nA from the reference, 12.5 nA a unit
XMpm pbias iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nbias diode, a copy of the reference that keeps line kickback off the iref pin
XMnm nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnd nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode gates
XMcnm ncas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcnd ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMcpm pcas nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcpd pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pump gates, about 4.5 nA into 32 pump-sized diodes
* four pbias units in series: 140 pA a diode, 1 mV in 8 us on the 1.12 pF that the cell and buffer input present
XMpu1 pu1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpu2 pu2 pbias pu1 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpu3 pu3 pbias pu2 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpu4 pump_n pbias pu3 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpnd pump_n pump_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMppm pump_p pump_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMppd pump_p pump_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58

* line decoupling
* 24 um square: still 1 pF at the low cap corner
XCpn pump_n vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XCpp vdd pump_p sky130_fd_pr__cap_mim_m3_1 w=24 l=24
.ends
