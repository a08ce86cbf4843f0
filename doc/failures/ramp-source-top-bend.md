# Top levels bent by the ramp source's channel charge

## Seen

With the trimmed ramp reaching 1.48 V on 1.62 V at ss, a charging source of three parallel stacks of three W=4 L=20 pfets (chosen for its 0.4% matching) bent the top levels: the spacing fell from 39.0 to 31.7 mV over the last three levels and the free ramp lay 11.6 mV off its best-fit line. An ideal current into the same MIM and reset switch was flat to 0.01 mV.

## Cause

The DC current of that source fell by only 1.3% at 0.14 V of headroom, so the bend is dynamic. As the drain nears the edge of saturation, the channel of the long, strongly inverted devices takes up charge, which the charging current must supply. Driving the same devices from an ideal gate voltage bent the ramp just as much, so it is not the mirror gate. Wider devices (W of 6, 8 or 16 um at L=20) were worse, because the kit's bins above W=5 um show several times the output conductance at L=20.

## Fix

The source is now eight parallel W=4 L=10 pfets with no stacking, in weak inversion, and its diode is a copy of it. Against eight W=4 L=20 devices, which matched better (0.62% against 0.78% for the whole chain in 40-sample runs at tt), the shorter devices hold less channel charge: with the reworked comparator at sf they gave a free-ramp INL of 3.3 mV in place of 5.4 mV, and the ramp rose 17.9 mV past level 31 in place of 17.1 mV, where the levels bench asks for 16.9 mV. The comparator input partly cancels what remains of the bend.
