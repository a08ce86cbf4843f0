# Sixteen-cell bank run

The sixteen-cell bank `isolevelstore16` (spice/isolevelstore16.spice) shares one bias generator, ramp and comparator among sixteen storage cells and buffers through the sixteen-input mux (spice/mux16.spice, two levels of the drawn four-input mux), with the sequencer built for 16 cells (build/rtl/sequencer16.vvp). `make bank16` runs it at tt through benches/bank16.toml, a configuration outside signoff/ so that CI does not run it. The command (isolevelstore/bank16.py) finds its trim, places the cells as the refresh bench does, in one 800 us frame with refresh off, starts cells 0, 6, 9 and 15 at +4, −4, +4 and −4 mV from the stable points of codes 0, 11, 20 and 31, with the other twelve on their levels, and runs five frames (4 ms) with refresh on. It prints `wrong_moves` and `error_mv` over all sixteen cells, judged as the refresh bench judges its four, against rows bank16_moves and bank16_error of that configuration.

## Runs

| run | started (UTC, 2026-12-19) | tree | result |
|---|---|---|---|
| 1 | 20:38 | commit 51ec49f with the bank's files not yet committed (committed later in 57f53db) | trim code 66, placement done; the five frames stopped at 1501 us, after 3409 s, with "Timestep too small" on the branch of the `trim0` source (the failure note on the sixteen-cell time step stop) |
| 2 | 22:11 | commit 661036e with the trim pins tied to the rails, not yet committed | placement done in 1532 s; the five frames stopped at 1146 us, after 2233 s, with "Timestep too small" on `vdd#branch` |
| 3 | 23:26 | commit 0b9289c with the clock driven through 1 kΩ in the sixteen-cell deck, not yet committed | trim and placement frame done by 00:02 on 2026-12-20; stopped by hand at 00:21 in its five frames, which at the pace of runs 1 and 2 could not have ended before about 02:00, to give the cores back to the CI run of commit ef96b2b |
| 4 | 00:09 on 2026-12-20 | the same tree, a second try | stopped by hand at 00:21 in its placement frame, for the same reason |
| 5 | 00:40 on 2026-12-20 | the same tree | stopped by hand at 00:43, three minutes in, for the same reason |

No run has gone through its five frames, so the bank has no wrong_moves or error_mv figure yet, and the bank stays open in signoff/pending. The placement frames of runs 1 and 2 measured every one of the sixteen cells on its level, so the shared quantizer, the sixteen-input mux and the sixteen-cell sequencer read all sixteen codes in a frame of 800 us. The loop bench with the sixteen-input mux (row phase_margin16), the logic bench at 16 cells and the error model with the 800 us frame are in CI, and their figures are in the datasheet.
