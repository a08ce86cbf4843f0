# Buffer output following the supply

## Seen

The psrr bench (input held by an ideal source, supply as the ac source) on the buffer with Miller capacitors on both output gates gave -34 dB at 1 kHz at tt, rising by 20 dB a decade to its worst of -5.4 to -7.8 dB between 30 and 100 kHz, with the 20 pF line and with the 0.35 pF inner node alone (tt, schematic, design-time). With the four bias lines replaced by ideal sources held to their own rails the worst was still -5.4 to -6.9 dB, so the lines were not the first cause.

## Cause

The Miller capacitor on gate_p (1.5 pF to out) holds that gate to the output above a few kHz. Only the class-AB pair (XMabp, 0.14 uS at tt) pulls gate_p after the supply, which it does up to about 15 kHz against 1.5 pF. Above that XMpo's source-gate voltage follows vdd, and the output follows it by XMpo's share of the output stage, about half. The loop, which crosses unity near 30 kHz, removes this only well below its crossing. The bias lines add to it at the high end. With only their 15 fF wire loads to vss, pcas was off vdd by 7% at 100 kHz and 30% at 1 MHz.

## Fix

The Miller capacitor sits on gate_n alone (2.9 pF), and gate_p is decoupled to vdd by a MIM (XCgp), so that XMpo's gate follows its own rail in the band where the loop runs out. Each bias line is decoupled to its own rail by 1 pF in the bias generator. Without XCgp the worst was -18.3 dB (ss, 1.4 V, 20 pF line, three buffers on one bias in a probe deck), and without the line decoupling -20.6 dB (tt, 0.3 V, inner node alone). With both and XCgp at 0.65 pF, the psrr bench gave a worst of -25.8 dB (ss) to -31.0 dB (tt) over the five corners on the schematic. XCgp is now 0.29 pF, because the larger one kept the output stage conducting through after a line switch-on (Buffer output stage conducting through at a line switch-on), and the psrr bench, which now prints the rejection as a positive figure, gives 22.2 dB (ss) to 27.4 dB (tt) (design-time runs). The loop bench's lowest phase margin over the five corners is 62.4 degrees (sf, mux and comparator extracted, design-time), where the landed buffer had 62.4 degrees in the CI run, and the buffer draws the same 0.46 to 0.66 uA as before.

With the line coming up through the line switch's soft path, XCgp is back up at 0.8 pF, and the psrr bench, which now carries the line switch in hold on the inner node, gives 26.95 dB (sf) to 29.56 dB (fs) (design-time runs).
