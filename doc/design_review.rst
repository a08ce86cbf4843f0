Design review
=============

The plan of IsoLevelStore was reviewed before design by reviewers who had no part in it and were given only the requirements and the plan. They worked concrete cases by hand and reported the faults below, each with the case that fails. Every fix went into the plan without easing a requirement. The last column says whether the covering test or run exists and has run in CI (the run of ``make check`` of commit 1f4eba3 on 2026-12-19).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - One inverter between the comparator and the sequencer inverted the edge, so the first rising ``cmp`` was the ramp reset at slot clock 46. Every cell read code 31 and stepped down.
     - high
     - A non-inverting kit buffer drives the bridge, and ``cmp`` rises at the crossing.
     - refresh bench, first frame at tt
     - run in CI at every corner, no wrong move
   * - R2
     - ngspice's default gmin of 1e-12 S across the two pump drain junctions gives about 1.3 pA at 1.46 V on 1.62 V, so 1.3 V/s of false droop.
     - high
     - gmin 1e-15 S and abstol 1e-15 A in the configuration's spice options, for every bench.
     - hold bench at sf and ff at a second gmin; test of 100 fA into 1 pF reading 100 mV/s
     - test run in CI; the second-gmin hold runs were made while designing (sf 3.65%, ff 4.96% apart at most), not in CI
   * - R3
     - Level 0 lies near 0.25 V at ss, below a buffer floor of 0.28 V, so code 0 was lost. No bench reached it.
     - high
     - Buffer floor 0.20 V at ss and 0 C, sweeps from 0.25 V to the corner's top level, refresh at codes 0, 11, 20 and 31, writes to codes 0 and 31.
     - refresh and write benches at every corner; pump, hold and loop sweeps
     - run in CI at every corner, met
   * - R4
     - Benches placed cells at nominal voltages although the levels follow the MIM density, so some inputs never tripped at ss and the top levels were never measured at ff.
     - high
     - The levels bench takes its inputs from a free ramp in the same run, and the refresh and write benches place their cells from a ramp-only run and a frame with refresh off at their own corner.
     - levels bench at ss; refresh bench at ss
     - run in CI, 32 levels found at every corner
   * - R5
     - With the MIM low and a 1.62 V supply, level 31 is near 1.64 V, above the supply. No locked corner combines the two.
     - high
     - A stated limit: the top codes need vdd of 1.75 V or more at the low-MIM corner, and trimming ``iref`` restores the level spacing.
     - datasheet table of level range against corner
     - open (no datasheet yet)
   * - R6
     - Beyond the end codes ``q`` made false stable points, one or two levels above code 31 or below code 0.
     - high
     - Outside codes 0 to 31 the count decides: below 0 steps up, above 31 or a timeout steps down.
     - logic bench with edges at slot clocks 12.2, 44.6, 45.3, 45.8 and none; short whole-circuit runs from 1.50 V and 0.29 V
     - open (no logic bench yet)
   * - R7
     - A write stopped on the code boundary, where one noisy refresh decision sent the cell back.
     - high
     - One more writing pulse in the same direction after the first match, then ``wr_done``.
     - write bench; logic bench checking the extra pulse; model run of lost writes
     - write bench run in CI at every corner, no code error; the rest open
   * - R8
     - A write to a code that cannot be reached never ended, and write mode starves the other cells.
     - medium
     - At most 128 writing pulses, then ``wr_error``. ``wr_addr`` and ``wr_code`` are latched at the rising edge of ``wr_en``.
     - logic bench: a write that cannot match ends with ``wr_error``
     - open (no logic bench yet)
   * - R9
     - Where both input pairs conduct (about 0.55 to 1.1 V) the input gm doubles. A buffer with 62 degrees on one pair falls to about 43, and the comparator delay spread grows to about 117 ns.
     - high
     - Buffer margin of 60 degrees with both pairs on. Comparator delay spread below 80 ns over the whole level range.
     - loop bench in steps of 50 mV or less at every corner; levels bench at every corner
     - run in CI, lowest margin 62.3 degrees, largest level error 1.55 mV
   * - R10
     - The droop mismatch row ran at tt, where a buffer offset cannot show. At sf, 5 mV of offset gives 214 mV/s with 250 pA pumps.
     - medium
     - Mismatch samples of the hold bench at sf, an output error budget of 3 mV, and 125 pA pumps with 8 us pulses.
     - hold bench, 10 mismatch samples at sf
     - run in CI, 114 mV/s at most
   * - R11
     - The CPU budget added up to about 320 CPU-minutes against 240 available in 30 minutes on 8 cores.
     - medium
     - Whole-circuit runs below 8 minutes a corner and other runs below 1.5 minutes.
     - run times from the signoff logs, in the run-time table of the bench guide
     - run; the whole-circuit benches miss the budget
   * - R12
     - With a step of 4/3 mV a cell lands exactly on its level, and the model and the transistors broke the tie in opposite directions, 1.24 mV apart.
     - medium
     - Where the model's cell lies within 0.1 mV of its level, it takes that frame's direction from the transistor run's recorded decision. The refresh bench records every decision.
     - test of the comparison with steps of 1.333 and 1.0 mV and both tie outcomes; refresh bench
     - decisions recorded; model open
   * - R13
     - A configuration of kind models runs no DRC, LVS or extraction, so drawn blocks would not be judged.
     - high
     - Each drawn block gets its own configuration of kind analog with one locked row.
     - signoff run on each analog configuration
     - open (no block drawn yet)
