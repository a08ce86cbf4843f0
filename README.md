# IsoLevelStore

IsoLevelStore is a four-cell refreshed analog memory for SKY130. It holds the calibrated bias voltages of a low-power radio receiver on 32 levels from 0.3 V to 1.4625 V (Δ = 37.5 mV), at 1.62 to 1.98 V and 0 to 70 C, within 11 uW.

Each cell is a 1 pF MIM capacitor with a subthreshold charge pump and a rail-to-rail buffer that drives the radio's 20 pF bias line. The cells are kept by partial incremental refresh. A shared ramp quantizer tells each cell only whether it lies below or above its nearest level, and the cell's pump then moves it by one small step δ (about 1 mV) toward that level. A wrong decision costs one step, which later frames undo, so the stored state survives comparator noise and no DAC offset is added at each rewrite. The method follows the dynamic multilevel storage of Cauwenberghs and Yariv (Fault-Tolerant Dynamic Multilevel Storage in Analog VLSI, section II, Partial Incremental Refresh).

## Block diagram

```
 iref --> bias --(nbias pbias ncas pcas pump_n pump_p)--> every block

 inc0 --> storage_cell0 --store0--> buffer0 --+--> out0 (20 pF bias line)
 dec0 -->      ^                              |
               +------------ follow0 ---------+
   cells 1 to 3 alike                         |
                                              v
                         out0..out3 --> mux --cell--> comparator inn
 ramp_reset, trim6..trim0 --> ramp -------ramp------> comparator inp
                                  comparator out --> kit buffer --> cmp

 clk cmp wr_* rd_addr --> sequencer --> sel[3:0] ramp_reset inc[3:0] dec[3:0] rd_code
```

The analog top `isolevelstore` (spice/isolevelstore.spice) contains the bias generator, four storage cells and buffers, the mux, the ramp and the comparator. The sequencer (rtl/sequencer.sv) runs in ngspice through d_cosim and Icarus, and every control it drives passes through a kit standard cell (sky130_fd_sc_hd__buf_1, as transistors) before it reaches an analog pin.

| block | file | function |
|---|---|---|
| bias | spice/bias.spice | 100 nA strong-inversion reference diode, mirrors to every gate bias, decoupled pump gate lines |
| storage_cell | spice/storage_cell.spice | 1 pF cap_mim_m3_1, source-switched subthreshold pump |
| buffer | spice/buffer.spice | rail-to-rail class-AB unity-gain buffer |
| ramp | spice/ramp.spice | about 37.5 nA into a MIM capacitor, trimmed by a 7-bit M-2M ladder, nmos reset |
| comparator | spice/comparator.spice | folded-cascode continuous-time comparator, complementary input pair |
| mux | spice/mux.spice | four transmission gates with one-hot selects |
| sequencer | rtl/sequencer.sv | slots, ramp control, code count, pump pulses, write mode, for 4 or 16 cells (parameter `Cells`) |
| mux16 | spice/mux16.spice | sixteen-input mux of the bank, two levels of four transmission gates |
| isolevelstore16 | spice/isolevelstore16.spice | sixteen-cell bank sharing one bias generator, ramp and comparator |

## Ramp trim

The level spacing follows the ramp current, which moves with the MIM density and the corner, so the ramp current is trimmed on the pins `trim6` to `trim0` (a 7-bit code, tied to vdd or vss). Code 64 is the untrimmed ramp, and each code moves Δ by 0.52% over a range of 0.67 to 1.33 times the untrimmed current. In production, write a cell to code 24 untrimmed, read its voltage, and scale the code from it. Code 24 is used rather than code 31, because untrimmed level 31 can lie above the buffer's ceiling at 1.62 V. Every bench finds its own code within its own run, as described in the bench guide.

## Layout

The storage cell, the mux and the comparator are drawn with klayout.db (layout/draw.py), and `make layout` writes their GDS to build/gds. Each has its own configuration of kind analog that runs DRC, LVS and extraction, and every bench of the whole memory simulates the three from their extracted netlists. The bias generator, the buffer and the ramp are not drawn yet.

