# Digital bench clock for the whole-circuit runs

## Seen

The bench clock reaches only the bridge into d_cosim, so it was tried as a digital source, to save the time points that its analog edges cost. On a 55 us probe of the whole circuit at tt (reltol 1e-4), an XSPICE d_osc oscillator straight into d_cosim took 1,283 time points where the PULSE clock took 3,815, and moved no comparator edge by more than 0.2 ns. On 100 us probes of a revision of the circuit with line switches, both that oscillator and a clock written inside the Verilog wrapper made the Icarus shim report `time reversal` at select and ramp edges (at 2.5, 5.5 and 46.5 us). A d_osc clock with a 1 ps marker pulse at every rising edge, to keep an analog time point there, ran through 100 us with no reversal but took 5,369 time points against 6,720, and d_osc alone delivered its edges to Icarus up to 6 ns early in a small deck.

The PULSE clock then held two thirds of the CPU time of every whole-circuit run. In the refresh run at tt of the CI run of commit 70d8f34, 67 of its 72 time points a microsecond lay within 250 ns after a clock edge: after each corner of a 200 ps edge the step fell to 0.1 to 1 ps and took about 20 doublings to reach the 200 ns limit again. The falling edges, which only the sequencer's code counter reads, cost as much as the rising ones, and a 300 ns falling edge saved only 9% of the time points, because each corner still restarts the step.

Two further attempts failed on a 100 us probe of the refresh run at tt (trim code 65, the stable points of the placement frame plus 4 mV). A marker PULSE with no flat top (`PULSE(0 1 0.5u 1u 1u 0 2u)`) set almost none of its breakpoints, so the reversals stayed. And with the marker set right, the sequencer started its first frame at slot 3 instead of slot 0, because d_osc's level at time zero reaches Icarus as unknown: the clock gate latches nothing while its clock is unknown, so the first edge after reset was lost.

## Cause

d_cosim cannot abandon a time step. It advances Icarus when ngspice accepts a step, and when Icarus then reports an output from earlier in that step, d_cosim asks for a breakpoint just after the output and ngspice redoes the step from the last accepted point. Without an analog time point at the clock edge, that redone step starts before the edge, and when it fails again and is cut, ngspice goes back to a time that Icarus has already passed.

ngspice restarts its step after every breakpoint of a source at a tenth of the shorter of the last step and the distance to the next breakpoint, and a 200 ps edge puts its next breakpoint 200 ps away. XSPICE event times only cut a step and do not restart it.

## Fix

The four-cell whole-circuit runs take their clock from a d_osc oscillator straight into d_cosim, with no analog clock node. An AND with an enable that rises at 0.3 us, after reset and before the first edge at 0.5 us, holds the clock low through reset, so that Icarus sees a defined low level. A repeated PWL source into 1 MOhm (`PWL(0 0 0.5u 0 1.5u 1 r=0.5u)`) puts an analog breakpoint at every rising edge, where the sequencer's outputs change, so the step after an edge starts from the edge. With 1 us between these breakpoints the step regrows in about four points. The benches take the clock edges from the oscillator's timing (with the 1 ps of the gate) instead of from a clk column.

On the 100 us probe at tt (single-thread ngspice, the project's .spiceinit):

| clock | time points | Newton iterations | CPU time |
|---|---|---|---|
| PULSE, 200 ps edges, 1 pF (before) | 7,228 | 21,229 | 173.5 s |
| d_osc, enable and PWL marker (now) | 2,391 | 9,174 | 86.6 s |

Both CPU figures include about 20 s of parsing and operating point. Every sequencer output edge moved by the same 0.23 ns (Icarus had seen the PULSE edges 0.2 ns after their start), no store or pin voltage moved by more than 0.2 uV, the two comparator edges moved by 0.05 and 0.56 ns against their ramp's start, each cell's distance from its level moved by 7 and 26 uV, and the supply power agreed to 0.1 nW. The sixteen-cell bank takes the same clock. Its two-slot probe ran at 26 time points a microsecond against 81 with the PULSE clock, and its operating point of about 280 s now holds over half of that probe (Sixteen-cell bank run, Run time).
