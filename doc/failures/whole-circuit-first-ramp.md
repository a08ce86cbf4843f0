# First ramp of a whole-circuit run off by a level

## Seen

With the trimmed ramp, the refresh bench at tt counted 3 wrong moves and an error of 37.3 mV: cell 0, placed on level 0, settled on level 1. Its placement frame had measured it against a first ramp whose level 0 lay at 334.9 mV, where every later ramp of the run put it at 301.7 mV. The write bench failed at the same corner, because cell 0 started a level too high and its write took 1 ms.

## Cause

The sequencer's outputs are unknown at the operating point, so `ramp_reset` was not asserted there and the ramp settled at vdd. The charging source then sat in triode, and when the reset pulled the ramp down, the channel charge of its eight W=4 L=20 devices moved the mirror gate, which needs some 10 us to recover. The first ramp ran fast, and the cell in slot 0 was measured against it.

## Fix

Every whole-circuit deck sets the ramp to 0 V at the operating point (`.ic`), as the levels bench's own reset does. A 60 us probe at tt then gave level 0 at 300.6 mV on the first ramp, the value of the later ones.
