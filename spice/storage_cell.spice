* Storage cell
.subckt storage_cell vdd vss pump_n pump_p inc dec follow store

* store the level on 1 pF, top plate on store
XCstore store vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* pump the store from switched sources
* W=1: narrower pfets conduct more when idle in this kit, wider drains leak more. The nfet is
* L=16 for matching. The pfet is L=8 because its gate line follows vdd, and a longer channel
* near inversion couples more of a supply step into the store.
* The pfet drain is 0.13 um longer than the nfet drain, so that at 70 C its junction leakage
* into the store cancels most of the nfet drain's leakage out of it.
XMpumpn store pump_n source_n vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpumpp store pump_p source_p vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.42 as=0.29 pd=2.84 ps=2.58

* delay dec for break before make
XMdecbn dec_bar dec vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMdecbp dec_bar dec vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* long L: the switches break at least 0.35 ns before they make, at every corner
XMdecln dec_late dec_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMdeclp dec_late dec_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* enable the sink on dec and dec_late
XMsinkn1 sink_bar dec sink_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.71
XMsinkn2 sink_mid dec_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.71 ps=1.42
XMsinkp1 sink_bar dec vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMsinkp2 sink_bar dec_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMsinkin sink sink_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsinkip sink sink_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* hold the nfet source unless dec or dec_late
XMholdnn1 hold_n dec vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMholdnn2 hold_n dec_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMholdnp1 hold_n_mid dec vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.12 pd=2.26 ps=1.13
XMholdnp2 hold_n dec_late hold_n_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.24 pd=1.13 ps=2.26
XMholdnin hold_n_bar hold_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMholdnip hold_n_bar hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* switch the nfet source
XMsink source_n sink vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMtgnn source_n hold_n follow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMtgnp source_n hold_n_bar follow vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* delay inc for break before make
XMincbn inc_bar inc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMincbp inc_bar inc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* long L: the switches break at least 0.35 ns before they make, at every corner
XMincln inc_late inc_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMinclp inc_late inc_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* enable the pfet source on inc and inc_late, active low
XMsrcn1 source_bar inc source_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.71
XMsrcn2 source_mid inc_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.71 ps=1.42
XMsrcp1 source_bar inc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMsrcp2 source_bar inc_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* hold the pfet source unless inc or inc_late
XMholdpn1 hold_p inc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMholdpn2 hold_p inc_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMholdpp1 hold_p_mid inc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.12 pd=2.26 ps=1.13
XMholdpp2 hold_p inc_late hold_p_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.24 pd=1.13 ps=2.26
XMholdpin hold_p_bar hold_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMholdpip hold_p_bar hold_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* switch the pfet source
XMsource source_p source_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMtgpn source_p hold_p follow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMtgpp source_p hold_p_bar follow vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
