Design review
=============

The plan of IsoLevelStore was reviewed before design by reviewers who had no part in it and were given only the requirements and the plan. They worked concrete cases by hand and reported faults R1 to R13, each with the case that fails. The first whole circuit was then reviewed from its netlists, benches and logs with short runs at single corners (R14 to R21), and the revised plan was read once more (R22 to R26). The error model, the sequencer's bench and its flow found R27 to R30, each in the runs that its row names. The drawn memory was then reviewed in a radio's conditions, from its netlists, layout, benches and logs with short runs of its blocks and whole-circuit runs that its benches do not make (R31 to R42 and R48), the revision of the plan once more (R43 to R47), and the radio's asks were worked by hand against the netlists and the recorded runs (R49 to R54). The sequencer with its line controls and the whole-circuit decks were then read with the waveforms of short refresh runs (R55), and the landed line switches, input well and ramp hold were worked through the radio's operation and mode changes by hand and with held-out runs (R56 to R63). The landed switch-on, the comparator's steering and the bias generator's layout were read with held-out runs, and the plan's sections on the macro and on the sign-off cost by one reviewer (R64 to R70). Every fix went into the plan and the circuit without easing a requirement.

The last column says whether the covering test or run exists and has run. For R1 to R30 it names the run of ``.ci/run`` of commit ef96b2b on 2026-12-19 unless it says otherwise, and for R31 to R70 the run of ``.ci/run`` named in the README's Results ("run in CI"), or a design-time run by its run folder. A fix that is not built yet says so, and its item stands in signoff/pending.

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
     - The ramp current is trimmed on pins (R21), which restores the level spacing at every corner, so level 31 stays at 1.4625 V.
     - levels bench at every corner (row level_spacing); datasheet table of level range against corner
     - run in CI: Δ from 37.48 to 37.54 mV after trim at every corner, level 31 at 1.459 to 1.462 V; the level range against corner is in the datasheet
   * - R6
     - Beyond the end codes ``q`` made false stable points, one or two levels above code 31 or below code 0.
     - high
     - Outside codes 0 to 31 the count decides: below 0 steps up, above 31 or a timeout steps down.
     - logic bench with edges at slot clocks 12.2, 44.6, 45.3, 45.8 and none; short whole-circuit runs from 1.50 V and 0.29 V
     - logic bench case comparator_edges run in CI at 4 and 16 cells, no failure; the powerup bench starts a cell above level 31 at every corner
   * - R7
     - A write stopped on the code boundary, where one noisy refresh decision sent the cell back.
     - high
     - One more writing pulse in the same direction after the first match, then ``wr_done``; replaced by the three settling pulses of R27.
     - write bench; logic bench case extra_pulse; model bench (row write_loss)
     - run in CI: no code error at any corner, no logic bench failure, write_loss 21.5 at worst (ss)
   * - R8
     - A write to a code that cannot be reached never ended, and write mode starves the other cells.
     - medium
     - At most 128 writing pulses, then ``wr_error``, raised to 400 by R15. ``wr_addr`` and ``wr_code`` are latched at the rising edge of ``wr_en``.
     - logic bench: a write that cannot match ends with ``wr_error``
     - logic bench cases unreachable_write and write_latch run in CI, no failure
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
     - Whole-circuit runs below 8 minutes a corner and other runs below 1.5 minutes, revised by R19.
     - run times from the signoff logs, in the run-time table of the bench guide
     - revised by R19
   * - R12
     - With a step of 4/3 mV a cell lands exactly on its level, and the model and the transistors broke the tie in opposite directions, 1.24 mV apart.
     - medium
     - Where the model's cell lies within 0.1 mV of its level, it takes that frame's direction from the transistor run's recorded decision. The refresh bench records every decision.
     - test of the comparison with steps of 1.333 and 1.0 mV and both tie outcomes; refresh bench
     - tests run in CI; model_agreement at most 0.73 mV (fs), no frame a tie
   * - R13
     - A configuration of kind models runs no DRC, LVS or extraction, so drawn blocks would not be judged.
     - high
     - Each drawn block gets its own configuration of kind analog with one locked row.
     - signoff run on each analog configuration
     - run in CI: the storage_cell, mux and comparator configurations each ended in SIGNOFF PASS
   * - R14
     - After power-up a store at 0 V left the comparator high before the ramp moved, so no rising ``cmp`` came, the slot read as a timeout, and refresh pulsed ``dec`` every frame. A write from that cell could only end in ``wr_error``.
     - high
     - The sequencer samples ``cmp`` when the ramp is released. Already high counts as a code below 0, which steps up in refresh and in write mode.
     - powerup bench at every corner (row powerup_directions); logic bench case with ``cmp`` high before the release
     - run in CI at every corner, no wrong direction; logic bench case early_cmp run in CI, no failure
   * - R15
     - 128 writing pulses moved a cell 0.64 to 0.83 V at the smallest step, short of the 1.16 V from code 0 to code 31 and of the 1.46 V from 0 V. The write bench moved cells by one level.
     - high
     - At most 400 writing pulses of ten refresh steps each, so 2 V at 0.5 mV a step.
     - logic bench cases: a write from 0 V to code 31 at 0.5 mV a step, and a write to an unreachable code ending in ``wr_error``
     - logic bench cases full_range_write (290 pulses at 0.5 mV) and unreachable_write run in CI, no failure
   * - R16
     - Back-to-back writes held every slot, so the other cells went without refresh for as long as the radio kept writing, and drifted to the next level after some tens of milliseconds with no flag.
     - high
     - Writes start at the end of a refresh frame and yield to a whole frame whenever the next writing step would end more than 2 ms after the last frame's start, timed across writes.
     - logic bench case refresh_gap: back-to-back writes with the longest gap between frames measured
     - run in CI: longest gap 1920 us with 4 cells and 1970 us with 16
   * - R17
     - The two input pairs of the comparator carry independent offsets, so the level line steps where the tail hands over. Ten mismatch samples of the levels bench at tt reached 10.8 mV of INL, a delay spread of 791 ns, and one sample never tripped at level 0.
     - high
     - The comparator became a folded cascode whose shared devices carry the same current on both sides of the handover, so only the two pairs and the p-pair sinks set the step. A project row holds the levels bench to 9 mV in ten samples at every corner.
     - levels bench, ten mismatch samples at every corner (row level_inl_mismatch)
     - run in CI: INL at most 6.03 mV over 50 samples with the drawn comparator; the budget of 1.2 mV a pair is missed (2.8 and 1.7 mV) and listed
   * - R18
     - The ramp current came through a weak-inversion mirror, and ten samples gave 29.0 to 42.6 mV a level, which puts level 31 anywhere from 1.13 to 1.66 V.
     - high
     - A strong-inversion chain of separate instances from the reference diode to the ramp source, within 1% (1σ), and the trim of R21 for the rest.
     - levels bench with ten samples at ss, sf and fs (row level_spacing_mismatch)
     - run in CI: Δ from 37.36 to 37.94 mV in the samples; the one sf sample above 37.875 mV came from the trim search (R26), and a design-time rerun of the ten sf samples with the revised search (``signoff sim`` of the levels bench at sf) gave Δ from 37.44 to 37.55 mV and INL of at most 5.28 mV, and the ten ss and ten fs samples 37.38 to 37.61 mV
   * - R19
     - The whole-circuit runs cost 35 (refresh) and 24 (write) CPU-minutes a corner, four times the plan's budget, and every row still to come would add to them.
     - medium
     - A budget of 90 minutes for the whole of CI on 8 cores, mismatch rows and faults on block benches only, and the block configurations run beside the whole memory's.
     - CPU time of every bench from the signoff logs, in the bench guide
     - run: CI took 64 min on 8 cores (commit ef96b2b), the run times are in the bench guide; the aim of 30 min is missed (listed)
   * - R20
     - A store above the top level comes down slowly, because near vdd the idle pump pfet is nearly on and opposes the ``dec`` nfet.
     - low
     - The datasheet states the recovery time. The powerup bench starts a cell near vdd and prints its move.
     - powerup bench at every corner; logic bench case of a write from near vdd to code 31
     - run in CI: 0.83 to 0.99 mV a pulse near vdd, recovery time in the datasheet; logic bench case write_from_vdd, no failure
   * - R21
     - The level grid moved with the corner, Δ from 31.8 mV at ss to 42.6 mV at ff, mostly from the MIM density.
     - high
     - A 7-bit trim of the ramp current on pins. Every bench that uses the ramp finds its trim code within its own run, at its corner and sample, and prints it.
     - levels bench at every corner (row level_spacing); refresh, write and powerup benches trimmed in their own runs
     - run in CI at every corner, codes 38 (ff) to 100 (ss)
   * - R22
     - A production trim read from a cell written to code 31 fails on the part that needs it, because untrimmed level 31 lies above the buffer's ceiling at low MIM and 1.62 V.
     - high
     - The production trim reads a cell written to code 24 and scales the trim from its voltage.
     - levels bench printing level 24 untrimmed; datasheet procedure
     - the levels bench printed level 24 untrimmed at every corner in CI (1.040 V at ss to 1.399 V at ff); the procedure is in the datasheet
   * - R23
     - A long writing pulse of a large write lasted over 2 ms, so the frames around it lay up to 8 ms apart.
     - medium
     - Writing steps are 130 clocks, and none starts unless it ends within 2 ms of the last frame's start.
     - logic bench case refresh_gap, with a write from 0 to 31, at 4 and 16 cells
     - run in CI, within 2 ms at both sizes (1920 and 1970 us)
   * - R24
     - A trim of ±20% could not reach ss with 3σ of slope mismatch, and a 1% step left level 31 within ±14.6 mV.
     - medium
     - The trim spans −33% to +33% of the untrimmed ramp current in steps of 0.52%.
     - levels bench at every corner and in ten samples at ss, sf and fs, printing the trim code
     - run in CI: codes 35 to 106 over every corner and sample
   * - R25
     - A write to the code the cell already read matched at once and then added the extra pulse in a stale direction, which could move the cell past a boundary.
     - medium
     - A write whose first measuring slot reads ``wr_code`` raises ``wr_done`` with no pulse once a second slot reads it too (R52), and the match uses the code before clipping.
     - logic bench case same_code: the same code written twice, and codes 0 and 31 written from below 0 and above 31
     - run in CI at 4 and 16 cells, no failure
   * - R26
     - The levels bench ran at a fixed trim, so at ss no level lay between 1.24 and 1.46 V, and it could not print Δ after trim.
     - medium
     - The levels bench searches its own trim on free ramps, corrects it from four stable levels, and then measures all 32 levels at that code.
     - levels bench at every corner
     - run in CI at every corner; the search was revised after one sf sample went astray at the ladder's major carry
   * - R27
     - With every noise source of a decision counted (the ramp's integrated current noise, 0.62 mV rms at level 31 at tt, is larger than the comparator's 0.21 mV) and doubled, a read often matched the target while the cell still lay up to 3 mV outside the code, and the one pulse after the match left it a few millivolts inside the boundary: 10^-7.6 of writes lost at ss in the error model.
     - medium
     - From the first match, three pulses of ten, five and two and a half steps, each toward the level as its slot's ``q`` says, then ``wr_done``. This replaces the single extra pulse of R7.
     - project row write_loss (model bench, every corner); logic bench case extra_pulse; write bench
     - run in CI: write_loss 21.5 (ss) to 28.7 (tt), no write bench code error, extra_pulse case passed
   * - R28
     - The pump bench read each step 1 us after its pulse, before the buffer had brought ``follow`` back onto the store, so its steps were 4 to 13% short of the moves in the refresh run, and the model built on them disagreed with the transistors by 0.68 mV at tt.
     - medium
     - The pump bench and the model's pump runs give one pulse a frame apart and read each step 90 us after it.
     - pump bench; refresh bench (row model_agreement)
     - run in CI: steps 0.79 to 1.10 mV, model_agreement at most 0.73 mV
   * - R29
     - The logic bench found two sequencer faults: two synchronizer stages on the capture flag turned comparator edges after slot clock 44 into timeouts, so the upper half of code 31 was lost in writes; and with sixteen cells the 11-bit count of clocks since the frame's start wrapped, which held refresh off for 15.9 ms during back-to-back writes.
     - high
     - One synchronizer stage, read a whole clock later at the decision; a 12-bit count.
     - logic bench at 4 and 16 cells (cases same_code, write_from_vdd, refresh_gap)
     - run in CI at 4 and 16 cells, no failure
   * - R30
     - The flow's estimate of the sequencer's power is 7.3 µW at 1 MHz, against about 0.5 µW in the plan, mostly in the clock pins of its registers and in the clock trees, so the memory with its logic draws about 13 µW.
     - medium
     - None yet. Clock gating of the write and code registers would remove most of it. The power row judges the analog top alone, and the datasheet gives both.
     - flow bench (power_uw)
     - the flow gave 8.3 µW in the CI run; fixed by the clock gating of R35
   * - R31
     - The bias-line pins are inside the storage loop, because the idle pump sources are held at the pin itself. A radio that grounds a line drains 140 pA from its store (125 V/s, half a level within a frame), and the buffer draws 793 µA into the clamp (operating point at tt).
     - high
     - Each storage channel (spice/channel.spice) has an inner node that holds the idle sources and feeds the mux, and the pin is reached through a line switch with a clamp to vss. The sequencer takes the radio's ``line_en`` and drives ``line_on`` and ``line_clamp`` (R46, R49, R51).
     - clamp bench with the pin forced to vss and to vdd and the line open, 0.3 to 1.46 V at 70 C (project row clamped_droop), and the planted fault idle_sources_on_pin, which ties the idle sources back to the pin
     - run in CI
   * - R32
     - A part is trimmed once, but every bench re-trims at its own supply and temperature. At code 64 the ramp's charging current moves 1.3% over supply and temperature, mostly through the mirror's output conductance, so level 31 moves 19 mV at a fixed trim.
     - high
     - The ramp mirror's input holds its charging current against the supply (R45), and its ladder cells are two W=1.1 L=20 in series, whose share of the current no longer drifts with temperature through the narrow device's threshold (failure notes on the level grid moving with the supply at a fixed trim and on the trim ladder drifting with temperature). The levels bench has a fixed-trim entry that trims at 1.8 V and 27 C and measures at the corner's own supply and temperature.
     - levels bench, fixed-trim entry (project rows level_spacing_fixed_trim and level_inl_fixed_trim at every corner, and level_spacing_fixed_trim_mismatch and level_inl_fixed_trim_mismatch with ten samples at ss and ff), once at chgtol 1e-16 as well (R55, bench guide, One trim)
     - run in CI: level_spacing_fixed_trim 37.28 (sf) to 37.65 mV (ff), its mismatch row 37.22 to 37.73 mV, level_inl_fixed_trim at most 4.53 mV and its mismatch row 6.39 mV; level 31 moves by -9.07 (sf) to +3.32 mV (ff) against 1.8 V and 27 C, where the old ramp moved it by -19.9 and +11.4 mV (design-time runs); at chgtol 1e-16 the rows moved by at most 0.13 mV and the shift by 0.46 mV
   * - R33
     - The comparator's pair handover follows vdd (0.75 V at ss, 1.00 V at tt, 1.28 V at ff), so codes 12 to 26 change input pair with the supply after a trim and move by the pairs' offset difference.
     - medium
     - The tail steering pfet's gate sits on ``qm``, the lower diode of the y2 clamp's replica, a diode voltage to vss, and the device is a W=0.42 L=2 low-Vt pfet, so the handover lies near code 11 at every corner and does not follow the supply (failure note on the comparator handover that followed the supply). The comparator was redrawn with it (R37, R38).
     - levels bench, fixed-trim entry with mismatch (R32); project rows refresh_error_cold and refresh_moves_cold (R63)
     - run in CI
   * - R34
     - The radio's lines are kicked once a frame. At a select the comparator input and mux output, still at the previous cell's voltage, share their charge with the pin (up to 5.3 mV), and the ramp's reset with ``sel`` still high kicked the selected pin by 3.1 mV (refresh bench at tt).
     - high
     - ``sel`` falls at slot clock 46, one clock before ``ramp_reset`` rises at 47. The select's charge comes from the buffer alone, with the line switch in its hold state through the cell's own slot (R49), a park holds the comparator input at vss while no cell is selected, and the comparator takes bias lines of its own, because its switching moved the buffers' shared lines (failure note on pins moved by the comparator through the shared bias lines).
     - logic bench check of the select's fall one clock before every ramp reset, in every case; refresh bench ``kick_mv`` (project row line_kick)
     - run in CI
   * - R35
     - The IP misses its power with its logic. The power row judges the analog top alone, and the sequencer's 8.3 µW at 1 MHz makes the memory about 14 µW at tt, against 11 µW.
     - high
     - Two clock gates (the kit's sky130_fd_sc_hd__dlclkp_1 through the flow's OPENROAD_CLKGATE) clock the slot state and the registered controls only where they can change, and the codes, the write state, the waiting request and the line states only at decisions, requests, frame ends, in write mode and where a line output moves. The flow's estimate takes its activities from a recording of normal refresh on the routed netlist.
     - flow bench ``power_uw`` at 1 MHz (project row logic_power, at most 4 µW); the README's total; logic bench and reset test with the gates' model
     - run in CI: logic_power 2.81 µW (8863.5 µm², setup and hold slack 93.42 and 0.148 ns, no route violation), and 10.997 µW for the IP at tt with the analog top's 8.19 µW over the refresh bench's five frames, of which the lines' switch-on costs 2.04 µW (8.96 µW once the lines are on; signoff/pending, line_switch_on); logic_bench and logic_reset met
   * - R36
     - A supply step moves every store. Across the rated range (1.98 to 1.62 V in 20 µs) the stores fell 10.5 to 18.9 mV, because about 65 fF of the store, the gate of the buffer's input pfet pair, couples to its well on vdd, and the node that the mux reads sagged 43 to 58 mV during the step.
     - high
     - The buffer's pfet input pair and its current switch sit in a well tied to their tail, the nfet pair is W=1 L=16, and the storage cell's pump pfet is L=8 with a longer drain (R50). The supply bench steps the supply across the rated range, and a whole-circuit run at tt trims at 1.8 V, steps the supply from 1.98 to 1.62 V at a frame's start and back inside a write's first measuring slot, and judges every refresh pulse at the supply in force.
     - supply bench across the rated range at every corner (project row supply_step); the whole-circuit supply run at tt (project rows supply_wrong_moves and supply_code_errors)
     - run in CI: supply_step at most 0.951 mV (ff, at 1.46 V), the read node within 1.87 mV of its store during a step; supply_wrong_moves 0 and supply_code_errors 0, with the run at chgtol 1e-16 (bench guide, Supply steps)
   * - R37
     - The comparator's dummies are separate diffusions, so only the end fingers, all in one half of each row, lie at a diffusion edge: 4.87, 3.95 and 2.10 mV of systematic offset in the p pair, the n pair and the mirror under the kit's length-of-diffusion stress, which the extracted netlist cannot carry.
     - high
     - One dummy finger at each end of every matched row, on the row's own diffusion at its pitch, in a pattern that turns into the other half when mirrored, so every finger has a twin in the other half at the same two distances (failure note on matched halves at different distances from their diffusion edges). The extraction cannot carry sa and sb, so the layout test stands in (signoff/pending, comparator_diffusion_stress, a 'tool:' item).
     - the comparator's layout test (tests/test_comparator_layout.py): equal diffusion-edge distances on both halves of every matched group, run on the drawn comparator and on small cases with a planted difference
     - run in CI
   * - R38
     - The comparator's fb sink array is not common-centroid. Its halves' centroids lie 6.47 µm apart and one unit sits alone on a single-finger diffusion, so fb1 sinks 0.4% less than fb2, all of it in the handover step.
     - medium
     - The bias device and a dummy unit in one column, every unit on a two-finger diffusion, so the five fb1 and five fb2 units share one centroid, with the fb2 tracks lengthened so that both nodes carry the same wiring (failure note on unequal wiring on fb1 and fb2).
     - the same layout test (centroids 0.000 um apart); levels bench with mismatch
     - run in CI
   * - R39
     - The storage plates are open from above, and a met5 wire across a plate couples about 2.4 fF, 4 mV on 1 pF for each 1.8 V edge. The comparator's input spines have no cover either.
     - medium
     - None yet. A vss plate on met5 over each storage capacitor and the comparator's input band, or obstructions in the block's abstract, must come with the macro.
     - extraction of the drawn block; the top's routing
     - open
   * - R40
     - A second write request replaces the waiting one silently, and no output says that a write is running.
     - medium
     - ``wr_busy`` is high from a latched request to the end of the last write. One request may wait, and a further one is refused with ``wr_refused``, leaving the waiting one unchanged.
     - logic bench case write_busy at 4 and 16 cells
     - run in CI: logic_bench, no failure
   * - R41
     - At steps of 1.875 mV or more, which the specification allows up to 2 mV, the first settling pulse of ten steps is longer than half a level, so a first match near the level can push the cell out of its code.
     - low
     - Four settling pulses of 8, 6, 4 and 2 steps (64, 48, 32 and 16 clocks). Eight steps at 2 mV stay inside half the smallest trimmed level spacing. The error model runs the same sequence.
     - logic bench cases largest_step and extra_pulse; model bench (project row write_loss); write bench
     - run in CI: logic_bench, no failure; write_read with no code error at every corner; write_loss at least 30.3 (ss)
   * - R42
     - ``frame`` first rises a whole frame after reset (199 µs), so anything timed from it is a frame late.
     - low
     - Reset leaves the slot counter on the last clock of a frame, so the first clock edge after reset starts a frame and raises ``frame``.
     - logic bench case first_frame
     - run in CI: logic_bench, no failure
   * - R43
     - The first fix planned for R36 aimed at the idle pump sources, which leak far too little to move a store (0.2 pA at 1.46 V), so the row could not have passed with it.
     - high
     - R36 as revised: limit the store's capacitance to nodes that follow vdd.
     - the supply block bench, printing the move at the edge separately from the move after it
     - run in CI: supply_step met, with ``store_edge_mv`` printed beside it
   * - R44
     - A 10% step leaves the rated supply at four of the five corners, and a down-up step lets a capacitive move cancel.
     - high
     - Steps within the rated range only, from the corner's supply to the other end of 1.62 to 1.98 V, each held 100 µs before the move is read.
     - supply block bench, which steps from the corner's supply to the other end (both ends at tt) and reads the move 100 µs after the step and after its return
     - run in CI: supply_step met
   * - R45
     - A cascode on the ramp's charging source has no headroom at 1.62 V, where the ramp must stay linear to about 1.48 V, 0.14 V below vdd.
     - high
     - No device in series with the charging source. Seven of the mirror's eight input devices are replicas of a charging device with their drains on a node that an nfet holds one gate voltage above vss (0.37 to 0.51 V over the corners), so the mirror ratio no longer follows vdd; a start-up device keeps the loop out of its state with no current (failure note on the ramp mirror stuck off at power-up). At code 64 the charging current moves by -0.07% and +0.03% at 1.62 and 1.98 V against 1.8 V (tt), against -0.47% and +0.44% before (design-time DC sweeps of the ramp).
     - locked level rows at the 1.62 V corners; the fixed-trim rows
     - run in CI: every locked level row met at the 1.62 V corners (level_inl at most 4.42 mV at sf, level_spacing_mismatch 37.39 to 37.63 mV), and the fixed-trim rows (R32)
   * - R46
     - ``line_en`` comes from the radio with no timing, so an edge during a measuring slot joins 20 pF at 0 V to the node that the mux reads, and the comparator trips early: a write can end at once on a false match, or settle toward a false ``q``.
     - high
     - ``line_en`` passes two synchroniser stages in the sequencer, and a line state changes only at slot clock 47 of a refresh slot of the next cell, so a change never falls in a measuring slot (R51). A write measuring slot that follows a change of its own cell's line is repeated with no pulse and counts none toward the limit of 400.
     - logic bench cases line_refresh, line_write and line_confirm (a ``line_en`` edge at every slot clock, in refresh and in write), and the bench's check of the clock of every line change; the clamp bench's store move at a line edge (project row line_edge_move)
     - run in CI
   * - R47
     - The CI budget did not add up with the radio's new runs: fixed-trim figures in every levels run would roughly double 55 runs.
     - medium
     - The fixed-trim figures come from a second entry of the levels bench that runs only for its rows, and the whole-circuit supply run is one short run at tt.
     - the bench guide's run-time table
     - the supply and psrr benches and the supply run took 6.7 CPU-minutes together in CI; the fixed-trim entry's 25 runs took 26 minutes and the loop at 0 and 70 C 15.5 minutes, and the whole run took 30.9 minutes and 218 CPU-minutes on 8 cores (bench guide, Run times)
   * - R48
     - The whole-circuit runs stopped off the five corners they were tuned on: a refresh at tt with vdd at 1.98 V stopped in its placement frame at 105 µs with a time step too small on the ``trim0`` source's branch, as the refresh bench did once at ss and the sixteen-cell bank twice.
     - medium
     - The cause was the abstol of 1e-15 A that every bench shared, which the trim sources' femtoamp branches cannot meet beside a clock edge's milliamps. The whole-circuit decks set abstol to 1e-12 A in their own options and keep gmin at 1e-15 S.
     - whole-circuit refresh runs at tt with 1.62 and 1.98 V and at 0 and 70 C (bench guide, Whole-circuit runs off the corners)
     - design-time runs off_vdd_1.62, off_vdd_1.98, off_temp_0 and off_temp_70 on the sources of commit d4e413b, with the line switches and the ramp held against the supply: all four went through the placement frame and the five frames with no wrong move (before the line switches, final_refresh_vdd1.62 to final_refresh_temp70 had too)
   * - R49
     - No proposed way meets line_kick. The select's charge, about 104 fC, must not come from the pin, which may give only 20 fC for 1 mV, and a switch in series refills the inner node from the pin unless it is above about 11 MΩ.
     - high
     - The line switch gets a hold state apart from line-off: open with the pin not clamped, from its own cell's slot start until ``sel`` falls. The sequencer drives it, with ``line_on`` low through that time and ``line_clamp`` high only while the line is off. The switch (spice/line_switch.spice) is a transmission gate with half-size dummies on both sides, driven by slow matched gate edges, so that a hold edge moves the pin by some tens of microvolts (failure note on the line switch kicking the pin at hold edges).
     - logic bench checks that ``line_on`` is low whenever its cell is selected and never high with ``line_clamp``; refresh bench ``kick_mv``; the loop and loop16 benches with the switch closed and open, and the loop bench's settling of the read node after a select from the park (``select_settle_us``)
     - run in CI
   * - R50
     - About 3 fF of the store on nodes that follow vdd fails supply_step at ff (1.07 mV), and 1.6 fF of it is fixed by today's netlists whatever the pfet pair's well does.
     - high
     - At most 2.5 fF at the low-MIM corner. The n input pair's overlap to ``fold_pr`` is cut by the nfet pair at W=1 L=16, a quarter of its old width, and the charge through the idle pump pfet by that device at L=8 (failure notes on stores moved by a supply step and on the supply step through the idle pump pfet). The storage cell's extraction gives 0.28 fF from the store to vdd and 0.15 fF to ``pump_p``, and the supply bench prints the store's whole capacitance to the supply at 10 kHz (``supply_coupling_ff``).
     - supply block bench ``store_move_mv`` and ``supply_coupling_ff`` at every corner
     - run in CI: supply_step met; ``supply_coupling_ff`` 1.36 to 2.31 fF at ff, the low-MIM corner, and up to 5.49 fF at 1.46 V at the 1.62 V corners, where the idle pump pfet is nearer inversion
   * - R51
     - Closing the line switch onto a pin at 0 V cannot keep the inner node within the buffer's offset budget with a switch that drives the line (29 pC must move).
     - high
     - Judge the edge by the store and the next measurement: the store moves at most 0.1 mV, the inner node is back within 0.1 mV before that cell's next measuring slot, and ``line_on`` changes only in the ramp-reset window of another cell's slot. The sequencer changes a line state only at slot clock 47 of a refresh slot of the next cell, which leaves the rest of the frame to recover.
     - logic bench check of the clock of every line change; clamp bench store move (project row line_edge_move) and inner node recovery 100 us after a line edge onto 0 V (``edge_recovery_mv``)
     - run in CI
   * - R52
     - A write whose first slot straddles a supply step can end off its code, because the sag of the read node can read ``wr_code`` and the same-code rule then raises ``wr_done`` with no pulse.
     - medium
     - A first-slot match is confirmed by the cell's next measurement before ``wr_done`` rises with no pulse. If that slot reads another code, the write goes on from it with writing pulses.
     - logic bench cases confirm_same, false_match and line_confirm; the whole-circuit supply run at tt
     - run in CI: logic_bench, no failure; in the whole-circuit supply run at tt the write whose first slot straddles the step ended on its code, with no code error
   * - R53
     - The run time did not add up: about 503 CPU-minutes for a 64-minute CI, and the radio's rows add about 115 to 125 more.
     - medium
     - The whole-circuit benches take a digital bench clock with analog breakpoints kept at its rising edges, and their own abstol (R48).
     - the bench guide's run-time table
     - run in CI: a refresh run took 15.2 to 16.8 CPU-minutes against 26.6 to 29.1 in the CI run of commit ef96b2b, and the whole run 59.1 minutes and 424 CPU-minutes
   * - R54
     - Supply ripple reaches the quantizer's reading at about a third of its amplitude, and the buffer's outputs follow the supply by about 15% near 50 to 60 kHz, where the loop no longer holds them.
     - high
     - The buffer's Miller capacitor sits on its nfet output gate alone, the pfet output gate is decoupled to vdd by 0.29 pF, and each bias line is decoupled to its own rail by 1 pF, so that the output stage's currents do not follow the supply where the loop runs out (failure notes on the buffer output following the supply and on the output stage conducting through at a line switch-on). The ramp and the comparator are not changed for ripple yet.
     - psrr bench at every corner (project row supply_rejection, at least 20 dB, an output that follows the supply by at most 10%) and the datasheet's curves; a later row on whole-circuit refresh with ripple
     - run in CI: supply_rejection at least 22.2 dB (ss); the whole-circuit refresh with ripple is not built
   * - R55
     - ngspice's default chgtol (1e-14 C) lies above the charge that the comparator's inner nodes move, so its edge is integrated up to 0.74 mV of ramp off (ss). Every row that takes its levels from the same deck cancels it, but a row that compares edges across decks or runs whose time steps differ does not.
     - low
     - None for the rows that cancel it. A row that compares edges across runs shows its figure once at chgtol 1e-16: the whole-circuit supply run runs at 1e-16 in CI (failure note on the supply-step run judging a store against a stable point taken at the default chgtol), and the levels deck's fixed-trim entry, whose ``level31_shift_mv`` compares level 31 at the corner with level 31 at the trim's 1.8 V and 27 C, was run at 1e-16 at every corner (parameter ``fine_chgtol``). The comparator output ``cmp`` still carries only the bridge's 1 fF and a fixed 2 fF in the levels deck, not the routed sequencer's input net.
     - design-time runs of the fixed-trim entry at chgtol 1e-16 (bench guide, One trim); the supply run at 1e-16 in CI
     - run in CI for the supply run; the fixed-trim entry at 1e-16 in design-time runs; ``cmp``'s load not changed yet
   * - R56
     - A line switched on onto its pin at 0 V drives the buffer out of class AB: gate_n falls to -0.77 V, which forward-biases the n+ drains on it, both output devices conduct for tens of microseconds, the pin overshoots its final value by up to 365 mV (ff), and a switch-on draws up to 1.47 nC against the line's own 29 pC.
     - high
     - The line switch gains a soft path, a low-Vt nfet W=0.42 L=20 and pfet W=0.42 L=8 with half-size dummies on both sides, closed by a new sequencer output ``line_soft``. A line comes up through it for one frame, and the switch itself closes at the next line window, once the pin has followed (failure note on a line switched on onto a pin at 0 V).
     - clamp bench at every corner at 0.3, 0.6, 0.9, 1.2, 1.35 and 1.46 V (project rows line_on_overshoot, line_on_charge, line_on_junction and line_on_settle); logic bench case line_rising; refresh bench's switched line (project row line_switch_on_shift)
     - run in CI: at worst 2.97 mV, 0.039 nC, -0.033 V (ff) and 200 us; the other cells' readings within 0.049 mV of their stores across the switch-on (sf)
   * - R57
     - The clamp bench closed the line at 0.3, 0.9 and 1.46 V only, and the overshoot lifts the inner node, the idle pump pfet's source, at the levels between.
     - low
     - None to the circuit beyond R56. The store's move at a switch-on is taken in 50 mV steps from 0.3 to 1.46 V at the 1.62 V corners, at 70 C.
     - clamp bench (project row line_edge_move)
     - run in CI: at most 0.0033 mV (ff)
   * - R58
     - A radio that grounds its line as it drops ``line_en`` found the switch closed until the line window, about 200 us in refresh and up to 2 ms in a write, with the buffer driving the short (765 uA at ff).
     - medium
     - A falling ``line_en`` opens the switch and clamps the pin within three clocks, in refresh and in write. Only closings wait for a line window and mark a write slot for a second measurement. A ``line_en`` that falls within the two clocks before a window can still let that window close the line, which then opens within three clocks of the fall.
     - logic bench cases line_off_refresh and line_off_write at 4 and 16 cells; clamp bench with the pin grounded 3 us after the line opens (project row clamped_droop, and ``opened_supply_ua``)
     - run in CI: no logic bench failure; the grounded pin moved its store by at most 20 mV/s, the transient's resolution, and the supply drew 0.81 to 1.15 uA 5 us after the short
   * - R59
     - In hold the pin rests on its own load, and a load partly to vdd follows the supply (5 mV on the pin for 10 mV of ripple with half the load to vdd).
     - medium
     - None to the circuit. The psrr bench gives the pin's ripple in hold with 10 pF to vss and 10 pF to vdd, and the share of the load to vdd that keeps 10 mV of ripple below 1 mV on the pin, which the datasheet states.
     - psrr bench (``hold_ripple_db``, ``hold_vdd_share_pct``)
     - run in CI: -6.01 dB from 10 Hz to 1 MHz, and a share of at most 9.86% to vdd
   * - R60
     - Supply ripple of 30 mV still scatters the readings by up to 6.3 mV; 10 mV scatters them by about 1 mV, within the specification's 2.5 mV.
     - low
     - None to the circuit. The datasheet states the ripple for which the review's held-out runs kept a cell within 2.5 mV. The buffer's least supply rejection rose from 22.2 to about 27 dB since those runs, which were not repeated.
     - whole-circuit refresh with 10 mV of ripple (later row)
     - not built
   * - R61
     - A cell's first refresh reading can lie 2 to 3 mV off its later ones, with the lines on or off (cell 2 at code 24 on an unseen mismatch draw at ff read +12.62 then +15.34 mV), so one wrong move was counted although every pulse went the right way.
     - medium
     - As R63.
     - the rows of R63; the refresh bench's switched line (project row line_switch_on_shift), which shows that a switch-on does not move another cell's reading
     - run in CI (CI run of commit 4494626): line_switch_on_shift 0.071 mV at most; at fs the first reading at code 11 moved 1.94 mV from the placement frame and 0.42 mV at most from the second frame on
   * - R62
     - Power-up from a discharged store is slow at first (a store at 0 V rose 0.55, 0.24 and 0.12 mV in its first frames) and draws more than the rated power while cells lie below level 0 (8.1 uA at tt against 3.4 uA on the levels).
     - low
     - None to the circuit. The datasheet gives the time to level 0 at each corner and the supply current meanwhile, from design-time runs of benches/discharged.toml.
     - ``make discharged`` at each corner, outside CI
     - design-time runs of the sources of commit 005e67e at the five corners (datasheet, Power-up): level 0 after 42 (ff) to 56 ms (ss) from a supply ramp, and 2.69 to 3.86 uA below level 0 against 3.26 to 4.34 uA on the levels, so the review's 8.1 uA did not appear
   * - R63
     - The refresh bench fails inside the rated range at corners that no row runs: at tt with 1.98 V and 0 C, cell 2 at code 20 read +6.00, +8.02, +7.04, +6.07 and +5.08 mV (refresh_error 5.08 mV, model_agreement 5.05 mV, one wrong move), and the comparator's pair handover lay at code 20 there.
     - high
     - The handover is steered from a diode voltage to vss (R33). With it, the refresh bench at tt with 1.98 V and 0 C gave error_mv 0.28 mV and no wrong move, cell 2 converging from +4.19 to +0.28 mV, and at ff with 0 C 0.64 mV (design-time runs of ``signoff sim signoff/isolevelstore.toml refresh --corner tt --at vdd=1.98 --at temp=0`` and ``--corner ff --at temp=0``). The handover now lies near code 11 at every corner, and there the first refresh reading still moves against its store: cell 1 read 1.88 mV below where the placement frame put it in the first frame at tt with 1.98 V and 0 C, and within 0.13 mV from the second frame on. The rows hold, and the cause of that first-frame move has not been found. The refresh bench prints each reading's move from the placement frame (``placement_move_mv``).
     - project rows refresh_error_cold and refresh_moves_cold (the refresh bench at tt and ff with 1.98 V and 0 C)
     - run in CI (CI run of commit 4494626): refresh_error_cold 0.28 (tt) and 0.65 mV (ff), no wrong move; the first reading at code 11 moved 1.88 mV (tt) from the placement frame and 0.13 mV at most from the second frame on
   * - R64
     - Sign-off did not fit a 2-core machine: the whole ``.ci/run`` of commit a9cc80f took 465 CPU-minutes on 8 cores (65 minutes), well over three hours on 2 cores against CI's 120 minutes. The loop deck spent 136 of its 163 s in 52 operating points of about 2,000 Newton iterations each, the levels deck 127 of its 142 s in transient, and a whole-circuit refresh run 619 of its 647 s in transient.
     - medium
     - The bias generator and the comparator are simulated from their extraction with parallel fingers merged (layout/reduce.py, 205 transistors into 60 and 113 into 47), each operating point of the loop decks starts from nodesets at the last level's solution, the levels deck's free ramps run one clock edge and take the later ones a period apart, and the refresh bench's five frames went back to the trapezoidal rule. At tt the levels deck fell from 90 to 32 s, the loop deck from 113 to 23 s and the refresh bench from 494 to about 400 s (design-time runs, bench guide, Run times). Every corner figure moved by less than a tenth of its margin or is explained in the bench guide.
     - the whole ``.ci/run``'s CPU time (``time``) and each bench's run time in the bench guide
     - run in CI (CI run of commit 2546c54): 33.9 minutes and 204.3 CPU-minutes on 8 cores, against 465 for commit a9cc80f, still above the 200 of the sign-off cost, so whole_circuit_cpu stands in signoff/pending
   * - R65
     - The drawn buffer can break supply_step with 0.14 fF of coupling from its store route to a net that follows vdd, because the row holds at 0.949 of 1.0 mV (ff, 1.46 V) and most of the coupling is through devices that no capacitance report shows.
     - medium
     - Bring supply_step to at most 0.8 mV on the schematic buffer, then draw the store route between vss shields and judge it by the supply bench on the drawn buffer's extraction.
     - supply bench with the buffer core extracted, supply_step at every corner
     - run in CI (CI run of commit 44f9818): supply_step at most 0.788 mV (ff) with the buffer core drawn and extracted, 0.765 mV on the schematic core; inp couples at most 0.081 fF to any net that follows vdd in the extraction
   * - R66
     - A reduced extraction changes every mismatch draw, so a before-and-after comparison cannot judge it on the sample rows, and a reducer that set m without mult would give a spread √N too large while moving a corner figure by only a few percent.
     - low
     - The reduction is judged on the corner rows with mismatch off and the sample rows by their spread. The reducer's test runs eight separate fingers, the merged device and a device with ``m`` of 8 and ``mult`` of 1 over 300 seeds: the first two spreads agree within the F-test's bounds at the 0.1% level (1.221e-7 and 1.213e-7 A), and the third's variance is 8.7 times larger, which the test requires to fail.
     - tests/test_reduce.py; the corner rows before and after (bench guide, Run times)
     - run in CI (CI run of commit 2546c54): the reducer's 18 tests passed, and every corner row moved by less than a tenth of its margin or is explained (bench guide, Run times)
   * - R67
     - Seven of the macro's 33 control nets, ``trim6`` to ``trim0``, are static straps that a radio ties, not sequencer nets, while the plan said that every control input enters through a kit buffer.
     - low
     - The macro's pins are 26 sequencer nets through kit buffers inside the macro and seven static trim pins.
     - the macro's LEF pin list
     - not built: the macro comes after the buffer and the ramp are drawn
   * - R68
     - The clamp bench held the soft path closed for 200 us, while the sequencer closes it at slot clock 47, opens it through the cell's own measuring slot and closes it again until the next window.
     - low
     - The clamp bench's switch-on follows the sequencer's soft frame: closed at 20 us, open from 123 to 169 us (the cell's own measuring slot, 46 us), closed again until the switch closes at 220 us.
     - clamp bench with ``switch_on = 1`` (project rows line_on_overshoot, line_on_charge, line_on_junction, line_on_settle)
     - run in CI (CI run of commit 2546c54): overshoot at most 2.98 mV (ff), at most 0.038 nC, lowest node -0.031 V, the pin within 1 mV of its final value 200 us after the soft path closed
   * - R69
     - A line brought up onto a pin that the radio held at vdd until the soft path closed undershoots its level by up to 13.2 mV (ff, 0.45 V) as the soft path pulls it down.
     - low
     - None to the circuit. The clamp bench brings a line up at 0.3 V from a pin that the radio drives to vdd through 100 Ω against the clamp and lets go 10 ns before the soft path closes (``from_vdd_undershoot_mv``), and the datasheet gives it.
     - clamp bench with ``switch_on = 1``
     - run in CI (CI run of commit 2546c54): 8.3 (sf) to 13.9 mV (ff), 12.9 mV at tt, at 0.3 V
   * - R70
     - A line whose enable rises during a long write takes up to 3.4 ms (four cells) and 3.6 ms (sixteen) to be on, against the two frames and three clocks that the datasheet gave, because both closings wait for a refresh frame's line window.
     - low
     - None to the logic. The sequencer bench raises a line 0.3, 60.3 and 180.3 us into a full-range write and checks that the soft path closes within one refresh gap (2,003 us) and the switch within two (case line_write_latency), and the datasheet gives the worst waits.
     - logic bench, case line_write_latency, at 4 and 16 cells
     - run in CI (CI run of commit 2546c54): at most 1,737 us to the soft path and 3,627 us to the switch with four cells, 1,217 and 3,187 us with sixteen
