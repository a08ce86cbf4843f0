# Pump ratio close to its limit under mismatch

The first pump devices were W=1 L=4, as the bias block's first cut assumed. The pump bench with 10 mismatch samples at tt, run with a stand-in follower in place of the buffer, gave an up/down ratio from 0.85 to 1.43 (sigma 0.13), close to the 1.5 limit, and steps from 0.72 to 1.47 mV.

The pump current is set by one nfet and one pfet of 4 um² each in weak inversion, where a threshold offset of a few millivolts moves the current by tens of percent. The bias diodes are 32 or more devices in parallel and add little to the spread.

The pump devices and the bias diodes were lengthened to L=16, which quarters the relative current spread's variance. The same run then gave a ratio from 0.90 to 1.23 and steps from 0.69 to 1.22 mV.
