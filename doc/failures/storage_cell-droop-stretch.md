# Droop stretch missed by the drains' net leakage

## Seen

With W=1 pump devices whose drains are drawn alike, the hold bench at 70 C gave 29.4 mV/s at ff with the storage cell extracted in the CI run of commit ef96b2b, against the stretch goal of 20 mV/s in `droop_stretch`. With the pump pfet at L=8 and its drain still 0.29 um², the hold bench of the storage cell's own configuration gave 26.0 to 28.5 mV/s at ff and 70 C (extracted, design-time), from a net leakage of 26.5 to 30.3 fA out of the store between 0.25 and 1.65 V.

## Cause

At 70 C the nfet drain's junction to the substrate leaks more out of the store than the pfet drain's junction to its well leaks into it, although the two diffusions are the same size. The net current hardly depends on the process corner or the cell voltage.

## Fix

The pfet's drain diffusion runs 0.13 um further along its row (0.42 um² against the nfet's 0.29 um²), so that its leakage into the store cancels most of the nfet's. With the redrawn cell extracted, the hold bench at 70 C met `droop_stretch` at every corner (design-time runs).

| corner | droop from 0.25 V to the top level |
|---|---|
| tt | 9.3 to 10.8 mV/s |
| ss | 8.5 to 11.5 mV/s |
| ff | 9.5 to 11.8 mV/s |
| sf | 9.5 to 12.4 mV/s |
| fs | 9.5 to 12.5 mV/s |

The cancellation holds at 70 C, where the droop rows are judged. At lower temperatures both leakages fall by orders of magnitude.
