# Line switched on onto a pin at 0 V

## Seen

With the line switch closing straight onto its 20 pF pin at 0 V, a one-channel bench of the sixth round of the design review (R56) found the pin 178 to 295 mV above its final value at tt, 180 to 365 mV at ff and 37 to 257 mV at sf, gate_n of the buffer down to -0.77 V, and 0.07 to 1.47 nC drawn from vdd a switch-on with the quiescent removed, against the line's own 29 pC. The clamp bench's own comparison case, the same switch closed straight onto the pin at 1.2 V, still gives 72 mV (ss) to 101 mV (fs) of overshoot with the present buffer (design-time runs of the clamp bench).

## Cause

The switch joins 20 pF to the inner node, which falls to about 0.1 V within nanoseconds. The Miller capacitor takes gate_n with it below vss, which forward-biases the n+ drains on that node, and the class-AB nfet drags gate_p down, so both output devices conduct until the fold's tens of nA lift gate_p back. The pin follows the inner node through the low-resistance switch, so it overshoots with it.

## Fix

The line comes up through a soft path for one frame, and the switch closes only at the next line window, when the pin has followed. Sizing the soft path took four tries in a design-time deck of one channel (bias, extracted storage cell, buffer, line switch, 20 pF, soft path closed at 20 us and the switch at 220 us, six cell voltages at the five corners):

| soft path | worst overshoot | worst gate_n | worst charge | what failed |
|---|---|---|---|---|
| standard devices, nfet and pfet W=0.42 L=8 | 4.6 mV (fs, 0.9 V) | -0.12 V (ff, 1.46 V) | 0.039 nC | a start current near 10 uA at ff, and near threshold at mid-range on 1.62 V and 0 C, so the pin lay 23 mV short when the switch closed |
| standard nfet L=20, pfet L=4 | 10.4 mV (fs, 0.9 V) | | | the pfet at L=4 failed the model's parameter check at ss, and mid-range stayed too slow |
| low-Vt nfet L=20 and pfet L=8 | 2.8 mV (ff, 0.3 V) | -0.009 V | 0.036 nC | the path's 90 fC of channel charge pulled the pin 3.8 mV down as it opened |
| the same with half-size dummies on both sides (kept) | 2.8 mV (ff, 0.3 V) | -0.009 V | 0.036 nC | none |

Low-Vt devices keep the path near or below 1 MOhm at mid-range on 1.62 V and 0 C, and their length keeps the start current to a few microamps, which the buffer sources without leaving class AB. The dummies take back the path's channel charge as it hands over to the switch. The remaining overshoot, at the low levels, is the buffer's own recovery from the first dip, which the strong nfet passes to the pin.
