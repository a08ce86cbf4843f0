# Comparator edges in the whole-circuit runs move with the time step

In the first refresh run with every block on transistors, the distances of the cells from their levels changed from frame to frame by 0.2 to 2.0 mV, although the store voltages showed steady steps of about 1 mV. The first frame of cell 0 was also off by more than 1 mV.

Two causes were found. The buffer outputs had an initial condition of their own, equal to the store voltage, so the operating point left each buffer away from its own output and cell 0 was still settling, by up to 14 mV, when it was measured in the first slot. The decks now set only the store voltages. The second cause is numerical. Before a comparator edge the time step is 30 to 180 ns, and with the default reltol of 1e-3 the edge lands where the step falls. On a probe of the first two slots at tt, the distance from the level at default settings differed from a reference run (reltol 1e-5, 5 ns step limit) by 0.01 and 0.46 mV. At reltol 1e-4 both agreed with the reference within 0.01 mV, but the run took 1.75 times as long, and a 20 ns step limit alone still left 0.16 mV.

At the default reltol the refresh bench at ss counted 3 wrong moves, while the store voltages stepped by exactly 0.88 mV toward their levels in every frame. The refresh bench therefore runs its ramp-only run, its placement frame and its five frames at reltol 1e-4. The write bench keeps the default reltol, because its codes are read from the sequencer's own count and every cell lies far from a code boundary when it is read.
