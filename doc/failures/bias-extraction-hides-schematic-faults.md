# Bias generator extracted: two planted faults no longer caught

## Seen

With the bias generator's `layout` key in the memory's configuration, so that every bench simulated its extraction (CI run of commit ea5065b), the planted faults pump_diode_multiplier (the pump gate diode with 8 copies instead of 32) and pump_mirror_length (the pfet pump gate mirror at L=1.6 instead of 16) were not caught: "no item of spec:step went from pass to fail" and "no item of spec:write_loss went from pass to fail". The same run lost the refresh bench's operating point at fs (see the note on that operating point) and took 464.8 CPU-minutes against 253.8 for commit 43240c0.

## Cause

Both faults patch spice/bias.spice. Once the block is drawn, the benches simulate the netlist extracted from build/gds/bias.gds, which the patch does not touch, so the slip never reaches a simulation. Rebuilding the layout with the patch does not help either: layout/bias.py draws XMpnd and XMppm as one interdigitated array of equal fingers, 32 of each, and stops with a size error on 8 copies or on unequal lengths. The extraction has 211 devices (48 dummies, 96 pump-gate fingers) against 55 instances in the schematic, where each m=32 device is evaluated once, which is where the run time went.

## Fix

The pump nfet rows now follow the schematic's copy counts and lengths. layout/bias.py lays the two-finger units of XMpnd and XMppm in rows of four, each next unit of the device furthest behind its share, which gives the same checkerboard as before for 32 and 32 (KLayout's LayoutDiff found the drawing unchanged), and every finger is drawn at its own device's length. Both fault entries rebuild the layout (`build = "make layout"`), so the slip reaches the drawing and the extraction. With the patches applied, the drawn bias generator passed DRC and LVS against the patched schematic (15173 um2 with 8 copies), and `signoff run signoff/isolevelstore.toml --only faults` caught both with the bias generator extracted: step 3.26 to 4.58 mV against at most 2 mV, and write_loss 1.6 against at least 9 (-log10 per write) at ff (design-time run in build/t_faults). The memory's benches simulate the extraction again.
