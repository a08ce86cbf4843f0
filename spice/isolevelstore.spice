* IsoLevelStore analog top
.subckt isolevelstore vdd vss iref out0 out1 out2 out3 inc0 inc1 inc2 inc3 dec0 dec1 dec2 dec3
+ sel0 sel1 sel2 sel3 ramp_reset trim6 trim5 trim4 trim3 trim2 trim1 trim0 cmp

* bias
Xbias vdd vss iref nbias pbias ncas pcas pump_n pump_p bias

* storage cells and their buffers
Xcell0 vdd vss pump_n pump_p inc0 dec0 out0 store0 storage_cell
Xcell1 vdd vss pump_n pump_p inc1 dec1 out1 store1 storage_cell
Xcell2 vdd vss pump_n pump_p inc2 dec2 out2 store2 storage_cell
Xcell3 vdd vss pump_n pump_p inc3 dec3 out3 store3 storage_cell
Xbuffer0 vdd vss store0 out0 nbias pbias ncas pcas buffer
Xbuffer1 vdd vss store1 out1 nbias pbias ncas pcas buffer
Xbuffer2 vdd vss store2 out2 nbias pbias ncas pcas buffer
Xbuffer3 vdd vss store3 out3 nbias pbias ncas pcas buffer

* shared quantizer
Xmux vdd vss out0 out1 out2 out3 sel0 sel1 sel2 sel3 cell mux
Xramp vdd vss iref ramp_reset trim6 trim5 trim4 trim3 trim2 trim1 trim0 ramp ramp
Xcomparator vdd vss ramp cell nbias pbias cmp comparator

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
Cw_ramp ramp vss 5f
.ends
