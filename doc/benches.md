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

The refresh bench starts the cells at codes 0, 11, 20 and 31, at +4, -4, +4 and -4 mV, and runs five frames. A wrong move is a frame in which a cell further than one step from its level did not move toward it, where a cell's step is the median of its moves. The error is the largest distance after four frames. The power is the mean supply power of the analog top, reference included, over the five frames. Every decision is written to decisions.json in the run folder.

The write bench places the cells on codes 1, 11, 20 and 30, reads all four codes through `rd_addr` and `rd_code`, writes cell 0 to code 0 and cell 3 to code 31, lets refresh run one full frame, and reads all four codes again. Every code that differs from the pattern counts.

## Run times

RUN_TIMES
