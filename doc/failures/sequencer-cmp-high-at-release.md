# A cell at 0 V after power-up pumped down

## Seen

Two-frame whole-circuit runs from stores of 0, 0.9, 1.55 and 1.7 V at tt, ss and ff pulsed `dec` on the 0 V cell in each frame, so it stayed at 0 V, and a write from it would have ended in `wr_error`.

## Cause

At 0 V the cell lies below the ramp's start, and the comparator can already be high when the ramp is released. No rising `cmp` then comes, the slot reads as a timeout, and a timeout counts as above code 31.

## Fix

The sequencer samples `cmp` on the clock edge that releases the ramp. Already high counts as below code 0, which steps up in refresh and in write mode and never matches a written code. The powerup bench starts cells at 0 V, at the buffer floor, above level 31 and near vdd, and at tt it pulsed every cell toward the level range in both frames.
