# Sixteen-cell run stopped by a time step too small

## Seen

The first whole run of the sixteen-cell bank at tt (`signoff sim benches/bank16.toml bank16 --corner tt`) placed its cells and then stopped 1501 us into its five frames, after 3409 s, with `Timestep too small; time = 0.001501, timestep = 2.5e-19: trouble with node "vtrim0#branch"`. That is the start of slot 14 in the second frame, where cell 13 has been deselected and its pump pulse is still running. The same slot of the first frame had passed.

## Cause

The branch named is the current of the source on `trim0`, which drives only the gates of two ladder switches. Its current is gate charge and leakage of a few femtoamperes, and Newton must settle it to abstol (1e-15 A), as it must for every current. The refresh bench stopped in the same way at ss on the same branch (see the note on the whole-circuit time step stop), and a copy of that deck with its trim pins on the rails then named `vlogic#branch`, the other source that feeds only leakage and gate charge. With about 10,000 equations, three times as many as the four-cell top, the sixteen-cell run offers more chances for such a branch to miss its tolerance at a short step.

## Fix

The sixteen-cell deck ties the trim pins straight to vdd and ground, and runs the kit cells between the sequencer and the analog pins from vdd, so no source is left whose whole current is a few femtoamperes. The four-cell decks are unchanged. The supply power of the sixteen-cell run therefore includes the kit cells, whose switching of about 130 edges a frame adds an estimated 10 nW.
