# Whole-circuit runs stopped off the corners by abstol

## Seen

The refresh bench at tt with vdd at 1.98 V (`signoff sim signoff/isolevelstore.toml refresh --corner tt --at vdd=1.98`, commit f93845d) stopped in its placement frame at 105.0002 us with `Timestep too small ... trouble with node "vtrim0#branch"`, the last accepted point lying at the end of a falling clock edge. The refresh bench at ss had stopped the same way at 196 us, and the sixteen-cell bank twice.

## Cause

Every bench shares the configuration's abstol of 1e-15 A, which the droop benches need. In a whole-circuit deck the trim sources carry only the femtoamps of the trim switches' gates, and at a clock corner the same matrix carries the milliamps that charge the clock node's 1 pF in 200 ps. The Newton test then could not settle those femtoamp branches, ngspice cut the step to 2.5e-19 s and gave up, and the branch that it named was only the last to fail the test. Even where no run stopped, each time point needed almost six Newton iterations.

## Fix

The whole-circuit decks set abstol to 1e-12 A after the configuration's options. gmin stays at 1e-15 S, so no false leakage is added. On the placement frame that had stopped, taken to 112 us, the change ran through with 20,599 Newton iterations for 7,331 time points, where the original had used 40,422 for 6,938 before it stopped, and both comparator edges of the frame landed within 2 ps and 0.1 uV of ramp of the original's. The two other candidates also ran through: the clock through 1 kOhm took 12,457 time points and moved the edges by 0.7 ns, and Gear integration moved them by 1.0 ns.
