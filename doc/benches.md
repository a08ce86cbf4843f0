# Bench guide

Every figure of IsoLevelStore comes from an ngspice bench on transistors, run by `signoff` at the five corners of the specification (tt; ss at 1.62 V and 0 C; ff at 1.98 V and 70 C; sf at 1.62 V and 70 C; fs at 1.62 V and 0 C). Every block is drawn. The storage cell, the mux, the comparator, the line switch, the park, the bias generator, the buffer core and the ramp are simulated in every bench from the netlist that signoff extracts from their layouts. The configuration sets gmin to 1e-15 S and abstol to 1e-15 A for every bench, because ngspice's default gmin across the pump drain junctions alone would fake more than 1 V/s of droop. The whole-circuit decks raise abstol to 1e-12 A for themselves (see Whole-circuit benches).

## Benches

| bench | kind | blocks | figures |
|---|---|---|---|
| refresh | command (isolevelstore.refresh) | whole circuit, sequencer in Icarus; short pump and hold runs for the model | wrong_moves, error_mv, power_uw, model_error_mv, model_recorded_decisions, trim_code, kick_mv |
| write | command (isolevelstore.write) | whole circuit, sequencer in Icarus | code_errors, trim_code |
| model | command (isolevelstore.slip) | bias, storage cell, buffer, ramp, comparator | slip_nlog10, slip16_nlog10, write_loss_nlog10, noise_uv, comparator_noise_uv, ramp_noise_uv, buffer_noise_uv, delay_ns, slip_nlog10_x1 to x6 |
| logic | command (isolevelstore.logic), no corners | sequencer in Icarus against its reference model with behavioural cells, 4 and 16 cells, and the reset test | failures, reset_unknowns, refresh_gap_4_cells_us, refresh_gap_16_cells_us |
| flow | command (isolevelstore.flow), no corners | sequencer, routed by the stock OpenROAD flow | setup_slack_ns, hold_slack_ns, route_violations, cell_area_um2, power_uw |
| loop16 | deck (benches/loop16.sp) | bias, buffer, line switch, sixteen-input mux with its park, comparator | pm_deg at every output voltage, line switch on and in hold |
| powerup | command (isolevelstore.powerup) | whole circuit, sequencer in Icarus | wrong_directions, vdd_cell_move_mv, trim_code |
| pump | deck (benches/pump.sp) | bias, storage cell, buffer, closed line switch | step_mv for every step, ratio at every cell voltage |
| hold | deck (benches/hold.sp) | bias, storage cell, buffer, closed line switch | droop_mv_s at every cell voltage |
| clamp | deck (benches/clamp.sp) | bias, one storage channel (storage cell, buffer, line switch) | droop_mv_s with the line off and the pin forced and with the pin grounded after the line opens, opened_supply_ua, clamp_pin_mv, line_on_overshoot_mv, line_on_charge_nc, line_on_low_v, line_on_settle_us, edge_store_move_mv, edge_recovery_mv, hold_kick_mv, direct_on_overshoot_mv, forced_on_drift_mv_s, forced_on_supply_ua, forced_error_mv |
| levels | deck (benches/levels.sp) | bias, ramp, mux, park, comparator | trim_code, delta_mv, level0_mv, inl_mv, delay_ns, delay_spread_ns, level24_untrimmed_mv, delta_untrimmed_mv; in its fixed-trim entry fixed_trim_code, ramp_reach_fixed_mv, delta_fixed_mv, inl_fixed_mv, level0_fixed_mv, level31_shift_mv |
| trim | deck (benches/trim.sp) | bias, ramp | backward_steps, largest_step, smallest_step, carry_step, sum_error, current_64_na, low_ratio, high_ratio, and the current at every code in its log |
| loop | deck (benches/loop.sp) | bias, buffer, line switch, mux, park, comparator | pm_deg at every output voltage, line switch on and in hold, at the corners and at 0 and 70 C; park_move_mv, select_settle_us |
| supply | deck (benches/supply.sp) | bias, one storage channel (storage cell, buffer, closed line switch onto 20 pF) | store_move_mv, store_edge_mv and read_sag_mv at every cell voltage and step, supply_coupling_ff |
| psrr | deck (benches/psrr.sp) | bias, buffer, line switch | psrr_db at three outputs, with and without the 20 pF line; offset_mv; the rejection curves (psrr_curve.txt); hold_ripple_db and hold_vdd_share_pct of a pin in hold, with its curves (hold_curve.txt) |
| supply_run | command (isolevelstore.supply_run), tt only | whole circuit, sequencer in Icarus | wrong_moves, code_errors, trim_code |

The drawn blocks have configurations of their own (signoff/BLOCK.toml), which run DRC, LVS and extraction on the layout and hold the extracted block to its own rows with the pump, hold, levels, trim and loop benches.

## Ramp trim

The ramp current is set by a 7-bit code on the pins `trim6` to `trim0`. The level spacing grows as 128 + code, so code 64 is the untrimmed ramp, codes 0 and 127 give 0.67 and 1.33 times its current, and one code moves Δ by 0.52%. Every bench that uses the ramp finds its own code in its own run, at its own corner and mismatch sample, and prints it as `trim_code`.

The two upper bits drive three equal units through a thermometer decode inside the ramp, and the five lower bits drive an M-2M ladder. A unit is built like the first stage of the binary branch beside it, one cell into two rungs, and so is bit 4, because a plain rung of two cells carries about 3% less than such a branch in the kit's models (failure note on the trim carry stepping back with mismatch off). Every rung that is off runs into a dump net that a copy of XMa holds near x, so a rung sees about the same drain voltage on and off, and the current of a code is the sum of its bits' currents within 0.1 of a mean code step.

