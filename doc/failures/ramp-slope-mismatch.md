# Ramp slope scattered by mismatch and by the corner

## Seen

Ten mismatch samples of the levels bench at tt gave a level spacing of 29.0 to 42.6 mV, and ramp-only runs gave 31.8 mV at ss and 42.6 mV at ff, against 37.5 mV. At ss the levels stopped at 1.24 V, and on a part with a steep ramp level 31 lay above what the buffer can hold on 1.62 V.

## Cause

The ramp current came from the pbias line, so its chain ran from the W=1 L=2 reference diode through the pbias diode to a stack of W=2 L=2 sources, all in weak inversion, where a threshold offset moves the current by several percent a millivolt. The sources were written with m=9, which gives every copy the same mismatch draw, so the stack did not average. The MIM density adds its ±11.5% cap corner on top, which no sizing removes.

## Fix

The reference diode is now four separate units of four W=2 L=20 in series, and the ramp copies one unit into its own mirror of eight parallel W=4 L=10 pfets. Forty-sample runs of that chain at tt gave 0.78% at 1 sigma. An M-2M ladder of seven bits adds up to one more unit under the trim pins, so the ramp current runs from one to two units (25 to 50 nA) in steps of 0.5% of the mid-scale current, and each bench finds its own code. The trim searches at tt, ss, ff, sf and fs then chose codes 63, 97, 36, 58 and 75 of 127.
