# Trim search that kept the wrong neighbour

## Seen

The first trim search in the levels deck at tt took code 76 (37.64 mV a level) where code 75 gave 37.49 mV, and the log held `Error: RHS "err" invalid`.

## Cause

In ngspice's control language a vector made by `let` after a transient belongs to that transient's plot. The search compared the error of each neighbour after `setplot const`, where that vector no longer exists.

## Fix

The search keeps its codes and spacings in vectors made in the constant plot before any transient, and writes into them by index. It also no longer bisects: the spacing grows as 1 + code/128, so the untrimmed ramp gives the second code, a secant the third and its neighbour the fourth, which takes the search from eleven free ramps to at most four.
