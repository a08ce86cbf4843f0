# Trim ladder drifting with temperature

## Seen

With the mirror's input held against the supply (see the note on the level grid moving with the supply at a fixed trim), a DC sweep of the ramp alone at code 64, bias and ramp schematic, charging into 0.3 to 1.46 V from the bench's 100 nA reference, still moved the mean charging current by +0.60% at 0 C and 1.98 V and by -0.93% at 70 C and 1.62 V against 1.8 V and 27 C at sf, and by +0.52% and -0.70% at ss. Those are two thirds of the 1% that the fixed-trim rows allow on Δ.

## Cause

Each ladder cell was one W=0.5 L=20, the W/L of the W=2 reference unit at a quarter of its width. The narrow device has a threshold of its own, and at the same gate voltage the current ratio of two devices with different thresholds follows the thermal voltage, so the ladder's share of the ramp current fell as the temperature rose.

## Fix

Each cell is now two W=1.1 L=20 in series, where the narrow-width threshold is smaller, and the series pair keeps about the unit's W/L (0.92 of a unit at ss to 1.02 at ff, 27 C), so codes 0 and 127 still give about 0.67 and 1.33 times the current of code 64. In the same sweep the current at code 64 then moves by +0.21% (0 C, 1.98 V) and -0.29% (70 C, 1.62 V) at sf, and by +0.10% and -0.13% at ss. Cells of the unit's own four W=2 L=20 would track it exactly, at 69 more devices in a deck that every level bench run simulates 47 times.
