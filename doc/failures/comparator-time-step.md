# Comparator delay that moved with the time step

## Seen

The first levels testbench used a 10 ns maximum step and the default reltol. At tt the 32 comparator delays came in steps of about 10 ns (263, 273, 279 and 288 ns), and with a 100 ns step the delay spread read 111 ns against 31 ns at 10 ns. The run took 107 CPU seconds, above the 90 s that one corner may take.

## Cause

With reltol at 1e-3 the slow rise of the summing node `x` is integrated coarsely, and the comparator edge lands on the time grid instead of where the circuit puts it. Most of the CPU time went into the clock, whose two edges per microsecond each force short steps in its kit buffer.

## Fix

The testbench sets reltol to 1e-4. With a 50 ns maximum step the delays then agree within 3 ns with a run at a 20 ns step, and on a comparator probe a 20 ns step agrees within 1.2 ns with a 2 ns step. The free ramp keeps the full clock, and each level run replaces it by the one rising edge that it measures. A run now takes 23 to 40 CPU seconds per corner.
