# Ramp top levels bent by source headroom

## Seen

The first ramp charged a 22 x 22 um MIM capacitor from three pbias units in parallel (pfet_01v8 W=2 L=2, m=3). On a free-ramp probe loaded by the comparator, the largest distance of the 32 level voltages from their best-fit line was 2.85 mV at tt and 6.2 mV at sf, against a ramp budget of 5 mV. At sf the ramp reached 1.576 V on a 1.62 V supply half a clock after level 31.

## Cause

The pbias unit carries 13.3 nA to 13.5 nA rather than 12.5 nA, so the slope was 40.7 mV/us and the source was left with 45 mV of drain headroom at the top of the sf ramp, where it leaves saturation. Over the rest of the ramp, DIBL of the L=2 devices changed the current by 2.4%, which bowed the levels by about 2 mV.

## Fix

The source is now four stacked levels of nine units each, which acts as one L=8 device. Its current changes by about 1% over the ramp and it still carries about three units. The capacitor was enlarged to 22.7 x 22.7 um (1.07 pF), so the slope is 37.7 mV per clock at tt and level 31 lies 0.2 V below vdd at sf. The ramp alone now stays within 1.2 mV of its best-fit line at every corner.

Note that the capacitor size assumes the present bias block. If the pbias unit current is brought back to 12.5 nA, the capacitor should return to 22 x 22 um.
