# First ramp after the operating point with the drawn ramp

## Seen

With the drawn ramp extracted in the memory's benches, the refresh bench at ss made one wrong move: cell 0, at level 0, read 1.69 to 1.74 mV higher from the second refresh frame on than in the placement frame, stepped up once, and ended at 2.51 mV from its level (refresh_error, at most 2.5 mV), with the model 1.75 mV away (model_agreement, at most 1 mV). With the ramp from its schematic the same cell moved by -0.23 mV.

## Cause

A whole-circuit deck starts from an operating point with the ramp at 0 V, and the first ramp after it follows no earlier ramp. Every later ramp follows a rise of about 1.5 V and a fast reset, which kick the mirror gate line g through its couplings, and g comes back through the XMa loop in about 40 us. In the extraction g couples 2.94 fF to the ramp bus, 20.5 fF to x, 8.3 fF to vb and 4.1 fF to dump, so the first ramp ran 1.87 mV faster at level 0 than the later ones at ss, against 0.30 mV on the schematic (design-time deck, bench guide, Ramp start after the operating point). The placement frame reads cell 0 in the first slot, so its reference carried the difference.

## Fix

Not made yet. The memory's benches simulate the ramp from its schematic, and its own configuration simulates it extracted (signoff/pending, ramp_extracted). The drawing must keep g away from the ramp bus behind a vss shield and lose most of its coupling to x, vb and dump before the memory's benches can take the extraction.
