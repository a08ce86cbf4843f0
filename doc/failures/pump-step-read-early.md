# Pump step read before the cell settles

## Seen

The first refresh bench with the error model at tt gave model_error_mv = 0.676 mV against the 1 mV limit. The stores in the transistor run moved by 0.967 mV a pulse for cells 1 (up, 0.71 V) and 2 (down, 1.05 V), while the pump bench, read 1 us after each pulse, gave 0.93 and 0.86 mV at the same voltages. A down pulse alone in the same deck gave 0.90 mV, and so did the same pulse in the whole analog top with static controls, so neither the preceding up pulse nor the shared bias explained all of it.

## Cause

After a pulse the cell's buffer takes some tens of microseconds to bring `follow` back onto the store. Meanwhile the idle pump devices, whose sources sit at `follow`, see a few millivolts of drain-source voltage and move the store by a further 0.05 to 0.08 mV. The refresh run measures the store a frame later, after this tail. The bench also gave the down pulse 4 us after the up pulse, inside its tail.

## Fix

The pump bench and the model's pump runs give the down pulse 100 us after the up pulse and read each step 90 us after its pulse. At tt this gives 0.968 mV up at 0.71 V and 0.968 mV down at 1.05 V, within 0.01 mV of the refresh run. The pump bench's steps rose by 4 to 13% (0.85 to 1.00 mV at tt), and its run took 38 s instead of 29 s.
