# Inner tap rails under the opposite implant

## Seen

The first `signoff run signoff/comparator.toml --only drc,lvs,pex` gave 2448 licon.7 markers (N-tap overlap of N-tap contact) from Magic on the ntap rails between the load rows, and diff/tap.11 markers where Magic took those rails for p taps next to the well.

## Cause

The p implant of the load array was drawn once from the array's first rail to its last, so it covered the three rails inside the array, which carry their own n implant. Under both implants a rail is no longer an n tap. The sink array had the same fault with its inner ptap rails.

## Fix

Each band between two rails gets its own implant, which stops 0.125 um short of both rails.
