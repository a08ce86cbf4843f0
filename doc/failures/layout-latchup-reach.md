# Pump nfet out of reach of the substrate taps

## Seen

Magic's full rules, run on a variant of the storage cell without the tap strip under the pump nfet, gave two LU.2 markers (N-diff distance to P-tap must be < 15.0um) on the pump nfet. The kit's KLayout deck has no such rule and passed the same layout.

## Cause

Magic grows the reach of each substrate tap contact in 0.84 um steps and removes nwell after each step, so a reach never crosses a well. The driver row's well runs across the whole cell, and the pump nfet lies about 23 um above the vss rail, beyond that well and the MIM.

## Fix

A ptap strip runs across the cell just below the pump nfet's gate contact, 0.355 um from it, because Magic holds a poly contact 0.235 um from a substrate tap. The strip is tied to the MIM's bottom plate through a met3 tab above the MIM's top edge, with the via2 0.15 um outside the capm. Check every nfet that lies beyond a well against LU.2 in Magic, because KLayout will not flag it.
