# Single-contact taps and small wells

## Seen

A test cell of the layout helpers (a 0.34 um square ntap, a W=0.42 pfet with its own well), checked with the kit's KLayout deck and Magic's full rules, gave licon.7 at the square tap and nwell.1 at both wells.

## Cause

A tap contact needs 0.12 um of tap at two opposite ends, which a 0.34 um square tap (0.085 um on each side) lacks. A well drawn 0.18 um around a 0.42 um diffusion or a 0.34 um tap is 0.78 or 0.70 um wide, under the 0.84 um minimum.

## Fix

`tap` lengthens a tap that is under 0.41 um on both sides, and every well that the helpers draw is widened to 0.84 um. Where pfets or ntaps lie in a larger well of the block, pass `well=False` so that no small well is added.
