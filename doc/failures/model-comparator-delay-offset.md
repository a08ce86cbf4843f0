# Comparator delay measured from the wrong crossing

## Seen

In the first CI run with the model bench, tt mismatch sample 4 stopped with "comparator: no output edge after the crossing", so slip_mismatch had no value for that sample. Its comparator tripped 12.9 mV below 1.4625 V, and the output edge came 20 ns before the ramp crossed 1.4625 V.

## Cause

The delay was timed from the ramp crossing the cell voltage, not the trip point. The comparator's own offset (4.2 mV at tt, up to 13 mV in that sample) moves the trip by up to 0.35 us of ramp, which is more than the delay.

## Fix

The delay is timed from the ramp crossing the trip point that the bisection found, with a 5 ns step limit. At tt the delay then reads 308 to 326 ns, and sample 4 reads 309 to 330 ns.
