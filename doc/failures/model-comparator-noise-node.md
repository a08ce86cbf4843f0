# Comparator noise taken at the wrong node

## Seen

The first model bench at tt found the comparator's trip point by bisecting the input on the operating point of `out`, then ran `.noise` at `out`. At two of the three cell voltages the output sat at 0.095 V and 0.03 V after 26 bisections, on the flank of the output inverter, and the bench stopped on its own check that the output lies near mid-supply. Taking the noise at y2, the folded cascode's output, instead gave a gain of only 7.5 from the input and input noise of 560 to 2263 uV, far above the 108 to 214 uV read at `out`.

## Cause

A DC sweep of the input at 0.88 V showed the gain stage output `z` swinging 1.4 V over 2 mV of input (a gain of about 700), and `out` switching within 80 uV, too narrow for an operating point to land in reliably. The y2 clamp holds y2, so the voltage gain is made after it and the noise at y2 is mostly the clamp's own.

## Fix

The bisection still uses `out` to find the trip, and the noise is taken at `z`, which at the trip sits at the inverters' threshold in its 2 mV wide linear range. Referred to the input, `z` gave 108.6, 198.1 and 214.3 uV at 0.30, 0.88 and 1.46 V, the same as `out` where `out` had gain, since the inverters add nothing referred to the input. The bench checks that `z` lies off both rails and that the gain is above 10.
