# Store input of the drawn buffer core coupled to a fold node

## Seen

The first drawing of the buffer core passed DRC, LVS and extraction, but its extraction coupled the store input `inp` to fold_nr by 0.21 fF, above the 0.1 fF that the store route may add to any net that follows vdd. fold_nr follows vdd through the pfet cascode, so over a 0.36 V supply step on a store of about 1 pF that coupling alone moves the store by about 0.075 mV, a third of supply_step's margin.

## Cause

XMip1's drain columns, which carry fold_nr, were contacted across the whole width of the diffusion right beside the inp poly, and most of the coupling lay between those contacts and the gates.

## Fix

XMip1's and XMip2's drains are contacted on a tongue of diffusion below the poly ends, away from the gates, and the fold tracks under the pfet pair lie over met2 shields on the rails below them. inp then couples at most 0.081 fF to fold_nr, 0.065 fF to fold_pl, 0.058 fF to fold_pr and nothing to vdd, pbias or pcas, and the supply bench on the extraction gave supply_step 0.788 mV at ff (CI run of commit 44f9818).
