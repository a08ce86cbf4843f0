# Sixteen-cell run stopped by a time step too small

## Seen

The first whole run of the sixteen-cell bank at tt (`signoff sim benches/bank16.toml bank16 --corner tt`) placed its cells and then stopped 1501 us into its five frames, after 3409 s, with `Timestep too small; time = 0.001501, timestep = 2.5e-19: trouble with node "vtrim0#branch"`. The waveform written up to the stop ends at 1501.0002 us, the end of a falling clock edge, and the last step before it was 1.6 ps. The same slot of the first frame had passed.

Two further runs stopped in the same way, each at the end of a falling clock edge:

| deck | stop | branch named |
|---|---|---|
| trim pins and kit cells tied straight to the rails, Gear | 1146.0002 us | vdd |
| trapezoidal rule, 50 Newton iterations a time point (itl4) | 346.0002 us | vtrim0 |

The stops at 346 and 1146 us lie 0.5 us after the ramp reset and the pump pulse of cell 6, and the one at 1501 us 0.5 us after the select of cell 14 rose. The refresh bench stopped in the same way at ss, at 196.0002 us. A copy of the sixteen-cell deck with the analog top replaced by small loads ran through 4.8 ms.

## Cause

The clock source drove `clk` directly, so the node voltage has a corner at the end of every 200 ps edge. In each stop the step that landed on that corner was short (1.6 ps, 0.7 ps and under 1 fs), and ngspice could not find a next step that it accepted. Every cut of the step left the branch currents of the sources further from abstol, which is why the branch that ngspice names changes from run to run. The first two changes did not touch the corner, and the stops merely moved.

## Fix

The sixteen-cell deck drives `clk` from the source through 1 kOhm, with the 1 pF load kept, so the node follows an RC edge without a corner. The deck of the third run, changed only in this way, ran past its stop at 346 us to 420 us. The sixteen-cell deck also allows 50 Newton iterations a time point before a step is cut. The four-cell decks are unchanged.