| block | area | wiring capacitance | source |
|---|---|---|---|
| storage_cell | 643.67 µm² | 122.2 fF | CI run of e2f65ae, SIGNOFF PASS |
| mux | 58.99 µm² | 20.5 fF | CI run of e2f65ae, SIGNOFF PASS |
| comparator | 1998.5 µm² | 431.2 fF | CI run of e2f65ae, SIGNOFF PASS |

`make pictures` draws the PNG views below from the GDS (layout/picture.py).

![Storage cell](doc/storage_cell_layout.png)

![Comparator](doc/comparator_layout.png)

![Mux](doc/mux_layout.png)

## Results

Every figure below comes from one whole run of `.ci/run` (which calls `make check`) in a fresh clone of commit ef96b2b on 2026-12-19, with an empty HOME, unless the row says otherwise. The storage cell, the mux and the comparator were simulated from their extracted layouts, and the bias generator, the buffers and the ramp from their schematics. The worst value is over the five corners (tt, ss, ff, sf, fs) unless the row names fewer. Mismatch rows use 10 fixed-seed samples a corner. Figures of the error model are model figures, and every noise figure is an estimate from `.noise`. The datasheet (doc/datasheet.md) gives the electrical characteristics in full.

That run ended in SIGNOFF PASS for the storage_cell, mux and comparator configurations, and in SIGNOFF FAIL for the memory's on one item outside signoff/pending: every row (29 of 29) was met, but the planted fault pump_mirror_length, which then drew the pfet pump mirror at half its length, was no longer caught, because the settling pulses at the end of a write keep a write on its level even with doubled up steps. The fault now draws the mirror at a tenth of its length. In `signoff run signoff/isolevelstore.toml --only faults` on the final tree, its faulted run missed write_loss at all five corners (2.5 to 3.4), the other two faults failed step and logic_bench, and the clean run that this command makes to compare with, which reruns every row, was stopped before it ended, so that command gave no verdict of its own. CI has not run whole on that change.

| row | limit | worst | where | status |
|---|---|---|---|---|
| refresh_moves_tt, refresh_moves: wrong moves | 0 | 0 | every corner | met |
| refresh_error_tt | at most 2.5 mV | 0.67 mV | tt | met |
| refresh_error | at most 2.5 mV | 0.96 mV | sf | met |
| write_read_tt, write_read: code errors | 0 | 0 | every corner | met |
| power, refresh running (analog top) | at most 11 µW | 5.98 µW | tt | met |
| model_agreement: model against transistors | at most 1 mV | 0.73 mV | fs | met |
| step: every step up and down | 0.5 to 2.0 mV | 0.79 to 1.10 mV | ss, ff | met |
| step_ratio: up over down | 0.67 to 1.5 | 0.91 to 1.27 | fs, ff | met |
| step_mismatch | 0.5 to 2.0 mV | 0.73 to 1.14 mV | tt samples | met |
| step_ratio_mismatch | 0.67 to 1.5 | 0.87 to 1.24 | tt samples | met |
| droop at 70 C | at most 200 mV/s | 29.4 mV/s | ff | met |
| droop_mismatch at 70 C | at most 200 mV/s | 59.6 mV/s | sf samples | met |
| droop_stretch at 70 C | at most 20 mV/s | 29.4 mV/s | ff | missed (stretch) |
| level_inl | at most 9 mV | 4.56 mV | sf | met |
| phase_margin | at least 55 degrees | 62.4 degrees | ff | met |
| slip (model), noise at twice its estimate | at least 9 (−log10 per refresh) | 76.2 | ff | met |
| slip_mismatch (model) | at least 9 | 75.0 | tt samples | met |
| logic_bench: failures of the sequencer bench | 0 | 0 | 4 and 16 cells | met |
| logic_reset: unknown outputs after reset | 0 | 0 | 4 and 16 cells | met |
| setup_slack, routed sequencer | at least 0 ns | 93.45 ns | slow and fast | met |
| hold_slack, routed sequencer | at least 0 ns | 0.230 ns | slow and fast | met |
| route_violations | 0 | 0 | | met |
| level_inl_mismatch (project row) | at most 9 mV | 6.03 mV | ff samples | met |
| level_spacing (project row): Δ after trim | 37.125 to 37.875 mV | 37.48 to 37.54 mV | every corner | met |
| level_spacing_mismatch (project row) | 37.125 to 37.875 mV | 37.38 to 37.61 mV | ss, sf, fs samples | met |
| powerup_directions (project row) | 0 | 0 | every corner | met |
| write_loss (project row, model): −log10 of writes lost | at least 9 | 21.5 | ss | met |
| phase_margin16 (project row): buffer into the sixteen-input mux | at least 55 degrees | 62.4 degrees | ff | met |
| storage cell droop, drawn block (storage_cell configuration) | at most 200 mV/s | 29.4 mV/s | ff | met, SIGNOFF PASS |
| comparator level_inl, drawn block (comparator configuration) | at most 9 mV | 4.53 mV | sf | met, SIGNOFF PASS |
| mux phase_margin, drawn block (mux configuration) | at least 55 degrees | 62.5 degrees | ff | met, SIGNOFF PASS |

