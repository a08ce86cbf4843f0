# Writes that could not finish, and cells left without refresh

## Seen

The plan's write mode stopped after 128 writing pulses, which move a cell 0.64 to 0.83 V at the smallest step, and a write from 0 V to the top level needs 1.46 V. During a write every slot went to the written cell, so back-to-back writes left the other three cells without refresh for as long as the radio kept writing.

## Cause

The limit was sized for a write of one level, as in the write bench, and nothing bounded the time between ordinary refresh frames.

## Fix

The limit is 400 writing pulses of 80 clocks (2 V at 5 mV a pulse). A write starts only at the end of a refresh frame, and it runs a step (a measuring slot and a writing pulse, 130 clocks) only while the next frame can still start within 2000 clocks of the last one. Otherwise it yields to a whole frame and resumes after it, so 13 steps fit between frames with four cells. A behavioural run in Icarus of a write from 0 V to code 31 at a step of 0.5 mV finished after 43 ms with frames at most 1.89 ms apart. The write bench then needs one more frame between its two writes, so it runs to 1.65 ms.
