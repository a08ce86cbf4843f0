# Whole-circuit run stopped by a time step too small

## Seen

In a CI run, the refresh bench at ss stopped at 196 us with `Timestep too small ... trouble with node "vtrim0#branch"`, at the end of cell 3's first slot, shortly after its comparator tripped at level 31 and the ramp reached the top of its range. The other nine refresh and write runs of that CI run ran through. The same deck, started again by hand while the CI run was still going, passed 196 us and ran on. A copy with its trim pins tied straight to the rails stopped at 195 us in the same slot, now naming `vlogic#branch`, and copies stopped at 200 us, with and without KLU, ran through.

## Cause

Not found. The stop does not repeat from one start of the same deck to the next, so it depends on something outside the deck, most likely the order in which the Icarus co-simulation and the analog steps meet. It lies where the comparator's output has just risen and the ramp flattens at the top of its range at 1.62 V, and where a few time steps are cut short at a clock edge.

## Fix

A whole-circuit run that ngspice stops with a time step too small is started once more with Gear integration, which cost 18% more iterations on the 55 us probe and moved no comparator edge by more than 1 ns. The first log is kept as first_run.log beside the second. Any other error, or a second stop, still fails the bench.
