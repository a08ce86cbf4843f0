# False comparator edge at a select edge

## Seen

With a std pfet input pair of 64 um width a side, the scratch levels testbench failed at ss at level 30: the comparator output rose at 1.017 us, when `sel0` connects the cell input, and the testbench took that edge as the trip. A replay of the first 3 us showed `y2` kicked from 0.42 V to 0.69 V while the cell input stepped from 0.82 V to 1.39 V in about 5 ns. The lvt pair of 16 um width kicked `y2` to 0.61 V at level 1.43 V, where the gain stage had already begun to pull `z` down.

## Cause

The step couples through the drain overlap of the input devices on the inn side into `fa2` and `fb2`. The cascodes pass that charge into `y2`, whose capacitance is about 6 fF, faster than the clamp and the current deficit can hold it down. Halving the width of the n pair cut the kick by 28% and halving the p pair by 2%, so the n pair is the main path.

## Fix

The cascode sources `fa1` and `fa2` now carry 31 fF MIM capacitors to vdd, and `fb1` and `fb2` 53 fF to vss. The kick then reaches `y2` over about 20 ns, below the current that holds `y2` low, and the replay peaks at 0.44 V. A step from 0.3 V to 1.46 V through 20 kOhm, larger than any select edge in the testbench, raises `y2` by 65 mV at most over the corners. The capacitors add about 20 ns of delay, and the larger ones on the p side keep both paths near the same delay.
