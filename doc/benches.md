# Bench guide

Every figure of IsoLevelStore comes from an ngspice bench on transistors, run by `signoff` at the five corners of the specification (tt; ss at 1.62 V and 0 C; ff at 1.98 V and 70 C; sf at 1.62 V and 70 C; fs at 1.62 V and 0 C). The storage cell, the mux and the comparator are drawn, and every bench simulates them from the netlist that signoff extracts from their layouts. The bias generator, the buffer and the ramp are not drawn yet, so they run from their schematics, with junction areas on every MOSFET and an estimated wire capacitance on every inner net. The configuration sets gmin to 1e-15 S and abstol to 1e-15 A for every bench, because ngspice's default gmin across the pump drain junctions alone would fake more than 1 V/s of droop.

## Benches

| bench | kind | blocks | figures |
|---|---|---|---|
| refresh | command (isolevelstore.refresh) | whole circuit, sequencer in Icarus; short pump and hold runs for the model | wrong_moves, error_mv, power_uw, model_error_mv, model_recorded_decisions, trim_code |
| write | command (isolevelstore.write) | whole circuit, sequencer in Icarus | code_errors, trim_code |
| model | command (isolevelstore.slip) | bias, storage cell, buffer, ramp, comparator | slip_nlog10, slip16_nlog10, write_loss_nlog10, noise_uv, comparator_noise_uv, ramp_noise_uv, buffer_noise_uv, delay_ns, slip_nlog10_x1 to x6 |
| logic | command (isolevelstore.logic), no corners | sequencer in Icarus against its reference model with behavioural cells, 4 and 16 cells, and the reset test | failures, reset_unknowns, refresh_gap_4_cells_us, refresh_gap_16_cells_us |
| flow | command (isolevelstore.flow), no corners | sequencer, routed by the stock OpenROAD flow | setup_slack_ns, hold_slack_ns, route_violations, cell_area_um2, power_uw |
| loop16 | deck (benches/loop16.sp) | bias, buffer, sixteen-input mux, comparator | pm_deg at every output voltage |
| powerup | command (isolevelstore.powerup) | whole circuit, sequencer in Icarus | wrong_directions, vdd_cell_move_mv, trim_code |
| pump | deck (benches/pump.sp) | bias, storage cell, buffer | step_mv for every step, ratio at every cell voltage |
| hold | deck (benches/hold.sp) | bias, storage cell, buffer | droop_mv_s at every cell voltage |
| levels | deck (benches/levels.sp) | bias, ramp, mux, comparator | trim_code, delta_mv, level0_mv, inl_mv, delay_ns, delay_spread_ns, level24_untrimmed_mv, delta_untrimmed_mv |
| loop | deck (benches/loop.sp) | bias, buffer, mux, comparator | pm_deg at every output voltage |

The drawn blocks have configurations of their own (signoff/storage_cell.toml, comparator.toml and mux.toml), which run DRC, LVS and extraction on the layout and hold the extracted block to its own rows with the pump, hold, levels and loop benches.

## Ramp trim

The ramp current is set by a 7-bit code on the pins `trim6` to `trim0`. The level spacing grows as 128 + code, so code 64 is the untrimmed ramp, codes 0 and 127 give 0.67 and 1.33 times its current, and one code moves Δ by 0.52%. Every bench that uses the ramp finds its own code in its own run, at its own corner and mismatch sample, and prints it as `trim_code`.

The levels bench searches the code on free ramps, with the cell parked above the ramp's reach. The first ramp runs at code 64, and its voltages at the clock edges of levels 0 and 31 give Δ untrimmed (`delta_untrimmed_mv`) and level 24 untrimmed (`level24_untrimmed_mv`), which the production trim reads from a cell written to code 24. Three more codes follow, each from the last spacing by the ladder's law (spacing in proportion to 128 + code). The closest of the four is then checked on the stable levels 0, 10, 21 and 31, because the comparator delay changes along the level range and the stable levels can lie up to 1% apart from the free ramp's clock-edge voltages. The slope of those four levels corrects the code once, the corrected code is measured on the same four levels, and all 32 levels are measured at whichever of the two codes came closer. The bench stops with an error where the free ramp at that code does not rise at least 0.9 Δ/2 past level 31, since the top level would then lie in the ramp's bend.

