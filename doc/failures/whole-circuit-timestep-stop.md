# Whole-circuit run stopped by a time step too small

## Seen

The refresh bench at ss stopped at 196 us with `Timestep too small ... trouble with node "vtrim0#branch"`, at the end of cell 3's first slot, shortly after its comparator tripped at level 31 and the ramp reached the top of its range. It stopped at the same point in two CI runs of the same commit, while the other nine refresh and write runs of each ran through. Copies of the deck behaved differently with small changes that should not matter: stopped at 200 us, or run with ngspice's own threads, or with a 100 ns step limit, they went past 196 us; with the trim pins tied straight to the rails (and ngspice's threads) the copy stopped at 195 us, now naming `vlogic#branch`.

## Cause

Not found at the time, and later traced to the abstol of 1e-15 A that every bench shared (the failure note on whole-circuit runs stopped by abstol). The stop depends on the exact sequence of time steps, which the stop time, the thread count and the step limit all change, and it lies where the comparator output has just risen and the ramp flattens at the top of its range at 1.62 V.

## Fix

The refresh bench integrates its five frames with Gear, which took 18% more iterations on the 55 us probe of the bench clock and moved no comparator edge by more than 1 ns. A first fix repeated any run that stopped this way once with Gear, and in the CI run of commit e2f65ae the repeat of the ss run went through its five frames with no wrong move and 0.85 mV of final error. That fix was dropped, because a run whose log holds an ngspice error is void whatever follows it, so the bench must not stop at all. The trim search and the placement frame of the refresh bench, and the write and powerup benches, which never stopped, keep the trapezoidal rule. With Gear, `signoff sim signoff/isolevelstore.toml refresh` at all five corners ran through with no wrong move and a final error of 0.61 to 0.96 mV, and its five frames took 1395 to 1455 s against 1428 to 1451 s with the trapezoidal rule in the CI run.

Once every whole-circuit deck carried its own abstol of 1e-12 A, the five frames went back to the trapezoidal rule. The refresh bench then ran through at all five corners and at each of them with 1.98 V and 0 C, with no wrong move and a final error of 0.24 to 0.71 mV (design-time runs of `signoff sim signoff/isolevelstore.toml refresh --corner C` on the sources with the reduced extraction), and at ss the frames took 195 s against 272 s with Gear.
