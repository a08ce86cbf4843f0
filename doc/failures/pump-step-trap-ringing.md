# Pump step grown by trapezoidal ringing after the line switch

## Seen

With the line switch between the buffer and the 20 pF line, the pump bench of the CI run of commit b56c55e gave an up step of 1.32 mV and a ratio of 1.397 at 0.25 V at ff, against 1.08 mV and 1.27 on the same bench with the line on the buffer's output. The store kept rising after the pulse, by about 0.2 mV in the 80 us before the step was read. Only the levels from 0.25 to 0.45 V and the top levels at 1.98 V moved.

## Cause

A probe of that run's deck at 0.25 V (all nodes saved) showed the idle nfet source, which a transmission gate of a few kilohms holds at the inner node, sitting a steady 59 uV above the inner node from the end of the pulse on, which no current in the netlist can hold there. The idle nfet then charged the store. With Gear integration, or with chgtol at 1e-18 C under the trapezoidal rule, the offset fell below 0.1 uV and the store stayed within 0.02 mV of the step that the deck without the switch gives (design-time runs). The trapezoidal rule let the small node ring with a constant offset, and its charge lay far below the default chgtol, so no step was rejected for it. The switch only changed the time steps that the deck takes.

## Fix

The pump bench, the error model's pump runs and the clamp bench integrate with Gear at their tight reltol. The pump bench then gave ratios of 0.92 to 1.13 and steps of 0.79 to 1.10 mV at tt, ss and ff (design-time runs), and the model bench's slip and write loss at ff moved by less than 0.01 in their −log10.
