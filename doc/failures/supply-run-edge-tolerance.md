# Supply-step run judging a store against a stable point taken at the default chgtol

## Seen

In the CI run of commit f9acfc6 the whole-circuit supply run at tt counted one wrong move (`supply_wrong_moves` 1 against 0): after both supply steps, at 1466.5 us on 1.98 V, cell 0 (code 0) was pulsed down while its store lay at 296.247 mV, 1.41 mV below the stable point of level 0 that the placement frame at 1.98 V had given (297.661 mV), with a median step of 0.937 mV. The codes read back right and the write ended on its code. The ramp of that frame put the cell only 0.87 mV below level 0, inside one step, and the run of the same bench on the commit before, whose buffer differed only in its pfet output gate's capacitor to vdd, counted no wrong move.

## Cause

The judge compares a store in the main run with a stable point from another run, the placement frame, so an error in either run's comparator edge enters it in full. At ngspice's default chgtol the comparator's edge is integrated coarsely (design review R55: up to 0.58 mV of ramp at tt). With chgtol 1e-16 in the placement frame the stable point of level 0 at 1.98 V moved by 0.64 mV, to 297.017 mV, which puts the same store 0.77 mV below it, inside one step (design-time run on the same sources). Near its level, a cell's decision can thus turn on less than a step, which the judge read as a wrong move.

## Fix

The bench runs its placement frames and its main run at chgtol 1e-16, as R55 asks of a row that compares edges across runs. The main run then takes about twice as long (about 4 minutes instead of 2).
