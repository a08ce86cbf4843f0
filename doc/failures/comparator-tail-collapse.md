# n pair drain collapse loading the ramp

## Seen

With cascodes on both pairs but the n-pair loads still below the n tail, a free-ramp probe (40 nA into 1.07 pF, cell input at vdd, tt) showed the ramp load rising from 85 fF to 124 fF between 1.15 V and 1.25 V, after a smaller bump of 118 fF at the handover near 0.9 V. The levels testbench gave 3.5 mV INL at tt with a sawtooth in the residuals above the handover.

## Cause

Each n-pair load carried 213 nA while the n tail carried 234 nA. With the cell input at vdd, n2 takes the whole tail, its drain falls until it enters triode, and the tail shifts to n1. The tail node then moves from one Vgs below the cell input to one Vgs below the ramp, and the charge of n1 turning on is drawn from the ramp.

## Fix

The n tail is four fifths of the p tail and each load is 25% above the n tail (160 nA against 128 nA), so an n device can take the whole tail with its drain still in saturation. The free-ramp load is now flat apart from the handover step.
