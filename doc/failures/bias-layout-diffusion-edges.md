# Bias mirrors at different distances from their diffusion edges

## Seen

The first drawn bias generator passed DRC and LVS, but a reading of its drawn fingers (the reader of the comparator's layout test, run on the bias cell) found the pfet mirrors unequal. Each group is listed by its distances (sa, sb) from the gate to the two diffusion edges, in um:

| group | diode | mirror |
|---|---|---|
| pbias diode against the nbias mirror, one row PNCNP | (2.57, 23.09) twice, (4.85, 20.81) twice | (7.13, 18.53) twice, (9.41, 16.25) twice |
| comparator's pbias diode against its nbias mirror, one row QNNQ | (2.57, 18.53) twice, (4.85, 16.25) twice | (7.13, 13.97) twice, (9.41, 11.69) twice |

The reference array, the pump nfets and the pump_p diode were alike. Magic's extraction writes no sa and sb, so no bench would have simulated the difference.

## Cause

Both rows were common-centroid in one dimension. A pattern that is its own mirror image keeps each half on its own side of the row's middle, so the diode took both outer positions and the mirror both inner ones, which is the fault that the comparator's rows had before.

## Fix

Each of these mirrors is two rows, PN under NP and QN under NQ, at one x. Each row's pattern turns into the other half when mirrored, so every finger of the diode has a twin in the mirror at the same two distances, and the two rows together put both halves on one centroid. The pump gate stack has the same six-finger row as the PN row, so its fingers see the pbias diode's distances too. The nbias diode and its single-finger pcas mirror share one row (AAB): the pcas finger matches the diode's outer finger, and the diode's inner finger lies 2.28 um further from the edges. pcas sets a cascode gate, where that difference does not matter.
