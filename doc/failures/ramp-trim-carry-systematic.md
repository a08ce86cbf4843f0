# Trim carry stepping back with mismatch off

## Seen

A DC survey of the bias generator and the ramp alone, with the ramp held at 0.9 V and every code from 0 to 127, gave code 64 within 0.03 of a mean code step of code 63 at tt and below it at ff (-0.12) and sf (-0.10), with mismatch off. The carries at 32 and 96 gave 0.21 to 0.39 steps and the carry at 16 gave 0.54 to 0.67 steps, against one step for an exact ladder. With ten mismatch seeds at each corner, 25 of the 50 draws stepped backwards at code 64, by up to 0.35 of a mean step.

## Cause

Most of the carry error is systematic. The kit's model does not divide an M-2M ladder exactly: a rung of two cells carried 1.7% less than the branch of one cell and the rest of the ladder beside it at the top node, and up to 3% less at the lower nodes, so the lower bits together outweigh the upper bit. Holding the off rungs at x's voltage instead of vdd changed the carry at 64 by at most 0.05 of a step, so the drain voltage of the off rungs is not the cause.

## Fix

The two upper bits became three equal units under a thermometer code, each built like the first stage of the binary branch (one cell into two parallel rungs), and bit 4 is built the same way. Units of plain two-cell rungs were tried first and left the carries at 32, 64 and 96 at 0.03 to 0.05 of a step at ff and sf and 0.16 to 0.22 at the other corners. With the units as built, the survey with mismatch off gives 0.57 to 0.70 steps at the unit carries and 0.88 to 0.94 steps at the carry of bit 4.
