# Nitride cuts of the park's gate contacts too close

## Seen

The first DRC run of the park (`signoff run signoff/park.toml --only drc,lvs`) gave ten npc.2 markers from KLayout between the gate contacts of the four NOR nfets and the pfet chain, while LVS already matched.

## Cause

The nfets of the NOR sit at their own pitch of 0.43 um, too close for one contact each on one level, so their gate contacts alternate between two levels 0.55 um apart, with the pfet chain's contacts on a third level. Each contact stack draws its own nitride cut 0.1 um around its cuts, and cuts on neighbouring levels came 0.13 to 0.18 um apart against 0.27 um.

## Fix

One nitride cut covers all three contact levels across the NOR. DRC is clean in both decks.
