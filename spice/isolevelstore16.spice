* IsoLevelStore sixteen-cell bank
.subckt isolevelstore16 vdd vss iref
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
+ inc0 inc1 inc2 inc3 inc4 inc5 inc6 inc7 inc8 inc9 inc10 inc11 inc12 inc13 inc14 inc15
+ dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7 dec8 dec9 dec10 dec11 dec12 dec13 dec14 dec15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ ramp_reset trim6 trim5 trim4 trim3 trim2 trim1 trim0 cmp

* bias
Xbias vdd vss iref nbias pbias ncas pcas pump_n pump_p bias

* storage cells and their buffers
Xcell0 vdd vss pump_n pump_p inc0 dec0 out0 store0 storage_cell
Xcell1 vdd vss pump_n pump_p inc1 dec1 out1 store1 storage_cell
Xcell2 vdd vss pump_n pump_p inc2 dec2 out2 store2 storage_cell
Xcell3 vdd vss pump_n pump_p inc3 dec3 out3 store3 storage_cell
Xcell4 vdd vss pump_n pump_p inc4 dec4 out4 store4 storage_cell
Xcell5 vdd vss pump_n pump_p inc5 dec5 out5 store5 storage_cell
Xcell6 vdd vss pump_n pump_p inc6 dec6 out6 store6 storage_cell
Xcell7 vdd vss pump_n pump_p inc7 dec7 out7 store7 storage_cell
Xcell8 vdd vss pump_n pump_p inc8 dec8 out8 store8 storage_cell
Xcell9 vdd vss pump_n pump_p inc9 dec9 out9 store9 storage_cell
Xcell10 vdd vss pump_n pump_p inc10 dec10 out10 store10 storage_cell
Xcell11 vdd vss pump_n pump_p inc11 dec11 out11 store11 storage_cell
Xcell12 vdd vss pump_n pump_p inc12 dec12 out12 store12 storage_cell
Xcell13 vdd vss pump_n pump_p inc13 dec13 out13 store13 storage_cell
Xcell14 vdd vss pump_n pump_p inc14 dec14 out14 store14 storage_cell
Xcell15 vdd vss pump_n pump_p inc15 dec15 out15 store15 storage_cell
Xbuffer0 vdd vss store0 out0 nbias pbias ncas pcas buffer
Xbuffer1 vdd vss store1 out1 nbias pbias ncas pcas buffer
Xbuffer2 vdd vss store2 out2 nbias pbias ncas pcas buffer
Xbuffer3 vdd vss store3 out3 nbias pbias ncas pcas buffer
Xbuffer4 vdd vss store4 out4 nbias pbias ncas pcas buffer
Xbuffer5 vdd vss store5 out5 nbias pbias ncas pcas buffer
Xbuffer6 vdd vss store6 out6 nbias pbias ncas pcas buffer
Xbuffer7 vdd vss store7 out7 nbias pbias ncas pcas buffer
Xbuffer8 vdd vss store8 out8 nbias pbias ncas pcas buffer
Xbuffer9 vdd vss store9 out9 nbias pbias ncas pcas buffer
Xbuffer10 vdd vss store10 out10 nbias pbias ncas pcas buffer
Xbuffer11 vdd vss store11 out11 nbias pbias ncas pcas buffer
Xbuffer12 vdd vss store12 out12 nbias pbias ncas pcas buffer
Xbuffer13 vdd vss store13 out13 nbias pbias ncas pcas buffer
Xbuffer14 vdd vss store14 out14 nbias pbias ncas pcas buffer
Xbuffer15 vdd vss store15 out15 nbias pbias ncas pcas buffer

* shared quantizer
Xmux vdd vss out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 cell mux16
Xramp vdd vss iref ramp_reset trim6 trim5 trim4 trim3 trim2 trim1 trim0 ramp ramp
Xcomparator vdd vss ramp cell nbias pbias cmp comparator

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
Cw_cell cell vss 5f
Cw_ramp ramp vss 5f
.ends