The trim codes found by the benches of that run were 66 (tt), 100 (ss), 38 (ff), 60 (sf) and 78 (fs), and 35 to 106 over the mismatch samples. The sequencer, routed by the stock OpenROAD flow, has 7502 µm² of standard cells and draws 8.3 µW at 1 MHz in the flow's estimate, beside the 5.98 µW of the analog top, so the memory with its logic draws about 14 µW. The planted faults are two circuit slips (one of which moves the model's write_loss and slip), one layout slip and one sequencer slip. The run took 64 minutes on 8 cores.

The four cells of the refresh bench at every corner, transistors against the model, drawn by isolevelstore/datasheet.py from that run's logs:

![Refresh convergence](doc/refresh.png)

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help` describes it). It runs every bench of signoff/isolevelstore.toml at the corners of the specification and holds each figure to its limit, and for each drawn block (signoff/storage_cell.toml, comparator.toml and mux.toml) it also runs DRC, LVS and extraction. The last line of each run gives its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints at the end of every run. Rows that are not met yet, and parts that are not built yet, stay in that list with their reason. `make signoff` runs the block configurations beside the memory's and prints their verdicts after it.

## Getting started

You need ngspice 45 with d_cosim and Icarus support (ivlng), Icarus Verilog 13, the sky130A PDK in `$PDK_ROOT`, Magic and Netgen (which signoff runs for DRC, LVS and extraction), KLayout with a Python that imports klayout.db (`$PYTHON_EXE`, by default /opt/eda/bin/python3), `signoff`, GNU make and Python 3. The Makefile builds the sequencer, the layouts and a Python environment in build/ with numpy, scipy, matplotlib and pytest.

Run the main job, the refresh bench at the typical corner, which plots its decisions in build/refresh_tt.png:

    make refresh

Run the tests and the whole sign-off (this is what CI runs):

    make check

Take the sequencer through the OpenROAD flow alone with `make flow`, and run the sixteen-cell bank at tt, which takes hours and is not part of CI, with `make bank16`. `make datasheet` redraws the datasheet's plots from the run folders of the last `make check`.

While designing, run one bench at one corner with `signoff sim signoff/isolevelstore.toml BENCH --corner tt`, and match a drawn block against its schematic with `signoff extract signoff/BLOCK.toml BLOCK`.

## Files

| folder | contents |
|---|---|
| spice/ | one subcircuit a file, and the analog top |
| rtl/ | the sequencer, and in rtl/bench/ its self-checking bench, reference model, behavioural cells and reset test |
| benches/ | ngspice decks of the pump, hold, levels, loop and loop16 benches, and the configuration of the sixteen-cell run |
| isolevelstore/ | waveform measurements, whole-circuit runs, the trim search, the error model, the refresh, write, powerup, model, logic and flow benches, the bank run and the datasheet plots |
| flow/ | the OpenROAD flow script, its configuration and the sequencer's constraints |
| layout/ | the klayout.db drawing of the storage cell, the mux and the comparator, and their PNG views |
| tests/ | pytest tests of the measurements, the trim search, the error model, the logic and flow benches' readers and the datasheet readers, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the configurations of the memory and of each drawn block, the locked limits and the pending list |
| doc/ | the datasheet, the design review, the bench guide, the record of the sixteen-cell run and notes on design failures |
