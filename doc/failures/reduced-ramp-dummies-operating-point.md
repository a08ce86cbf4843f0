# Whole-circuit operating point with the ramp's dummies

## Seen

With the drawn ramp extracted in the memory's benches, the refresh bench at ss started its placement frame from a wrong operating point: dynamic gmin stepping, true gmin stepping and source stepping all failed, and the transient operating point that followed left the bias generator off (pbias 1.53 V at 1.62 V) and the stores near 0.03 to 0.08 V, so the placement read stable store voltages of 1.75 and 2.74 V for codes 20 and 31. The run at 1.98 V and 0 C failed the same way in its refresh frames and stopped with a cell that never tripped the comparator. Setting nodesets on the bias lines and the ramp's gate line, raising itl1 to 3000, changing gminsteps, gminfactor, abstol, reltol, vntol or pivrel, leaving out KLU, and a longer transient operating point (which started the bias generator but did not keep the stores' initial conditions) did not cure it (design-time runs of the placement and refresh decks, their operating points alone).

## Cause

The reduced ramp held two merged dummies whose drain, gate and source are one net: the pfet row's two end dummies on the gate line g (bulk vdd) and the ladder's six end dummies on nref (bulk vss), tied so that the layout comparison drops them. With both groups taken out of the netlist, the same four operating points converged; with those on g alone taken out, the placement deck at 1.62 V converged (the other three were not tried that way); with the ladder's alone taken out, it still failed; and taking out the buffer core's seventeen alone left the two decks at 1.98 V failing. Why these junctions stall Newton was not found; the channel of such a device never conducts, and its junctions add about 5 fF to g, which carries 2 pF, and a few femtofarads to nref, which the bias generator holds.

## Fix

layout/reduce.py leaves out a transistor whose drain, gate and source are one net when given `--dummies`, and the Makefile passes it for the ramp alone (DUMMIES_ramp). The comparator and the buffer core keep their dummies: with the comparator's dummies left out as well, cell 1's reading in the refresh bench at ss moved by 3.1 mV between the first and second frames instead of 1.0 mV, because their junctions sit on the tail nodes. With the ramp's dummies left out, the placement and refresh operating points at ss and at 1.98 V and 0 C converged by true gmin stepping or better.
