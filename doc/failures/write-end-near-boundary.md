# Writes lost near the code boundary

## Seen

The model bench with every noise source of the decision (comparator, buffer and ramp, doubled) gave write_loss_nlog10 = 7.6 at ss, against at least 9. The write then ended one pulse after the first measuring slot that read the target code. With the same ss parameters, the error model of a write that also had to be confirmed by one more slot gave 7.7, and one that went on with pulses of ten steps while q agreed gave 12.6 at ss but 8.5 with the larger steps of ff.

## Cause

The ramp's own current noise, integrated on its capacitor up to the level's clock edge, is the largest part of the decision noise: 0.25 mV rms at level 0 and 0.62 mV at level 31 at tt, against 0.21 mV from the comparator and 0.11 mV from the buffer. Doubled, the noise often makes a slot read the target while the cell still lies up to 3 mV outside the code. One pulse of ten steps (7.9 mV at ss) then leaves the cell only a few millivolts inside the boundary, and in the error model refresh noise carried a cell 3.75 mV inside the boundary back over it with a probability of 10^-6.4. Pulses of ten steps that follow q overshoot the level by up to ten steps plus the noise, which at ff leaves the cell as near the far boundary.

## Fix

From the first slot that reads the target, three pulses of 80, 40 and 20 clocks (ten, five and two and a half steps) follow, each toward the level as its slot's q says, and the write ends after the last. The three pulses add a fixed 240 us to a write. The model bench then gave write_loss_nlog10 = 21.5 at ss and 28.7 at tt (design-time runs, storage cell and comparator extracted), and the error model gave 16.5 even with steps of 2 mV and noise of 1.4 mV. The logic bench's extra_pulse case checks the three pulses, their lengths and directions, and where the cell ends.
