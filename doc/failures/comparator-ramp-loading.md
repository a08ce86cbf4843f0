# Comparator input pairs bending the ramp

## Seen

A folded-cascode comparator with an lvt p pair of 32 um² a side and an n pair of 16 um² a side gave a level INL of 3.4 mV at tt and 3.5 mV at ff without mismatch, against 0.9 mV for the old comparator (scratch levels testbench with the ramp capacitor scaled to 37.5 mV a level). The residuals rose along the p-pair levels and dropped by about 4 mV at the handover. Per level, the ramp at the clock edge lay 0.1 mV below the free-ramp value below the handover and 2.6 mV to 3.1 mV below it above the handover. Making the n pair longer at the same area made it worse (5 mV at W=2 L=2, 7 mV at W=1 L=4).

## Cause

The ramp feeds the gates of p1 and n1 directly, so their gate charge comes out of the 1.07 pF ramp capacitor. Two effects depend on the handover:

- Below the handover p1 carries the tail and its source follows the ramp, which bootstraps its gate-source capacitance. Above it the tail node is held by the steering device, and the ramp sees 6 fF to 8 fF more, so the level spacing is about 1% smaller there.
- In the free ramp, which sets the level inputs, the cell input sits at vdd and n1 stays off with its source near 1.35 V. In a level run its source sits one Vgs below the level and n1 turns on as the ramp reaches the cell, drawing about 3.5 fC (16 um²) that the free ramp never drew. The charge follows the gate-source capacitance of the device in weak to moderate inversion, so it grows with gate area and with L.

## Fix

The n pair is now two W=2 L=2 units a side (8 um²), and the p pair keeps its well on vdd. Two W=4 L=1 units drew less charge (1.8 mV in place of 3.0 mV at tt) but loaded the cell input with 106 fF at 1.46 V at ss, above the 100 fF budget, so the narrower units were kept. Without mismatch the level INL is 2.3 mV to 3.5 mV over the corners. Because the same loading grows with pair area, the 1.2 mV per-pair budget can't be reached by area alone while the ramp drives the gates directly.
