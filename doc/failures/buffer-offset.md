# Buffer offset above its 3 mV budget

A probe deck with 30 buffers, each with its own mismatch draw, measured the first cut at tt. The output-minus-input error had a standard deviation of 5.1 mV at 0.3 V and 2.0 mV at 1.45 V, against the 3 mV (3σ) budget.

Every device in the summing stage runs near weak inversion, so a load device adds nearly its own threshold mismatch to the input, scaled by its current over that of the input device. The fixed top sources carried twice the nfet pair current, and at low levels the bottom mirror carried three times the pfet pair current, so the loads rather than the pairs set the offset.

The tail was doubled to 52 nA, tracking sources return half the nfet pair current to each fold so that the branch current stays at 14 nA, the top sources became stacks of two W=3, L=20 devices, and the mirror was lengthened to L=10. The deviation is now 1.07 mV at 1.45 V (3.2 mV with the mean) and 2.7 mV at 0.3 V in the same probe deck, and the loop bench with 10 mismatch samples at tt gave 1.5 mV at 1.46 V and 2.6 mV at 0.30 V. The budget is nearly met at the top levels, where the idle pump pfet turns the error into droop, but not below about 0.6 V, where the pfet pair and the mirror dominate. Larger input pairs would cut it further, at the cost of load on the storage node.
