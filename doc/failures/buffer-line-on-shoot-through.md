# Buffer output stage conducting through at a line switch-on

## Seen

With the buffer's pfet output gate decoupled to vdd by 0.65 pF (Buffer output following the supply), the refresh bench at tt in the CI run of commit f481ef6 gave `power_uw` 9.56 µW, and 15.8 µW at ff, against 6.35 and 8.76 µW in the CI run of commit 1ffb678. Over the last three frames alone it drew 6.14 µW at tt, as before. The first frame drew 21.3 µW and the second 8.1 µW: each time a line switched on onto its pin at 0 V, the supply current rose to 37 to 44 µA for about 20 µs. With the sequencer's 2.81 µW that made 12.4 µW for the IP at tt over the five frames, against 11 µW. In a design-time deck of one channel at tt (cell at 1.45 V, line closed onto 20 pF at 0 V) the switch-on drew 0.96 nC from the supply in 100 µs, against 0.11 nC with the buffer before the change, which carried a Miller capacitor on each output gate, and the pin rose 127 mV above its store for some microseconds.

## Cause

The pin's 20 pF at 0 V pulls the inner node down within nanoseconds. The Miller capacitor drags gate_n down with it, and the class-AB nfet XMabn, whose source is gate_n, then pulls gate_p down from 0.92 to 0.33 V. XMpo restores the node within 0.2 µs, and gate_n follows the node back up, but nothing but the fold's tens of nA raises gate_p again, against its 0.65 pF to vdd and the gate of XMpo. Both output devices stay on for about 40 µs while gate_p recovers. With a Miller capacitor on gate_p as well, gate_p came back up with the output.

## Fix

XCgp is 0.29 pF. The trade between the switch-on charge (design-time deck at tt, 100 µs) and the least supply rejection at ss (psrr bench) was:

| gate_p to vdd | switch-on charge | least rejection at ss |
|---|---|---|
| 0.65 pF | 0.96 nC | 25.7 dB |
| 0.29 pF (kept) | 0.50 nC | 22.2 dB |
| 0.13 pF | 0.35 nC | 20.6 dB |
| none | 0.25 nC | 19.5 dB |

Three other changes were tried in the same deck and dropped. A Miller capacitor of 0.13 to 0.58 pF on gate_p beside XCgp cut the charge to 0.89 to 0.29 nC but lowered the rejection to 17.9 to 10.9 dB in the deck's own ss run (3.1 dB above the psrr bench's figure). XMabn and its replica at L=8 raised the charge to 1.71 nC. XMpo at W=20 L=0.5 with XMdp1 halved alike gave 0.27 nC with 0.16 pF and 0.39 nC with 0.29 pF, with 22.8 and 24.0 dB in the deck, no better a trade than XCgp alone on the larger device. With 0.29 pF the psrr bench gives 22.2 (ss) to 27.4 dB (tt) at the five corners, the loop bench a phase margin of 66.0 degrees at sf and 73.9 at ss, and the supply bench the same largest moves as before (0.951 mV at ff, 0.897 mV at sf) (design-time runs).

Once the line came up through the line switch's soft path (failure note on a line switched on onto a pin at 0 V), the kick was gone, and XCgp went up to 0.8 pF, which gives a least rejection of 26.95 dB (sf) to 29.56 dB (fs) in the psrr bench with the switch in hold on the inner node. Closed straight onto a pin at 0 V, the buffer with 0.8 pF would draw 1.27 nC at 1.2 V at ff (design-time runs).
