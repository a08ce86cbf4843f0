# Trim search lost at the ladder's major carry

## Seen

In the CI run of commit e2f65ae, sf mismatch sample 7 of the levels bench ended at trim code 62 with Δ = 37.935 mV, above the 37.875 mV of the project's level-spacing row. Its free ramps gave 37.947 mV a level at code 64 and 37.969 mV at code 62, so the secant through them pointed the wrong way and tried code 104 (40.02 mV) and 103 next. The four-level correction from code 64 then chose code 62 again.

## Cause

Codes 63 and below switch the upper bit of the M-2M ladder off and every lower bit on. Under mismatch the upper rung can carry less than the rest of the ladder plus one step, so the spacing stepped backwards across the carry, by about two codes in that sample. A secant assumes a spacing that rises with the code, and the single correction had no check.

## Fix

Each next code of the search follows from the last measured spacing by the ladder's law (spacing in proportion to 128 + code), which walks past a backward carry in one or two steps. After the four-level correction the bench measures the corrected code on the same four levels and keeps whichever code came closer. The ten sf samples, run again with `signoff sim signoff/isolevelstore.toml levels --corner sf`, gave Δ from 37.44 to 37.55 mV and INL of at most 5.28 mV, and the ten ss and ten fs samples, run the same way, 37.38 to 37.61 mV and at most 4.93 mV. The ladder itself still steps backwards there, which signoff/pending lists.
