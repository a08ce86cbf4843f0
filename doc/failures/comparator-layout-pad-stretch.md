# Via pads stretched into their neighbours

## Seen

The first DRC run of the comparator gave 30 m3.2 markers from KLayout and 224 met3.2 markers from Magic between the spines in the middle of the block, and capm.2b_a and capm.11 markers between the fb spines and the sink MIMs. A later run, with the met2 tracks narrowed to 0.2 um to lower the fb wiring, gave 16 m2.2 markers from KLayout and 112 from Magic between vias on one track.

## Cause

A contact stack stretches each pad to its layer's minimum area along the stack's long axis. A 0.33 um met3 pad needs 0.24 um² and was stretched to 0.74 um along x, towards the next spine 0.7 um away and to within 1.34 um of the MIM beside the fb spines. On a 0.2 um track, the via pads stood out of the track, and two pads 0.3 um apart on one net left a notch between them.

## Fix

A landing on a spine draws its own via2 with a 0.33 um met3 pad, as wide as the spine, which gives the area. The stack up to a MIM's top plate stretches along its spine. The tracks are 0.28 um high and the via1 pads are long along the track, so no pad stands out of it.
