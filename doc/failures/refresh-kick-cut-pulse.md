# Refresh bench stopped by a pulse cut at the run's end

## Seen

The refresh bench at ss and ff stopped after its figures with "pulse on inc3 at 9.9650e-04 s never ends" (ss) and "pulse on dec3" (ff), so every row of the bench had no value (design-time runs). At tt the same bench, on an earlier draft of the kick measurement, went through.

## Cause

The run ends at 1000.5 us, 4 us into the pump pulse of cell 3's last slot, and the kick measurement took each pin's own pulses from `measure.pulses`, which fails on a pulse that never ends, as it must where a step is read.

## Fix

`measure.pulses` takes `cut_at_end`, which gives a pulse still high at the run's end the run's end as its end, and the kick measurement alone uses it, because it only leaves that pin's pulse out. Recomputed on the saved waveforms of those runs, `kick_mv` is 0.036 mV at ss and 0.046 mV at ff.
