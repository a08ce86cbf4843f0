# Levels bench operating point lost with KLU

## Seen

With `.option klu` in the levels bench, the level run for level 29 at fs stopped with `comparator never tripped at level 29`. Its operating point failed in dynamic gmin stepping, true gmin stepping and source stepping, and the transient operating point that ngspice fell back on had the bias generator off (pbias 1.55 V and the ramp mirror at 1.58 V on 1.62 V), so the ramp never rose. The other 28 levels of the same run converged.

## Cause

Each level run solves a fresh operating point at gmin 1e-15 S. With KLU the Newton iterations from the zero start did not reach the biased state at that input voltage, and the fall-back solution is a valid but wrong state of the self-biased reference. The same operating point, solved with ngspice's default sparse solver, converges in dynamic gmin stepping at every level tried. A single level run took 10.9 s with KLU and 9.8 s without it, so KLU gave no speed here.

## Fix

The levels bench runs without KLU. Its 200 ns step limit on the level runs, which is where the time went, stays.
