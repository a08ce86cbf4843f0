# Contact pads stretched across the wrong axis

## Seen

The first DRC run of the mux (`signoff run signoff/mux.toml --only drc,lvs`) gave li.3, met1.2 and met2.2 markers between the input and output columns of every transmission gate, where the li pads were 0.34 um wide instead of 0.17 um.

## Cause

A stack whose long axis is not given takes the longer side of its box. The 0.17 um square box over a column measured 0.17000000000000015 by 0.17 in floating point, so the stack took x as the long axis, put the 0.08 um li end enclosure and the minimum-area stretch sideways, and reached the next column.

## Fix

The sides are compared with a 1 nm tolerance, so a square box takes y. Pass `long` where the direction matters.
