# Droop under mismatch set by the idle pfet

With W=0.5 L=18 pump devices, the hold bench met the droop row at every corner (10 mV/s at most at 70 C). With 10 mismatch samples at sf and 70 C, one sample reached 194 mV/s at 1.46 V, against the 200 mV/s limit. Its buffer output lay 2.4 mV below its input.

The idle pfet conducts from `follow` to `store` in proportion to that error. A simple weak-inversion estimate gives 125 pA × exp(-0.16 V / Ut) × (error / Ut), or about 18 fA per mV at 70 C. The kit's narrow pfets show a weaker dependence on the source-to-well voltage than that estimate, so the idle channel conducted about 69 fA per mV at W=0.5, four times the estimate. The ratio of idle to active current falls with width, while the drain junctions grow with it. At W=1 the same sample passes 51 fA per mV.

The pump devices are now W=1 L=16. The worst of the 10 samples at sf gives 114 mV/s, and the droop without mismatch rises from 10 to 29 mV/s because the wider drains leak 30 fA more net current. The stretch goal of 20 mV/s is missed for that reason. The pump pfet was later shortened to L=8 for supply steps, and its drain was lengthened so that the two drains' leakages cancel, which meets the stretch goal (Droop stretch missed by the drains' net leakage). A high-threshold pfet (pfet_01v8_hvt) at W=0.5 showed an idle ratio close to the estimate in a probe run, but the specification names pfet_01v8 for the pump.
