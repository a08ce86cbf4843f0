# Sixteen-cell bank run

The sixteen-cell bank `isolevelstore16` (spice/isolevelstore16.spice) shares one bias generator, ramp and comparator among sixteen storage cells and buffers through the sixteen-input mux (spice/mux16.spice, two levels of the drawn four-input mux), with the sequencer built for 16 cells (build/rtl/sequencer16.vvp). `make bank16` runs it at tt through benches/bank16.toml, a configuration outside signoff/ so that CI does not run it. The command (isolevelstore/bank16.py) finds its trim, places the cells as the refresh bench does, in one 800 us frame with refresh off, starts cells 0, 6, 9 and 15 at +4, −4, +4 and −4 mV from the stable points of codes 0, 11, 20 and 31, with the other twelve on their levels, and runs five frames (4 ms) with refresh on. It prints `wrong_moves` and `error_mv` over all sixteen cells, judged as the refresh bench judges its four, against rows bank16_moves and bank16_error of that configuration.

## Runs

| run | started (UTC, 2026-12-19) | tree | result |
|---|---|---|---|
| 1 | 20:38 | commit 51ec49f with the bank's files not yet committed (committed later in 57f53db) | trim code 66, placement done; the five frames stopped at 1501 us, after 3409 s, with "Timestep too small" on the branch of the `trim0` source (the failure note on the sixteen-cell time step stop) |
| 2 | 22:11 | commit 661036e with the trim pins tied to the rails, not yet committed | placement done in 1532 s; the five frames stopped at 1146 us, after 2233 s, with "Timestep too small" on `vdd#branch` |
| 3 | 23:26 | commit 0b9289c with the trim pins back on their sources and 50 Newton iterations a time point (itl4) in the sixteen-cell deck, the clock still straight on `clk`, not yet committed | trim and placement frame done by 00:02 on 2026-12-20; stopped by hand at 00:21 in its five frames, which at the pace of runs 1 and 2 could not have ended before about 02:00, to give the cores back to the CI run of commit ef96b2b |
| 4 | 00:09 on 2026-12-20 | the tree of run 3 with the clock driven through 1 kΩ in the sixteen-cell deck (committed later in dcc3620) | stopped by hand at 00:21 in its placement frame, for the same reason |
| 5 | 00:40 on 2026-12-20 | the same tree | stopped by hand at 00:43, three minutes in, for the same reason |
| 6 | 07:19 on 2026-12-20 | commit f93845d, clean, `make bank16 BANK16_FRAMES=2` | ran through: trim search 75 s, placement frame 3811 s, two frames (1600.5 us) 11157 s, ended at 11:30; no wrong move in either frame, and the four offset cells moved from +4.01, −3.95, +4.13 and −3.84 mV to +3.30, −2.98, +3.16 and −2.89 mV in one frame; error_mv 3.29 mV after that single frame, which the row bank16_error (2.5 mV after four frames) does not judge |
| 7 | 22:17 on 2026-12-20 | a revision with the digital bench clock, the whole-circuit abstol and the line switches that was not merged, `make bank16 BANK16_FRAMES=5`, at lower priority (`nice`) beside a CI run until 23:43 | trim search 23 s (code 65); placement frame done at 23:50 in 5504 s, with every one of the sixteen cells measured on its level (stable store voltages from 0.29349 V, cell 0 at code 0, to 1.44863 V, cell 15 at code 31); the five frames had not ended at 01:45 on 2026-12-21, after 114 CPU-minutes, when it was last looked at |
| 8 | 05:57 on 2026-12-21 | commit acb38dc, clean, `make bank16 BANK16_FRAMES=2`, at the lowest priority (`nice -n 19`) beside a CI run | stopped in its trim search after the 10 minutes that a whole-circuit bench allows one ngspice run, because the CI run left it almost no CPU time |
| 9 | 09:12 on 2026-12-22 | commit 58821d6, clean, an earlier copy of commit 44811fe with the same circuits, benches, sequencer and bank deck (only the discharged bench, outside the bank's run, is missing from it) (the comparator steered from `qm` and redrawn; the line switch, park and bias generator still schematics), `make bank16 BANK16_FRAMES=5`, at normal priority beside CI runs | ran through: trim search 55 s (code 66), placement frame 905 s, five frames (4000.5 us) 5083 s, 6043 s of ngspice time in all and 101 minutes of wall time, ended at 10:53; wrong_moves 0 and error_mv 0.358 mV after four frames (rows bank16_moves and bank16_error met), the four offset cells moving from +4.04, −3.88, +4.22 and −3.73 mV to −0.03, +0.06, +0.36 and −0.02 mV, and power_uw 18.3 |

Run 9 is the first to go through five frames. Every one of the sixteen cells moved toward its level in every frame, the twelve on their levels dithered by one step, and after four frames no cell lay more than 0.358 mV from its level. It ran on the sources of commit 58821d6 (those of commit 44811fe), whose comparator is the one drawn now, with the line switches, the park and the bias generator from their schematics, which are drawn since; no run of the bank with them drawn has been made. Its `share_error_mv` of 1417 mV is the largest input error of the charge-sharing probe at level 0 in the first slot, where the comparator input still held the park's vss, and is not judged. Run 6 was the first to go through its frames. It ran two frames, because five would not have ended in the time it had, so it shows that the bank's whole circuit moves every one of its sixteen cells toward its level frame by frame, but not where the offset cells lie after four frames. Run 7 showed that the bank's deck runs with the digital bench clock through its placement frame. Before run 9 no run had gone through five frames. The bank's deck in the present tree takes the digital bench clock and the whole-circuit abstol of the four-cell runs, and its only run on this tree (run 8) stopped in its trim search. The placement frames of runs 1 and 2 measured every one of the sixteen cells on its level, so the shared quantizer, the sixteen-input mux and the sixteen-cell sequencer read all sixteen codes in a frame of 800 us. The loop bench with the sixteen-input mux (row phase_margin16), the logic bench at 16 cells and the error model with the 800 us frame are in CI, and their figures are in the datasheet.

The placement frames of runs 1, 2 and 3 gave the same stable store voltages within 0.02 mV, from 0.29565 V (cell 0, code 0) to 1.45465 V (cell 15, code 31).

## Charge sharing at the select

When a slot selects its cell, the comparator input and the group node still hold the voltages of the cells selected before them, and the cell's buffer recharges both through the two transmission gates. This must settle before level 0 trips, eight clocks after the ramp's release and twelve after the select. A probe of two slots (`-D probe_slots=2`) measured it at tt, trim code 66, from cell 0 at 0.3087 V (code 0, +4 mV) to cell 1 at 1.4354 V (code 30), a step of 1.13 V. A four-cell deck with the same two slots was run beside it. Both drove `clk` straight from a PULSE source, as the four-cell benches then did. The kick is the largest move of the selected bias line after the select, and the residual is the line at the clock edge of level 0 less its value before the select.

| top | kick on the 20 pF line | line residual at level 0 | comparator input residual at level 0 |
|---|---|---|---|
| isolevelstore16 | 5.98 mV | +0.253 mV | +0.254 mV |
| isolevelstore | 5.08 mV | +0.196 mV | not saved |

The group node and the comparator input follow the line to within 0.04 mV 50 ns after the select, so the sharing between them settles at once. What remains at the level 0 edge is the buffer's recovery from the kick, which rings with the loop's 26 to 32 kHz crossover (+1.0 mV at 6 us, +0.37 mV at 11 us). The group node adds about 18% to the kick and 29% to the residual. The residual stays below a quarter of a step, and a cell on a higher level trips later and sees less of it. Because the residual depends on the voltage of the cell selected before, a cell's stable point can move by that much with its neighbour, which the placement frame includes, since it runs with the same neighbours as the frames after it.

## Run time

The probe's two slots (100.5 us) took 394 s as ngspice logged it, of which 127 s were the operating point and 259 s the transient (2.6 s a microsecond, 81 time points a microsecond, 10,366 equations), against 68 s for the same two slots of the four-cell top. The placement frames took 1532 to 1783 s, and runs 1 and 2 ran their frames at 1.8 to 2.2 s a microsecond until they stopped. The five frames (4000.5 us) therefore take about 7,500 to 10,500 s with the clock straight on `clk`, and the whole run 2.5 to 3.5 hours with the trim search (46 s) and the placement frame. In a scratch copy of the deck the clock through 1 kΩ ran about 1.6 times slower, on a loaded machine, which put a run of that deck at 4 to 5.5 hours.

With the digital bench clock, a two-slot probe of the bank (`signoff sim benches/bank16.toml bank16 --corner tt -D probe_slots=2`, trim code 65, on the revision of run 7) took 486 s, of which about 280 s were the operating point and 195 s the transient, at 26 time points and 1.9 s a microsecond. That put five frames at about 2.2 hours, but run 7's five frames had taken 114 CPU-minutes on a free core without ending.

`make bank16` saves only the waveform's columns (`.save`), because the vectors of the bank's 10,366 unknowns over five frames would otherwise hold over 20 GB, and ngspice still needs about 1.5 GB.
