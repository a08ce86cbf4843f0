# Whole-circuit runs over their CPU budget

The refresh bench took 16 minutes of CPU at tt in its first run with every block on transistors, against a budget of 8 minutes a corner for each of the refresh and write benches. The write bench, with 1.56 ms of simulated time, ran past the 20-minute limit that its own ngspice call then had.

The run is set by its time points, not by the step limit. Every clock edge is a breakpoint that passes through 1 kOhm, a kit buffer and the bridges, and ngspice needs about 22 time points to grow its step again after each one, so a 1 MHz clock costs 44 points a microsecond whatever the analog nodes do. Each point costs about four Newton iterations over some 410 MOSFETs (about 17 ms at tt). Raising trtol or abstol left the number of time points unchanged.

Two changes were kept: the KLU solver and a 200 ns step limit, together 28% faster on a 40 us probe. Device bypass (bypass=1) was a further third faster but moved a comparator edge by 20 ns and the ramp levels by up to 0.6 mV, so it is not used. The write bench now starts its first write at the end of the first frame and its second 535 us later, which shortens it to 1.35 ms. The signoff entries allow 50 and 70 minutes, and each ngspice run of these benches may take 45 minutes. The benches remain over the 8-minute budget, as the run-time table of the bench guide records.
