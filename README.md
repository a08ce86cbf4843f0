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
 ramp_reset --> ramp ---------------------ramp------> comparator inp
                                  comparator out --> kit buffer --> cmp

 clk cmp wr_* rd_addr --> sequencer --> sel[3:0] ramp_reset inc[3:0] dec[3:0] rd_code
```

The analog top `isolevelstore` (spice/isolevelstore.spice) contains the bias generator, four storage cells and buffers, the mux, the ramp and the comparator. The sequencer (rtl/sequencer.sv) runs in ngspice through d_cosim and Icarus, and every control it drives passes through a kit standard cell (sky130_fd_sc_hd__buf_1, as transistors) before it reaches an analog pin.

| block | file | function |
|---|---|---|
| bias | spice/bias.spice | 100 nA reference diode, mirrors to every gate bias, decoupled pump gate lines |
| storage_cell | spice/storage_cell.spice | 1 pF cap_mim_m3_1, source-switched subthreshold pump |
| buffer | spice/buffer.spice | rail-to-rail class-AB unity-gain buffer |
| ramp | spice/ramp.spice | 37.5 nA into 1 pF with an nmos reset |
| comparator | spice/comparator.spice | continuous-time comparator, complementary input pair |
| mux | spice/mux.spice | four transmission gates with one-hot selects |
| sequencer | rtl/sequencer.sv | slots, ramp control, code count, pump pulses, write mode |

## Results

Every figure below comes from one whole run of `make check` (the command CI runs) in a fresh clone of commit 1f4eba3 on 2026-12-19, and every one is from the schematic on transistors: no block is drawn or extracted yet, and the error model does not exist yet. The worst value is over the five corners (tt, ss, ff, sf, fs) unless the row names fewer. Mismatch rows use 10 fixed-seed samples.

| row | limit | worst | where | status |
|---|---|---|---|---|
| refresh_moves_tt, refresh_moves: wrong moves | 0 | 0 | every corner | met |
| refresh_error_tt: distance after four frames | at most 2.5 mV | 0.34 mV | tt | met |
| refresh_error: distance after four frames | at most 2.5 mV | 1.08 mV | ff | met |
| write_read_tt, write_read: code errors | 0 | 0 | every corner | met |
| power, refresh running | at most 11 uW | 5.76 uW | tt | met |
| step: every step up and down | 0.5 to 2.0 mV | 0.80 to 1.24 mV | ss, ff | met |
| step_ratio: up over down | 0.67 to 1.5 | 0.97 to 1.17 | ss, ff | met |
| step_mismatch | 0.5 to 2.0 mV | 0.74 to 1.37 mV | tt samples | met |
| step_ratio_mismatch | 0.67 to 1.5 | 0.96 to 1.26 | tt samples | met |
| droop at 70 C | at most 200 mV/s | 30.8 mV/s | ff | met |
| droop_mismatch at 70 C | at most 200 mV/s | 114 mV/s | sf samples | met |
| droop_stretch at 70 C | at most 20 mV/s | 30.8 mV/s | ff | missed (stretch) |
| level_inl | at most 9 mV | 1.55 mV | ff | met |
| phase_margin | at least 55 degrees | 62.3 degrees | ff | met |
| model_agreement, slip, slip_mismatch | | | | open: no error model yet |
| logic_bench, logic_reset, setup_slack, hold_slack, route_violations | | | | open: no logic bench or flow yet |

The four cells of the refresh bench at tt, from the same run (plotted by isolevelstore/plot.py from the run's decisions.json):

![Refresh at tt](doc/refresh_tt.png)

The last line of that run was SIGNOFF OPEN: every failing row is listed in signoff/pending. The run took 46 minutes of wall time for the benches on 8 cores.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help` describes it). It runs every bench of signoff/isolevelstore.toml at the corners of the specification and holds each figure to its limit. Its last line gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints at the end of every run. Rows that are not met yet, and parts that are not built yet, stay in that list with their reason.

## Getting started

You need ngspice 45 with d_cosim and Icarus support (ivlng), Icarus Verilog 13, the sky130A PDK in `$PDK_ROOT`, `signoff`, GNU make and Python 3. The Makefile builds the sequencer and a Python environment in build/ with numpy, scipy, matplotlib and pytest.

Run the main job, the refresh bench at the typical corner, which writes doc/refresh_tt.png:

    make refresh

Run the tests and the whole sign-off (this is what CI runs):

    make check

While designing, run one bench at one corner with `signoff sim signoff/isolevelstore.toml BENCH --corner tt`.

## Files

| folder | contents |
|---|---|
| spice/ | one subcircuit a file, and the analog top |
| rtl/ | the sequencer |
| benches/ | ngspice decks of the pump, hold, levels and loop benches |
| isolevelstore/ | waveform measurements, whole-circuit runs, the refresh and write benches |
| tests/ | pytest tests of the measurements, with their inputs in tests/cases/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the design review, the bench guide and notes on design failures |
