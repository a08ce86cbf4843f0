# Comparator slowed by a saturated summing node

## Seen

The first folded-cascode comparator summed both pairs into `y2` with the p pair drains tied straight to the summing nodes. The probe deck gave delays of 500 ns to 650 ns at every corner and a delay spread of 107 ns to 131 ns over the level range.

## Cause

While the ramp is below the cell, the full tail difference pulls `y2` to about 0.04 V to 0.14 V, and after the crossing the same current has to lift it to the gain stage trip near 0.5 V. The p pair drains on `y2` also gave the p levels a head start through channel-length modulation, so the two halves of the level range had different delays. Part of the replica sink current stayed on above the handover because the replica feed ran at a larger drain voltage than the tail.

## Fix

Both pairs now feed cascode sources (`fa` and `fb`), and `y2` sees only the two cascode drains, a clamp and a 1x1 um gain device. The clamp holds `y2` about 0.15 V below the trip while the output is low. The replica loses 20% more current than it is fed at full steering, so the sinks are off above the handover. The levels testbench now gives delays of 160 ns to 184 ns and a delay spread of 18 ns to 29 ns over the corners.
