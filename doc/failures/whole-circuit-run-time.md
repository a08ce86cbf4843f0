# Whole-circuit runs over their CPU budget

The refresh bench took 16 minutes of CPU at tt in its first run with every block on transistors, against a budget of 8 minutes a corner for each of the refresh and write benches. The write bench, with 1.56 ms of simulated time, ran past the 20-minute limit that its own ngspice call then had.

The run is set by its time points, not by the step limit. Every clock edge is a breakpoint that passes through 1 kOhm, a kit buffer and the bridges, and ngspice needs about 22 time points to grow its step again after each one, so a 1 MHz clock costs 44 points a microsecond whatever the analog nodes do. Each point costs about four Newton iterations over some 410 MOSFETs (about 17 ms at tt). Raising trtol or abstol left the number of time points unchanged.

Two changes were kept: the KLU solver and a 200 ns step limit, together 28% faster on a 40 us probe. Device bypass (bypass=1) was a further third faster but moved a comparator edge by 20 ns and the ramp levels by up to 0.6 mV, so it is not used. The write bench now starts its first write at the end of the first frame and its second 535 us later, which shortens it to 1.35 ms. The signoff entries allow 50 and 70 minutes, and each ngspice run of these benches may take 45 minutes. The benches remain over the 8-minute budget, as the run-time table of the bench guide records.

## Bench clock without the kit buffer

The clock's kit buffer still set most of the run. On a 55 us probe of the refresh stimulus at tt (trim code 63, the four cells 4 mV off levels 0, 11, 20 and 31, reltol 1e-4), the run took 76 time points a microsecond, about 32 at each clock edge, and rejected 1307 steps. The probe holds one whole slot: the ramp, comparator edge and pump pulse of cell 0. Because `clk` reaches only the bridge, the bench clock now drives it straight from the PULSE source, with 200 ps edges and 1 pF on the node. The capacitor must stay, as the note on lost bench clock edges explains.

The CPU seconds of one deck ranged from 132 to 172 s with the load on the shared machine, so the variants below are compared by their transient iterations, which do not vary from run to run. The CPU seconds of the two kept decks come from runs made side by side.

| Probe | Transient iterations | CPU time | Transient time | Largest comparator edge shift | Largest level change | Events |
|---|---|---|---|---|---|---|
| kit buffer, 2 ns PULSE edges (before) | 24995 | 131.6 s | 110.9 s | | | |
| ideal source, 200 ps edges, 1 pF (now) | 11148 | 82.2 s | 58.9 s | 0.05 ns | 0.0013 mV | same |
| sine squared by the kit buffer | 26955 | | | 0.50 ns | 0.0036 mV | same, shim error |
| 20 ns PULSE edges into the kit buffer | 28393 | | | 0.16 ns | 0.0018 mV | same |
| 500 ns step limit | 24963 | | | 0.00 ns | 0.0000 mV | same |
| 2 ns bridge edges | 25222 | | | 0.04 ns | 0.0411 mV | same |
| 20 ns edges on the PWL inputs | 24983 | | | 0.00 ns | 0.0000 mV | same |
| Gear integration | 29590 | | | 0.74 ns | 0.0242 mV | same |

The comparator edge shift is measured from the start of its own ramp, and the level change is the change in the distance of cell 0 from its level. No store voltage changed by more than 0.0005 mV in any of these runs. With the new clock every sequencer event and both comparator edges kept their order, and all of them moved 0.96 ns earlier, because the 200 ps edges cross half vdd 0.9 ns sooner than the 2 ns ones did. Both CPU figures include an operating point of about 20 s, so a 1 ms run, which is nearly all transient, should gain about half. The refresh, write and power-up benches were not rerun with the new clock.
