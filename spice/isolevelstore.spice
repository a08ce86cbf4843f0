* IsoLevelStore analog top
.subckt isolevelstore vdd vss iref out0 out1 out2 out3 line_on0 line_on1 line_on2 line_on3
+ line_clamp0 line_clamp1 line_clamp2 line_clamp3 line_soft0 line_soft1 line_soft2 line_soft3 inc0 inc1 inc2 inc3 dec0 dec1 dec2 dec3
+ sel0 sel1 sel2 sel3 ramp_reset trim6 trim5 trim4 trim3 trim2 trim1 trim0 cmp

* bias
Xbias vdd vss iref nbias pbias ncas pcas pump_n pump_p nbias_cmp pbias_cmp bias

* storage channels
Xchannel0 vdd vss pump_n pump_p nbias pbias ncas pcas inc0 dec0 line_on0 line_soft0 line_clamp0 store0 inner0 out0
+ channel
Xchannel1 vdd vss pump_n pump_p nbias pbias ncas pcas inc1 dec1 line_on1 line_soft1 line_clamp1 store1 inner1 out1
+ channel
Xchannel2 vdd vss pump_n pump_p nbias pbias ncas pcas inc2 dec2 line_on2 line_soft2 line_clamp2 store2 inner2 out2
+ channel
Xchannel3 vdd vss pump_n pump_p nbias pbias ncas pcas inc3 dec3 line_on3 line_soft3 line_clamp3 store3 inner3 out3
+ channel

* shared quantizer
Xmux vdd vss inner0 inner1 inner2 inner3 sel0 sel1 sel2 sel3 cell mux
Xpark vdd vss sel0 sel1 sel2 sel3 cell park
Xramp vdd vss iref ramp_reset trim6 trim5 trim4 trim3 trim2 trim1 trim0 ramp ramp
Xcomparator vdd vss ramp cell nbias_cmp pbias_cmp cmp comparator

* estimated wire loads
* The bias lines run past all four cells, about 150 um each.
Cw_nbias nbias vss 15f
Cw_pbias pbias vss 15f
Cw_ncas ncas vss 15f
Cw_pcas pcas vss 15f
Cw_pump_n pump_n vss 15f
Cw_pump_p pump_p vss 15f
Cw_store0 store0 vss 2f
Cw_store1 store1 vss 2f
Cw_store2 store2 vss 2f
Cw_store3 store3 vss 2f
Cw_cell cell vss 5f
* The comparator's bias lines run from the bias generator to the comparator alone.
Cw_nbias_cmp nbias_cmp vss 5f
Cw_pbias_cmp pbias_cmp vss 5f
* The inner nodes run from each buffer to its cell, its switch and the mux, about 60 um.
Cw_inner0 inner0 vss 6f
Cw_inner1 inner1 vss 6f
Cw_inner2 inner2 vss 6f
Cw_inner3 inner3 vss 6f
Cw_ramp ramp vss 5f
.ends