The whole-circuit benches run the same deck up to the end of its free ramp (isolevelstore/trim.py) and take the code and the free ramp's levels from its log.

## Whole-circuit benches

The refresh, write and powerup benches run the analog top with the sequencer in Icarus through d_cosim. Every sequencer output passes a bridge with 200 ps edges and a kit buffer (sky130_fd_sc_hd__buf_1) on its way to an analog pin. The comparator output reaches the sequencer through a non-inverting kit buffer, and the 1 MHz bench clock is a PULSE source with 200 ps edges straight onto `clk`, which carries 1 pF so that ngspice keeps a time point at the end of every edge. Each bias line output carries the radio's 20 pF.

Neither the refresh nor the write bench assumes a nominal level voltage. The trim search gives the ramp voltage at each level's clock edge at the run's own corner. A frame with refresh off then measures every cell against its level, and the cell is started at its measured stable point plus the wanted offset. A cell's distance from its level in a frame is the ramp voltage at its comparator edge less the ramp voltage at the rising clock edge of its level, so comparator delay and offset cancel.

The refresh bench runs at reltol 1e-4, because at the default the comparator edges land where the time step falls and the measured distances carry up to 1 mV of numerical error. Its five frames are integrated with Gear, because with the trapezoidal rule the ss run stopped with a time step too small at 196 us. It starts the cells at codes 0, 11, 20 and 31, at +4, -4, +4 and -4 mV, and runs five frames. A wrong move is a frame in which a cell further than one step from its level did not move toward it, where a cell's step is the median of its moves. The error is the largest distance after four frames. The power is the mean supply power of the analog top, reference included, over the five frames. Every decision is written to decisions.json in the run folder.

The write bench places the cells on codes 1, 11, 20 and 30, cells 0 and 3 each 6 mV inside the boundary toward its target, so that one whole writing pulse takes each across. It reads all four codes through `rd_addr` and `rd_code`, writes cell 0 to code 0 and cell 3 to code 31, and reads all four codes again at 1640 us, after the refresh frame that follows the second write. The second request arrives during the first write, so the sequencer holds it until the first write has ended and one whole frame has run. Each write ends with the three settling pulses of 80, 40 and 20 clocks that follow its first match, and both writes ended at 619.5 and 1239.5 us at tt, ss and ff in design-time runs. Every code that differs from the pattern counts.

The powerup bench starts the four stores at 0 V, at the buffer floor (0.20 V), 5 mV above level 31 plus Δ/2, and 50 mV below vdd, and runs two frames. The first two cells lie below the level range and must get one `inc` pulse a frame, the other two one `dec` pulse a frame. Every frame of a cell that has no pulse, more than one, or a pulse away from the range counts in `wrong_directions`. The bench also prints `vdd_cell_move_mv`, the mean move of the store near vdd in one pulse.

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

## Sequencer bench and reset test

The logic bench (rtl/bench/) runs the sequencer in Icarus against a reference model written from the timing of the architecture, with a behavioural stand-in for the cells and the quantizer. The stand-in holds each cell's voltage, raises the ramp by one level a clock from its release at slot clock 5, makes the rising `cmp` edge where the ramp crosses the selected cell, and moves a cell by δ for each 8-clock pulse, with slower `dec` steps near vdd. Every output of the RTL is compared with the reference model's, and each case checks its own outcome.

| case | what it checks |
|---|---|
| comparator_edges | edges at slot clocks 12.2, 44.6, 45.3 and 45.8 and none read the right code and step the right way |
| early_cmp | `cmp` high at the ramp's release counts as below code 0 and steps up |
| extra_pulse | from the first match, three pulses of 80, 40 and 20 clocks, each toward the level as q says, and the cell ends well inside its code |
| write_latch | `wr_addr` and `wr_code` are latched at the rising edge of `wr_en`, and a request made during a write runs after it |
| full_range_write | 0 V to code 31 at δ of 0.5 mV ends in `wr_done` within 400 pulses |
| unreachable_write | a code the cell cannot reach ends in `wr_error` after 400 pulses |
| refresh_gap | back-to-back writes, and a write from 0 to 31, keep the gap from one frame's start to the next within 2 ms, for 4 and 16 cells |
| same_code | the same code written twice raises `wr_done` with no pulse, and codes 0 and 31 written from below 0 and above 31 never match a clipped result |
| write_from_vdd | a write from near vdd to code 31, with the slow `dec` steps there, ends in `wr_done` |
| reset_mid_frame | a reset during a writing pulse and one in mid-frame stop the write and restart refresh, and a write after reset works |
| random | 200 random writes, reads, `refresh_en` changes and cell moves from a fixed seed |

