# IsoLevelStore

IsoLevelStore is a four-cell refreshed analog memory for SKY130. It holds the calibrated bias voltages of a low-power radio receiver on 32 levels from 0.3 V to 1.4625 V (Δ = 37.5 mV), at 1.62 to 1.98 V and 0 to 70 C, within 11 uW.

Each cell is a 1 pF MIM capacitor with a subthreshold charge pump and a rail-to-rail buffer that drives the radio's 20 pF bias line. The cells are kept by partial incremental refresh. A shared ramp quantizer tells each cell only whether it lies below or above its nearest level, and the cell's pump then moves it by one small step δ (about 1 mV) toward that level. A wrong decision costs one step, which later frames undo, so the stored state survives comparator noise and no DAC offset is added at each rewrite. The method follows the dynamic multilevel storage of Cauwenberghs and Yariv (Fault-Tolerant Dynamic Multilevel Storage in Analog VLSI, section II, Partial Incremental Refresh).

## Block diagram

```
 iref --> bias --(nbias pbias ncas pcas pump_n pump_p)--> channels
               --(nbias_cmp pbias_cmp)--> comparator

 inc0 --> storage_cell0 --store0--> buffer0 --inner0--> line switch0 --> out0 (20 pF bias line)
 dec0 -->      ^                                 |          ^
               +---------- idle sources ---------+          | line_on0 line_soft0 line_clamp0
   channels 1 to 3 alike                         |
                                                 v
                        inner0..inner3 --> mux --cell--> comparator inn
                                 park (cell at vss between selects)
 ramp_reset, trim6..trim0 --> ramp -------ramp------> comparator inp
                                  comparator out --> kit buffer --> cmp

 clk cmp refresh_en wr_* rd_addr line_en[3:0] --> sequencer
     --> sel[3:0] ramp_reset inc[3:0] dec[3:0] line_on[3:0] line_soft[3:0] line_clamp[3:0]
     --> rd_code wr_done wr_error wr_busy wr_refused frame
```
The analog top `isolevelstore` (spice/isolevelstore.spice) contains the bias generator, four storage channels, the mux with its park, the ramp and the comparator. A channel (spice/channel.spice) is a storage cell, its buffer and its line switch. The buffer drives the channel's inner node, which holds the cell's idle pump sources and feeds the mux, and the pin `out[i]` is reached only through the line switch, so whatever the radio does to its line never reaches the store. The sequencer (rtl/sequencer.sv) runs in ngspice through d_cosim and Icarus, and every control it drives into the analog top passes through a kit standard cell (sky130_fd_sc_hd__buf_1, as transistors) before it reaches an analog pin.

| block | file | function |
|---|---|---|
| bias | spice/bias.spice | 100 nA strong-inversion reference diode, mirrors to every gate bias, pump gate lines and buffer bias lines decoupled to their own rails, the comparator's own bias lines |
| storage_cell | spice/storage_cell.spice | 1 pF cap_mim_m3_1, source-switched subthreshold pump, pfet drain sized so that the drains' leakages cancel |
| buffer_core | spice/buffer_core.spice | rail-to-rail class-AB amplifier, its pfet input pair in a well tied to its tail, its nfet input pair cascoded from the inputs so that its drains do not follow vdd, Miller capacitor on the nfet output gate |
| buffer | spice/buffer.spice | the core with its inverting input tied to its output, a unity-gain buffer |
| line_switch | spice/line_switch.spice | transmission gate to the pin with half-size dummies on both sides, slow matched gate edges, a soft path of long low-Vt devices for a line coming up, clamp of the pin to vss |
| channel | spice/channel.spice | one storage cell, its buffer and its line switch |
| ramp | spice/ramp.spice | about 37.5 nA into a MIM capacitor, trimmed by three thermometer-coded units and a 5-bit M-2M ladder whose off rungs run to a dump held near the mirror input, nmos reset |
| comparator | spice/comparator.spice | folded-cascode continuous-time comparator, complementary input pair |
| mux | spice/mux.spice | four transmission gates with one-hot selects |
| park | spice/park.spice | holds the comparator input at vss while no cell is selected |
| sequencer | rtl/sequencer.sv | slots, ramp control, code count, pump pulses, write mode, line switch control, two clock gates, for 4 or 16 cells (parameter `Cells`) |
| clock gate | rtl/clock_gate.sv | behavioural model of the kit's clock-gating cell for Icarus |
| mux16 | spice/mux16.spice | sixteen-input mux of the bank, two levels of four transmission gates |
| isolevelstore16 | spice/isolevelstore16.spice | sixteen-cell bank sharing one bias generator, ramp and comparator |

