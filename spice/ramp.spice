* Ramp generator
.subckt ramp vdd vss pbias ramp_reset ramp

* charging source, four stacked levels of nine pbias units
* The stack acts as one L=8 device, so its DIBL over the ramp is about 1% and it still
* saturates within 0.15 V of vdd. It carries three units of current (40 nA at tt), not nine.
XMs1 s1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs2 s2 pbias s1 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs3 s3 pbias s2 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs4 ramp pbias s3 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=9 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset switch, L=0.5 for low off leakage at 70 C
XMr ramp ramp_reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ramp capacitor, 1.07 pF
* Sized up from 1 pF because the pbias unit carries 13.3 nA rather than 12.5 nA, so the
* slope is about 37.5 mV/us at tt.
XC1 ramp vss sky130_fd_pr__cap_mim_m3_1 w=22.7 l=22.7

* wire loads
Cw_s1 s1 vss 1f
Cw_s2 s2 vss 1f
Cw_s3 s3 vss 1f
.ends
