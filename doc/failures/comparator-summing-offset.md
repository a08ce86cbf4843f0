# Comparator offset that followed the common mode

## Seen

In the first comparator, each input pair drove its own five-transistor stage, and both stage outputs were tied to one high-impedance node that drove an lvt nfet gain stage. A transient probe at tt, with a 37.5 mV/us ramp on `inp` and `inn` held at 0.25 V to 1.6 V, gave a delay of 350 ns at 0.25 V that fell to -2.8 us at 1.6 V. Above 1 V the comparator tripped up to 100 mV before the ramp reached `inn`.

## Cause

The summing node was also the drain of the `inn` device of the n pair. It balanced between 0.4 V and 1.3 V depending on the common mode, while the gain stage tripped at 0.35 V. At a high common mode the node could not fall to 0.35 V without pushing the n device into triode, so the offset was the gap between balance and trip point divided by a gain that itself changed with the common mode.

## Fix

Both pairs now fold into diode loads, and the summing node `x` sees only mirror outputs whose drains sit near the `nc` diode voltage. The gain stage is an lvt nfet sized close to that diode, so `x` trips within about 25 mV of its own balance point. The tail is also steered from the p pair to the n pair at `pbias`, which keeps the gm nearly constant where both pairs conduct. The levels testbench now gives delays of 250 ns to 353 ns and a delay spread of 34 ns to 52 ns over the 32 levels, depending on the corner.
