# Refresh off its level at 1.98 V and 0 C

## Seen

At tt with vdd at 1.98 V and 0 C, a pairing of supply and temperature that no locked corner makes, the refresh bench read cell 2 (code 20, placed 4 mV above its stable point) at +6.00, +8.02, +7.04, +6.07 and +5.08 mV: 5.08 mV from its level after four frames against 2.5 mV, the model 5.05 mV away against 1 mV, and one wrong move, although the store took every down step (sixth round of the design review, R63). At ff with 0 C the same cell ended 2.97 mV off.

## Cause

The comparator's handover from its p pair to its n pair followed vdd, and at 1.98 V and 0 C it lay at code 20, where the levels bench showed a delay 10 to 19 ns shorter than at the codes beside it and level 20 about 2.5 mV above the line through its neighbours. A cell at the handover code read its level differently in the placement frame, which runs with refresh off, and in the refresh frames, so the bench no longer started it 4 mV from its level.

## Fix

The tail steering gate moved to a diode voltage to vss (failure note on the comparator handover that followed the supply), which puts the handover near code 11 at every supply and temperature. With it the same run gave 0.28 mV from the level after four frames and no wrong move, cell 2 converging from +4.19 to +0.28 mV, and 0.64 mV at ff with 0 C (design-time runs of the refresh bench with `--at vdd=1.98 --at temp=0` and `--corner ff --at temp=0`). The rows refresh_error_cold and refresh_moves_cold now run these two cases. Cell 1 (code 11) now sits at the handover and still reads 1.88 mV below its placement in the first refresh frame at tt with 1.98 V and 0 C, and within 0.13 mV of it from the second frame on; that first-frame move is not explained yet, and the refresh bench prints it as `placement_move_mv`.
