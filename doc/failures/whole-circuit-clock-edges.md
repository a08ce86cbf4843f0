# Bench clock edges lost without the kit buffer

## Seen

To save CPU time, the whole-circuit bench clock was driven straight onto `clk` from its PULSE source, without the 1 kOhm and the kit buffer. On a 55 us probe of the refresh stimulus at tt, ngspice then had no time point at the end of 9 of the 55 rising edges. It stepped 20 ns on from the start of each of them, so the bridge passed those edges to the sequencer about 20 ns late, and one `dec0` pulse ended 19 ns late. A plain deck with the same source into 1 MOhm shows the fault alone: 47 of 1000 rising edges over 1 ms, always the same ones (31.5, 34.5, 36.5 us and so on).

Two other clocks broke in the same probe. A 1 MHz sine squared by the kit buffer moved the clock edges by up to 18 ns, because the buffer's threshold is not at half vdd and the sine is slow there. It also made the Icarus shim report a time reversal, which the benches treat as a failed run, and it cost 8% more transient iterations than the PULSE clock. A clock of tanh-shaped edges from a behavioural source, with no breakpoints at all, was stepped over: ngspice took steps of 100 ns and more across its edges, and the sequencer saw them up to 90 ns late.

## Cause

ngspice 45 sets each PULSE breakpoint at the time point of the one before. At the start of a period the floor() of the elapsed periods sometimes comes out one short, the source then asks for a breakpoint at the present time, and the end of the rising edge is never requested. With the kit buffer on `clk`, the buffer's own truncation error kept the steps short through every edge and hid the fault.

d_cosim cannot abandon a time step. Without a breakpoint at each clock edge, a step can be rejected after Icarus has advanced, and Icarus is then asked to go back in time. A smooth clock has no breakpoints, and the truncation error does not find an edge that lies inside one step: the tanh clock alone into 1 pF was still crossed in steps of 200 ns.

## Fix

The bench keeps the PULSE source, with 200 ps edges, and puts 1 pF on `clk`. With the capacitor, the first step after the start of an edge is far shorter than the edge (27 ps on a 2 ns edge), so the next time point falls inside the edge and the source requests the missing breakpoint from there. With it, the plain deck hit all 5598 clock corners in 1.4 ms, against 198 missed with the 1 MOhm load, and the probe hit all 219 of its own. Never take the capacitor off `clk`, and never drive the bench clock from a source without breakpoints.
