* Bias generator
.subckt bias vdd vss iref nbias pbias ncas pcas pump_n pump_p nbias_cmp pbias_cmp

* reference diode, four units of 25 nA
* A unit is four W=2 L=20 in series, in strong enough inversion for the ramp to copy it
* closely. Units are separate instances so that each has its own mismatch.
XMref01 r01 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMref02 r02 iref r01 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMref03 r03 iref r02 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMref04 iref iref r03 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMref11 r11 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMref12 r12 iref r11 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMref13 r13 iref r12 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMref14 iref iref r13 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMref21 r21 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMref22 r22 iref r21 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMref23 r23 iref r22 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMref24 iref iref r23 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMref31 r31 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMref32 r32 iref r31 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMref33 r33 iref r32 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMref34 iref iref r33 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pbias diode, 50 nA from the reference, 12.5 nA a unit
XMpm01 p01 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpm02 p02 iref p01 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpm03 p03 iref p02 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpm04 pbias iref p03 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpm11 p11 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpm12 p12 iref p11 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpm13 p13 iref p12 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpm14 pbias iref p13 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nbias diode, a copy of the reference that keeps line kickback off the iref pin
XMnm nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnd nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode gates
XMcnm ncas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcnd ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMcpm pcas nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcpd pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42

* comparator bias, its own copies of pbias and nbias
* The comparator's switching kicked the shared lines by up to 0.9 mV at each trip and
* ramp reset, and every buffer output moved with them, so it takes lines of its own.
XMqm01 q01 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMqm02 q02 iref q01 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMqm03 q03 iref q02 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMqm04 pbias_cmp iref q03 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMqm11 q11 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMqm12 q12 iref q11 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMqm13 q13 iref q12 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMqm14 pbias_cmp iref q13 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMqd pbias_cmp pbias_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMqn nbias_cmp pbias_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMqnd nbias_cmp nbias_cmp vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pump gates, about 4.5 nA into 32 pump-sized diodes
* four pbias units in series: 140 pA a diode, 1 mV in 8 us on the 1.12 pF that the cell and buffer input present
* the pfet diode XMppd has the pump pfet's length, L=8, so that pump_p sets the same current in it
XMpu1 pu1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpu2 pu2 pbias pu1 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpu3 pu3 pbias pu2 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpu4 pump_n pbias pu3 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpnd pump_n pump_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMppm pump_p pump_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMppd pump_p pump_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58

* line decoupling
* 24 um square: still 1 pF at the low cap corner
XCpn pump_n vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XCpp vdd pump_p sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* mirror gate decoupling, each line to its own rail, bottom plates on the rails
* The lines lag the supply above some tens of kHz. Held to vss by their wire loads alone,
* the pfet gates would let every buffer's currents follow the supply there.
XCdpb pbias vdd sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XCdpc pcas vdd sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XCdnb nbias vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XCdnc ncas vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24
.ends
