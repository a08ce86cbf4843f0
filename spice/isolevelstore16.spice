* IsoLevelStore sixteen-cell bank
.subckt isolevelstore16 vdd vss iref
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
+ line_on0 line_on1 line_on2 line_on3 line_on4 line_on5 line_on6 line_on7 line_on8 line_on9 line_on10 line_on11 line_on12 line_on13 line_on14 line_on15
+ line_clamp0 line_clamp1 line_clamp2 line_clamp3 line_clamp4 line_clamp5 line_clamp6 line_clamp7 line_clamp8 line_clamp9 line_clamp10 line_clamp11 line_clamp12 line_clamp13 line_clamp14 line_clamp15
+ line_soft0 line_soft1 line_soft2 line_soft3 line_soft4 line_soft5 line_soft6 line_soft7 line_soft8 line_soft9 line_soft10 line_soft11 line_soft12 line_soft13 line_soft14 line_soft15
+ inc0 inc1 inc2 inc3 inc4 inc5 inc6 inc7 inc8 inc9 inc10 inc11 inc12 inc13 inc14 inc15
+ dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7 dec8 dec9 dec10 dec11 dec12 dec13 dec14 dec15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ ramp_reset trim6 trim5 trim4 trim3 trim2 trim1 trim0 cmp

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
Xchannel4 vdd vss pump_n pump_p nbias pbias ncas pcas inc4 dec4 line_on4 line_soft4 line_clamp4 store4 inner4 out4
+ channel
Xchannel5 vdd vss pump_n pump_p nbias pbias ncas pcas inc5 dec5 line_on5 line_soft5 line_clamp5 store5 inner5 out5
+ channel
Xchannel6 vdd vss pump_n pump_p nbias pbias ncas pcas inc6 dec6 line_on6 line_soft6 line_clamp6 store6 inner6 out6
+ channel
Xchannel7 vdd vss pump_n pump_p nbias pbias ncas pcas inc7 dec7 line_on7 line_soft7 line_clamp7 store7 inner7 out7
+ channel
Xchannel8 vdd vss pump_n pump_p nbias pbias ncas pcas inc8 dec8 line_on8 line_soft8 line_clamp8 store8 inner8 out8
+ channel
Xchannel9 vdd vss pump_n pump_p nbias pbias ncas pcas inc9 dec9 line_on9 line_soft9 line_clamp9 store9 inner9 out9
+ channel
Xchannel10 vdd vss pump_n pump_p nbias pbias ncas pcas inc10 dec10 line_on10 line_soft10 line_clamp10 store10 inner10 out10
+ channel
Xchannel11 vdd vss pump_n pump_p nbias pbias ncas pcas inc11 dec11 line_on11 line_soft11 line_clamp11 store11 inner11 out11
+ channel
Xchannel12 vdd vss pump_n pump_p nbias pbias ncas pcas inc12 dec12 line_on12 line_soft12 line_clamp12 store12 inner12 out12
+ channel
Xchannel13 vdd vss pump_n pump_p nbias pbias ncas pcas inc13 dec13 line_on13 line_soft13 line_clamp13 store13 inner13 out13
+ channel
Xchannel14 vdd vss pump_n pump_p nbias pbias ncas pcas inc14 dec14 line_on14 line_soft14 line_clamp14 store14 inner14 out14
+ channel
Xchannel15 vdd vss pump_n pump_p nbias pbias ncas pcas inc15 dec15 line_on15 line_soft15 line_clamp15 store15 inner15 out15
+ channel

* shared quantizer
Xmux vdd vss inner0 inner1 inner2 inner3 inner4 inner5 inner6 inner7 inner8 inner9 inner10 inner11 inner12 inner13 inner14 inner15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 cell mux16
Xramp vdd vss iref ramp_reset trim6 trim5 trim4 trim3 trim2 trim1 trim0 ramp ramp
Xcomparator vdd vss ramp cell nbias_cmp pbias_cmp cmp comparator

* estimated wire loads
* The bias lines run past all sixteen cells, about 600 um each.
Cw_nbias nbias vss 60f
Cw_pbias pbias vss 60f
Cw_ncas ncas vss 60f
Cw_pcas pcas vss 60f
Cw_pump_n pump_n vss 60f
Cw_pump_p pump_p vss 60f
Cw_store0 store0 vss 2f
Cw_store1 store1 vss 2f
Cw_store2 store2 vss 2f
Cw_store3 store3 vss 2f
Cw_store4 store4 vss 2f
Cw_store5 store5 vss 2f
Cw_store6 store6 vss 2f
Cw_store7 store7 vss 2f
Cw_store8 store8 vss 2f
Cw_store9 store9 vss 2f
Cw_store10 store10 vss 2f
Cw_store11 store11 vss 2f
Cw_store12 store12 vss 2f
Cw_store13 store13 vss 2f
Cw_store14 store14 vss 2f
Cw_store15 store15 vss 2f
* The inner nodes run from each buffer to its cell, its switch and the mux, about 60 um.
Cw_inner0 inner0 vss 6f
Cw_inner1 inner1 vss 6f
Cw_inner2 inner2 vss 6f
Cw_inner3 inner3 vss 6f
Cw_inner4 inner4 vss 6f
Cw_inner5 inner5 vss 6f
Cw_inner6 inner6 vss 6f
Cw_inner7 inner7 vss 6f
Cw_inner8 inner8 vss 6f
Cw_inner9 inner9 vss 6f
Cw_inner10 inner10 vss 6f
Cw_inner11 inner11 vss 6f
Cw_inner12 inner12 vss 6f
Cw_inner13 inner13 vss 6f
Cw_inner14 inner14 vss 6f
Cw_inner15 inner15 vss 6f
Cw_cell cell vss 5f
* The comparator's bias lines run from the bias generator to the comparator alone.
Cw_nbias_cmp nbias_cmp vss 5f
Cw_pbias_cmp pbias_cmp vss 5f
Cw_ramp ramp vss 5f
.ends
