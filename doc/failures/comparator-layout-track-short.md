# vdd shorted to z in the drawn comparator

## Seen

The first `signoff extract signoff/comparator.toml comparator` of the drawn comparator found 32 nets against 27. An extraction with every spine labelled by its net, compared device by device with the schematic, showed vdd and z shorted: every pfet had its source and bulk on z, and the clamp Mq had its drain on z.

## Cause

The clamp's drain at vdd was run to the vdd strap on a met2 track 0.25 um above the z track of the same band. Both tracks are 0.32 um high, so they overlapped along 11 um of the band's right side.

## Fix

The tracks of the n cascode band sit on a 0.5 um pitch above the y2 track (y2, vq, z and the clamp's vdd, from the bottom), so no two tracks of a band can overlap. The short is gone and `signoff extract signoff/comparator.toml comparator` matches.
