# Ramp trim off centre once drawn

## Seen

With the ramp drawn and its MIM still 21 by 21 um, the levels bench of the ramp's own configuration found untrimmed Δ of 34.33 mV at tt against 37.7 mV on the schematic, and trim codes of 83 at tt and 109 at ss, so only 18 codes were left above the ss corner for mismatch.

## Cause

The drawn `ramp` bus runs on met2 between vss shields, and the MIM carries a met5 cover tied to vss. Together they add about 95 fF to the ramp node, about a tenth of its capacitance, and Δ falls with it.

## Fix

XC1 is 19.8 by 19.8 um, sized with the drawn bus. The memory's levels bench at tt then gave untrimmed Δ of 37.61 mV and trim code 64, and the ramp's configuration codes 41 (ff) to 85 (ss) at the five corners (design-time runs).