## Radio interface

The radio switches each bias line with its own `line_en[i]`, which the sequencer takes at any time. Two synchroniser stages bring it onto the clock. A falling `line_en` opens the switch and clamps the pin within three clocks, in refresh and in write. A line comes on in two steps, each only at slot clock 47 of a refresh slot of the next cell, in that cell's ramp-reset window: first its soft path closes (`line_soft[i]`), a pair of long low-Vt devices through which the buffer brings the pin up with a few microamps, and one frame later the switch itself closes (`line_on[i]`), once the pin has followed. A closing therefore never falls in a measuring slot, and the cell's inner node has the rest of the frame to settle before it is measured again. In write mode no line closes, and each closing waits for a refresh frame's window, so a line raised during a long write can wait through one write stretch for its soft path and through the next for its switch: at most 2.0 and 4.0 ms by design, and 1.74 and 3.63 ms with four cells in the sequencer bench (datasheet, Bias line). The line switch has four states: on; rising, with the soft path alone closed; hold, open with the pin resting on its own load, from the start of the cell's own measuring slot until its `sel` falls; and off, open with the pin held at vss. A write measuring slot that follows a closing of its own cell's line is measured again.

The stores ride out the radio's supply: a step across the rated range moves a store by at most 0.79 mV, and the pins pass supply ripple up to 1 MHz attenuated by at least 23.4 dB at the worst corner (datasheet, Supply steps and ripple). A line that comes up onto its pin at 0 V overshoots its final value by at most 3.65 mV, draws at most 0.039 nC from the supply beyond the quiescent current, and settles within 1 mV 200 us after its soft path closes (datasheet, Bias line). A line brought up from a pin that the radio held at vdd undershoots its level by at most 16.3 mV, at the lowest level at ff.

A write request is latched at the rising edge of `wr_en`. One request can wait while a write runs, and a further one is refused rather than replacing it. `frame` rises at the start of every refresh frame, the first one after reset included.

