# Refresh frames held off by a wrapped count with 16 cells

## Seen

With 16 cells, back-to-back writes in the logic bench left the other cells without a refresh frame for 15.9 ms, against the bound of 2 ms. The write of a cell from code 0 to 31 ran to its end without a frame, and the bench reported 104350 mismatches against the reference model in that case alone.

## Cause

The count of clocks since the start of the last frame was 11 bits wide. With a frame of 800 clocks, the ninth write step ends at clock 1969, and the test for one more step, 1969 + 1 + 130 = 2100, wrapped to 52, so every step fit. With four cells the largest sum is 2020, which fits in 11 bits, so the fault showed only at 16 cells.

## Fix

The count and the bound are 12 bits wide. The longest gap from one frame's start to the next is now 1970 us with 16 cells and 1890 us with 4.
