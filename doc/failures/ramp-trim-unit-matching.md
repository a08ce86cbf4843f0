# Trim units matched too poorly with two-device cells

## Seen

With the units in place and each cell two W=1.1 L=20 in series, ten mismatch seeds at tt and ten at ss gave no backward step, but the smallest step was 0.04 of a mean step (at code 64), and the steps at the unit carries spread with a sigma of about 0.2 steps. Cells of two W=2.2 L=40 would have had four times the gate area at the same W/L, but ngspice stopped with no valid model, because the kit's nfet_01v8 bins end at L = 20.2 um.

## Cause

A unit carry compares 32 codes of one unit with the binary branch beside it, so a 1% mismatch between them is a third of a step.

## Fix

Each cell is now three W=1.5 L=20 in series, 2.05 times the gate area of the two-device cell and the W/L of the reference unit. Over ten seeds at each of the five corners the smallest step is 0.22 of a mean step, with a sigma of 0.18 to 0.21 steps at the carry to code 64.
