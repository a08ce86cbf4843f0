# Mux inverter pfets open from vdd

## Seen

The second `signoff extract signoff/mux.toml mux` found 19 nets against 15: port vdd lacked four pfet_01v8 sources, each of which was a net of its own.

## Cause

The inverter pfet source strip on li ended at the lower edge of the vdd tap. The tap's li covered only its contact row, which the stack encloses by zero across the row, so the strip stopped 0.04 um short of it.

## Fix

`tap` now covers the whole tap on every contacted level, so a wire that ends at the tap's edge connects.
