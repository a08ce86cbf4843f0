* Readout buffer core
.subckt buffer_core vdd vss inp inn out nbias pbias ncas pcas

* pfet input pair and tail
XMtp1 tail_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four unit pbias sources, 52 nA
XMtp2 tail_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtp3 tail_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtp4 tail_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The pair and the current switch share a well tied to tail_p. On a vdd well, about
* 65 fF of the store coupled to the supply, and every supply step moved the store.
XMip1 fold_nr inp tail_p tail_p sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ area set by offset against input load
XMip2 fold_nl inn tail_p tail_p sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ copy of XMip1

* current switch to the nfet pair
XMsw switch nbias tail_p tail_p sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ no body effect, so the handover follows nbias and not vdd
XMsd switch switch vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtn tail_n switch vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nfet input pair
XMin1 drain_nr inp tail_n vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long and narrow: gm close to that of the pfet pair
XMin2 drain_nl inn tail_n vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ copy of XMin1

* nfet pair cascodes
* Bias the cascodes from the inputs, so that the pair's drains sit a low-Vt Vgs below the
* input and no longer follow vdd through fold_pr. ncas is too low for an input at 1.46 V.
* XMcin1 takes inp rather than inn. With both gates on inn the operating point often failed
* to converge, because the non-inverting branch stays cut off while inn starts from 0 V.
XMcin1 fold_pr inp drain_nr vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ narrowest, as its gate overlap to fold_pr lies on the store
XMcin2 fold_pl inn drain_nl vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ copy of XMcin1

* tracking sources, half the nfet pair current into each fold
XMtc track switch vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of XMtn
XMta1 track_mid_a track vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMta2 track track track_mid_a vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtb1 track_mid_b track vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtb2 track track track_mid_b vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtl1 track_mid_l track vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ half of the XMta and XMtb stacks
XMtl2 fold_pl track track_mid_l vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtr1 track_mid_r track vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ half of the XMta and XMtb stacks
XMtr2 fold_pr track track_mid_r vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fixed top sources
XMbs1 sink_mid nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two unit nbias sinks in series, about 13.5 nA
XMbs2 source_bias nbias sink_mid vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbd1 source_mid source_bias vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMbd2 source_bias source_bias source_mid vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsl1 left_mid source_bias vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ copy of XMbd stack
XMsl2 fold_pl source_bias left_mid vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsr1 right_mid source_bias vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ copy of XMbd stack
XMsr2 fold_pr source_bias right_mid vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58

* pfet cascodes
XMcpl top_l pcas fold_pl vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcpr gate_p pcas fold_pr vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* level shift into the mirror
XMfp mirror ab_p top_l top_l sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of XMabp

* class-AB control
XMabp gate_n ab_p gate_p gate_p sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ low Vt in its own well: the gate sits two pfet Vsg below vdd
XMabn gate_p ab_n gate_n vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nfet cascodes
XMcnl mirror ncas fold_nl vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcnr gate_n ncas fold_nr vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bottom mirror
XMml fold_nl mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ L=10 trades offset against the mirror pole, which costs about 5 degrees
XMmr fold_nr mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ copy of XMml

* class-AB bias stacks
XMpsrc ab_n pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit pbias source, 13 nA
XMdn2 ab_n ab_n stack_n vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ copy of XMabn
XMdn1 stack_n stack_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one sixteenth of XMno
XMnsnk ab_p nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit nbias sink, 27 nA
XMdp2 ab_p ab_p stack_p stack_p sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of XMabp
XMdp1 stack_p stack_p vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ one quarter of XMpo

* output stage
XMpo out gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 0.33 to 0.48 uA quiescent over corners
XMno out gate_n vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Miller compensation on the nfet gate alone, about 2.9 pF, bottom plate on out
* Keep gate_p off the Miller capacitor. Held to out, it lets XMpo's current follow the
* supply above a few kHz, and the output follows by half. It is decoupled to vdd instead.
XCmn gate_n out sky130_fd_pr__cap_mim_m3_1 w=38 l=38
* 0.8 pF holds the least rejection above 25 dB at every corner, and it relies on the line
* coming up through the switch's soft path. A line closed straight onto a pin at 0 V kicks
* gate_p down, only the fold's tens of nA bring it back, and both output devices stay on
* for tens of us (1.27 nC from the supply at 1.2 V at ff with this size).
XCgp gate_p vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends
