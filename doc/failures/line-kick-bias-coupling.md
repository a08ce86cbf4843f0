# Pins moved by the comparator through the shared bias lines

## Seen

With the line switches in their hold state through each cell's own slot and the comparator input parked at vss, the refresh bench at tt (schematic, design-time run) gave `kick_mv` 1.00 mV after the power-up frames, against the 1 mV of `line_kick`, where the top without line switches gave 5.1 mV at a select. The largest moves were on pins whose lines were closed, in the 10 us after the ramp-reset edges of another cell's slot: every closed pin and every inner node moved together, up by 0.3 to 0.4 mV and down by 0.6 to 0.7 mV, with a period of about 12 us. The stores moved by less than 0.05 mV.

## Cause

A diagnostic run of the same deck (three frames, bias lines saved) showed `pbias` stepping by 0.7 to 0.9 mV and `nbias`, `ncas` and `pcas` by 0.3 to 0.7 mV at each comparator trip and at the ramp's reset. The comparator took its tail currents from the same `nbias` and `pbias` as the four buffers, so its switching coupled into every buffer's bias, and the inner nodes moved by about as much as the lines did.

## Fix

The bias generator gives the comparator lines of its own, `nbias_cmp` and `pbias_cmp`, from a separate pair of reference copies, so that no line that a buffer uses carries the comparator's switching. The refresh bench then gave `kick_mv` of 0.036 mV at ss, 0.045 mV at tt and 0.046 mV at ff (design-time runs, storage cell, mux and comparator extracted).
