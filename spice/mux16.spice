* Sixteen-input mux
.subckt mux16 vdd vss in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 out

* group selects
* The group select follows the one-hot cell selects through a kit OR gate, so it falls
* with them at slot clock 0 and the group mux keeps the break before make.
Xselect0 sel0 sel1 sel2 sel3 vss vss vdd vdd group_sel0 sky130_fd_sc_hd__or4_1
Xselect1 sel4 sel5 sel6 sel7 vss vss vdd vdd group_sel1 sky130_fd_sc_hd__or4_1
Xselect2 sel8 sel9 sel10 sel11 vss vss vdd vdd group_sel2 sky130_fd_sc_hd__or4_1
Xselect3 sel12 sel13 sel14 sel15 vss vss vdd vdd group_sel3 sky130_fd_sc_hd__or4_1

* groups of four cells
Xgroup0 vdd vss in0 in1 in2 in3 sel0 sel1 sel2 sel3 group0 mux
Xgroup1 vdd vss in4 in5 in6 in7 sel4 sel5 sel6 sel7 group1 mux
Xgroup2 vdd vss in8 in9 in10 in11 sel8 sel9 sel10 sel11 group2 mux
Xgroup3 vdd vss in12 in13 in14 in15 sel12 sel13 sel14 sel15 group3 mux

* group mux onto the comparator input
Xgroups vdd vss group0 group1 group2 group3 group_sel0 group_sel1 group_sel2 group_sel3 out mux

* estimated wire loads
* The five muxes sit side by side next to the comparator, so the group nodes are
* short. The long runs are the cell inputs, which carry their 20 pF lines anyway.
Cw_group0 group0 vss 3f
Cw_group1 group1 vss 3f
Cw_group2 group2 vss 3f
Cw_group3 group3 vss 3f
Cw_group_sel0 group_sel0 vss 2f
Cw_group_sel1 group_sel1 vss 2f
Cw_group_sel2 group_sel2 vss 2f
Cw_group_sel3 group_sel3 vss 2f

* park the comparator input between selects
Xpark vdd vss group_sel0 group_sel1 group_sel2 group_sel3 out park
.ends
