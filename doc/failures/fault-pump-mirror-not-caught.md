# Planted pump fault no longer caught

## Seen

In the CI run of commit ef96b2b the planted fault pump_mirror_length, which drew the mirror of the pfet pump gate line at half its length, left write_loss met at every corner, so signoff reported that no item of spec:write_loss went from pass to fail. Before the end of a write changed to three settling pulses, the same fault had given write_loss_nlog10 of 1.6 to 6.6 in design-time runs.

## Cause

The fault doubles every up step to about 2 mV. The old end of a write, one whole pulse after the first match, then carried a cell past the far half of its level, but the three settling pulses follow q and end near the level whatever the step, so a doubled step no longer loses writes (the error model gives 16.5 with steps of 2 mV).

## Fix

The fault now draws the mirror at a tenth of its length (1.6 um for 16 um), a slip of one decimal place, so every up step grows to about 4.6 mV. At tt the model bench then gave write_loss_nlog10 = 2.5 against at least 9, and slip_nlog10 fell from 84.9 to 18.6. The design was not changed.
