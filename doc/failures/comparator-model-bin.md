# Sink device in a bad model bin

## Seen

A comparator variant with its p-pair sinks drawn as nfet_01v8 W=0.42 L=20 units ran at tt, ff, sf and fs, but every transient at ss stopped with `Fatal: Pclm = -0.00432268 is not positive` for bin nshort_model.41 (probe deck with a 37.5 mV/us ramp).

## Cause

The ss parameters give that W/L bin a negative channel-length modulation coefficient, so BSIM4 refuses the device. W=0.5 L=20, W=0.42 L=16 and W=1 L=10 run at every corner.

## Fix

The sinks are W=1 L=10 units. Avoid W=0.42 with L above about 16 um for nfet_01v8, or check each new size at all five corners before using it.
