# Matched halves at different distances from their diffusion edges

## Seen

The checks of the comparator's layout test, run on the comparator of commit f93845d, found every matched group but the n pair loads unequal. Each pair is listed by its distances (sa, sb) from the gate to the two diffusion edges, in um:

| group | first half | second half |
|---|---|---|
| p input pair | (0.29, 16.25) twice, (2.57, 13.97) twice | (4.85, 11.69) twice, (7.13, 9.41) twice |
| n input pair | (0.29, 7.13) twice | (2.57, 4.85) twice |
| fb mirror | (0.29, 13.13) twice | (4.57, 8.85) twice |
| fb sinks | (0.29, 0.29) once, (0.29, 10.57) four times | (0.29, 10.57) five times |

The centroids of the two halves of the fb sinks lay 6.468 um apart. Magic's extraction writes no sa and sb, so no bench simulated the kit's length-of-diffusion stress.

## Cause

The dummies were separate diffusions 0.27 um from each row, so the outer fingers of each row ended at a diffusion edge. The rows were common-centroid (AABBBBAA and ABBA), and a pattern that is its own mirror image gives both outer positions to one half. Dummies on the same diffusion reduce that difference but can't remove it. The middle row of the sink array held the bd diode and one sink on a single-finger diffusion.

## Fix

Each matched row is one diffusion with one dummy finger at each end, at the row's own pitch. Its pattern turns into the other half when mirrored (AABBAABB for the p pair, AABB for the n pair and the mirror), so every finger has a twin in the other half at the same two distances. The dummies share gate, source and drain with the row's outer column (`tp`, `tn` and vss), and LVS drops them. The halves' centroids lie two fingers apart, 4.56 um in the pairs and 8.56 um in the mirror, so a linear gradient along a row is not cancelled there.

The fb sinks are three rows of two-finger diffusions at one pitch. The bd diode and a dummy unit take the inner left column of the outer rows, which places the five fb1 and five fb2 units on one centroid. The layout test now finds equal distances in every group and 0.000 um between the sinks' centroids.