| pin | block | direction | function |
|---|---|---|---|
| line_en[3:0] | sequencer | in | the radio's line enables, asynchronous |
| line_on[3:0] | sequencer | out | line switch closed (low in the cell's own slot, while the line comes up and while it is off) |
| line_soft[3:0] | sequencer | out | soft path closed, for the frame in which a line comes up (low in the cell's own slot) |
| line_clamp[3:0] | sequencer | out | pin held at vss while the line is off |
| wr_busy | sequencer | out | a write runs or waits |
| wr_refused | sequencer | out | a request was refused because one was already waiting, high until the next accepted request |

## Ramp trim

The level spacing follows the ramp current, which moves with the MIM density and the corner, so the ramp current is trimmed on the pins `trim6` to `trim0` (a 7-bit code, tied to vdd or vss). Code 64 is the untrimmed ramp, and each code moves Δ by 0.52% over a range of 0.67 to 1.33 times the untrimmed current. In production, write a cell to code 24 untrimmed, read its voltage, and scale the code from it. Code 24 is used rather than code 31, because untrimmed level 31 can lie above the buffer's ceiling at 1.62 V. Every bench finds its own code within its own run, as described in the bench guide. The two upper bits switch three equal units through a thermometer decode, so the current rises at every code, under mismatch too (bench guide, Trim ladder).

## Layout

Eight blocks are drawn with klayout.db, one file a block in layout/ (storage_cell.py, mux.py, comparator.py, line_switch.py, park.py, bias.py, buffer_core.py, ramp.py), with the kit's rules and the few drawing helpers in layout/kit.py. Each block's file reads the W, L, model and copy count of every device it draws from its own subcircuit in spice/ through layout/sizes.py, so a size lives only in the schematic, and drawing stops with the file, line and device where a device is missing, has changed its model or cannot be read. `make layout` (layout/draw.py) writes their GDS to build/gds. Each has its own configuration of kind analog that runs DRC, LVS and extraction and its locked row. Every bench of the whole memory simulates all eight from their extracted netlists. The bias generator, the comparator, the buffer core and the ramp are drawn as rows of parallel fingers, and `make layout` also writes their extraction with each row's fingers merged into one device with `m` and `mult` set to the count and every dummy whose terminals all lie on one net left out (layout/reduce.py), and for the ramp with its dummies on the gate line and nref left out as well and the couplings between its static nets split to vss, which the benches simulate, so they carry the fingers' current and mismatch with fewer devices (bench guide, Reduced extraction). The bias generator's pump nfet rows follow the copy counts and lengths of their schematic, so the two circuit faults planted there reach the extraction, since their entries rebuild the layout. The buffer core is drawn once and placed in all four channels, and `buffer` (spice/buffer.spice) is the level above it that ties its inverting input to its output. Its store input `inp` couples at most 0.081 fF to any net that follows vdd in the extraction (fold_nr), because XMip1's drains are contacted on a tongue of diffusion below the poly ends and the fold tracks under the pfet pair lie over met2 shields on the rails below them. The gate_p spine lies between spines that follow vdd, and the wells on inner nets start at their own spines, which keeps gate_p's coupling to out, gate_n and vss small, since each of those lowers the supply rejection. In the ramp, the ladder's devices and the charging source with its mirror input are units on their own diffusions under gates that run across each row, so that every unit sees the same diffusion edges, and each ladder cell is one column over the ladder's rows. The ramp bus runs between vss shields under the ramp MIM, whose met5 cover is tied to vss, and it couples to no trim pin in the extraction. The mirror gate line keeps away from the ramp bus, x, vb and the dump, and the steering switches are drawn with every other diffusion mirrored, so that x faces x and the dump faces the dump, each joined on its own bus with one riser at its own end: x carries about 43 fF of wiring, which keeps the XMa loop's recovery from each ramp reset short (bench guide, Ramp start after the operating point). vb's MIM lies beyond the ramp bus's end, reached on a met4 riser that crosses neither the bus nor its shields.

| block | area | wiring capacitance | matching drawn | source |
|---|---|---|---|---|
| storage_cell | 643.67 µm² | 121.4 fF | pump drains drawn so that their leakages cancel | CI run of b96c310, SIGNOFF PASS |
| mux | 58.99 µm² | 20.5 fF | four alike slices | CI run of b96c310, SIGNOFF PASS |
| comparator | 2009.7 µm² | 436.0 fF | dummies on each matched row's diffusion, common-centroid fb sinks | CI run of b96c310, SIGNOFF PASS |
| line_switch | 459.14 µm² | 84.8 fF | half-size dummies alike on both sides of the switch and of the soft path, the two starved drivers side by side | CI run of b96c310, SIGNOFF PASS |
| park | 34.42 µm² | 8.3 fF | none needed | CI run of b96c310, SIGNOFF PASS |
| bias | 16655 µm² | 1855.0 fF | reference and mirrors common-centroid or interdigitated with end dummies, each line's MIM beside its mirror, pump gate lines between guard spines | CI run of b96c310, SIGNOFF PASS |
| buffer_core | 18202 µm² | 1410.5 fF | input pairs common-centroid (ABBA) with end dummies, the pfet pair in its own well on tail_p, XMsw between dummies, mirror interdigitated, cascodes and sources mirrored about their rows, inp on li and one met3 spine between vss guards | CI run of b96c310, SIGNOFF PASS |
| ramp | 20847 µm² | 1274 fF (Magic's extraction; 1580 fF in the reduced netlist, which counts each split coupling twice) | base sink and ladder cells in one row of units mirrored about its centre with end dummies, charging source and mirror input common-centroid with XMv at the centre, the supply hold beside them, the ramp bus between vss shields, the MIM under a met5 cover on vss, the steering switches mirrored in pairs so that x and the dump face their own kind, vb's MIM beyond the bus's end | CI run of b96c310, SIGNOFF PASS |

The extraction carries no gradient and no sa or sb, so a misplaced finger of a matched row changes no simulated figure: the matching is judged by reading the drawing, and for the comparator by its layout test. `make pictures` draws the PNG views below from the GDS (layout/picture.py).

![Storage cell](doc/storage_cell_layout.png)

![Comparator](doc/comparator_layout.png)

![Mux](doc/mux_layout.png)

![Line switch](doc/line_switch_layout.png)

![Park](doc/park_layout.png)

![Bias generator](doc/bias_layout.png)

![Buffer core](doc/buffer_core_layout.png)

![Ramp](doc/ramp_layout.png)

## Results

Every figure below comes from one whole run of `.ci/run` (which calls `make check`) in a fresh clone of commit b96c310 on 2026-12-23, with an empty HOME and an environment holding only PATH and PDK_ROOT, unless the row says otherwise. It ended in SIGNOFF PASS for the memory's configuration (49 of 49 rows met, the stretch row printed as met, the five planted faults caught) and for the storage_cell, mux, comparator, line_switch, park, bias, buffer_core and ramp configurations. It took 38.9 minutes and 240.9 CPU-minutes on 8 cores (`time` of `.ci/run`), with the memory's configuration on six cores and the eight block configurations one after another on the other two (bench guide, Run times). The storage cell, the mux, the comparator, the line switches, the park, the bias generator, the buffer cores and the ramp were simulated from their extracted layouts, the comparator, the bias generator, the buffer core and the ramp with their parallel fingers merged (signoff's status "met on the schematic" is written as met). The worst value is over the five corners (tt, ss, ff, sf, fs) unless the row names fewer. Mismatch rows use 10 fixed-seed samples a corner. Figures of the error model are model figures, and every noise figure is an estimate from `.noise`. The datasheet (doc/datasheet.md) gives the electrical characteristics in full.

| row | limit | worst | where | status |
|---|---|---|---|---|
| refresh_moves_tt, refresh_moves: wrong moves | 0 | 0 | every corner | met |
| refresh_error_tt | at most 2.5 mV | 0.54 mV | tt | met |
| refresh_error | at most 2.5 mV | 1.05 mV (0.32 to 1.05) | ss | met |
| write_read_tt, write_read: code errors | 0 | 0 | every corner | met |
| power, refresh running (analog top) | at most 11 µW | 6.37 µW | tt | met |
| model_agreement: model against transistors | at most 1 mV | 0.76 mV (0.26 to 0.76) | fs | met |
| step: every step up and down | 0.5 to 2.0 mV | 0.81 to 1.12 mV | ss, ff | met |
| step_ratio: up over down | 0.67 to 1.5 | 0.92 to 1.14 | ss, ff | met |
| step_mismatch | 0.5 to 2.0 mV | 0.80 to 1.16 mV | tt samples | met |
| step_ratio_mismatch | 0.67 to 1.5 | 0.91 to 1.24 | tt samples | met |
| droop at 70 C | at most 200 mV/s | 12.1 mV/s | sf | met |
| droop_mismatch at 70 C | at most 200 mV/s | 121.8 mV/s | sf samples | met |
| droop_stretch at 70 C | at most 20 mV/s | 12.1 mV/s | sf | met (stretch) |
| level_inl | at most 9 mV | 3.38 mV | sf | met |
| phase_margin: line on and in hold | at least 55 degrees | 63.4 degrees | ff | met |
| slip (model), noise at twice its estimate | at least 9 (−log10 per refresh) | 82.3 | ss | met |
| slip_mismatch (model) | at least 9 | 45.2 | tt samples | met |
| logic_bench: failures of the sequencer bench | 0 | 0 | 4 and 16 cells | met |
| logic_reset: unknown outputs after reset | 0 | 0 | 4 and 16 cells | met |
| setup_slack, routed sequencer | at least 0 ns | 93.02 ns | slow and fast | met |
| hold_slack, routed sequencer | at least 0 ns | 0.156 ns | slow and fast | met |
| route_violations | 0 | 0 |  | met |
| powerup_directions (project row) | 0 | 0 | every corner | met |
| line_kick (project row): largest pin move within 10 us of a select or ramp-reset edge | at most 1 mV | 0.084 mV (0.051 to 0.084) | ff | met |
| line_switch_on_shift (project row): another cell's reading against its store across a line's switch-on | at most 0.2 mV | 0.065 mV (0.027 to 0.065) | ff | met |
| refresh_error_cold (project row): the refresh bench at 1.98 V and 0 C | at most 2.5 mV | 0.50 mV (0.50 to 0.50) | tt, ff | met |
| refresh_moves_cold (project row): wrong moves at 1.98 V and 0 C | 0 | 0 | tt, ff | met |
| clamped_droop (project row): store drift, line off, pin forced to vss or vdd or grounded 3 us after the line opens, 70 C | at most 200 mV/s | 12.1 mV/s | fs | met |
| line_edge_move (project row): store move as the line comes up onto 0 V, 70 C, 50 mV steps at 1.62 V | at most 0.1 mV | 0.0029 mV | ff | met |
| line_on_overshoot (project row): pin above its final value as the line comes up onto 0 V | at most 5 mV | 3.65 mV | ff | met |
| line_on_charge (project row): supply charge of a switch-on, quiescent removed | at most 0.06 nC | 0.039 nC | ff | met |
| line_on_junction (project row): lowest of gate_n and the inner node during a switch-on | at least -0.1 V | 0.040 V | ff | met |
| line_on_settle (project row): soft path's closing to the pin within 1 mV for good | at most 400 us | 200 us | every corner | met |
| supply_step (project row): store move across a supply step to the other end of 1.62 to 1.98 V | at most 1.0 mV | 0.788 mV (0.21 to 0.79) | ff | met |
| supply_rejection (project row): least rejection of the supply at the buffer output, 10 Hz to 1 MHz | at least 20 dB | 23.36 dB | sf | met |
| supply_wrong_moves (project row): refresh pulses away from the level, supply stepped 1.98 to 1.62 V and back | 0 | 0 | tt | met |
| supply_code_errors (project row): codes read back wrong after the steps and a write across the second | 0 | 0 | tt | met |
| level_spacing (project row): Δ after trim | 37.125 to 37.875 mV | 37.39 to 37.49 mV | every corner | met |
| level_spacing_mismatch (project row) | 37.125 to 37.875 mV | 37.40 to 37.62 mV | samples, sf and fs the lowest, sf the highest | met |
| level_inl_mismatch (project row) | at most 9 mV | 5.36 mV | ss samples | met |
| level_spacing_fixed_trim (project row): Δ at the corner's supply and temperature, trimmed at 1.8 V and 27 C | 37.125 to 37.875 mV | 37.23 to 37.61 mV | fs, ff | met |
| level_spacing_fixed_trim_mismatch (project row) | 37.125 to 37.875 mV | 37.20 to 37.75 mV | samples, ss the lowest | met |
| level_inl_fixed_trim (project row) | at most 9 mV | 3.38 mV | sf | met |
| level_inl_fixed_trim_mismatch (project row) | at most 9 mV | 5.25 mV | ss samples | met |
| phase_margin_range (project row): the loop at 0 and 70 C at every corner | at least 55 degrees | 63.0 degrees | sf, 0 C | met |
| write_loss (project row, model): −log10 of writes lost | at least 9 | 28.5 | ss | met |
| phase_margin16 (project row): buffer into the sixteen-input mux, line on and in hold | at least 55 degrees | 63.4 degrees | ff | met |
| logic_power (project row): routed sequencer at 1 MHz | at most 4 µW | 2.82 µW | typical | met |
| storage cell droop, drawn block (storage_cell configuration) | at most 200 mV/s | 12.5 mV/s | fs | met, SIGNOFF PASS |
| comparator level_inl, drawn block (comparator configuration) | at most 9 mV | 3.68 mV | ss | met, SIGNOFF PASS |
| mux phase_margin, drawn block (mux configuration) | at least 55 degrees | 61.5 degrees | sf | met, SIGNOFF PASS |
| line switch phase_margin, drawn block (line_switch configuration) | at least 55 degrees | 61.5 degrees | sf | met, SIGNOFF PASS |
| park phase_margin, drawn block (park configuration) | at least 55 degrees | 61.5 degrees | sf | met, SIGNOFF PASS |
| buffer core phase_margin, drawn block (buffer_core configuration) | at least 55 degrees | 63.4 degrees | ff | met, SIGNOFF PASS |
| ramp level_inl, drawn block (ramp configuration) | at most 9 mV | 3.45 mV | ss | met, SIGNOFF PASS |
| trim_monotonic, trim_monotonic_mismatch (project rows, ramp configuration): codes below the code before | 0 | 0 | every corner and sample | met, SIGNOFF PASS |
| trim_step, trim_step_mismatch (project rows, ramp configuration): largest step over the mean step | at most 1.5 | 1.09 (corners), 1.10 (samples) | sf | met, SIGNOFF PASS |
| trim_sum_check (project row, ramp configuration): codes built from their bits against measured ones | at most 0.1 mean steps | 0.087 | sf samples | met, SIGNOFF PASS |
| bias generator step, drawn block (bias configuration) | 0.5 to 2.0 mV | 0.86 to 1.23 mV | ss, ff | met, SIGNOFF PASS |

Against the CI run of commit 44f9818, the memory's benches simulate the drawn ramp from its extraction instead of its schematic, the drawing keeps the mirror gate line away from the ramp bus and x, the steering switches are mirrored in pairs so that x carries 42.5 fF of wiring instead of 130 fF, and a MIM of about 1 pF holds vb, so that a ramp after a rest differs from a ramp of a running train by at most 0.45 mV at level 0 (bench guide, Ramp start after the operating point). The whole run took 240.9 CPU-minutes against 237.5 and 38.9 minutes against 39.2 (signoff/pending, whole_circuit_cpu). The rows whose benches do not simulate the ramp (pump, hold, loop, clamp, supply and psrr) gave the same figures to the printed digits. Corner figures that moved by more than a tenth of their margin: refresh_error from 0.84 to 1.05 mV at ss, 0.65 to 0.94 mV at sf and 0.51 to 0.80 mV at fs, and model_agreement from 0.28 to 0.43 mV at sf and 0.64 to 0.76 mV at fs (0.92 to 0.74 mV at ss, so its worst fell), because cell 0, placed from the first ramp after the operating point, now reads 0.28 to 0.44 mV above its placement from the second frame on at ss, sf and fs (0.14 mV at tt, 0.01 mV at ff), where the schematic ramp read 0.23 to 0.30 mV below it at every corner: it starts further from the level that the refresh frames hold, ends further from it after four steps, and the model, which takes the placed offset as the start, does not see the difference; level_spacing at ss from 37.57 to 37.47 mV and level_spacing_fixed_trim at fs from 37.31 to 37.23 mV, because the drawn ramp's bus moves the codes that the trim search finds (85 against 69 at ss, 0.19 mV of Δ a code); level_inl fell from 3.70 to 3.38 mV (sf). The mismatch samples are new draws, because the ramp's reduced netlist orders and merges its devices differently from its schematic: level_inl_mismatch rose from 5.12 to 5.36 mV (ss) and the highest Δ trimmed once to 37.75 mV (ff), within their spreads (bench guide, Ramp drawn, before and after).

Against the CI run of commit 2546c54, the buffer core is drawn and simulated extracted in every bench, and the ramp has its segmented trim ladder and is drawn, simulated extracted in its own configuration and from its schematic in the memory's benches. The whole run rose from 204 to 238 CPU-minutes and from 34 to 39 minutes (signoff/pending, whole_circuit_cpu). Corner figures that moved by more than a tenth of their margin: model_agreement from 0.72 to 0.92 mV (ss), because cell 1, at code 11, now reads 1.0 mV from its placement frame from the second frame on, against 0.76 mV before, the first-frame move that the model does not model and that the new ramp's start after the operating point enlarges (bench guide, Ramp start after the operating point); supply_rejection from 25.88 dB (ss) to 23.36 dB (sf), of which 1.5 dB come from gate_p's wiring to nets other than vdd in the drawn core (a design-time run without those couplings gave 24.84 dB); line_on_overshoot from 2.98 to 3.65 mV (ff, at 0.3 V, lower at every other level), of which gate_p's wiring is about half (3.29 mV without it), and the lowest node during a switch-on rose from -0.031 to +0.040 V; a line brought up from a pin held at vdd undershoots by up to 16.3 mV against 13.9 mV (ff, no row judges it), and the phase margin rose from 61.4 to 63.4 degrees, because the core's wiring adds 130 fF from gate_n to out beside the Miller MIM (61.85 degrees at ff without it). supply_step moved from 0.765 to 0.788 mV (ff), within a tenth of its margin, so the drawn store route keeps the margin that the cascodes won. The mismatch samples are new draws, because the buffer core's and the ramp's devices now take their own draws: droop_mismatch rose from 103.1 to 121.8 mV/s, level_inl_mismatch from 4.49 to 5.12 mV, the lowest Δ trimmed once to 37.18 mV (ss), and slip_mismatch fell from 76.8 to 45.4 in tt sample 9, whose comparator draw has a noise estimate of 727.5 uV at mid range against 134 to 277 uV in the other nine, each within the spread of its draws (bench guide, Run times).

Against the CI run of commit a9cc80f, the bias generator and the comparator are simulated with their parallel fingers merged, the loop decks start each operating point from the last level's solution, the levels deck's free ramps run one clock edge, the refresh bench's frames are integrated with the trapezoidal rule instead of Gear, and the buffer's nfet input pair is cascoded from the inputs. The whole run fell from 465 to 204 CPU-minutes and from 65 to 34 minutes. The cascodes brought the largest store move across a supply step from 0.949 to 0.765 mV (ff). Every other corner figure moved by less than a tenth of its margin but line_switch_on_shift, below. The mismatch samples are new draws, because a merged device takes one draw where its fingers took one each and the cascodes add devices to every buffer, so droop_mismatch fell from 113.4 to 103.1 mV/s, level_inl_mismatch from 5.18 to 4.49 mV and slip_mismatch from 80.4 to 76.8, each within its sample spread (bench guide, Run times). line_switch_on_shift moved from 0.068 mV (fs) to 0.062 mV (ff), and at ss from 0.055 to 0.026 mV, because the readings at the default charge tolerance carry some hundredths of a millivolt of integration error, which the trapezoidal rule places differently. At chgtol 1e-16 the two rules gave the same figure within 0.004 mV at ss.

Against the CI run of commit 4494626, the bias generator is simulated from its extracted layout in every bench, and the loop bench no longer sweeps the offset. Most corner figures moved by less than 1%. The supply rejection fell from 26.46 dB (sf) to 25.88 dB (ss), and the slip at ss from 10^-78.1 to 10^-77.5. The mismatch samples are new draws, because each of the bias generator's 211 drawn devices now takes its own draw, where an m=32 device of the schematic took one. The worst droop_mismatch sample rose from 90.3 to 113.4 mV/s (sf), level_inl_mismatch from 4.91 to 5.18 mV, and step_mismatch narrowed from 0.82 to 1.23 mV to 0.84 to 1.08 mV.

Against the CI run of commit 005e67e, the comparator's tail is steered from `qm`, a diode voltage to vss, instead of from `pbias`, so its pair handover no longer follows the supply and now lies between codes 8 and 12 at every corner, and the comparator is redrawn with dummies on each matched row's diffusion and a common-centroid sink array (design review R33, R37, R38). The worst distance of a level from its line fell from 4.42 to 3.47 mV, and under mismatch from 6.68 to 4.91 mV, in the CI run of commit 4494626. The refresh bench at 1.98 V and 0 C, where the handover had sat at code 20 and a cell read 5.08 mV off (R63), now meets its rows (refresh_error_cold, refresh_moves_cold). The line switch, the park and the bias generator are drawn, and the line switches and the park are simulated extracted, which moved line_kick from 0.093 to 0.112 mV and supply_rejection from 26.95 to 26.46 dB. The levels bench now parks the comparator input as the memory does, and the whole-circuit decks allow 1000 Newton iterations for an operating point, after two operating points at fs failed (failure notes on the levels bench's operating point with the comparator input floating and on the refresh bench's operating point at fs). The trim codes found by the refresh bench were 65 (tt), 93 (ss), 41 (ff), 65 (sf) and 69 (fs). The planted faults are three circuit slips (one of which moves the model's write_loss, and one that ties the idle pump sources back to the pin, caught by clamped_droop), one layout slip and two sequencer slips, one of them a select held through the ramp's reset, and the line switch's configuration catches one more layout slip, its inner dummies left off.

### Power of the IP

The analog top draws 6.31 µW at tt averaged over the refresh bench's five frames (reference included), and 5.42 (ss) to 8.80 µW (ff) over the corners. The five frames include the first, in which all four lines come up through their soft paths onto pins at 0 V, the second, in which their switches close, and cell 1's line coming up again in the third and fourth. At tt the five frames drew 6.70, 6.28, 6.28, 6.14 and 6.14 µW (per-frame means of the same waveform), so the first frame's four switch-ons cost 0.56 µW over a steady frame, about 28 pJ each, where they cost 9.8 µW in the CI run of commit 65469d3. The sequencer, routed by the stock OpenROAD flow, has 9366.5 µm² of standard cells and draws 2.82 µW at 1 MHz in the flow's estimate from a recording of normal refresh on the routed netlist, where its two clock gates pass 20% and 4% of the clock edges. The memory with its logic therefore draws 9.13 µW at tt over the refresh bench's five frames, within the 10 µW that keeps a tenth of the specification's 11 µW as margin, and 8.96 µW with refresh running once the lines are on.

The four cells of the refresh bench at every corner, transistors against the model, drawn by isolevelstore/datasheet.py from that run's logs:

![Refresh convergence](doc/refresh.png)

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help` describes it). It runs every bench of signoff/isolevelstore.toml at the corners of the specification and holds each figure to its limit, and for each drawn block (signoff/storage_cell.toml, mux.toml, comparator.toml, line_switch.toml, park.toml and bias.toml) it also runs DRC, LVS, extraction and the block's own locked row. The last line of each run gives its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints at the end of every run. Rows that are not met yet, and parts that are not built yet, stay in that list with their reason. `make signoff` runs the block configurations one after another on two cores beside the memory's, which takes the other cores, or after it on every core on a machine of four cores or fewer, so that no core carries two simulations, and prints their verdicts after the memory's.

## Getting started

You need ngspice 45 with d_cosim and Icarus support (ivlng), Icarus Verilog 13, the sky130A PDK in `$PDK_ROOT`, Magic and Netgen (which signoff runs for DRC, LVS and extraction), KLayout with a Python that imports klayout.db (`$PYTHON_EXE`, by default /opt/eda/bin/python3), `signoff`, GNU make and Python 3. The Makefile builds the sequencer, the layouts and a Python environment in build/ with numpy, scipy, matplotlib, pytest and klayout (the comparator's layout test reads the drawn GDS).

Run the main job, the refresh bench at the typical corner. It builds the sequencer, the Python environment and the layouts first, and plots its decisions in build/refresh_tt.png under a title that names the blocks that ran extracted and those that ran from their schematics:

    make refresh

Run the tests and the whole sign-off (this is what CI runs):

    make check

Take the sequencer through the OpenROAD flow alone with `make flow`, and run the sixteen-cell bank at tt, which takes hours and is not part of CI, with `make bank16`. `make datasheet` redraws the datasheet's plots from the run folders of the last `make check`, and stops with a message if there is none.

While designing, build the sequencer, the Python environment and the layouts once with `make rtl venv layout`, then run one bench at one corner with `signoff sim signoff/isolevelstore.toml BENCH --corner tt`, and match a drawn block against its schematic with `signoff extract signoff/BLOCK.toml BLOCK`. The benches simulate the drawn blocks from build/gds, so run `make layout` again after any change in layout/ or to a drawn block's schematic.

The targets read these variables, which you can set in the environment or on the make command line:

| variable | default | read by |
|---|---|---|
| PDK_ROOT | none, must name the folder that holds sky130A | signoff, ngspice decks, `make pictures` |
| PYTHON_EXE | /opt/eda/bin/python3 | `make layout` and every target that draws the layouts (a Python that imports klayout.db) |
| FLOW_HOME | /opt/orfs/flow | `make flow` and the flow bench inside `make check` (the OpenROAD flow) |
| PYTHON | build/venv/bin/python | `make test`, `make refresh`, `make flow`, `make datasheet` |
| BANK16_FRAMES | 5 | `make bank16` |
| DATASHEET_RUN | signoff run in build/signoff/isolevelstore | `make datasheet`, the run named under its plots |
| GDS_DIR | build/gds | `make pictures` |

## Files

| folder | contents |
|---|---|
| spice/ | one subcircuit a file, and the analog top |
| rtl/ | the sequencer and the clock gate's model, and in rtl/bench/ the sequencer's self-checking bench, reference model, behavioural cells and reset test |
| benches/ | ngspice decks of the pump, hold, clamp, supply, psrr, levels, trim, offset, loop and loop16 benches, and the configurations of the sixteen-cell run, the power-up from discharged stores and the buffer offset |
| isolevelstore/ | waveform measurements, whole-circuit runs, the trim search, the error model, the refresh, write, powerup, supply-step, model, logic and flow benches, the bank run and the datasheet plots |
| flow/ | the OpenROAD flow script, its configuration, the sequencer's constraints, the refresh recording of the routed netlist and the flow's guide |
| layout/ | the klayout.db drawing of each drawn block, one file a block, the shared kit helpers, the size reader, and the reducer that merges an extraction's parallel fingers with the configuration that extracts those blocks for it |
| tests/ | pytest tests of the measurements, the trim search, the error model, the logic and flow benches' readers, the datasheet readers and the reducer, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the configurations of the memory and of each drawn block, the locked limits and the pending list |
| doc/ | the datasheet, the design review, the bench guide, the record of the sixteen-cell run and notes on design failures |
