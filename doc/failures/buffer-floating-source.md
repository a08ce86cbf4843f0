# Phase-margin dip where the input pairs hand over

With a floating current source (copies of XMabp and XMabn) in the left summing branch, the loop bench showed a narrow dip in phase margin where the current switch hands the tail to the nfet pair: 55.6 degrees at 0.65 V at tt, 55.0 degrees at 0.65 V at ff and 59.3 degrees at 0.60 V at sf, against 66 degrees or more on either side.

The left branch current falls by half the nfet pair current as the input rises. Near the hand-over it dropped to the saturation current of the nfet copy, so the pfet copy was nearly off and the node `top_l` became a high impedance. Its small-signal gain from `inn` rose from 2 to 39, which placed a pole in the mirror path close to the unity-gain frequency.

The nfet copy was removed. The left branch now passes through the pfet level shift (XMfp) alone, so `top_l` is always the low-impedance source of a conducting device. The dip disappeared and the lowest margin at tt rose to 67 degrees with the design of that time.
