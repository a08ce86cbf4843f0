# Sequencer held in X under cosimulation

The first whole-circuit run at tt left every sequencer output low for the whole run: `ramp_reset` never rose, no select was asserted and no ramp started. The bench held `rst_n` low from time zero and released it at 0.2 us.

The sequencer's registers reset on the falling edge of `rst_n`. Through d_cosim, Icarus receives an input that starts low without any edge, so the reset branch never ran and every register stayed unknown, which the bridges show as low.

The whole-circuit bench now starts `rst_n` high, pulls it low at 0.1 us and releases it at 0.2 us, as a power-on reset pulse does. The reset test of the logic bench must apply the same edge.
