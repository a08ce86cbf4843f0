# Upper half of code 31 read as a timeout

## Seen

In the logic bench, a write of code 31 to a cell 3 mV above level 31 gave two writing pulses down, where the reference model raised `wr_done` with no pulse. A write from 1.75 V to code 31 raised `wr_done` with the cell at 1.4428 V, which is in code 30. Both failed at 4 and at 16 cells.

## Cause

The capture flag passed through two synchronizer stages before the decision at slot clock 46. A comparator edge after the rising edge at slot clock 44 therefore reached the decision too late, and the slot read as a timeout. Level 31 lies at slot clock 44, so the upper half of code 31 was lost. In refresh this is harmless, because a timeout also steps down and reads 31. In write mode a timeout never matches code 31, so a write from above matched only in the lower half of the code, and the extra pulse then moved the cell up to 20δ below level 31. At δ of 1 mV and more that is past the code boundary, and refresh settles the cell on level 30.

## Fix

The flag has one stage, sampled at slot clock 45 and read at the decision a whole clock later, which leaves 1 us for a metastable sample to resolve. Edges up to slot clock 45 now count. An edge between slot clocks 45 and 46 lies above code 31, where a timeout gives the same direction, code and match. Both cases pass at 4 and 16 cells.
