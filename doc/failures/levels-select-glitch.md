# Comparator glitch at the select in the levels bench

## Seen

Once the levels deck parked the comparator input (see the note on the operating point with the comparator input floating), a design-time run of the levels bench at tt, ss, ff and sf with ten mismatch samples (build/lv_all) stopped in three runs with "comparator edge at level 10 lies more than three clocks from its clock edge": sf sample 2, and sample 2 of the fixed-trim entry at sf and at ff. In sf sample 2 the first comparator edge came at 1.019 us, 19 ns after the select connected the cell and 4 us before the ramp was released.

## Cause

When the select connects a cell to the comparator input, which the park holds at vss until then, that input moves by the cell's voltage within some nanoseconds, and in those samples the comparator output crossed half the supply for a moment. The bench took the first rising edge of the whole run, where the sequencer arms its capture only from the ramp's release and samples the comparator there.

## Fix

The bench reads the comparator from the ramp's release on, as the sequencer does, and fails a level whose comparator is still high at the release, where the sequencer would see a cell below the ramp's start.
