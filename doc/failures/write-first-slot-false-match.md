# Write ended on a false first reading

## Seen

A design-time whole-circuit run at tt that stepped the supply from 1.98 V to 1.62 V and back (a supply-step run of a revision with line switches, which is not in this tree yet; storage cell, mux and comparator extracted) wrote cell 2 from code 20 to code 21 with its first measuring slot straddling the supply's return from 1.62 to 1.98 V in 20 us. That slot read code 21, and the write ended with `wr_done` at 646.5 us without a single pulse. The cell stayed on code 20 and read back 20, one code error.

## Cause

The step disturbs the ramp and the node that the mux reads, so one slot can read a code off. A write whose first measuring slot read its target ended at once on that one reading. A false match later in a write does no harm, because the settling pulses read the code again and a miss resumes the write.

## Fix

A write that reads its target before any pulse now ends only when its next unspoilt measuring slot reads the target too. The first of the two slots gives no pulse and counts none toward the limit of 400, and it is repeated in the same way as a slot that a line change spoilt, including the wait for a refresh frame when the next step would break the 2 ms bound. A line change that spoils the second slot leaves the second reading owed. If the second slot reads another code, the write goes on from that reading with writing pulses toward the target. A write to the code that a cell already holds now raises `wr_done` 96 clocks after the write begins (slot clock 46 of its second slot) instead of 46, and refresh resumes 50 clocks later than before.

The logic bench (`signoff sim signoff/isolevelstore.toml logic --corner tt`, behavioural cells, 4 and 16 cells) shows the fix in three cases, with failures = 0 and reset_unknowns = 0. In confirm_same, writes of codes 0, 14 and 31 to cells on those codes take two measuring slots and no pulse. In false_match, the stand-in shifts the first slot's reading of a cell on code 20 one code onto the target, and writes to 21 and 19 still give their first writing pulse after the second slot, toward the target, and read back 21 and 19. The same false reading of a write that cannot reach code 31 ends in `wr_error` after exactly 400 writing pulses. In line_confirm, a `line_en` edge at each clock of the last refresh slot before a write to the present code moves the line at clock 47 of that slot for edges up to clock 44, and then the first measuring slot falls in the line's recovery and is repeated, so 90 of 100 writes take three measuring slots, and every write ends on its code with no pulse. The whole-circuit supply-step run is not in this tree yet, so the fix has not been run there.
