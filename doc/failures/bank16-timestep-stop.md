# Sixteen-cell run stopped by a time step too small

## Seen

The first whole run of the sixteen-cell bank at tt (`signoff sim benches/bank16.toml bank16 --corner tt`) placed its cells and then stopped 1501 us into its five frames, after 3409 s, with `Timestep too small; time = 0.001501, timestep = 2.5e-19: trouble with node "vtrim0#branch"`. The waveform written up to the stop ends at 1501.0002 us, the end of a falling clock edge, and the last step before it was 1.6 ps. The same slot of the first frame had passed.

The second run, with the trim pins and the kit cells tied straight to the rails, stopped in the same way at 1146.0002 us, naming `vdd#branch`. A scratch copy of its frames, with the trim sources back, the trapezoidal rule and 50 Newton iterations a time point (itl4), stopped at 346.0002 us, naming `vtrim0#branch` again. Every stop lies at the end of a falling clock edge, 0.5 us after a large analog event: the ramp reset and the pump pulse of cell 6 at 346 and 1146 us, and the select of cell 14 at 1501 us. The refresh bench stopped in the same way at ss, at 196.0002 us. A copy of the sixteen-cell deck with the analog top replaced by small loads ran through 4.8 ms.

## Cause

The clock source drove `clk` directly, so the node voltage has a corner at the end of every 200 ps edge. In each stop the step that landed on that corner was short (1.6 ps, 0.7 ps and under 1 fs), and ngspice found no next step that it accepted. Every cut of the step left the branch currents of the sources further from abstol, so the branch that ngspice names changes from run to run and says nothing about the cause. The root of it was the configuration's abstol of 1e-15 A, which the whole-circuit decks now raise to 1e-12 A (the failure note on whole-circuit runs stopped by abstol). Tying the trim pins to the rails and allowing more Newton iterations did not touch the corner, and the stops merely moved.

## Fix

The sixteen-cell deck drives `clk` from the source through 1 kOhm, with the 1 pF load kept, so the node follows an RC edge without a corner. The scratch copy that had stopped at 346 us, changed only in this way, ran to the end of its 420 us. The 50 Newton iterations a time point stay in the sixteen-cell deck. The four-cell decks are unchanged. No run of the present deck has yet gone through its five frames (Sixteen-cell bank run, section Runs), so the fix is shown on 420 us alone.
