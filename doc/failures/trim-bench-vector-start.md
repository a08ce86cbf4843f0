# Trim bench reading every code as measured

## Seen

The first run of the trim bench at tt printed a largest step of 5e11 mean steps and a current for code 5 of 5e9 nA.

## Cause

In ngspice, `vector(N)` holds 0 to N-1, not zeros. The flag vector that marks the measured codes was therefore set for every code but 0, and the bench built no code from its bits, keeping each code's index as its current.

## Fix

The current and flag vectors start as `0*vector(128)`. The bench then agreed with the full DC survey of every code within 0.072 of a mean step at every code of the 55 draws.
