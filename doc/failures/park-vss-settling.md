# Read node slow to settle after a select from a park at vss

## Seen

With the comparator input parked at vss and the line switch open (hold), a select pulls the inner node down by 84 mV at 0.3 V and by 300 mV at 1.46 V, and the read node comes within 0.1 mV of its final value 7.4 us after the select at 0.3 V and 12.1 us after it at 1.46 V (loop bench at tt, mux and comparator extracted, design-time run). A draft buffer with its Miller capacitor on the nfet output gate alone took 8.2 us and 28.5 us on the same bench. That buffer is now the design (Buffer output following the supply), and the loop bench gives 8.7 us and 30.9 us at ss and 9.3 us and 30.6 us at sf (design-time runs). The park itself held the node within 0.3 uV across the ramp's reset.

## Cause

A park at vss makes the select's charge largest at the top of the range (about 90 fF times 1.46 V), and with the line in hold only the buffer supplies it. The output stage restores most of it at once, and the loop, which crosses unity near 30 kHz, takes the rest.

## Fix

None is needed for the reading. Level k is compared at slot clock 13 + k, 12 + k us after the select, so a cell at 0.3 V has 12 us and one at 1.46 V 43 us, and both settle with some microseconds to spare. The loop bench prints `select_settle_us` at both ends of the range at every corner, so a buffer change that eats this margin shows there. A park near mid-range (about 0.88 V, from a reference that is powered only while no select is high) would cut the largest charge to 0.58 V times 90 fF, in both directions, if the margin at the low levels must grow.