The levels bench searches the code on free ramps, with the cell parked above the ramp's reach. The first ramp runs at code 64, and its voltages at the clock edges of levels 0 and 31 give Δ untrimmed (`delta_untrimmed_mv`) and level 24 untrimmed (`level24_untrimmed_mv`), which the production trim reads from a cell written to code 24. Three more codes follow, each from the last spacing by the ladder's law (spacing in proportion to 128 + code). The closest of the four is then checked on the stable levels 0, 10, 21 and 31, because the comparator delay changes along the level range and the stable levels can lie up to 1% apart from the free ramp's clock-edge voltages. The slope of those four levels corrects the code once, the corrected code is measured on the same four levels, and all 32 levels are measured at whichever of the two codes came closer. The bench stops with an error where the free ramp at that code does not rise at least 0.9 Δ/2 past level 31, since the top level would then lie in the ramp's bend. The park holds the comparator input at vss until the select rises, as in the memory; without it that node floated at the start of each level transient, and one operating point at fs failed (failure note on the levels bench's operating point with the comparator input floating). Each level's comparator edge is read from the ramp's release on, as the sequencer arms its capture, because the select can lift the comparator output for a moment as it joins the parked input to the cell (failure note on the comparator glitch at the select).

The whole-circuit benches run the same deck up to the end of its free ramp (isolevelstore/trim.py) and take the code and the free ramp's levels from its log.

### Trim ladder

The trim bench holds the ramp at 0.9 V by a source, with the reset released, and measures the charging current of the bias generator and the ramp alone in 14 operating points: code 0, each of the five lower bits alone, the three thermometer steps (codes 32, 64 and 96), and the codes just below the carries of bit 4 and of the units (15, 31, 63, 95 and 127). Every other code is built from its bits. The mean step is (I127 − I0)/127 of the same run. The bench prints these figures:

| figure | meaning | project rows |
|---|---|---|
| `backward_steps` | codes whose current lies below that of the code before | trim_monotonic, trim_monotonic_mismatch, 0 |
| `largest_step` | largest step from one code to the next, in mean steps | trim_step, trim_step_mismatch, at most 1.5 |
| `smallest_step`, `carry_step` | smallest step, and the step from code 63 to 64, in mean steps | |
| `sum_error` | largest difference between a code measured below a carry and the sum of its bits, in mean steps | trim_sum_check, at most 0.1 |
| `current_64_na`, `low_ratio`, `high_ratio` | current at code 64, and codes 0 and 127 over code 64 | |

The log also lists the current at every code (`trim: code N at X nA`) for the datasheet. The bench and its rows belong to the ramp's own configuration (signoff/ramp.toml), which simulates the drawn ramp extracted with the bias generator from its schematic. The sample rows run ten seeds at every corner, because the carries are set by mismatch between the rungs.

A design-time DC survey of the same circuit measured all 128 codes directly, with the same ten seeds at each corner (a design-time deck of 128 operating points a draw, run by `signoff sim` in the same configuration). It found no backward step in any draw:

| corner | draws | draws with a backward step | smallest step | largest step | step from 63 to 64, lowest |
|---|---|---|---|---|---|
| tt | mismatch off | 0 | 0.67 | 1.05 | 0.68 |
| tt | ten seeds | 0 | 0.28 | 1.08 | 0.28 |
| ss | mismatch off | 0 | 0.70 | 1.05 | 0.70 |
| ss | ten seeds | 0 | 0.28 | 1.09 | 0.28 |
| ff | mismatch off | 0 | 0.57 | 1.08 | 0.57 |
| ff | ten seeds | 0 | 0.22 | 1.09 | 0.22 |
| sf | mismatch off | 0 | 0.56 | 1.09 | 0.57 |
| sf | ten seeds | 0 | 0.22 | 1.10 | 0.22 |
| fs | mismatch off | 0 | 0.70 | 1.05 | 0.70 |
| fs | ten seeds | 0 | 0.27 | 1.09 | 0.27 |

On the drawn ramp's extraction, in the ramp's configuration of the CI run of commit 44f9818, the trim bench found no backward step in any of its 55 draws, with steps from 0.19 to 1.10 mean steps (the smallest at a carry of the units in a mismatch sample, the largest at sf) and sum_error at most 0.085 mean steps (sf). In the CI run of commit b96c310, with g, x and the dump drawn apart and XCvb added, it found none either, with steps from 0.29 (ff sample 6, code 95 to 96) to 1.10 mean steps (sf sample 10) and sum_error at most 0.087 mean steps; the samples are new draws, since the redrawn steering band orders the extracted devices differently. The datasheet gives the step at each carry.

The ladder before the units, surveyed the same way, stepped backwards at code 64 in 25 of the 50 seeded draws (by up to 0.35 of a mean step, at ff) and at ff and sf with mismatch off. Over the 55 draws the trim bench agreed with the survey within 0.072 mean steps at every code, within 0.024 on the smallest step and within 0.004 on the largest, and gave the same count of backward steps. Its 55 runs took 97 s of ngspice time, 1.7 CPU-minutes in all with signoff's own work (`signoff sim signoff/isolevelstore.toml trim -j 2`, design-time run with the ramp from its schematic), about 1.8 s a run.

The ladder also follows the supply and temperature less than before. In runs of the trim bench at sf, the current at code 64 moved by +0.10% at 1.98 V and 0 C and by -0.06% at 1.62 V and 70 C against 1.8 V and 27 C (+0.20% and -0.24% with the ladder before the units), and at ss by +0.05% and +0.01% (+0.09% and -0.09%).

The units and the three-device cells add 94 devices to the ramp, and with them about 545 circuit equations to the levels deck. In design-time runs of `signoff sim signoff/isolevelstore.toml levels --corner tt` (22 runs, one thread each), a level transient took 1.18 s against 0.87 s with the ladder before the units, and the whole entry 1137 against 747 s of ngspice time, the rest from trim searches that took one more correction.

The levels bench, run at tt, ss and sf with the ladder before and after the units (`signoff sim signoff/isolevelstore.toml levels --corner C`, design-time runs on the sources of commit e7f8c9e, schematic ramp), gave these corner figures with mismatch off:

| corner | trim code | Δ | INL | trim code, trimmed once | Δ, trimmed once | INL, trimmed once | level 31 shift |
|---|---|---|---|---|---|---|---|
| tt, before | 65 | 37.391 mV | 2.44 mV | 65 | 37.391 mV | 2.44 mV | 0 |
| tt, after | 66 | 37.567 mV | 2.49 mV | 66 | 37.567 mV | 2.49 mV | 0 |
| ss, before | 93 | 37.445 mV | 3.32 mV | 92 | 37.278 mV | 3.31 mV | -5.26 mV |
| ss, after | 91 | 37.498 mV | 3.33 mV | 90 | 37.331 mV | 3.27 mV | -5.83 mV |
| sf, before | 65 | 37.567 mV | 3.46 mV | 62 | 37.173 mV | 3.17 mV | -8.77 mV |
| sf, after | 66 | 37.502 mV | 3.44 mV | 65 | 37.314 mV | 3.19 mV | -7.28 mV |

Δ moves by up to 0.18 mV, within one code of the trim (0.19 mV), because the heavier ladder moves the code that the search finds. The INL moves by at most 0.05 mV. Every row held in these runs. The mismatch samples are other draws, because the ramp's new devices come before the comparator in the netlist: the worst sample's INL rose from 4.07 to 4.67 mV at tt, 4.42 to 5.93 mV at ss and 4.49 to 5.61 mV at sf, each time in sample 9, whose comparator had a longest delay of 568 ns at tt, and the lowest Δ trimmed once rose from 37.127 to 37.200 mV at sf and fell from 37.282 to 37.198 mV at ss.

### Ramp start after the operating point

A whole-circuit deck starts from an operating point with the ramp held at 0 V, so its first ramp follows no earlier ramp, as does a write's measuring ramp after its 80-clock pulse. Every ramp of a running train follows a rise to the supply and a reset that falls in nanoseconds, and the reset kicks the mirror gate line `g` down by about 7 mV through the charging source's gate-drain capacitance, which the XMa loop brings back within the reset window only in part. A ramp after a rest therefore differs a little from a ramp of a running train, and a refresh bench that places its cells from the first slot of its placement frame sees the difference as a move of the cell read in that slot (cell 0, at level 0).

The table gives the ramp 8 us after its release, the first ramp less the later ones, from a design-time deck of the bias generator, the ramp and the comparator (the first two from their reductions of commit 44f9818) with the reset driven as the sequencer drives it (an ideal source, 42 us of ramp and 8 us of reset, the deck not committed), at each corner's trim code: 46, 69, 25, 46 and 47 (tt, ss, ff, sf, fs) for the schematic, whose ramp bus lacks the drawn wiring, and 62, 87 or 85, 39, 62 and 63 for the drawings, which give the same slope.

| ramp | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| schematic, before XCvb | -0.24 mV | -0.20 mV | -0.37 mV | -0.36 mV | -0.27 mV |
| schematic, with XCvb | -0.27 mV | -0.23 mV | -0.41 mV | -0.43 mV | -0.31 mV |
| first drawing, extracted (ss at code 87) | +1.31 mV | +1.87 mV | +0.82 mV | +1.49 mV | +1.72 mV |
| g, x and the dump drawn apart, before XCvb (ss at code 85) | +0.46 mV | +0.69 mV | +0.29 mV | +0.82 mV | +0.89 mV |
| drawn with XCvb, as landed (ss at code 85) | +0.19 mV | +0.35 mV | +0.06 mV | +0.39 mV | +0.45 mV |

In the first drawing g coupled 2.94 fF to the ramp bus and 20.5 fF to x, and x carried 130 fF of wiring, 36.8 fF of it to the dump beside it in the steering band; the landed drawing has g at 0.25 fF to the ramp bus and 0.88 fF to x, and x at 42.5 fF in all, 1.1 fF of it to the dump. At ss the first drawing's reset left g 0.2 mV above its resting value at the next release, and vb, which XMv copies from g, rose by 6 to 8 mV after each kick and pushed the loop the wrong way while it recovered; XCvb (about 1 pF from vb to vss) holds vb through the kick. Also tried and not taken: a capacitor of 1 to 4 pF from g to vdd on the first drawing (later ramps became the faster ones, by up to 2.2 mV at ss), and, on the drawing with g, x and the dump apart, 0.5 to 2 pF on g beside XCvb (later ramps faster by up to 1.4 mV), 3 pF on vb instead of 1 pF (no better), and 4 to 8 fF from g to ramp_reset, which cancels the reset's kick at ss but overcorrected at ff by 1.4 to 3.3 mV. A step of the reference by 10% settles to 90% in 46 to 50 us without overshoot at tt, ss and ff on the landed drawing with the bias generator, the same with XCvb as without (design-time deck).

In the memory's refresh bench at ss with the first drawing extracted, cell 0 read 1.69 to 1.74 mV higher from the second frame on than in the placement frame, took one wrong step and missed refresh_moves, refresh_error (2.51 mV) and model_agreement (1.75 mV); with the ramp from its schematic the move was -0.23 mV. With the landed drawing extracted in every bench of the memory and the ramp's dummies left out of its reduced netlist (Reduced extraction), the same bench at ss made no wrong move: cell 0 read 0.26 to 0.28 mV higher from the second frame on, cell 1 0.77 to 0.78 mV, refresh_error 1.05 mV, model_agreement 0.74 mV, and at 1.98 V and 0 C refresh_error_cold 0.87 mV with no wrong move (design-time run of `signoff sim signoff/isolevelstore.toml refresh --corner ss`, 4.7 minutes of wall time on two cores).

### Ramp drawn, before and after

The table gives each row of the levels, refresh and write benches, power and the model's agreement at every corner in the CI run of commit 44f9818, with the ramp from its schematic in the memory's benches, and in the CI run of commit b96c310, with the drawn ramp extracted (before → after): a corner row's value with mismatch off, a sample row's lowest and highest value over its ten samples. The sample rows are new draws in the later run, because the ramp's reduced netlist merges its parallel devices and so takes other mismatch draws for every device after it.

| row | limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| level_inl (mV) | at most 9 | 2.766 → 2.568 | 3.653 → 3.342 | 2.294 → 2.06 | 3.696 → 3.376 | 3.324 → 3.107 |
| level_inl_mismatch (mV) | at most 9 | 2.564 to 4.312 → 2.326 to 4.412 | 3.746 to 5.118 → 3.516 to 5.359 | 1.743 to 3.694 → 1.631 to 3.788 | 3.301 to 3.823 → 2.825 to 4.299 | 3.415 to 4.753 → 3.083 to 4.857 |
| level_spacing (mV) | at least 37.125 at most 37.875 | 37.53 → 37.49 | 37.57 → 37.47 | 37.43 → 37.39 | 37.41 → 37.42 | 37.52 → 37.42 |
| level_spacing_mismatch (mV) | at least 37.125 at most 37.875 |  | 37.4 to 37.57 → 37.43 to 37.56 |  | 37.42 to 37.6 → 37.4 to 37.62 | 37.33 to 37.59 → 37.4 to 37.58 |
| level_spacing_fixed_trim (mV) | at least 37.125 at most 37.875 | 37.53 → 37.49 | 37.21 → 37.3 | 37.68 → 37.61 | 37.41 → 37.42 | 37.31 → 37.23 |
| level_spacing_fixed_trim_mismatch (mV) | at least 37.125 at most 37.875 |  | 37.18 to 37.39 → 37.2 to 37.48 | 37.49 to 37.68 → 37.53 to 37.75 |  |  |
| level_inl_fixed_trim (mV) | at most 9 | 2.766 → 2.568 | 3.506 → 3.324 | 2.435 → 2.013 | 3.696 → 3.376 | 3.28 → 3.052 |
| level_inl_fixed_trim_mismatch (mV) | at most 9 |  | 3.671 to 5.028 → 3.395 to 5.246 | 1.743 to 3.743 → 1.672 to 3.788 |  |  |
| refresh_error (mV) | at most 2.5 | 0.5183 → 0.5369 | 0.8392 → 1.048 | 0.3352 → 0.3181 | 0.6457 → 0.9369 | 0.5124 → 0.8012 |
| refresh_moves (cell-frames) | at most 0 | 0 → 0 | 0 → 0 | 0 → 0 | 0 → 0 | 0 → 0 |
| refresh_error_cold (mV) | at most 2.5 | 0.466 → 0.4991 |  | 0.5093 → 0.496 |  |  |
| refresh_moves_cold (cell-frames) | at most 0 | 0 → 0 |  | 0 → 0 |  |  |
| write_read (codes) | at most 0 | 0 → 0 | 0 → 0 | 0 → 0 | 0 → 0 | 0 → 0 |
| power (uW) | at most 11 | 6.368 → 6.372 |  |  |  |  |
| model_agreement (mV) | at most 1 | 0.2814 → 0.263 | 0.9156 → 0.7439 | 0.3197 → 0.2943 | 0.2817 → 0.4316 | 0.6377 → 0.763 |
| line_kick (mV) | at most 1 | 0.0683 → 0.0683 | 0.0507 → 0.0506 | 0.0838 → 0.0839 | 0.057 → 0.0565 | 0.0509 → 0.0507 |
| line_switch_on_shift (mV) | at most 0.2 | 0.0307 → 0.0266 | 0.0268 → 0.0252 | 0.0653 → 0.0653 | 0.0583 → 0.0588 | 0.0441 → 0.0423 |
| level 31's shift at the trim of 1.8 V and 27 C, `level31_shift_mv` (mV, printed, no row) | | 0 → 0 | -6.742 → -6.316 (samples -8.276 to -5.465 → -8.148 to -4.753) | 5.746 → 4.693 (samples 4.194 to 7.063 → 3.649 to 6.433) | -7.161 → -6.47 | -6.653 → -6.082 |
| trim code found by the levels bench (printed, no row) | | 46 → 62 | 69 → 85 | 25 → 41 | 46 → 62 | 47 → 63 |

Values that moved by more than a tenth of their margin: refresh_error at ss, sf and fs and model_agreement at sf and fs rose, because cell 0, placed from the first ramp after the operating point, reads 0.28 to 0.44 mV above its placement from the second frame on at those corners, where the schematic ramp read 0.23 to 0.30 mV below it (Ramp start after the operating point): it starts further from the level the refresh frames hold, so after four steps it ends further from it, and the model starts from the placed offset. model_agreement at ss fell from 0.92 to 0.74 mV, as cell 1's reading moved 0.77 mV from its placement against 0.99 mV before. level_spacing at ss and fs and level_spacing_fixed_trim at ss and fs moved by 0.08 to 0.10 mV, within one code of the trim (0.19 mV of Δ), because the drawn bus moves the codes that the trim search finds by 16 codes at every corner. level_inl fell at every corner by 0.2 to 0.3 mV and level 31's shift at one trim by up to 1.05 mV (ff), with the larger codes. Every row held at every corner and sample.

## One trim

A part is trimmed once, so the levels deck has a second entry, the parameter `fixed_trim` (set by the rows' `at = {fixed_trim = 1}`), which runs only for its own rows. It moves the deck to 1.8 V and 27 C (`option temp` and the supply and pulse sources), searches the code there as above, and keeps it. It then moves to the corner's own supply and temperature and measures the free ramp and the 32 levels at that code. It prints `fixed_trim_code`, `ramp_reach_fixed_mv`, `delta_fixed_mv` (project rows level_spacing_fixed_trim, at every corner, and level_spacing_fixed_trim_mismatch, ten samples at ss and ff), `inl_fixed_mv` (level_inl_fixed_trim and level_inl_fixed_trim_mismatch, the same), `level0_fixed_mv` and `level31_shift_mv`, level 31 at the corner less level 31 at the trim's 1.8 V and 27 C, both stable levels of the same run and sample. Two more parameters serve design-time runs: `iref_error` moves the reference by that fraction after the trim, and `fine_chgtol` integrates the whole run at chgtol 1e-16 C.

`level31_shift_mv` compares comparator edges across runs at different supplies and temperatures, so the entry was run once at chgtol 1e-16 at every corner as well (design review R55, design-time runs of `signoff sim signoff/isolevelstore.toml levels --corner C --samples 0 --at fixed_trim=1 --at fine_chgtol=1`):

| corner | Δ, default chgtol | Δ, 1e-16 | INL, default | INL, 1e-16 | level 31 shift, default | level 31 shift, 1e-16 | run time, default and 1e-16 |
|---|---|---|---|---|---|---|---|
| tt | 37.500 mV | 37.499 mV | 3.74 mV | 3.74 mV | 0 | 0 | 83, 159 s |
| ss | 37.372 mV | 37.372 mV | 3.08 mV | 3.07 mV | -5.76 mV | -5.80 mV | 85, 165 s |
| ff | 37.646 mV | 37.645 mV | 4.53 mV | 4.40 mV | +3.32 mV | +3.61 mV | 65, 120 s |
| sf | 37.277 mV | 37.280 mV | 4.05 mV | 4.18 mV | -9.07 mV | -8.61 mV | 80, 167 s |
| fs | 37.303 mV | 37.304 mV | 3.22 mV | 3.21 mV | -6.10 mV | -6.11 mV | 77, 154 s |

The trim code was the same at both tolerances at every corner (66, 93, 42, 63 and 68). Δ moved by at most 0.003 mV, INL by at most 0.13 mV and the shift of level 31 by at most 0.46 mV (sf), so the rows at the default chgtol stand. The run times are ngspice's elapsed times of these design-time runs, made with its default thread pool beside seven other runs, before the levels deck was held to one thread.

## Whole-circuit benches

The refresh, write and powerup benches run the analog top with the sequencer in Icarus through d_cosim. Every sequencer output that drives the analog top (`sel`, `ramp_reset`, `inc`, `dec`, `line_on`, `line_soft` and `line_clamp`) passes a bridge with 200 ps edges and a kit buffer (sky130_fd_sc_hd__buf_1) on its way to an analog pin. Every `line_en` is high from the start, so reset leaves every line off, the first frame brings each up through its soft path at slot clock 47 of the next cell's slot, and the second closes its switch. In the refresh bench the radio also drops cell 1's `line_en` at 360 us, in the second frame, and raises it again at 500 us, in the third: the line opens at 362.5 us, comes up through its soft path at 547.5 us and closes at 747.5 us. `line_switch_on_shift_mv` is the largest move of any other cell's reading against its own store (the ramp at the comparator edge less the level's clock-edge voltage, less the store there), from that cell's last reading before 547.5 us to each later one (project row line_switch_on_shift, at most 0.2 mV), and `kick_mv` leaves cell 1's pin out from its opening until 20 us after its closing. The comparator output reaches the sequencer through a non-inverting kit buffer. Each bias line output carries the radio's 20 pF.

The 1 MHz bench clock reaches only the sequencer, so it is an XSPICE digital oscillator (d_osc) straight into d_cosim and never an analog node. An AND gate holds it low until 0.3 µs, after reset and before its first rising edge at 0.5 µs, so that the sequencer and its clock gates see a defined low level through reset. A repeated PWL source into 1 MΩ puts an analog breakpoint at every rising edge, where the sequencer's outputs change, because d_cosim cannot take back a time step that Icarus has already run (failure note on the digital bench clock). The benches take the clock edges from the oscillator's timing instead of from a waveform column, and a deck refuses a `clk` column.

The whole-circuit decks set abstol to 1e-12 A in their own `.options` line, which overrides the configuration's 1e-15 A, and keep gmin at 1e-15 S, so no false leakage is added. At 1e-15 A the femtoamp branches of the trim sources could not settle against the milliamps of a clock edge, runs stopped with a time step too small off the corners they had been tuned on, and every time point took about twice the Newton iterations (failure note on whole-circuit runs stopped by abstol). Only the droop benches need 1e-15 A. The decks also use KLU and a 200 ns step limit.

Neither the refresh nor the write bench assumes a nominal level voltage. The trim search gives the ramp voltage at each level's clock edge at the run's own corner. A frame with refresh off then measures every cell against its level, and the cell is started at its measured stable point plus the wanted offset. A cell's distance from its level in a frame is the ramp voltage at its comparator edge less the ramp voltage at the rising clock edge of its level, so comparator delay and offset cancel.

The refresh bench runs at reltol 1e-4, because at the default the comparator edges land where the time step falls and the measured distances carry up to 1 mV of numerical error. Its five frames are integrated with the trapezoidal rule, as every other whole-circuit run is. They ran with Gear while a time step too small stopped the ss run at 196 us under the trapezoidal rule, a stop later traced to the decks' abstol (failure note on the whole-circuit run stopped by a time step too small). With the trapezoidal rule the frames at tt took 20% fewer Newton iterations and about a third less time (87,873 against 106,930 iterations, 193 against 288 s, design-time runs beside other runs), and every corner ran through, at its own supply and at 1.98 V and 0 C. It starts the cells at codes 0, 11, 20 and 31, at +4, -4, +4 and -4 mV, and runs five frames. A wrong move is a frame in which a cell further than one step from its level did not move toward it, where a cell's step is the median of its moves. The error is the largest distance after four frames. The power is the mean supply power of the analog top, reference included, over the five frames, the first frame's line switch-on included. `kick_mv` is the largest move of any pin within 10 us after any select or ramp-reset edge, taken from the pin's value 50 ns before the edge, over the last three frames, once every line is on and its 20 pF charged. A pin's own pump pulses move it by a step on purpose, so for that pin a window ends where its next pulse starts, and an edge from its pulse's start until 20 us after its end is left out. Every decision is written to decisions.json in the run folder.

Each cell's reading less its store at the comparator edge stays put while nothing but the pump and the droop moves the cell, and the placement frame fixes it: a store at its stable point reads zero. The refresh bench prints, for every cell and frame, the reading's move from where the placement frame put it, and `placement_move_mv`, the largest of them, so that a reading that differs between the placement frame, which reads with refresh off, and the refresh frames shows. The rows refresh_error_cold and refresh_moves_cold run the whole refresh bench once more at tt with vdd at 1.98 V and 0 C and at ff with 0 C (`at = {vdd = 1.98, temp = 0}`), two runs of the refresh bench's own cost. In design-time runs of the comparator steered from `qm` (`signoff sim signoff/isolevelstore.toml refresh --corner tt --at vdd=1.98 --at temp=0`, and `--corner ff --at temp=0`) they gave 0.28 and 0.64 mV with no wrong move, and cell 1 (code 11, at the handover) read 1.88 mV below its placement in the first frame at tt and within 0.13 mV of it after.

The write bench places the cells on codes 1, 11, 20 and 30, cells 0 and 3 each 6 mV inside the boundary toward its target, so that one whole writing pulse takes each across. It reads all four codes through `rd_addr` and `rd_code`, writes cell 0 to code 0 and cell 3 to code 31, and reads all four codes again at 1640 us, in the refresh frame that follows the second write, once cells 0 and 1 have been read again. The second request arrives during the first write, so the sequencer holds it until the first write has ended and one whole frame has run. Each write ends with the four settling pulses of 64, 48, 32 and 16 clocks that follow its first match, and a write step runs only while the next refresh frame can still start within 2 ms of the last. In the CI run of commit 21413a0 the two writes ended at 740.5 and 1430.5 us at tt and ff and at 870.5 and 1560.5 us at the 1.62 V corners. Every code that differs from the pattern counts.

The powerup bench starts the four stores at 0 V, at the buffer floor (0.20 V), 5 mV above level 31 plus Δ/2, and 50 mV below vdd, and runs two frames. The first two cells lie below the level range and must get one `inc` pulse a frame, the other two one `dec` pulse a frame. Every frame of a cell that has no pulse, more than one, or a pulse away from the range counts in `wrong_directions`. The bench also prints `vdd_cell_move_mv`, the mean move of the store near vdd in one pulse.

## Line switch

The clamp bench places one storage channel (spice/channel.spice, the cell, its buffer and its line switch, as the analog top has them) with its bias at 70 C, the line controls driven through kit buffers. At each cell voltage from 0.3 to 1.46 V in 50 mV steps an ideal source holds the store through 1 Ω, so that its current in an operating point is the net leakage into the store. With the line off the radio forces the pin to vss and then to vdd through 100 Ω, and `droop_mv_s` is that leakage over the store's capacitance, taken at 1 Hz from the same source (project row clamped_droop, at most 200 mV/s). The bench also prints `clamp_pin_mv`, the pin's voltage with the line off and the pin pulled to vdd through 1 MΩ (about 2 uA), which shows that the clamp holds it. With the line on, a forced pin is outside the ratings, so the bench only prints the store's drift (`forced_on_drift_mv_s`), the supply current (`forced_on_supply_ua`) and the inner node's error.

The bench then frees the store at 0.3, 0.9 and 1.46 V with the line on, opens the line and clamps the pin at 5 us, as a falling `line_en` does within three clocks, and grounds the pin through 100 Ω at 8 us. `droop_mv_s` is also the store's slope from 20 to 120 us there, and `opened_supply_ua` the supply current 5 us after the pin is grounded. These are the bench's runs at 70 C for the row clamped_droop.

With `switch_on = 1` (a row's `at`) the bench brings a line up onto a pin at 0 V with 20 pF at each of 0.3, 0.6, 0.9, 1.2, 1.35 and 1.46 V, with the store free: the soft path closes at 20 us, the switch takes over at 220 us, a frame later as in the sequencer, a hold opens the line at 250 us, and the line closes again at 290 us. Up to the hold it prints `line_on_overshoot_mv` (the pin's highest point above its value at 249 us), `line_on_charge_nc` (the supply charge from 19.9 to 249 us, less the quiescent current before the edge), `line_on_low_v` (the lowest of the buffer's gate_n and the inner node), `line_on_settle_us` (from 20 us to the last time the pin lies 1 mV from its final value), `edge_store_move_mv` (the store's move from 19 to 249 us) and `edge_recovery_mv` (the inner node's); then `hold_kick_mv`, the largest pin move within 10 us of each hold edge. The rows line_on_overshoot, line_on_charge, line_on_junction and line_on_settle take these at each corner's own temperature. With `fine_steps = 1` as well the bench steps the cell in 50 mV steps from 0.3 to 1.46 V on the 1.62 V corners, and the row line_edge_move takes its store moves at 70 C. Each switch-on run ends with one comparison case, the switch closed straight onto the pin at 1.2 V without the soft path (`direct_on_overshoot_mv`, `direct_on_charge_nc`, `direct_on_low_v`), and writes both waveforms for the datasheet. The ns-long step of about 1 mV that the handover leaves on the pin at the low levels sets `line_on_settle_us` to 200 us there. The deck runs at reltol 1e-5 with a 200 ns step limit: 50 ns gave the same figures within 0.04 mV and 0.001 nC in design-time runs of one channel, at twice the run time.

The loop bench measures the return ratio with the line switch closed and then open (the hold state, in which the buffer drives only its inner node and the mux), and the phase margin row takes the lowest of both. It then closes the loop for two transients, at 0.3 and 1.46 V, with the line in hold: the ramp falls at 2 us as at a ramp reset, and a select through a kit buffer joins the parked comparator input at 6 us. `park_move_mv` is the parked node's move across the ramp's fall, and `select_settle_us` the time from the select until the read node lies within 0.1 mV of its final value, which must stay below the 12 us (level 0) to 43 us (level 31) from the select to the comparison. The loop16 bench measures the return ratio in both switch states too. Neither sweeps the offset: the psrr bench prints it at 0.3, 0.9 and 1.46 V. The loop bench's offset sweep, which judged no row, was left out, because signoff runs ngspice in its HSPICE-compatible mode (`ngbehavior=hsa`), where every point of a DC sweep is solved from scratch like a separate operating point, and each operating point of the buffer takes about 1,000 Newton iterations of gmin stepping (see Run times).

## Supply steps

The supply bench places one storage channel with its bias, the pump idle and the line closed onto 20 pF, and sets the store free at 0.3, 0.59, 0.88, 1.17 and 1.46 V. The supply (vdd, which also feeds the kit buffers that hold the pump controls) steps in 20 us from the corner's vdd to the other end of the rated range, 1.62 to 1.98 V (from 1.98 to 1.62 V at ff, and to both ends in two runs at tt), holds there for 100 us and returns in 20 us. `store_move_mv` is the store's move across each step, read 100 us after it, and after its return (project row supply_step, at most 1.0 mV). The bench prints the store's largest excursion during each edge apart (`store_edge_mv`), so that a move at the edge that a return would cancel is seen, and the read node's largest distance from its store over the step and its hold (`read_sag_mv`). An ac run then holds the store through 1 Ω at each voltage and gives `supply_coupling_ff`, the store's charge per volt of supply at 10 kHz, which counts every path from the supply to the store, the idle pump pfet's and the buffer's input pairs' included. The deck integrates with Gear at reltol 1e-5.

The psrr bench drives the buffer's input from an ideal source at 0.3, 0.9 and 1.4 V and makes the supply itself the ac source. The supply feeds the bias generator and the reference too, so the bias lines move as they do in the top. `psrr_db` is the least rejection, in dB of the supply over the output, from 10 Hz to 1 MHz, with the 20 pF line on the output and with the inner node's 0.35 pF alone, a line switch in hold on the inner node in both (project row supply_rejection, at least 20 dB, an output that follows the supply by at most 10%). Each sweep is written to psrr_curve.txt in the run folder, from which the datasheet draws the curves. The bench then loads the switch's pin with 10 pF to vss and 10 pF to vdd and prints `hold_ripple_db`, the pin's largest gain from the supply over the band with the line in hold, and `hold_vdd_share_pct`, the largest share of the pin's 20 pF to vdd for which 10 mV of ripple stays below 1 mV on the pin, found by a secant search of ac sweeps. A 1e13 H inductor from the inner node to the pin sets the pin's DC level and is open at every frequency of the sweep.

The supply_run bench is one whole-circuit run at tt. The part is trimmed once at 1.8 V. A placement frame at 1.98 V puts the cells 0.5 mV from the stable points of codes 0, 11, 20 and 31 at that trim, and a second placement frame at 1.62 V gives the same codes' stable points there. The run starts at 1.98 V with refresh on. The supply and the logic supply fall to 1.62 V in 20 us at the second frame's start, a request to write cell 1 from code 11 to 12 comes 10 us before the fourth frame, and the supply rises back to 1.98 V in 20 us from 10 us into the write's first measuring slot, so the step lies across its ramp. The static trim pins follow the logic supply. All four codes are read back at 1560 us. Every refresh pulse outside the write is judged at the supply in force against the stable points of its cell's code and of the two codes beside it, which are taken from that code's stable point and the level spacing of a ramp of the same cell at the same supply. A pulse is a wrong move (`wrong_moves`, project row supply_wrong_moves, 0) where the store, 2 us before the pulse, lies more than one step from its nearest level and the pulse takes it further away, unless the store lies within one step of the midpoint between two levels, where the quantizer may rightly take either. `code_errors` counts the codes read back wrong, and one more for a write that did not end once with `wr_done` and no `wr_error` (project row supply_code_errors, 0). A step in the middle of a pulse would leave the judge without a supply, so the bench stops with an error if a pulse starts during an edge.

The supply run compares comparator edges across runs (stable points from the placement frames against the stores of the main run), so its placement frames and its main run take ngspice's chgtol down to 1e-16 C (design review R55). At the default chgtol, the CI run of commit f9acfc6 counted one wrong move, a store 1.41 mV below a stable point that moved by 0.64 mV at 1e-16, and a design-time run of the same sources at 1e-16 gave wrong_moves 0 and code_errors 0, with its main run taking 268 s against 142 s (failure note on the supply-step run judging a store against a stable point taken at the default chgtol).

## Pump steps

The pump bench starts the store at each voltage from 0.25 V to the corner's top level (1.46 V, and 1.65 V at 1.98 V) in steps of 50 mV, gives one 8 us up pulse at 2 us and one down pulse at 102 us through kit buffers, and reads each step 90 us after its pulse. The wait matters. After a pulse the buffer takes some tens of microseconds to bring `follow` back onto the store, and the idle pump devices move the store by a further 4 to 13% of a step meanwhile, which a refresh frame later includes.

## Error model

The error model (isolevelstore/model.py) follows the partial incremental refresh of Cauwenberghs and Yariv (Fault-Tolerant Dynamic Multilevel Storage in Analog VLSI, section II). In each frame a cell at distance x from its level moves by δ_up(v) or −δ_down(v) as its decision says, and by its drift over the frame. The decision is the direction to the nearest level of x plus Gaussian noise of σ.

The model bench (isolevelstore/slip.py) simulates its own blocks at its corner and mismatch sample, through the netlists that signoff hands it:

| run | what it gives |
|---|---|
| pump | δ up and down at ten cell voltages over the level range, each read 90 us after its pulse |
| hold | signed drift (mV/s) at the same voltages, at the corner's temperature |
| comparator | trip point by bisection, input noise at the trip point, delay on a 37.5 mV/us ramp, at 0.30, 0.88 and 1.46 V |
| buffer | output noise on the 20 pF line at the same voltages |
| ramp | the ramp's charging current and its current noise spectrum |

The noise of a clocked circuit can only be estimated with `.noise`, so every noise figure is an estimate and is printed as one. The comparator's output noise is taken at `z`, the gain stage output, and referred to the input by the low-frequency gain there. The ramp's current noise is integrated on the ramp capacitor up to the clock edge of each level (the density times T² sinc²(fT)), with the capacitance that gives one level a clock at the measured current. The three are added in power for each level, and all are integrated from 1 kHz up, because noise below 1 kHz moves a level more slowly than one step a frame (5 V/s), so refresh follows it. The model uses twice the estimate.

Slip is the probability per refresh that a cell on its level leaves for a neighbour, that is, crosses half a level. It is far too rare for Monte Carlo, so the bench computes it from the Markov chain of positions within half a level, with the steps and the drift rounded onto a lattice of 1/200 of the smaller step. Power iteration in log space gives the chain's quasi-stationary distribution, and the slip is the chance of a step across half a level from it. The bench prints the worst level's `slip_nlog10` (−log10 of the slip), `slip16_nlog10` for the 800 us frame of the sixteen-cell bank, and `slip_nlog10_x1` to `_x6` at the worst level with the noise at one, three, four and six times the estimate.

The write loss runs the write sequence of the sequencer through the same model, with the noise at twice the estimate, from two levels below and above the target at 16 phases of a writing pulse, and follows the cell through 100 frames of refresh after the write. A write is lost when the cell crosses half a level from the target after the write has ended. `write_loss_nlog10` is −log10 of the lost fraction at the worst of levels 0 and 31, held to at least 9 by the project row write_loss.

## Model against transistors

The refresh bench also runs short pump and hold simulations at the four cells' level voltages at its own corner, and runs the model from the bench's own starts (+4, −4, +4 and −4 mV from the stable points found in the placement frame). `model_error_mv` is the largest difference, over the four cells, between the model's mean distance from the level over the last two frames and the transistors'. Where the model's cell lies within 0.1 mV of its level, it takes that frame's direction from the transistor run's recorded decision, and `model_recorded_decisions` counts how often it did.

## Comparator diffusion edges

Magic's extraction writes no sa and sb, so no bench simulates the kit's length-of-diffusion stress on the drawn comparator. The comparator's layout test (tests/test_comparator_layout.py) reads build/gds/comparator.gds with klayout.db instead, extracts the connectivity from diffusion to met4, and measures every gate's distances to the two ends of its own diffusion. It sorts the gates into the matched groups by their nets (the p and n input pairs by gate, the fb mirror, the fb sinks and the n pair's loads by the drain that each half feeds, dummies left out) and fails where the two halves of a group differ in those distances by more than the 5 nm grid, or where the fb sinks' centroids part. It also runs on six small layouts that its case generator (tests/cases/comparator_layout/generate.py) writes, with the faults it must find: separate dummies, a missing dummy and a single-finger sink, beside the rows as drawn now. It stands in for the missing extraction (signoff/pending, comparator_diffusion_stress) and takes under a second.

## Sequencer bench and reset test

The logic bench (rtl/bench/) runs the sequencer in Icarus against a reference model written from the timing of the architecture, with a behavioural stand-in for the cells and the quantizer. The stand-in holds each cell's voltage, raises the ramp by one level a clock from its release at slot clock 5, makes the rising `cmp` edge where the ramp crosses the selected cell, and moves a cell by δ for each 8-clock pulse, with slower `dec` steps near vdd. A closing of a line (`line_clamp` falling as the soft path closes, or `line_on` rising as the switch takes over) drags the node that the quantizer reads by three quarters of a level for 20 µs, so a selection that starts within that time reads wrong and a later one reads true. An opening does not disturb it. A second disturbance shifts one reading of a cell wherever it comes, as a supply step during a slot can.

Every output of the RTL is compared with the reference model's twice a clock. Each comparison also fails on an unknown output, more than one select, `inc` and `dec` together, a pump pulse in a measuring window, `line_on` or `line_soft` high while its cell is selected, either of them high with `line_clamp`, or `line_on` and `line_soft` high together. A closing of line i anywhere but at slot clock 47 of a refresh slot of cell i + 1 fails, as does an opening later than three clocks after its `line_en` falls, and at every ramp reset the bench checks that no cell is selected, that the select fell one clock (1000 ns) before, and that the ramp was still released when it fell. Each case also checks its own outcome.

| case | what it checks |
|---|---|
| comparator_edges | edges at slot clocks 12.2, 20.3, 20.7, 44.2, 44.6, 45.3 and 45.8 and none read the right code and step the right way |
| early_cmp | `cmp` high at the ramp's release counts as below code 0 and steps up |
| extra_pulse | from the first match, four pulses of 64, 48, 32 and 16 clocks, each toward the level as `q` says, and the cell ends on its code |
| largest_step | a write at 2.0 mV steps whose first match lies just past the level: the four settling pulses follow, and none leaves the code |
| write_latch | `wr_addr` and `wr_code` are latched at the rising edge of `wr_en`, and a request made during a write runs after it |
| write_busy | `wr_busy` from the clock that latches a request, through a write and its waiting request, to the last `wr_done`; a third request while one waits is refused with `wr_refused` and leaves the waiting cell and code unchanged |
| full_range_write | 0 V to code 31 at δ of 0.5 mV ends in `wr_done` within 400 pulses |
| unreachable_write | a code that the cell cannot reach ends in `wr_error` after exactly 400 pulses, with `line_en` edges during the write, and refresh resumes after it |
| refresh_gap | back-to-back writes, and a write from 0 to 31, keep the gap from one frame's start to the next, and between the slots of a cell that no write touches, within 2 ms, for 4 and 16 cells |
| same_code | the same code written twice raises `wr_done` with no pulse, and codes 0 and 31 written from below 0 and above 31 never match a clipped result |
| write_from_vdd | a write from near vdd to code 31, with the slow `dec` steps there, ends in `wr_done` |
| reset_mid_frame | a reset during a writing pulse and one in mid-frame stop the write and restart refresh, and a write after reset works |
| first_frame | for three phases of the reset's release against the clock, `frame` rises on the first clock edge after reset and the next `frame` follows 50 clocks a cell later |
| line_refresh | with every `line_en` high through reset, the lines come up in the first frame and are on after the second; then a `line_en` edge, rising and falling, at every slot clock 0 to 49 of the cell's own refresh slot and of the next cell's: a closing comes only at clock 47 of the next cell's slot, an opening on the third clock edge after the fall, and no refresh slot loses its pulse |
| line_write | the same edges at every slot clock of the measuring slots of writes: a falling edge opens the line at once, a closing waits for the next refresh frame, a measuring slot that follows a closing of its own cell's line within the recovery time is repeated with no pulse, and every write ends on its code within 400 pulses |
| confirm_same | a write of codes 0, 14 and 31 to a cell already on that code takes two measuring slots and no pulse, and raises `wr_done` at slot clock 46 of the second slot (96 clocks after the write begins) |
| false_match | a first slot whose reading is shifted onto the target (21 or 19 from a cell on code 20) gives no end: the first writing pulse follows the second slot and goes toward the target, and the write ends on the target; the same false reading in a write that cannot reach code 31 ends in `wr_error` after exactly 400 writing pulses |
| line_confirm | a rising `line_en` from off and a falling one from on at every clock of the last refresh slot of a frame, before a write to the present code of the cell whose line moves there: a rising edge up to clock 44 closes the soft path at clock 47 and the write's first measuring slot is repeated, a falling edge opens the line within three clocks and spoils nothing, and every write ends in `wr_done` with no pulse |
| line_rising | every line raised at slot clocks 0, 1, 23 and 44 to 49 and read after every edge: it starts rising (`line_soft`) at its first window and comes on exactly one frame later, `line_soft` is high for a frame less the 46-clock hold and falls on the edge that raises `line_on`, and a write that waits for the frame in which its line comes on measures its first slot again |
| line_off_refresh | at every slot clock 0 to 49, half the lines dropped while on and half while rising: three clocks later each is open (`line_on` and `line_soft` low) with `line_clamp` high |
| line_off_write | one line dropped while on and one while rising at each of the 130 clocks of a write's measuring slot and writing pulse: each opens within three clocks, and the measuring slot keeps its writing pulse, because an opening spoils no measurement |
| random | 200 random writes, reads, `refresh_en` changes, cell moves, step changes, `line_en` toggles and short resets from a fixed seed, with 30 ns of comparator delay spread |

The whole bench runs for 4 and for 16 cells, and `failures` counts mismatches and failed checks of both. The reset test drives X on every input, resets, and counts every output bit that is X or Z in any sample after reset (`reset_unknowns`).

## Sequencer flow

The flow bench runs flow/run.sh, which takes the four-cell sequencer through the stock OpenROAD flow on sky130hd with flow/config.mk and flow/sequencer.sdc (the flow's own guide, flow/README.md, gives the clock gating and the power estimate). The flow works in a folder of its own under the bench's run folder, or in build/flow when you run `make flow`. It repairs the slow (ss, 100 C, 1.60 V) and fast (ff, −40 C, 1.95 V) Liberty corners together with a hold margin of 0.1 ns. A last OpenROAD session then times the routed design and its extracted parasitics at both corners, with the SDC's 5% derates on cells and nets. `setup_slack_ns` and `hold_slack_ns` are the worst of the two corners, and `route_violations` is what detailed routing leaves. `cell_area_um2` counts every standard cell except fill and well taps.

OpenSTA's default activities count every clock net, a gated one included, at the full rate of its clock, so they cannot show the sequencer's two clock gates. The flow therefore simulates the routed netlist in Icarus in normal refresh with the bench's stand-in cells (flow/activity.sv), records ten frames as a VCD, and takes `power_uw` at the typical corner and 1 MHz from that recording, with `cmp` counted as a clock of two edges a slot. A pin other than an antenna diode's that the recording leaves unannotated fails the bench. The report also prints the power with the default activities and the share of clock edges that each gate passes. The project row logic_power holds `power_uw` to 4 µW. The SDC times `cmp` as a clock of its own and bounds the crossings between `clk` and `cmp` to 100 ns. Pins are placed on the top and bottom edges only (failure note on the sequencer pins too close to the power grid).

## Sixteen-cell bank

The loop16 bench is the loop bench with the sixteen-input mux (spice/mux16.spice) as the buffer's load, and holds the project row phase_margin16 at every corner. The logic bench runs the sequencer at 16 cells too, and the model bench prints `slip16_nlog10` for the 800 us frame. The whole-circuit run of the bank is `make bank16`, outside CI, and its runs are recorded in doc/bank16.md.

## Recovery from above the top level

Near vdd the idle pump pfet of a cell is nearly on and opposes the `dec` nfet, so a store left near vdd at power-up comes down by much less than one step a frame. The powerup bench of the CI run of commit 21413a0 measured a move of 0.92 mV a pulse at tt, 1.02 mV at ff and 0.83 to 0.91 mV at the 1.62 V corners. One pulse comes every 200 us frame, and the move grows as the store comes away from vdd, so a store 50 mV below vdd reads code 31 (Δ/2 above level 31) within about 60 ms at tt, 90 ms at ff (1.98 V) and 22 ms at 1.62 V, as worked out from the moves of the CI run of commit ef96b2b, which were within 0.03 mV of these.

## Power-up from discharged stores

`make discharged` (DISCHARGED_CORNER, tt by default) runs benches/discharged.toml, a configuration outside signoff/ so that CI does not run it. Its command (isolevelstore/discharged.py) finds its trim and makes four whole-circuit runs at Gear and reltol 1e-4: the supply ramped from 0 V to the corner's vdd in 50 us with every store at 0 V, for six frames; the supply steady with the stores at 0 V, for four frames; a write of code 0 to cell 0 from 0 V, for eight write steps; and the cells on the levels of codes 0, 11, 20 and 31, for four frames. It samples each store 2 us before each of its pulses, takes the rise a frame from the last whole frame, extrapolates the time to level 0 at that pace from the trim search's level 0, and averages the supply current over the last two frames. Its row discharged_rise holds the ramped run's last rise to the step row's 0.5 to 2.0 mV. The figures in the datasheet (Power-up) come from its design-time runs at the five corners on the sources of commit 005e67e, which took 740 to 827 s of ngspice time a corner (run folders build/discharged_tt to build/discharged_fs).

## Drawn blocks

Each drawn block's configuration (signoff/BLOCK.toml, kind analog) lists that block alone, includes its locked limits, and runs DRC, LVS, extraction and one bench at the five corners: the hold bench for the storage cell, the loop bench for the mux, the line switch and the park, the levels bench for the comparator and the pump bench for the bias generator. The benches' decks include the schematics of the other blocks they use, and signoff drops a deck's copy of the block that a configuration lists. The layout code was split into one file a block with its sizes read from the schematics, which left the storage cell's, the mux's and the comparator's GDS identical in every shape and text and their extractions identical (design-time comparison with KLayout's layout diff and the extracted netlists). Between the CI runs of commits 005e67e and 4494626 the figures moved as follows.

| block | area | wiring capacitance | its row | 005e67e | 4494626 |
|---|---|---|---|---|---|
| storage_cell | 643.67 µm², unchanged | 121.4 fF, unchanged | droop at 70 C, worst | 12.49 mV/s (fs) | 12.49 mV/s (fs) |
| mux | 58.99 µm², unchanged | 20.5 fF, unchanged | phase_margin, least | 61.40 degrees (sf) | 61.40 degrees (sf) |
| comparator | 1998.5 to 2009.7 µm² | 431.2 to 436.0 fF | level_inl, worst | 4.61 mV (sf) | 3.37 mV (ss) |
| line_switch | 459.14 µm², new | 84.8 fF, new | phase_margin, least | 61.38 degrees (sf, schematic) | 61.39 degrees (sf) |
| park | 34.42 µm², new | 8.3 fF, new | phase_margin, least | 61.38 degrees (sf, schematic) | 61.40 degrees (sf) |
| bias | 16655 µm², new | 1855.0 fF, new | step, range | 0.83 to 1.16 mV (schematic) | 0.86 to 1.23 mV |

The comparator moved because it was redrawn with its tail steered from `qm` (design review R33, R37, R38): the handover now lies between codes 8 and 12 at every corner instead of following the supply, which lowers the worst distance from the level line, and the dummy fingers and the common-centroid sink array added 11 µm² and 4.8 fF. The bias generator's extraction adds its wiring to the pump gate lines, which the pump's step follows. Its configuration's pump bench took 6.7 CPU-minutes on two cores alone, and the line switch's and the park's loop benches 8.5 and 8.6 CPU-minutes (design-time runs of `signoff run signoff/BLOCK.toml -j 2`); in the CI run of commit 4494626, beside the memory's run, their benches took 24.6, 29.6 and 30.6 minutes of ngspice time.

With the bias generator extracted in the memory's benches as well (CI run of commit a9cc80f), the block configurations gave the same figures as in the CI run of commit 4494626, and most of the memory's corner figures moved by less than 1%. The supply rejection fell from 26.46 dB (sf) to 25.88 dB (ss), and the read node's largest distance from its store through a supply step rose from 1.33 to 1.51 mV. Both depend on how the bias lines follow the supply, which the drawn bias generator's wiring changes, and which line carries the change was not analysed. The mismatch samples are other draws than before, because every drawn finger of the bias generator takes its own draw where an m=32 device of the schematic took one, so droop_mismatch (90.3 to 113.4 mV/s at sf), level_inl_mismatch (4.91 to 5.18 mV) and the other sample rows moved by their sample spread.

The buffer core's configuration (signoff/buffer_core.toml) runs the loop bench with the drawn core extracted and the other blocks from their schematics, and holds it to phase_margin; its planted fault draws the pfet input pair's row over a vdd rail, which LVS sees. The ramp's configuration (signoff/ramp.toml) runs the levels bench and the trim bench with the drawn ramp extracted, and holds it to level_inl and the trim rows; its planted fault joins one cell of the bit 3 rung, which LVS sees. In the CI run of commit 44f9818 they gave the following.

| block | area | wiring capacitance | its rows | 44f9818 | b96c310 |
|---|---|---|---|---|---|
| buffer_core | 18202 µm² | 1410.5 fF | phase_margin, least | 63.40 degrees (ff) | 63.40 degrees (ff) |
| ramp | 21045 µm² (44f9818), 20847 µm² (b96c310) | 1321 fF (44f9818), 1274 fF (b96c310), Magic's | level_inl, worst; trim_step, largest; trim_monotonic | 3.43 mV (ss); 1.10 mean steps (sf sample); 0 | 3.45 mV (ss); 1.10 mean steps (sf sample); 0 |

With the buffer core extracted, the store input `inp` couples 0.081 fF to fold_nr, 0.065 fF to fold_pl, 0.058 fF to fold_pr, 0.006 fF to gate_p and nothing to vdd, pbias or pcas, within the 0.1 fF that the drawn store route may add to any net that follows vdd. The supply bench gave supply_step 0.788 mV (ff) against 0.765 mV on the schematic core, and supply_coupling_ff of 1.98 to 4.35 fF over the corners against 1.87 to 4.87 fF (the CI runs of commits 44f9818 and 2546c54). The ramp bus couples 82.8 fF to vss (its shields, the MIM's edge and its cover), 2.94 fF to g, 1.10 fF to vdd, 0.24 fF to x and nothing to any trim pin. Its drawn wiring adds about 95 fF to the ramp node, so the ramp MIM is 19.8 um square (failure note on the ramp trim off centre once drawn), and the drawn ramp's trim codes at the five corners are 41 (ff) to 85 (ss).

### Reduced extraction

The bias generator, the comparator, the buffer core and the ramp are drawn as rows of parallel fingers, with dummies at the ends of each row, and every bench simulates them from their extraction with those fingers merged. `make layout` runs `signoff extract` on layout/extraction.toml, which lists the four blocks without the `extracted` key that their configurations carry, and layout/reduce.py then merges every group of transistors of one model, W and L whose gate and bulk share nets and whose source and drain share the same two nets, in either order, into one device with `m` and `mult` both equal to the number of fingers. The kit scales a device's mismatch by 1/sqrt(l w mult), and `m` multiplies the device, so the merged device carries the fingers' current and their combined spread. Its junction areas and perimeters are the fingers' totals divided by the count, each on the terminal it lies on. A dummy whose four terminals all lie on one net carries no current and no charge, so it is left out, and shorted dummies with their bulk on another net merge like any other device. Every capacitor of Magic's extraction is kept. The configurations give signoff the reduced netlist through their `extracted` key, and signoff matches it against the schematic and checks its capacitance against Magic's. The bias generator goes from 205 transistors to 53, the comparator from 113 to 44 and the buffer core from 136 to 61. A change of a block's schematic reaches the benches through `make layout`, so the two circuit faults planted in the bias generator's schematic still rebuild what is simulated. A planted layout fault in a reduced block builds with `make gds`, which draws the GDS alone, because the extraction step of `make layout` stops on the mismatch before LVS could judge it.

The ramp's extraction has 1127 coupling capacitors among its ladder, switch, decode and trim nets. Those nets hold their level through a run (the trim pins are static, and the ladder's nodes follow them), so for the ramp the reducer replaces each coupling between two such nets by one capacitor from each net to vss (`--signals`, which lists the nets that move: ramp, x, g, dump, vb, vs, nref, vdd and ramp_reset). That splits 743 couplings and cut a levels run of the ramp's configuration at tt from 68 to 55 s, with Δ within 0.001 mV, the INL 2.505 against 2.498 mV and the 32 levels within 0.13 mV (design-time runs side by side, the same deck). Each split coupling counts twice in the sum that signoff reports as the reduced netlist's wiring capacitance (1580 fF in the CI run of commit b96c310, against Magic's 1274 fF).

For the ramp alone the reducer also leaves out the dummies whose drain, gate and source are one net (`--dummies`, the Makefile's DUMMIES_ramp): the pfet row's two end dummies on the gate line and the ladder's six on nref. With them in the netlist, every homotopy of the whole-circuit operating point failed at ss in the placement and refresh decks of the refresh bench, at 1.62 V and at 1.98 V with 0 C; without them all four converged (failure note on the whole-circuit operating point with the ramp's dummies). The other blocks keep their dummies, whose junctions lie on fast inner nodes: with the comparator's left out too, cell 1's reading in the refresh bench at ss moved by 3.1 mV between its first and second frames, against 1.0 mV with them (design-time runs).

A merged device takes one mismatch draw where the fingers took one each, so every mismatch sample of a reduced block is a new draw, and the sample rows are judged by their spread over the samples. The reducer's test (tests/test_reduce.py) runs eight separate fingers, the merged device and a device with `m` of 8 and `mult` of 1 over 300 seeds: the spreads of the first two agree within the F-test's bounds at the 0.1% level, and the third's variance is about eight times larger, which the test also requires.

## Run times

The table gives the run time of each bench in the CI run of commit 44f9818 on 2026-12-23, as ngspice printed it at the end of each run (`Total elapsed time`, summed over the runs of a command bench) in the logs that signoff leaves under build/signoff/NAME/spec/, beside the CI run of commit 2546c54. Every deck runs ngspice on one thread. `make signoff` ran the memory's configuration on six cores and the block configurations one after another on the other two, so no core carried two simulations. In the run of commit 44f9818 other work shared the machine for its first minutes.

| bench | configuration | runs | a run, 2546c54 | all runs, 2546c54 | a run, 44f9818 | all runs, 44f9818 |
|---|---|---|---|---|---|---|
| refresh (trim search, placement frame, five frames with a line switched off and on, model pump and hold) | isolevelstore | 5 | 308 to 318 s | 26.2 min | 369 to 383 s | 31.4 min |
| refresh at 1.98 V and 0 C (rows refresh_error_cold and refresh_moves_cold, tt and ff) | isolevelstore | 2 | 254 to 262 s | 8.6 min | 302 to 304 s | 10.1 min |
| write (trim search, placement frame, reads and writes) | isolevelstore | 5 | 188 to 223 s | 16.7 min | 252 to 275 s | 21.8 min |
| powerup (trim search, two frames) | isolevelstore | 5 | 52 to 60 s | 4.7 min | 64 to 85 s | 6.2 min |
| supply_run (trim search, two placement frames, 1570 us, all at chgtol 1e-16) | isolevelstore | 1 | 430 s | 7.2 min | 433 s | 7.2 min |
| levels | isolevelstore | 5 corners, 50 samples | 30 to 51 s | 34.1 min | 34 to 65 s | 40.6 min |
| levels, fixed-trim entry | isolevelstore | 5 corners, 20 samples | 33 to 51 s | 17.0 min | 41 to 55 s | 20.1 min |
| pump | isolevelstore | 5 corners, 10 samples | 40 to 49 s | 11.0 min | 48 to 56 s | 13.0 min |
| hold (70 C) | isolevelstore | 5 corners, 10 samples | 16 to 20 s | 4.0 min | 18 to 24 s | 4.9 min |
| clamp at 70 C (operating points, and the pin grounded after the line opens) | isolevelstore | 5 | 54 to 63 s | 4.8 min | 58 to 68 s | 5.4 min |
| clamp, switch-on at six cell voltages and from a pin held at vdd (`switch_on = 1`) | isolevelstore | 5 | 25 to 27 s | 2.2 min | 27 to 29 s | 2.3 min |
| clamp, switch-on at 70 C, 24 cell voltages on the 1.62 V corners (`fine_steps = 1`) | isolevelstore | 5 | 26 to 81 s | 4.8 min | 28 to 87 s | 5.3 min |
| supply (two runs at tt) | isolevelstore | 5 | 6 to 12 s | 0.6 min | 7 to 13 s | 0.7 min |
| psrr (with the line in hold) | isolevelstore | 5 | 6 to 9 s | 0.6 min | 7 to 10 s | 0.7 min |
| loop (line on and in hold, two transients) | isolevelstore | 5 | 23 to 24 s | 2.0 min | 28 to 31 s | 2.5 min |
| loop at 0 and 70 C | isolevelstore | 10 | 25 to 32 s | 4.6 min | 27 to 30 s | 4.8 min |
| loop16 (line on and in hold) | isolevelstore | 5 | 18 to 30 s | 1.8 min | 19 to 24 s | 1.7 min |
| model (its ngspice runs) | isolevelstore | 5 corners, 10 samples | 33 to 38 s | 8.8 min | 36 to 41 s | 9.7 min |
| levels | comparator | 5 | 30 to 38 s | 2.7 min | 35 to 50 s | 3.7 min |
| loop | mux | 5 | 24 to 26 s | 2.1 min | 26 to 27 s | 2.2 min |
| loop | line_switch | 5 | 25 to 32 s | 2.4 min | 26 to 30 s | 2.3 min |
| loop | park | 5 | 25 to 31 s | 2.2 min | 24 to 28 s | 2.2 min |
| pump | bias | 5 | 39 to 46 s | 3.5 min | 41 to 55 s | 3.9 min |
| hold (70 C) | storage_cell | 5 | 14 to 18 s | 1.3 min | 15 to 19 s | 1.3 min |
| loop | buffer_core (new) | 5 | | | 39 to 161 s | 7.0 min |
| levels | ramp (new) | 5 | | | 48 to 59 s | 4.4 min |
| trim | ramp (new) | 5 corners, 50 samples | | | 1.0 to 2.7 s | 1.7 min |

The memory's rows took 32.8 minutes (1970 s) and the five planted faults 5.7 more (340 s). The whole run took 39.2 minutes and 237.5 CPU-minutes (`time` of `.ci/run`: 235.9 minutes of user time and 1.6 of system time), against 33.9 minutes and 204.3 CPU-minutes for commit 2546c54, so whole_circuit_cpu stays in signoff/pending with this figure. The whole-circuit benches take about a fifth longer with the buffer core extracted in all four channels (a refresh run at tt repeats the same Newton iterations, 87,643 against 88,229, in 295 s against 246 s), and a level transient about a third longer with the segmented ladder's 94 more devices. The buffer core's loop bench runs with the other blocks from their schematics, and at ff and sf (70 C) every operating point after the first fails dynamic gmin stepping and falls back to true gmin stepping (157 and 124 s a run, design-time; 161 s in CI), while the memory's loop bench, with every block extracted, converges as before. Nodesets on seven more inner nets and itl1=1000 did not cure it (design-time runs at ff). The ramp's configuration took 6.1 CPU-minutes, the buffer core's 7.0.

In the CI run of commit b96c310 on 2026-12-23, with the drawn ramp extracted in every bench of the memory, the whole run took 38.9 minutes and 240.9 CPU-minutes (user 239.4, sys 1.6), the memory's rows 32.7 minutes (1959 s) and its five faults 5.5 more (330 s). The benches that simulate the ramp changed their ngspice time by: levels 40.6 to 41.1 minutes and its fixed-trim entry 20.1 to 22.0 minutes (a run 36 to 68 s), refresh 31.4 to 30.9 and at 1.98 V and 0 C 10.1 to 10.4 minutes, write 21.8 to 19.5, supply_run 7.2 to 8.2, powerup 6.2 and model 9.7 to 9.5 minutes. The reduced ramp has 165 transistors against the 186 of its schematic, but 1,884 wiring capacitors, 1,502 of them the halves of couplings split to vss. Every other bench gave its time within a few seconds a run; the pump bench's 13.0 to 11.7 minutes and the buffer core's loop bench's 7.0 to 5.8 minutes are the machine's spread, since their netlists did not change. The ramp's configuration took 5.8 minutes (levels 4.1, trim 1.7).

Three changes of this work cut the time, each with every corner figure unchanged or explained:

| change | deck, before and after | effect on the figures |
|---|---|---|
| the levels deck's last phase takes its free ramp and four check levels from the earlier phase that ran the same code at the same supply | levels at tt 32.0 to 27.6 s (design-time) | printed figures and levels identical line for line at tt, tt fixed-trim, ff and two ff samples |
| a dummy whose four terminals lie on one net is left out of the reduced netlists (Reduced extraction) | bias generator 60 to 53 transistors, comparator 47 to 44, buffer core 73 to 61 | none at all with mismatch off; new draws with it, because the instances that follow take other draws |
| the ramp's couplings between static nets split to vss (Reduced extraction) | a levels run of the drawn ramp at tt 68 to 55 s (design-time, side by side) | Δ within 0.001 mV, INL 2.505 against 2.498 mV, levels within 0.13 mV |

Five changes of the sign-off cost work before (CI run of commit 2546c54) made the cut, each kept only where every corner figure moved by less than a tenth of its margin or the move is explained. Their design-time effects at tt, each run beside other runs on this machine, were:

| change | deck at tt, before and after | effect on the figures |
|---|---|---|
| the bias generator and the comparator simulated with their parallel fingers merged (Reduced extraction) | levels 90.4 to 46.9 s; refresh 494 to 402 s (trim search 43 to 22 s, placement frame 62 to 48 s, five frames 371 to 320 s) | levels within 0.048 mV, level_inl 2.462 to 2.453 mV; refresh error_mv 0.321 to 0.333 mV, every reading within 0.02 mV |
| each operating point of the loop decks after the first started from nodesets at the last level's solution, which the control loop sets by `alterparam` and `reset` (101,544 Newton iterations for the sweep's 52 operating points before, about 5,800 after) | loop 112.9 to 36.7 s on the landed sources, 23.0 s with the reduced extraction; loop16 95.5 to 25.2 s | every pm_deg within 0.002 degrees at tt, ss and fs; select_settle_us within 27 ns |
| the levels deck's free ramps run one rising clock edge and take the later ones a period apart, since the bench clock drives nothing | levels 46.9 to 32.1 s; the whole-circuit trim search 22 to 7 s | levels within 0.12 mV at the default chgtol and within 0.010 mV at chgtol 1e-16, the trim codes unchanged |
| the refresh bench's five frames under the trapezoidal rule instead of Gear | five frames 288 to 193 s and 106,930 to 87,873 Newton iterations on the landed sources | error_mv 0.333 to 0.340 mV with the reduced extraction; line_switch_on_shift_mv at ss 0.055 to 0.026 mV, the same figure within 0.004 mV at chgtol 1e-16 |
| `make signoff` runs no more simulations at once than the machine has cores | | none |

Each row's worst value over the corners in the two CI runs is below. The sample rows are new draws in the later run, because the buffer core's and the ramp's devices take draws of their own, and they are judged by their spread. The README's Results explain the corner figures that moved by more than a tenth of their margin (model_agreement, supply_rejection, line_on_overshoot).

| row | limit | 2546c54: worst, where | 44f9818: worst, where |
|---|---|---|---|
| refresh_moves_tt, refresh_moves | 0 | 0, every corner | 0, every corner |
| refresh_error_tt | at most 2.5 mV | 0.35 mV, tt | 0.52 mV, tt |
| refresh_error | at most 2.5 mV | 0.72 mV, ss | 0.84 mV, ss |
| write_read_tt, write_read | 0 | 0, every corner | 0, every corner |
| power, refresh running (analog top) | at most 11 µW | 6.31 µW, tt | 6.37 µW, tt |
| model_agreement | at most 1 mV | 0.72 mV, ss | 0.92 mV, ss |
| step | 0.5 to 2.0 mV | 0.83 to 1.16 mV, ss, ff | 0.81 to 1.12 mV, ss, ff |
| step_ratio | 0.67 to 1.5 | 0.92 to 1.14, ss, ff | 0.92 to 1.14, ss, ff |
| step_mismatch | 0.5 to 2.0 mV | 0.87 to 1.14 mV, tt samples | 0.80 to 1.16 mV, tt samples |
| step_ratio_mismatch | 0.67 to 1.5 | 0.90 to 1.21, tt samples | 0.91 to 1.24, tt samples |
| droop at 70 C | at most 200 mV/s | 12.5 mV/s, fs | 12.1 mV/s, sf |
| droop_mismatch at 70 C | at most 200 mV/s | 103.1 mV/s, sf samples | 121.8 mV/s, sf samples |
| droop_stretch at 70 C | at most 20 mV/s | 12.5 mV/s, fs | 12.1 mV/s, sf |
| level_inl | at most 9 mV | 3.46 mV, sf | 3.70 mV, sf |
| phase_margin | at least 55 degrees | 61.4 degrees, sf | 63.4 degrees, ff |
| slip (model) | at least 9 | 77.5, ss | 82.8, ss |
| slip_mismatch (model) | at least 9 | 76.8, tt samples | 45.4, tt samples |
| logic_bench, logic_reset | 0 | 0 | 0 |
| setup_slack, hold_slack, routed sequencer | at least 0 ns | 93.02 and 0.156 ns | 93.02 and 0.156 ns |
| route_violations | 0 | 0 | 0 |
| powerup_directions | 0 | 0, every corner | 0, every corner |
| line_kick | at most 1 mV | 0.114 mV, ff | 0.084 mV, ff |
| line_switch_on_shift | at most 0.2 mV | 0.062 mV, ff | 0.065 mV, ff |
| refresh_error_cold | at most 2.5 mV | 0.68 mV, ff | 0.51 mV, ff |
| refresh_moves_cold | 0 | 0, tt, ff | 0, tt, ff |
| clamped_droop | at most 200 mV/s | 20 mV/s (the transient's resolution), fs | 12.1 mV/s, fs |
| line_edge_move | at most 0.1 mV | 0.0032 mV, fs | 0.0029 mV, ff |
| line_on_overshoot | at most 5 mV | 2.98 mV, ff | 3.65 mV, ff |
| line_on_charge | at most 0.06 nC | 0.038 nC, ff | 0.039 nC, ff |
| line_on_junction | at least -0.1 V | -0.031 V, ff | 0.040 V, ff |
| line_on_settle | at most 400 us | 200 us, every corner | 200 us, every corner |
| supply_step | at most 1.0 mV | 0.765 mV, ff | 0.788 mV, ff |
| supply_rejection | at least 20 dB | 25.88 dB, ss | 23.36 dB, sf |
| supply_wrong_moves, supply_code_errors | 0 | 0, tt | 0, tt |
| level_spacing | 37.125 to 37.875 mV | 37.39 to 37.57 mV | 37.41 to 37.57 mV |
| level_spacing_mismatch | 37.125 to 37.875 mV | 37.41 to 37.60 mV, samples | 37.33 to 37.60 mV, samples |
| level_inl_mismatch | at most 9 mV | 4.49 mV, sf samples | 5.12 mV, ss samples |
| level_spacing_fixed_trim | 37.125 to 37.875 mV | 37.17 to 37.64 mV, sf, ff | 37.21 to 37.68 mV, ss, ff |
| level_spacing_fixed_trim_mismatch | 37.125 to 37.875 mV | 37.28 to 37.74 mV, samples | 37.18 to 37.68 mV, samples |
| level_inl_fixed_trim | at most 9 mV | 3.31 mV, ss | 3.70 mV, sf |
| level_inl_fixed_trim_mismatch | at most 9 mV | 4.89 mV, ss samples | 5.03 mV, ss samples |
| phase_margin_range | at least 55 degrees | 61.4 degrees, sf, 70 C | 63.0 degrees, sf, 0 C |
| write_loss | at least 9 | 28.7, ss | 28.6, ss |
| phase_margin16 | at least 55 degrees | 61.4 degrees, sf | 63.4 degrees, ff |
| logic_power | at most 4 µW | 2.82 µW | 2.82 µW |
| storage cell droop (storage_cell configuration) | at most 200 mV/s | 12.5 mV/s, fs | 12.5 mV/s, fs |
| comparator level_inl (comparator configuration) | at most 9 mV | 3.37 mV, ss | 3.68 mV, ss |
| mux, line switch and park phase_margin (their configurations) | at least 55 degrees | 61.4 degrees, sf | 61.5 degrees, sf |
| bias generator step (bias configuration) | 0.5 to 2.0 mV | 0.86 to 1.23 mV, ss, ff | 0.86 to 1.23 mV, ss, ff |
| buffer core phase_margin (buffer_core configuration) | at least 55 degrees | new | 63.4 degrees, ff |
| ramp level_inl (ramp configuration) | at most 9 mV | new | 3.43 mV, ss |
| trim_monotonic, trim_monotonic_mismatch (ramp configuration) | 0 | new | 0, every corner and sample |
| trim_step, trim_step_mismatch (ramp configuration) | at most 1.5 mean steps | new | 1.09, sf; 1.10, sf samples |
| trim_sum_check (ramp configuration) | at most 0.1 mean steps | new | 0.085, sf samples |

The comparator's configuration runs the levels bench with the ramp from its schematic, whose segmented ladder and smaller MIM moved its INL by 0.30 mV. The phase margins rose because the drawn core's wiring adds 130 fF from gate_n to out beside the Miller MIM: without that coupling the loop bench at ff gave 61.85 degrees against 63.37 (design-time run).

Tried at design time and not taken, on the levels deck and the refresh bench at tt (each beside other runs):

| change | run time | effect on the figures |
|---|---|---|
| ngspice's device bypass (`bypass=1`) in the levels deck | 29% less | levels moved by up to 0.32 mV, level_inl 2.46 to 2.49 mV |
| a longest step of 500 ns in the level transients instead of 200 ns | 10% less | levels moved by up to 0.21 mV, level_inl 2.46 to 2.64 mV |
| KLU in the levels deck | 46.9 to 43.2 s | levels within 0.004 mV, but KLU once failed an operating point at fs |
| each level transient with its clock edge taken from the free ramp's buffer delay and no edge of its own | 32.1 to 31.0 s | levels moved by up to 0.41 mV, level_inl 2.44 to 2.59 mV |
| the refresh frames with breakpoints only at the slot clocks where an output can move (0, 1, 4, 5, 46 and 47) | 5% less | readings within 0.036 mV, the same at chgtol 1e-16 |

The hold deck still spends 25 of its 26 s in its 52 operating points, each taken by dynamic gmin stepping (1,127 Newton iterations each at tt). Seeding them as the loop decks do cut its run time to 9 s but moved the buffer's output less its store by up to 0.7 mV at 1.46 V, because the droop is read from femtoamps at the edge of the operating point's tolerance, so the hold deck was left as it was.

## Buffer offset

The offset bench (benches/offset.sp) holds a store at 0.30, 0.90 and 1.46 V with an ideal source and prints the buffer's inner node less the store (`offset_mv`) from the operating point, with the line switch closed onto 20 pF. It belongs to its own configuration, benches/offset.toml, which is not part of CI and simulates the bias generator, the buffer core and the line switch extracted. Run it with `signoff sim benches/offset.toml offset --corner C --samples 10`. Ten samples at one corner take about 20 to 35 s of ngspice time (design-time runs at the five corners, one thread a run).

With the buffer core of this tree, ten samples at each corner gave the following (design-time runs).

| corner | sigma at 0.30 V | sigma at 0.90 V | sigma at 1.46 V | widest draws |
|---|---|---|---|---|
| tt | 1.95 mV | 1.02 mV | 1.05 mV | -3.57 to +2.77 mV |
| ss | 1.99 mV | 1.04 mV | 1.06 mV | -3.58 to +2.87 mV |
| ff | 1.87 mV | 1.01 mV | 1.04 mV | -3.52 to +2.55 mV |
| sf | 1.86 mV | 1.02 mV | 1.05 mV | -3.51 to +2.53 mV |
| fs | 1.99 mV | 1.05 mV | 1.07 mV | -3.58 to +2.87 mV |

The means lie within 0.35 mV of zero. At 0.30 V only the pfet pair conducts, which sets the larger spread there. The plan's budget of 3 mV at 3 sigma is missed, as signoff/pending says.

## Whole-circuit runs off the corners

The five corners pair each process with one supply and temperature, so the refresh bench was also run at tt with vdd at 1.62 and 1.98 V and at 0 and 70 C, to show that the whole-circuit decks go through across the rated range (design review, R48). These are design-time runs of `signoff sim signoff/isolevelstore.toml refresh --corner tt --samples 0 --at vdd=1.62` (and `vdd=1.98`, `temp=0`, `temp=70`), run folders off_vdd_1.62, off_vdd_1.98, off_temp_0 and off_temp_70, on the sources of commit d4e413b (line switches, the supply-step buffer and the ramp held against the supply, every deck on one thread), with the storage cell, the mux and the comparator extracted, four runs side by side on the 8 cores. Each bench re-trims at its own supply and temperature. All four went through the trim search, the placement frame and the five frames. The power is the analog top's over the five frames, the four lines' switch-on included.

| condition | trim code | wrong moves | error after four frames | power | model error | kick_mv | run time (trim, placement, frames) | time points (placement, frames) |
|---|---|---|---|---|---|---|---|---|
| 1.62 V, 27 C | 67 | 0 | 0.473 mV | 5.88 µW | 0.261 mV | 0.047 mV | 40, 36, 188 s | 4135, 26164 |
| 1.98 V, 27 C | 65 | 0 | 0.493 mV | 11.43 µW | 0.233 mV | 0.051 mV | 31, 34, 194 s | 4185, 26613 |
| 1.8 V, 0 C | 66 | 0 | 0.498 mV | 7.41 µW | 0.251 mV | 0.050 mV | 37, 34, 186 s | 4183, 26580 |
| 1.8 V, 70 C | 66 | 0 | 0.576 mV | 9.59 µW | 0.209 mV | 0.050 mV | 34, 31, 177 s | 4121, 26065 |

The same four conditions on the sources of commit 21413a0, before the line switches, had gone through as well (run folders final_refresh_vdd1.62 to final_refresh_temp70), the 1.98 V run's placement frame included, which had stopped at 105 us before the decks' abstol was raised.

## Known limits

Each item names the run that showed it. No row of the specification judges them.

- Comparator budget. The input pairs have offsets of 2.8 mV (p) and 1.7 mV (n) at 1σ against the plan's 1.2 mV a pair, the comparator draws 0.70 to 0.78 µA against 0.6 µA, and one mismatch sample of the drawn comparator had a longest delay of 431 ns against 400 ns in the CI runs of commits e2f65ae and ef96b2b (the offsets are from a sensitivity analysis and a DC sweep over 20 seeds of the schematic). Larger pairs load the ramp with more gate charge above the handover and bend the top levels. Every mismatch sample still meets level_inl at every corner, and the item stays in signoff/pending.
- Level 0 stable point. The stable point of a cell lies a comparator delay below the ramp's clock-edge voltage, about 8 mV for the drawn comparator's 213 to 225 ns, so level 0 sat at 295.6 to 298.5 mV at the five corners of the CI run of commit ef96b2b, and at 289.4 to 309.8 mV over its mismatch samples, where the comparator offset moves every level alike.
- Buffer offset. On the drawn buffer core, ten mismatch samples at each corner of the offset bench gave a sigma of 1.86 to 1.99 mV at 0.30 V and 1.01 to 1.07 mV at 0.90 and 1.46 V, with single draws from -3.58 to +2.87 mV (design-time runs, Buffer offset). The plan's budget is 3 mV at 3 sigma, offset included, so the buffer misses it at every level, by the most at 0.30 V where the pfet pair alone conducts (signoff/pending, buffer_offset_budget). Before its nfet pair was cascoded, the loop bench's offset sweep of that time gave a sigma of 2.8 to 3.0 mV at 0.30 V and 1.4 mV at the top level.
- Numerical resolution. The write and powerup benches run at the default reltol, where a comparator edge can move by some tens of nanoseconds with the time step (up to 1 mV of ramp). Their codes and directions are not affected, because every cell lies far from a code boundary when it is read.
- First frame. In the refresh bench of the CI run of commit ef96b2b, one cell at ss and one at fs moved by almost two steps between the first and second frame (cell 1 at fs from −4.03 to −2.25 mV), and once a step after that. The model starts from the placed offsets and moves one step a frame, so it differs from the transistors by 0.73 mV at fs, the largest model_error_mv of the run. The first ramp follows the operating point at the start of the run, and the cause of the extra move has not been found.
- Decision noise. In the model bench of the CI run of commit 65469d3 the ramp's own current noise, integrated up to the clock edge of level 31, is 594 to 629 µV rms (614 to 640 µV before the ramp's mirror input became replicas, CI run of commit 56b0246), against 160 to 356 µV from the comparator and 219 to 251 µV from the buffer (all estimates from `.noise`). The buffer's share rose from 140 to 162 µV when its nfet input pair went to W=1 L=16 for supply steps. The ramp sets the slip and the write loss, and a larger ramp capacitor with a proportionally larger current would lower it as the square root of the capacitance.
- Sequencer power. The flow bench of the CI run of commit ef96b2b estimated 8.3 µW for the ungated sequencer at 1 MHz. With its two clock gates the design-time run final_flow estimates 2.81 µW from a recording of normal refresh, which the project row logic_power holds to 4 µW.

