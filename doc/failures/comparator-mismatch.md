# Comparator offset step under mismatch

## Seen

With W=2 input pairs and mirrors, the levels testbench with three mismatch samples at tt (`signoff sim signoff/isolevelstore.toml levels --samples 3`) gave inl_mv of 7.1, 7.8 and 19.2 mV, against 0.96 mV without mismatch. In the worst sample the comparator delay was -768 ns on the levels below 0.85 V and +635 ns above 1.0 V, an offset step of about 46 mV at the handover between the input pairs.

## Cause

The pairs and mirrors work in weak inversion, where a threshold mismatch refers to the input almost one to one. Below the handover the offset contains the p pair and the four folding mirror devices (1.0 and 1.3 mV per mV), above it only the n pair. The shared summing mirrors also count 1.4 times more below the handover, because the lvt p pair has the lower gm. Each region's offset is absorbed in its own levels, so the difference between the regions shows as a step in the level line. Narrow lvt pfets made it worse, with 5.9 mV sigma at W=2 L=1 against 3.2 mV at W=8 L=1.

## Fix

The p pair is now W=8, the n pair W=4, and the folding and summing nfet mirrors L=4, with the tail raised to ten units to hold the delay. The same three samples give inl_mv of 4.6, 5.4 and 10.8 mV. This is only a partial fix, and the level_inl row, which runs without mismatch, does not show it. Larger devices again push the delay past 400 ns and the input capacitance past 50 fF, so a full fix needs an offset trim of one pair against the other, or more current than the comparator budget holds.
