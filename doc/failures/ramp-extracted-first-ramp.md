# First ramp after the operating point with the drawn ramp

## Seen

With the drawn ramp extracted in the memory's benches, the refresh bench at ss made one wrong move: cell 0, at level 0, read 1.69 to 1.74 mV higher from the second refresh frame on than in the placement frame, stepped up once, and ended at 2.51 mV from its level (refresh_error, at most 2.5 mV), with the model 1.75 mV away (model_agreement, at most 1 mV). With the ramp from its schematic the same cell moved by -0.23 mV.

## Cause

A whole-circuit deck starts from an operating point with the ramp at 0 V, and the first ramp after it follows no earlier ramp. Every later ramp follows a rise to the supply and a reset that falls in nanoseconds, and the reset kicks the mirror gate line g down by about 7 mV through the charging source's gate-drain capacitance and the wiring. The XMa loop brings g back, but not fully within the reset window: at the next release g still lay 0.2 mV above its resting value at ss, so every ramp of a running train ran slower than a ramp after a rest. The drawing made that worse in two ways. g coupled 2.94 fF to the ramp bus and 20.5 fF to x, and x carried 130 fF of wiring (36.8 fF of it to the dump beside it in the steering band) against about 30 fF on the schematic, which slows the loop's second pole. Besides, vb, XMa's gate, follows each kick of g through XMv within about 2 us and pushes the loop the wrong way while it recovers. The first ramp ran 0.82 to 1.87 mV faster at level 0 than the later ones over the five corners (design-time deck, bench guide, Ramp start after the operating point). The placement frame reads cell 0 in the first slot, so its reference carried the difference.

## Fix

The drawing keeps g away from the ramp bus, x, vb and the dump (g to the ramp bus 0.25 fF, to x 0.88 fF), and the steering band is drawn with every other diffusion mirrored so that x faces x and the dump faces the dump, x on a met3 bus and the dump on a met4 bus, each with one riser at its own end of the band: x carries 42.5 fF of wiring, 1.1 fF of it to the dump. That left 0.29 to 0.89 mV. A MIM of about 1 pF from vb to vss (XCvb) holds XMa's gate through the kick, which leaves 0.06 to 0.45 mV (fs worst); 3 pF gained nothing more, a capacitor on g made later ramps the faster ones (up to 1.4 mV), and a capacitor from g to ramp_reset that cancels the reset's kick at one corner overcorrected at the others. With the drawn ramp extracted in every bench of the memory, the refresh bench at ss made no wrong move: cell 0 read 0.26 to 0.28 mV higher from the second frame on, refresh_error 1.05 mV, model_agreement 0.74 mV (design-time run, bench guide, Ramp start after the operating point).