The whole bench runs for 4 and for 16 cells, and `failures` counts mismatches and failed checks of both. The reset test drives X on every input, resets, and counts every output bit that is X or Z in any sample after reset (`reset_unknowns`).

## Sequencer flow

The flow bench runs flow/run.sh, which takes the four-cell sequencer through the stock OpenROAD flow on sky130hd with flow/config.mk and flow/sequencer.sdc. The flow works in a folder of its own under the bench's run folder, or in build/flow when you run `make flow`. The flow repairs the slow (ss, 100 C, 1.60 V) and fast (ff, −40 C, 1.95 V) Liberty corners together with a hold margin of 0.1 ns. A last OpenROAD session then times the routed design and its extracted parasitics at both corners, with the SDC's 5% derates on cells and nets. `setup_slack_ns` and `hold_slack_ns` are the worst of the two corners, and `route_violations` is what detailed routing leaves. `cell_area_um2` counts every standard cell except fill and well taps. `power_uw` is taken at the typical corner and 1 MHz, with the data inputs at an activity of 0.02 a clock and `cmp` at two edges a slot. The SDC times `cmp` as a clock of its own and bounds the crossings between `clk` and `cmp` to 100 ns. The flow takes about 3 minutes on 2 cores.

## Sixteen-cell bank

The loop16 bench is the loop bench with the sixteen-input mux (spice/mux16.spice) as the buffer's load, and holds the project row phase_margin16 at every corner. The logic bench runs the sequencer at 16 cells too, and the model bench prints `slip16_nlog10` for the 800 us frame. The whole-circuit run of the bank is `make bank16`, outside CI, and its runs are recorded in doc/bank16.md.

## Recovery from above the top level

Near vdd the idle pump pfet of a cell is nearly on and opposes the `dec` nfet, so a store left near vdd at power-up comes down by much less than one step a frame. The powerup bench of the same CI run measured a move of 0.92 mV a pulse at tt, 0.99 mV at ff and 0.83 to 0.91 mV at the 1.62 V corners. One pulse comes every 200 us frame, and the move grows as the store comes away from vdd, so a store 50 mV below vdd reads code 31 (Δ/2 above level 31) within about 60 ms at tt, 90 ms at ff (1.98 V) and 22 ms at 1.62 V.

## Run times

The table gives the run time of each bench in the CI run of commit ef96b2b (2026-12-19), as ngspice printed it at the end of each run (`rusage`, the elapsed time of a single-thread run) in the logs that signoff leaves under build/signoff/NAME/spec/. The block configurations ran beside the memory's, and other simulations shared the machine for the first 50 minutes, so up to 14 single-thread runs shared the 8 cores and these times overstate the CPU time. In the CI run of commit 0b9289c, on a quieter machine, the same refresh and write runs took 757 to 791 s and 579 to 773 s. A mismatch sample costs as much as a corner.

