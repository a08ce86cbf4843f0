# Off rungs of the trim ladder on vdd

## Seen

With the off rungs switched to vdd, the current of a code differed from the sum of its single bits by 0.8 to 1.0 of a mean code step in the present ladder and by 1.1 to 1.3 steps with the units, so the bits could not be measured one at a time. A first try with the pfet switches moved from vdd to a node held at x's voltage gave steps from -3.1 to +9.2 mean steps.

## Cause

An off rung on vdd sees about 1.3 V more drain voltage than an on rung on x, and the kit's long devices still follow it, so each rung's state moves the share of the others. A pfet whose source sits at 0.46 V and whose gate is at 0 V does not conduct the rung's nanoamps, so the off rungs fell toward vss and left their nodes unsaturated.

## Fix

Each output has an nfet switch to x and an nfet switch to a dump net, driven by the bit and its complement from static inverters. The dump net is held by XMdump, a copy of XMa from vb, so it sits within 0.12 V of x over the codes (0.08 V below it at code 0 and 0.12 V above it at code 127, ff). A code then differs from the sum of its bits by at most 0.085 of a mean step (sf), which the trim bench uses and checks.
