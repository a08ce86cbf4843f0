# Refresh bench at fs: an operating point that failed gmin stepping

## Seen

In the CI run of commit ea5065b the refresh bench at fs stopped with "cell 0 never tripped the comparator in the ramp at 5.5012e-06 s". Its transient's operating point had failed dynamic gmin stepping, true gmin stepping and source stepping, and ngspice's transient operating point that followed started the run with the stores at 22 to 42 mV instead of their initial conditions (0.30 to 1.45 V) and the comparator output high. The same deck with the stores' initial conditions moved by a few microvolts found its point or failed again: in twelve such variants cut down to 30 ns (design-time runs in a scratch folder), two failed.

## Cause

The whole-circuit operating point at 1.62 V and 0 C on the fs process has nodes that only leakage holds: with the ramp at its reset the comparator's steering device is off, so its n tail diode `sd` and the n tail `tn` carry femtoamperes, and each line switch's `hold_mid` lies between two off pfets. Their voltages follow gmin (sd at 0.148, 0.085 and 0.028 V for gmin of 1e-12, 1e-13 and 1e-14 S), and the last gmin step down to the configuration's 1e-15 S did not converge within ngspice's default 100 iterations (itl1). Giving sd, tn and hold_mid 100 GOhm each to vss let the point converge, which showed where the trouble was, but that would have changed the circuit.

## Fix

The whole-circuit decks raise itl1 to 1000 in their own options line. In the same twelve variants none failed, and dynamic gmin stepping converged at its first attempt, with 3,700 to 4,500 iterations in all in the eight that counted them against 3,400 to 8,800 at the default. itl1 bounds only the iterations of an operating point, so a point that converges is the same point.