| bench | configuration | runs | a run | all runs |
|---|---|---|---|---|
| refresh (trim search 143 to 266 s, placement frame 280 to 329 s, five frames 1050 to 1185 s, model pump 10 to 13 s, model hold 4 to 8 s) | isolevelstore | 5 | 1593 to 1743 s | 139 min |
| write (trim search 76 to 257 s, placement frame 166 to 246 s, reads and writes 1148 to 1302 s) | isolevelstore | 5 | 1396 to 1790 s | 133 min |
| powerup (trim search 84 to 149 s, two frames 262 to 336 s) | isolevelstore | 5 | 360 to 449 s | 34 min |
| levels | isolevelstore | 5 corners, 50 samples | 65 to 209 s | 93 min |
| pump | isolevelstore | 5 corners, 10 samples | 53 to 77 s | 16 min |
| hold (70 C) | isolevelstore | 5 corners, 10 samples | 28 to 40 s | 8 min |
| loop | isolevelstore | 5 | 71 to 142 s | 9 min |
| loop16 | isolevelstore | 5 | 36 to 58 s | 4 min |
| model (its ngspice runs; the error model adds about 40 s of Python a run) | isolevelstore | 5 corners, 10 samples | 45 to 63 s | 13 min |
| logic (Icarus, 4 and 16 cells and the reset tests) | isolevelstore | 1 | about 2 to 3 min | |
| flow (OpenROAD on 2 cores, the stages' own times) | isolevelstore | 1 | 216 s | |
| levels | comparator | 5 | 159 to 358 s | 20 min |
| loop | mux | 5 | 122 to 235 s | 15 min |
| hold (70 C) | storage_cell | 5 | 54 to 74 s | 5 min |

The three planted faults of the memory's configuration rerun the pump bench, the model bench and the logic bench at their corners, 224 s in all. The whole run of `.ci/run` took 64 minutes (3816 s) against the 90 minutes that CI may take, and the 30 minutes that it aims at are missed by a factor of two. The whole-circuit benches hold over half of it.

## Known limits

Each item names the run that showed it. No row of the specification judges them.

- Comparator budget. The input pairs have offsets of 2.8 mV (p) and 1.7 mV (n) at 1σ against the plan's 1.2 mV a pair, the comparator draws 0.70 to 0.78 µA against 0.6 µA, and one mismatch sample of the drawn comparator had a longest delay of 431 ns against 400 ns in the CI runs of commits e2f65ae and ef96b2b (the offsets are from a sensitivity analysis and a DC sweep over 20 seeds of the schematic). Larger pairs load the ramp with more gate charge above the handover and bend the top levels. Every mismatch sample still meets level_inl at every corner, and the item stays in signoff/pending.
- Trim carry. Under mismatch the major carry of the trim ladder can step backwards. In one sf sample of the CI run of commit e2f65ae, code 62 gave a free-ramp spacing of 37.97 mV against 37.95 mV at code 64. The trim search therefore steps by the ladder's law from the last spacing rather than by a secant, and checks its last correction on four stable levels before it keeps it.
- Level 0 stable point. The stable point of a cell lies a comparator delay below the ramp's clock-edge voltage, about 8 mV for the drawn comparator's 213 to 225 ns, so level 0 sat at 295.6 to 298.5 mV at the five corners of the CI run of commit ef96b2b, and at 289.4 to 309.8 mV over its mismatch samples, where the comparator offset moves every level alike.
- Buffer offset. Ten design-time mismatch samples of the loop bench gave an output error of -3.6 to +4.8 mV, with a sigma of 1.5 mV at 1.46 V and 2.6 mV at 0.30 V. That meets the 3 mV (3 sigma) budget near the top levels, where the offset leaks through the idle pump pfet, but not below about 0.6 V.
- Numerical resolution. The write and powerup benches run at the default reltol, where a comparator edge can move by some tens of nanoseconds with the time step (up to 1 mV of ramp). Their codes and directions are not affected, because every cell lies far from a code boundary when it is read.
- First frame. In the refresh bench of the CI run of commit ef96b2b, one cell at ss and one at fs moved by almost two steps between the first and second frame (cell 1 at fs from −4.03 to −2.25 mV), and once a step after that. The model starts from the placed offsets and moves one step a frame, so it differs from the transistors by 0.73 mV at fs, the largest model_error_mv of the run. The first ramp follows the operating point at the start of the run, and the cause of the extra move has not been found.
- Decision noise. In the model bench of the same run the ramp's own current noise, integrated up to the clock edge of level 31, is 615 to 641 µV rms, against 160 to 344 µV from the comparator and 96 to 117 µV from the buffer (all estimates from `.noise`). The ramp sets the slip and the write loss, and a larger ramp capacitor with a proportionally larger current would lower it as the square root of the capacitance.
- Select kick. In the refresh bench at tt of the same run, the select edge of the mux kicked a bias line by up to 5.3 mV, back within 0.1 mV in about 3 µs, because the comparator input and the mux output node, charged to the last cell's voltage, share their charge with the line. The ramp reset kicked the selected line by up to 3.1 mV.
- Sequencer power. The flow bench of the same run estimates 8.3 µW for the sequencer at 1 MHz, against about 0.5 µW in the plan (listed in signoff/pending as logic_power).

