# Supply step through the idle pump pfet

## Seen

With the buffer's pfet pair in its own well and the pump pfet of the drawn storage cell at W=1 L=16, the supply bench with the storage cell extracted moved a store by 1.22 mV at ff and 1.14 mV at sf, both at 1.46 V, against the 1.0 mV of `supply_step`. At tt, ss and fs the same bench gave 0.66 to 0.95 mV (design-time runs, on the design before the line switches, with the buffer driving its line directly).

## Cause

Of the 1.18 fC that the store takes from a step from 1.98 to 1.62 V at ff, 0.76 fC goes through the idle pump pfet. At 1.46 V that device is near inversion, and its gate line `pump_p` and its well both follow vdd, so the charge that it couples into the store grows with its gate length. The extracted wiring adds 0.26 fF from the store to vdd and 0.18 fF to `pump_p`, about 0.1 mV at ff.

## Fix

The pump pfet is now W=1 L=8 with its drain over the nfet's, and the pfet gate diode of the bias generator (XMppd) is L=8 to match, so that the pump current and the steps stay where they were. The pfet's drain diffusion is 0.13 um longer, which balances the droop (Droop stretch missed by the drains' net leakage). With the redrawn cell extracted, the supply bench of the storage channel (cell, buffer and closed line switch onto 20 pF) gave the moves below, each the largest over the steps and cell voltages from 0.3 to 1.46 V (design-time runs of the present design, `signoff sim signoff/isolevelstore.toml supply`).

| corner | largest move | at | read node off its store during a step |
|---|---|---|---|
| tt | 0.474 mV | 1.46 V, back from 1.62 V | 0.67 mV |
| ss | 0.757 mV | 1.46 V, to 1.98 V | 1.42 mV |
| ff | 0.952 mV | 1.46 V, back from 1.62 V | 1.34 mV |
| sf | 0.897 mV | 1.46 V, to 1.98 V | 1.47 mV |
| fs | 0.772 mV | 1.46 V, to 1.98 V | 1.23 mV |

The pump bench with the redrawn cell extracted met `step` and `step_ratio` at ff, with steps of 0.95 to 1.16 mV and ratios of 0.98 to 1.14, and met both under mismatch at tt (10 samples, steps of 0.82 to 1.23 mV, ratios of 0.87 to 1.18) (design-time runs). On the design before the line switches, under the trapezoidal rule, the same cell gave a ratio of 1.39 at 0.25 V at ff; the pump bench now integrates with Gear (Pump step grown by trapezoidal ringing after the line switch).

The redrawn cell's extraction gives 0.28 fF from the store to vdd and 0.15 fF to `pump_p`. Five layout trials moved these by at most 26 aF, about 0.01 mV at ff, so none was kept. Moving the pump rows 1 um further from the plate took 16 aF off the coupling to vdd, and spreading the two pump devices 1 um apart, so that the via stack to the plate lies further from the pfet's well, took 26 aF off. A vss strip on met3 between the plate and the pump rows halved the coupling to `pump_n` (0.21 to 0.11 fF) and left vdd unchanged. A gate contact over the pfet's source half alone took 5 aF off `pump_p`, and a longer pfet drain changed neither coupling. A probe extraction with the two vdd rails split puts 0.21 fF of the coupling to vdd on the pump pfet's well and its tap rail, 0.14 fF of it on the well itself, and only 0.02 fF on the driver row's well under the plate. A further cut needs the pfet and its well moved away from the store's wiring, which would change the cell's height.
