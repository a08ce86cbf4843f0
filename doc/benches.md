# Bench guide

Every figure of IsoLevelStore comes from an ngspice bench on transistors, run by `signoff` at the five corners of the specification (tt; ss at 1.62 V and 0 C; ff at 1.98 V and 70 C; sf at 1.62 V and 70 C; fs at 1.62 V and 0 C). No block is drawn yet, so every figure is from the schematic, with junction areas on every MOSFET and an estimated wire capacitance on every inner net. The configuration sets gmin to 1e-15 S and abstol to 1e-15 A for every bench, because ngspice's default gmin across the pump drain junctions alone would fake more than 1 V/s of droop.

## Benches

| bench | kind | blocks | figures |
|---|---|---|---|
| refresh | command (isolevelstore.refresh) | whole circuit, sequencer in Icarus | wrong_moves, error_mv, power_uw |
| write | command (isolevelstore.write) | whole circuit, sequencer in Icarus | code_errors |
| pump | deck (benches/pump.sp) | bias, storage cell, buffer | step_mv for every step, ratio at every cell voltage |
| hold | deck (benches/hold.sp) | bias, storage cell, buffer | droop_mv_s at every cell voltage |
| levels | deck (benches/levels.sp) | bias, ramp, comparator, mux | inl_mv |
| loop | deck (benches/loop.sp) | bias, buffer, mux, comparator | pm_deg at every output voltage |

## Whole-circuit benches

The refresh and write benches run the analog top with the sequencer in Icarus through d_cosim. Every sequencer output passes a bridge with 200 ps edges and a kit buffer (sky130_fd_sc_hd__buf_1) on its way to an analog pin. The comparator output reaches the sequencer through a non-inverting kit buffer, and the 1 MHz bench clock enters through 1 kOhm with 2 ns edges and a kit buffer. Each bias line output carries the radio's 20 pF.

Neither bench assumes a nominal level voltage. A ramp-only run, one slot long, gives the ramp voltage at each level's clock edge at the run's own corner. A frame with refresh off then measures every cell against its level, and the cell is started at its measured stable point plus the wanted offset. A cell's distance from its level in a frame is the ramp voltage at its comparator edge less the ramp voltage at the rising clock edge of its level, so comparator delay and offset cancel.

The refresh bench runs at reltol 1e-4, because at the default the comparator edges land where the time step falls and the measured distances carry up to 1 mV of numerical error. It starts the cells at codes 0, 11, 20 and 31, at +4, -4, +4 and -4 mV, and runs five frames. A wrong move is a frame in which a cell further than one step from its level did not move toward it, where a cell's step is the median of its moves. The error is the largest distance after four frames. The power is the mean supply power of the analog top, reference included, over the five frames. Every decision is written to decisions.json in the run folder.

The write bench places the cells on codes 1, 11, 20 and 30, reads all four codes through `rd_addr` and `rd_code`, writes cell 0 to code 0 and cell 3 to code 31, lets refresh run one full frame, and reads all four codes again. Every code that differs from the pattern counts.

## Run times

The table gives the time of each bench run at tt in the run of `make check` of commit 1f4eba3 (2026-12-19), taken from the run folders that signoff leaves under build/signoff/isolevelstore/spec/. Eight single-thread simulations shared the 8 cores, so the wall time of a run is close to its CPU time. The budget is the plan's: 8 minutes a corner for each whole-circuit bench and 1.5 minutes for any other run.

| bench | run at tt | budget | within |
|---|---|---|---|
| pump | 44 s | 90 s | yes |
| hold (70 C) | 20 s | 90 s | yes |
| levels | 29 s | 90 s | yes |
| loop | 53 s | 90 s | yes |
| refresh (ramp-only run 97 s, placement frame 377 s, five frames 1638 s) | 2113 s | 480 s | no |
| write (ramp-only run 59 s, placement frame 214 s, reads and writes 1178 s) | 1452 s | 480 s | no |

The whole-circuit benches are over their budget by a factor of 3 to 4.5. The cause and what was tried are in the note on their run time among the design failures. The refresh bench runs at reltol 1e-4, which is needed for its distances from the levels and costs it a factor of 1.75. All the benches of that run took 46 minutes of wall time on 8 cores against the 30 minutes that CI aims at.

## Known limits

These were seen in design-time runs with `signoff sim` at tt, which CI does not repeat, and no row of the specification judges them.

- Comparator mismatch. Three mismatch samples of the levels bench gave 4.6, 5.4 and 10.8 mV of level error, against 9 mV without mismatch. The offset step between the two input pairs where the tail hands over sets it, so a trim of one pair against the other, or more current than the 0.6 uA budget, is needed to bring every sample within 9 mV.
- Buffer offset. Ten mismatch samples of the loop bench gave an output error of -3.6 to +4.8 mV, with a sigma of 1.5 mV at 1.46 V and 2.6 mV at 0.30 V. That meets the 3 mV (3 sigma) budget near the top levels, where the offset leaks through the idle pump pfet, but not below about 0.6 V.
- Ramp slope. Five mismatch samples of the levels bench gave 30.4 to 43.1 mV a level, set by the weak-inversion mirror from the pbias diode to the ramp source. At the 1.62 V corners a slope 15% high would leave the top levels out of reach.
- Numerical resolution. The write bench runs at the default reltol, where a comparator edge can move by some tens of nanoseconds with the time step (up to 1 mV of ramp). Its codes are not affected, because every cell lies far from a code boundary when it is read.
