# Buffer operating point lost with both nfet cascodes on inn

## Seen

With low-Vt cascodes (W=4 L=1) over the buffer's nfet input pair and both their gates on `inn`, the supply bench at ff moved no store by more than 0.723 mV in its transients, but its held-store ac runs then found no operating point. Dynamic and true gmin stepping failed at every level, source stepping failed, and at 1.46 V the transient operating point stopped on a time step too small, so ngspice voided the run and `supply_step` had no value (schematic, design-time). The same cascodes with their gates on an ideal 1.4 V source converged by dynamic gmin stepping at every level.

## Cause

Both cascode gates followed the output. While the solver starts from 0 V, `inn` is low, so the cascode over XMin1 cuts off the non-inverting branch, and the pair's drains float between two devices that are off. Only the pfet pair can then raise the output, and the homotopy finds no path. A gate bias from `ncas` is no way out, because `ncas` (0.57 V at ff) lies below the pair's source at a 1.46 V input (0.77 V).

## Fix

XMcin1, the cascode over XMin1, takes its gate from `inp` and XMcin2 from `inn`, and the operating points converge by dynamic gmin stepping as before. The store then carries XMcin1's gate overlap to `fold_pr`, so the cascodes are the narrowest low-Vt nfets (W=0.42 L=0.5). With the store held by an ideal source at 10 kHz (ff, 1.46 V), the nfet gate's share of the store's coupling to the supply fell from 0.52 to -0.13 fF, because the pair's drains now sit a Vgs below the input instead of following vdd through `fold_pr` and `pcas`. The largest move of the supply bench became 0.389 (tt), 0.616 (ss), 0.765 (ff), 0.735 (sf) and 0.610 mV (fs), against 0.473 to 0.949 mV before (design-time runs of `signoff sim signoff/isolevelstore.toml supply --corner C`).
