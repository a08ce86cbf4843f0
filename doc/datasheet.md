# IsoLevelStore datasheet

IsoLevelStore is a four-cell refreshed analog memory for SKY130 that holds the bias voltages of a low-power radio receiver on 32 levels from 0.3 V to 1.4625 V, 37.5 mV apart. Each cell keeps its voltage on a 1 pF MIM capacitor and drives its own 20 pF bias line through a rail-to-rail buffer. A shared ramp quantizer tells each cell once a frame whether it lies below or above its nearest level, and a subthreshold charge pump then moves it by one step δ of about 1 mV toward that level (partial incremental refresh, after Cauwenberghs and Yariv, Fault-Tolerant Dynamic Multilevel Storage in Analog VLSI, section II). A wrong decision costs one step, which later frames undo. A sixteen-cell bank (`isolevelstore16`) shares the same quantizer among sixteen cells.

Unless a line says otherwise, every figure below comes from the CI run named in the section "Source of the figures", and a design-time run is named by its run folder. The storage cell, the mux, the comparator, the line switches, the park and the bias generator are simulated from their extracted layouts, and the buffers and the ramp from their schematics with junction areas and estimated wire loads. Figures from the error model say so.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iref | in | 100 nA reference current into the bias generator |
| out0 to out3 | out | bias lines, each loaded by the radio with up to 20 pF, reached through the line switches |
| line_on0 to line_on3 | in | line switch closed, from the sequencer through kit buffers |
| line_soft0 to line_soft3 | in | soft path closed while a line comes up, from the sequencer through kit buffers |
| line_clamp0 to line_clamp3 | in | pin held at vss while the line is off, from the sequencer through kit buffers |
| inc0 to inc3, dec0 to dec3 | in | pump pulses, from the sequencer through kit buffers |
| sel0 to sel3 | in | one-hot cell select of the quantizer's mux |
| ramp_reset | in | holds the ramp at vss while high |
| trim6 to trim0 | in | static 7-bit ramp trim, code 64 untrimmed |
| cmp | out | comparator output, rising where the ramp crosses the selected cell |

The sequencer (rtl/sequencer.sv, parameter `Cells` of 4 or 16) drives the analog pins:

| sequencer port | direction | function |
|---|---|---|
| clk, rst_n | in | 1 MHz clock with 50% duty cycle, asynchronous reset |
| cmp | in | the comparator's output through a non-inverting kit buffer |
| refresh_en | in | enables the refresh pulses |
| wr_en, wr_addr, wr_code[4:0] | in | write request, latched at the rising edge of `wr_en` |
| rd_addr | in | cell whose last code is read |
| line_en | in | the radio's line enables, one bit a cell, asynchronous |
| sel, ramp_reset, inc, dec | out | analog controls, one bit a cell for `sel`, `inc` and `dec` |
| line_on | out | line switch closed, one bit a cell: low through the cell's own measuring slot (hold), while its line comes up and while it is off |
| line_soft | out | soft path closed, one bit a cell: high for the frame in which a line comes up, low through the cell's own measuring slot |
| line_clamp | out | pin held at vss while the line is off, one bit a cell |
| rd_code[4:0] | out | last code of the cell at `rd_addr`, clipped to 0 and 31 |
| wr_done, wr_error | out | write ended on its code, write gave up after 400 pulses |
| wr_busy | out | high from a latched request to the end of the last write, a waiting one included |
| wr_refused | out | a request came while one was already waiting and was dropped, high until the next accepted request |
| frame | out | start of a refresh frame, from the first frame after reset |

## Operating conditions

| condition | value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | 0 to 70 C |
| reference | 100 nA into `iref` |
| clock | 1 MHz, 50% duty cycle, so one level of ramp a clock |
| frame | 200 us with four cells, 800 us with sixteen |
| load | up to 20 pF on each bias line |
| trim | static, set for each part (see Ramp trim) |

## Electrical characteristics

Minimum and maximum are over the five corners (tt; ss at 1.62 V and 0 C; ff at 1.98 V and 70 C; sf at 1.62 V and 70 C; fs at 1.62 V and 0 C), and over mismatch where the line says so (ten fixed-seed samples a corner). Typical is tt. The last column says whether the figure comes from the schematic blocks with the drawn blocks extracted (extracted), from `.noise` on such blocks (estimate), or from the error model built on such runs (model).

| parameter | condition | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| level spacing Δ after trim | corners | 37.39 | 37.49 | 37.49 | mV | extracted |
| level spacing Δ after trim | mismatch, ss, sf, fs | 37.40 | | 37.62 | mV | extracted |
| level 0 | corners | 294.8 | 296.4 | 297.1 | mV | extracted |
| level 0 | mismatch, every corner | 285.3 | | 304.4 | mV | extracted |
| level 31, from level 0 and Δ | corners | 1454 | 1458 | 1459 | mV | extracted |
| level 31, from level 0 and Δ | mismatch, every corner | 1445 | | 1468 | mV | extracted |
| largest level distance from the best-fit line | corners | 2.06 | 2.57 | 3.38 | mV | extracted |
| largest level distance from the best-fit line | mismatch, every corner | 1.63 | | 5.36 | mV | extracted |
| trim code found | corners | 41 | 62 | 85 | | extracted |
| trim code found | mismatch | 38 | | 89 | | extracted |
| level spacing Δ, trimmed once at 1.8 V and 27 C | corners, at their own supply and temperature | 37.23 | 37.49 | 37.61 | mV | extracted |
| level spacing Δ, trimmed once at 1.8 V and 27 C | mismatch, ss and ff | 37.20 | | 37.75 | mV | extracted |
| largest level distance from the best-fit line, trimmed once | corners | 2.01 | 2.57 | 3.38 | mV | extracted |
| largest level distance from the best-fit line, trimmed once | mismatch, ss and ff | 1.67 | | 5.25 | mV | extracted |
| level 31 against its place at 1.8 V and 27 C, trimmed once | corners | -6.47 | 0 | +4.69 | mV | extracted |
| level 31 against its place at 1.8 V and 27 C, trimmed once | mismatch, ss and ff | -8.15 | | +6.43 | mV | extracted |
| level 31 for 1% more reference after trim | tt | | +14.4 | | mV | extracted, design-time run, CI run of 2546c54 |
| ramp charging current at code 64, ramp at 0.9 V | corners | 36.62 | 36.86 | 37.10 | nA | extracted, ramp configuration |
| current at code 0 over code 64 | corners and mismatch | 0.668 | | 0.679 | | extracted, ramp configuration |
| current at code 127 over code 64 | corners and mismatch | 1.315 | | 1.330 | | extracted, ramp configuration |
| trim step from one code to the next, in mean steps | corners and mismatch, every code | 0.19 | | 1.10 | | extracted, ramp configuration |
| pump step δ, up and down | 0.25 V to the top level, corners | 0.81 | 0.89 to 1.02 | 1.12 | mV | extracted |
| pump step δ | mismatch, tt | 0.80 | | 1.16 | mV | extracted |
| up step over down step | corners | 0.92 | 0.97 to 1.12 | 1.14 | | extracted |
| up step over down step | mismatch, tt | 0.91 | | 1.24 | | extracted |
| hold droop at 70 C | 0.25 V to the top level, corners | 8.2 | 9.0 to 10.4 | 12.1 | mV/s | extracted |
| hold droop at 70 C | mismatch, sf | 0.8 | | 121.8 | mV/s | extracted |
| store drift with the line off, pin forced to vss or vdd through 100 Ω | 0.3 to 1.46 V, 70 C, corners | 8.4 | 9.0 to 10.3 | 12.1 | mV/s | extracted |
| pin above its final value as the line comes up, pin at 0 V with 20 pF | 0.3, 0.6, 0.9, 1.2, 1.35 and 1.46 V, corners | 0.029 | 0.17 to 2.51 | 3.65 | mV | extracted |
| supply charge of a switch-on, quiescent removed | the same | 0.006 | 0.007 to 0.033 | 0.039 | nC | extracted |
| lowest of gate_n and the inner node during a switch-on | the same | 0.040 | 0.130 | | V | extracted |
| pin within 1 mV of its final value for good, from the soft path's closing | the same | 32.9 | 36.8 to 200 | 200 | us | extracted |
| pin below its final value as the line comes up from a pin held at vdd through 100 Ω until 10 ns before the soft path closes | 0.3 V, corners | 9.3 | 16.0 | 16.3 | mV | extracted |
| store move as the line comes up | 0.3 to 1.46 V, 50 mV steps at 1.62 V, 70 C, corners | 0.0007 | 0.0014 to 0.0026 | 0.0029 | mV | extracted |
| pin move within 10 us of a hold edge | six cell voltages, corners | | 0.045 | 0.049 | mV | extracted, CI run of 2546c54 |
| pin's ripple in hold with half its load to vdd | 10 Hz to 1 MHz, 0.3, 0.9 and 1.4 V, corners | | -6.01 | -6.01 | dB | extracted, CI run of 2546c54 |
| share of the line's capacitance to vdd that keeps 10 mV of ripple below 1 mV in hold | the same | 9.84 | 9.85 to 9.93 | | % | extracted, CI run of 2546c54 |
| pin with the line off, about 2 uA pulled in from vdd | 70 C, corners | 19.3 | 22.1 | 26.2 | mV | extracted, CI run of 2546c54 |
| largest pin move within 10 us of a select or ramp-reset edge | refresh, corners | 0.051 | 0.068 | 0.084 | mV | extracted |
| another cell's reading against its store across a line's switch-on | refresh, corners | 0.025 | 0.027 | 0.065 | mV | extracted |
| read node within 0.1 mV after a select from the park, line in hold (12 us to level 0) | 0.3 V, corners | 8.8 | 9.4 | 10.1 | us | extracted, CI run of 2546c54 |
| read node within 0.1 mV after a select from the park, line in hold (43 us to level 31) | 1.46 V, corners | 27.5 | 29.1 | 30.4 | us | extracted, CI run of 2546c54 |
| distance from the level after four frames | ±4 mV starts, corners | 0.32 | 0.54 | 1.05 | mV | extracted |
| model against transistors, mean of the last two frames | corners | 0.26 | 0.26 | 0.76 | mV | model |
| supply power, analog top, refresh bench's five frames with the lines' switch-on | corners | 5.20 | 6.37 | 9.13 | uW | extracted |
| buffer phase margin, 20 pF and the mux, line on and in hold | 0.25 V to the top level, corners | 63.4 | 64.9 | 93.4 | degrees | extracted |
| buffer phase margin, 20 pF and the sixteen-input mux, line on and in hold | corners | 63.4 | 64.9 | 93.4 | degrees | extracted |
| buffer phase margin, 20 pF and the mux, line on and in hold | 0 and 70 C at every corner's process and supply | 63.0 | 64.7 | 94.5 | degrees | extracted |
| comparator delay from its trip point on the ramp | corners | 216 | 216 | 228 | ns | extracted, CI run of 2546c54 |
| comparator input noise at the trip point | 1 kHz to 10 GHz, corners | 161 | 220 | 409 | uV rms | estimate, CI run of 2546c54 |
| ramp noise at level 31 | corners | 594 | 604 | 628 | uV rms | estimate, CI run of 2546c54 |
| buffer output noise on the inner node, 20 pF through the closed switch | 1 kHz to 10 GHz, corners | 181 | 189 | 211 | uV rms | estimate, CI run of 2546c54 |
| decision noise, the three in power | worst level, corners | 659 | 670 | 747 | uV rms | estimate, CI run of 2546c54 |
| slip per refresh, noise at twice the estimate | worst level, corners | 10^-92.7 | 10^-91.2 | 10^-82.3 | | model |
| slip per refresh | mismatch, tt | 10^-97.0 | | 10^-45.2 | | model |
| slip per refresh with the 800 us frame | corners | 10^-87.1 | 10^-85.9 | 10^-77.5 | | model, CI run of 2546c54 |
| writes lost, noise at twice the estimate | levels 0 and 31, corners | 10^-36.8 | 10^-36.5 | 10^-28.5 | | model |
| near-vdd store move | one pulse, 50 mV below vdd | 0.85 | 0.89 | 0.94 | mV | extracted, CI run of 2546c54 |
| store move across a supply step in 20 us to the other end of 1.62 to 1.98 V, read 100 us after it and after its return | 0.3 to 1.46 V, corners | 0.21 | 0.21 to 0.40 | 0.79 | mV | extracted |
| store's largest excursion during such a supply edge | the same | 0.24 | 0.24 to 0.48 | 1.04 | mV | extracted, CI run of 2546c54 |
| read node off its store during a supply step and the 100 us after it | the same | 0.53 | 0.53 to 0.67 | 1.52 | mV | extracted, CI run of 2546c54 |
| store's charge per volt of supply at 10 kHz (capacitance to the supply) | the same | 1.25 | 1.47 to 2.15 | 4.35 | fF | extracted |
| pin and read node, least supply rejection from 10 Hz to 1 MHz | 0.3, 0.9 and 1.4 V, with and without 20 pF, line switch in hold on the inner node, corners | 23.36 | 24.23 | 27.99 | dB | extracted |

The supply power is largest at ff, where vdd is 1.98 V, and its five frames include each line's switch-on (see Power). The supply rejection is the least over the sweep at each corner, so its max is the best corner's least. The buffer core, the bias generator and the line switch are simulated for it extracted, with the supply as the ac source. Each slip line gives the probability, so the least probable is under min.

## Curves

The plots are drawn by isolevelstore/datasheet.py (`make datasheet`) from the logs and values of the CI run.

![Levels and their distance from the best-fit line](levels.png)

![Pump steps against cell voltage](steps.png)

![Hold drift at 70 C against cell voltage](droop.png)

![Refresh convergence, transistors and model](refresh.png)

![Buffer phase margin against output voltage](phase_margin.png)

![Supply rejection of the pins against frequency](supply_rejection.png)

![Slip against the noise factor](slip.png)

## Bias line

Each cell's buffer drives an inner node, which holds the cell's idle pump sources and feeds the quantizer's mux, and the pin `out[i]` is reached through a line switch. Whatever the radio does to a pin therefore never reaches the store. The sequencer sets each switch to one of four states with `line_on[i]`, `line_soft[i]` and `line_clamp[i]`.

| state | line_on | line_soft | line_clamp | pin |
|---|---|---|---|---|
| on | high | low | low | joined to the inner node through a transmission gate of 1 to 140 kΩ over corners and levels |
| rising | low | high | low | joined to the inner node through the soft path, a low-Vt nfet W=0.42 L=20 beside a low-Vt pfet W=0.42 L=8, for the frame in which the line comes up |
| hold | low | low | low | open and resting on the radio's load, from the cell's own slot start until its `sel` falls (46 us a frame) |
| off | low | low | high | open and held at vss |

The switch closes neither path while `line_clamp` is high, and the sequencer never drives `line_on` and `line_soft` together or either with `line_clamp`.

A line comes up in two steps. At its first line window after `line_en` rises, the soft path closes onto the pin at 0 V, and the buffer charges the 20 pF line through it with a few microamps, which it sources without leaving class AB. At the next window, one frame later, the switch closes and the soft path opens, and half-size dummies on both sides of the soft path take back its channel charge. Brought up onto a pin at 0 V at 0.3, 0.6, 0.9, 1.2, 1.35 and 1.46 V in the sequencer's soft frame, which closes the soft path at 20 us, opens it from 123 to 169 us for the cell's own measuring slot and closes the switch at 220 us, the pin overshoots its final value by at most 1.20 (sf) to 3.65 mV (ff), a switch-on draws 0.031 (sf) to 0.039 nC (ff) from the supply beyond the quiescent current, the buffer's gate_n and the inner node stay above 0.040 V (ff), and the pin lies within 1 mV of its final value 200 us after the soft path closes, when the switch takes over (project rows line_on_overshoot, line_on_charge, line_on_junction and line_on_settle, clamp bench at each corner's own temperature). The overshoot is largest at the low levels, where the soft path's nfet conducts best and passes the buffer's recovery from its first dip. At the handover the switch leaves a step of about 1 mV on the pin for some nanoseconds. The store moves by at most 0.0029 mV (project row line_edge_move, at 70 C, in 50 mV steps from 0.3 to 1.46 V on the 1.62 V corners). Closed straight onto the pin at 1.2 V without the soft path, the same switch overshoots by 72 (ss) to 201 mV (tt), takes gate_n to -0.55 to -0.65 V and draws up to 1.26 nC (ff), as the plot shows.

A line brought up at 0.3 V from a pin that the radio drove to vdd through 100 Ω against the clamp, and let go 10 ns before the soft path closed, undershoots its final value by 9.3 (sf) to 16.3 mV (ff), 16.0 mV at tt, because the soft path pulls the pin down (clamp bench, `from_vdd_undershoot_mv`, at each corner's own temperature). A line comes up from a pin at vss as specified, and only a radio that drives its line high against the clamp meets this case.

One switch-on costs the supply at most 50 (sf) to 76 pJ (ff) at the top level, 60 pJ at tt (the charge above times vdd), and an opening costs nothing, because the clamp discharges the line to vss. A line switched on every 400 us, which the sequencer allows, therefore adds at most 0.15 uW at tt and 0.19 uW at ff, and four such lines 0.60 and 0.76 uW.

![Line coming up onto a 20 pF pin at 0 V at ff, closed straight onto the pin and through the soft path](switch_on.png)

A falling `line_en` opens the line and clamps the pin within three clocks, in refresh and in write. A radio that grounds its line as it drops `line_en` therefore loads the buffer for at most about 3 us, and a pin grounded 3 us after its line opens moves its store by no more than the clamped droop below. A `line_en` that falls within the two clocks before the cell's line window can still let that window close the line, which then opens within three clocks of the fall. A rising `line_en` takes effect at the next line window of the cell, slot clock 47 of the next cell's refresh slot, after the two synchroniser stages, so the soft path closes within a frame and three clocks of the edge and the switch one frame after that, within two frames and three clocks (400 us and 3 us with four cells). In write mode each closing waits for a refresh frame's line window, so the soft path can wait through one write stretch and the switch through the next. Refresh frames start at most 2,000 clocks apart, so the waits are at most about 2.0 and 4.0 ms by design. The sequencer bench's case line_write_latency raises a line 0.3, 60.3 and 180.3 us into a full-range write, and the longest waits were 1,737 us to the soft path and 3,627 us to the switch with four cells, and 1,217 and 3,187 us with sixteen.

The hold state keeps the charge that a select draws off the pin. At a select the comparator input, parked at vss between selects, is charged from the cell's inner node by the buffer alone. Within 10 us of any select or ramp-reset edge, no pin moved by more than 0.068 (ss) to 0.114 mV (ff) in the refresh bench, where the pins moved by up to 5.1 mV before the line switches were built. The switch itself moves the pin by at most 0.049 mV within 10 us of a hold edge (clamp bench). In hold the pin keeps its voltage on the radio's capacitance, so a DC load on the line droops it by the load current times 46 us over that capacitance. A 20 pF line stays within 1 mV for a load of up to 0.43 nA. A radio load that lies partly to vdd follows the supply while the line is in hold: with 10 pF of the line to vss and 10 pF to vdd the pin carries the supply's ripple at -6.01 dB, flat from 10 Hz to 1 MHz, and a share of at most 9.84% of the line's capacitance to vdd keeps 10 mV of supply ripple below 1 mV on the pin (psrr bench at every corner, at 0.3, 0.9 and 1.4 V). The soft path's pin-side dummy adds about 36 fF from the pin to vdd, which is why the share lies just below 10%.

With the line off, the clamp holds the pin at 19 mV (ff) to 26 mV (ss) against about 2 uA pulled into it from vdd through 1 MΩ, about 10 to 16 kΩ to vss (clamp bench at 70 C). A pin forced to vss or to vdd through 100 Ω moves its store by about the hold droop, at most 12.5 mV/s at 70 C (sf, project row clamped_droop). A pin grounded 3 us after its line opens, as by a radio that grounds its line as it drops `line_en`, moves its store by at most 20 mV/s, the resolution of that transient (about 1 uV in 100 us), and 5 us after the short the supply draws 0.81 to 1.15 uA, the quiescent current, so the buffer no longer drives the short. A pin forced with its line on is outside the ratings. The buffer then drives the pin through the switch and draws up to 765 uA from vdd (pin at vss, ff). The store drifts by no more than 12 mV/s at tt and ff, but at the 1.62 V corners a cell at 1.46 V with its pin forced to vss pulls its inner node below the store, and the store then drifts by up to 0.90 V/s (fs).

A cell on its level is stepped up and down by δ in alternate frames, so its bias line carries a square dither of δ peak to peak (0.8 to 1.1 mV) at half the frame rate, 2.5 kHz with four cells and 625 Hz with sixteen. Its spectrum holds the odd harmonics of that frequency, the fundamental at 4/π × δ/2 peak (about 0.64 δ) and the nth at 1/n of it. The buffer follows the store within some tens of microseconds, so the edges of the dither are slow and the upper harmonics fall below this.

The buffer's output noise on the inner node, which the closed switch passes to the 20 pF line, integrated from 1 kHz to 10 GHz, is 181 to 211 uV rms over the corners, 189 uV at tt (an estimate from `.noise`, model bench). It was 219 to 251 uV with the pfet output gate decoupled by 0.29 pF instead of 0.8 pF.

## Supply steps and ripple

The store is the gate of the buffer's input pairs. The pfet pair sits in a well of its own tied to its tail, so that its gate no longer couples to vdd through the well, and the storage cell's idle pump pfet is drawn at L=8, so that less of a step reaches the store through it. The nfet pair is cascoded from the inputs, so that its drains sit a Vgs below the input instead of following vdd. At 10 kHz a store couples 1.22 to 2.02 fF to the supply at the 1.8 and 1.98 V corners, and up to 4.87 fF at 1.46 V at the 1.62 V corners, where the idle pfet is nearer inversion; on the store's 1 pF that charge moves it by a few tenths of a millivolt for a step of 0.36 V. The storage cell's extraction gives 0.28 fF from the store to vdd and 0.15 fF to `pump_p`.

A supply step in 20 us from the corner's vdd to the other end of the rated range (1.62 to 1.98 V, both ends at tt), held for 100 us and returned, moves a store by 0.21 to 0.79 mV (project row supply_step, at most 1.0 mV, worst at ff at 1.46 V), with the buffer core drawn and its store route between vss shields. The store's largest excursion during the edge and the read node's distance from its store were last read from the CI run of commit 2546c54, with the buffer from its schematic: up to 1.04 mV, which comes back, and within 1.52 mV through the step and the 100 us after it.

In one whole-circuit run at tt, a part trimmed once at 1.8 V and placed at 1.98 V had its supply stepped to 1.62 V at a frame's start and back inside the first measuring slot of a one-code write. Refresh made no wrong move, and all four codes, the written one included, read back right (project rows supply_wrong_moves and supply_code_errors). At that fixed trim the stable points of codes 0, 11, 20 and 31 lay 0.8, 2.7, 5.0 and 9.8 mV lower at 1.62 V than at 1.98 V, so the radio's bias lines still move with the supply by that much, although the stores do not. With the comparator's tail steered from `pbias` they had lain 0.8, 2.9, 9.9 and 10.6 mV lower (CI run of commit 005e67e), and 3.1, 8.6, 18.3 and 21.8 mV before the ramp held its current against the supply (CI run of commit 56b0246): the step between codes 11 and 20, where the pairs hand over, shrank from 7.0 to 2.3 mV once the handover no longer followed the supply.

The pins follow the supply by the buffer's rejection, drawn against frequency under Curves. The buffer alone, with its input held, the line switch in hold on its inner node and the supply as the ac source, rejects the supply by at least 23.36 dB (sf) to 24.23 dB (tt) from 10 Hz to 1 MHz at outputs of 0.3, 0.9 and 1.4 V, with the 20 pF line and with the inner node alone (project row supply_rejection, at least 20 dB), so 10 mV of ripple moves a pin by at most about 0.68 mV. The drawn core's gate_p wiring to nets other than vdd costs about 1.5 dB of it (24.84 dB at sf without those couplings, design-time run). The least rejection lies at the top of the band, where the soft path's dummy on the inner side couples the inner node to a gate line at vdd (failure note on the inner node following the supply through the soft path). The ramp and the comparator are not yet designed for ripple. In held-out whole-circuit refresh runs of the design review at tt, made before the buffer's rejection rose from 22 to 27 dB, 10 mV of ripple on both supplies at 28.7 or 287 kHz scattered the readings by about 1 mV and left every cell within 0.74 mV of its level after four frames, within the specification's 2.5 mV, while 30 mV left cells 3.0 to 4.2 mV off. Keep the supply ripple below 10 mV. No run with ripple has been made here.

## Power-up

At power-up the stores sit near 0 V or anywhere up to vdd. A cell below level 0, including one whose comparator is already high when the ramp is released, counts as below code 0 and is pulsed up once a frame. A cell above level 31 counts as above code 31 (or as a timeout) and is pulsed down once a frame. The powerup bench of the CI run started stores at 0 V, at 0.20 V, above level 31 and 50 mV below vdd at every corner, and every cell was pulsed toward the level range in every frame.

From discharged stores, `make discharged` (benches/discharged.toml, outside CI) ramps the supply from 0 V to the corner's vdd in 50 us with every store at 0 V. The ramp lifts the stores to 112 to 144 mV, and some 30 us after it they fall back to 54 to 58 mV. The pulses then move them by under 0.2 mV until the pumps come up, 0.6 to 0.9 ms after the ramp, and from there each store rises by one step a frame. One cell took one step down during the ramp at tt and at ss.

| corner | stores once the pumps work | rise a frame | time to level 0 | supply current below level 0 | supply current on the levels |
|---|---|---|---|---|---|
| tt | 57.5 to 57.7 mV | 1.04 mV | 48 ms | 2.89 uA | 3.42 uA |
| ss | 56.3 to 56.8 mV | 0.90 mV | 56 ms | 2.69 uA | 3.26 uA |
| ff | 56.9 to 57.0 mV | 1.17 mV | 42 ms | 3.86 uA | 4.34 uA |
| sf | 54.4 to 54.9 mV | 0.99 mV | 51 ms | 2.74 uA | 3.28 uA |
| fs | 58.0 to 58.1 mV | 1.01 mV | 50 ms | 2.87 uA | 3.43 uA |

These are design-time runs of the sources of commit 005e67e, five frames after the ramp with the time to level 0 extrapolated at the last frame's pace; the currents include the reference and are the means of the last two frames, after the lines are on. Below level 0 the memory draws less than on its levels, so power-up stays within the rated power. A store at 0 V on a steady supply rises far more slowly at first (0.45, 0.20 and 0.10 mV in its first frames at tt), because the idle nfet's source, the inner node, then sits at its active bias and pulls the store back toward the buffer's output; at that pace level 0 would take over 0.5 s. A write from a discharged store reads its cell as below code 0, so it never matches early and drives 80-clock writing pulses upward: from 0 V on a steady supply the first three pulses lose part of their charge, every later one moves the store by 8.9 to 11.7 mV, and level 0 comes after 27 to 35 pulses, about 4 to 5 ms, far inside the 400-pulse limit.

Near vdd the idle pump pfet is nearly on and opposes the `dec` nfet, so a store left near vdd comes down by only 0.85 to 0.94 mV a pulse. A store 50 mV below vdd reaches code 31 within about 60 ms at tt, 90 ms at ff and 22 ms at 1.62 V, as the bench guide works out from these moves. A write to code 31 from near vdd ends in `wr_done` (logic bench case write_from_vdd).

## Level range after trim

After trim the 32 levels lie from 294.8 to 297.1 mV (level 0) to 1454 to 1459 mV (level 31) over the five corners, with Δ of 37.39 to 37.49 mV. Over the mismatch samples of the levels bench, level 0 lies from 285.3 to 304.4 mV, and Δ from 37.40 to 37.62 mV at ss, sf and fs (37.20 to 37.75 mV at ss and ff at a trim found at 1.8 V and 27 C, bench guide, One trim). The comparator's delay and offset move every level of a part alike, so level 0 lies a comparator delay (about 8 mV of ramp) below its clock-edge voltage.

## Ramp trim

The pins `trim6` to `trim0` set the ramp's charging current. The two upper bits switch three equal units through a thermometer decode inside the ramp, and the five lower bits drive an M-2M ladder, so the current rises at every code. On the drawn ramp, with the ramp held at 0.9 V, code 64 gives 36.62 to 37.10 nA over the corners (36.86 nA at tt), codes 0 and 127 give 0.668 to 0.679 and 1.315 to 1.330 times that over the corners and the mismatch samples, and no code gives less current than the code below it in any of the 55 draws (trim bench of the ramp's configuration).

| step, in mean steps (I127 − I0)/127 | corners | mismatch, ten samples a corner |
|---|---|---|
| at the units' carries (codes 31 to 32, 63 to 64, 95 to 96) | 0.57 to 0.70 | 0.29 to 1.09 |
| at bit 4's carries (15 to 16, 47 to 48, 79 to 80, 111 to 112) | 0.84 to 0.94 | 0.69 to 1.05 |
| at bit 3's carries | 0.74 to 0.83 | 0.66 to 0.97 |
| at bit 2's carries | 0.90 to 0.95 | 0.86 to 1.02 |
| at bit 1's and bit 0's steps | 1.01 to 1.09 | 0.99 to 1.10 |

The code that gives Δ = 37.5 mV lies from 41 (ff) to 85 (ss) on the drawn ramp at the five corners, in the ramp configuration's levels bench and in the memory's, and from 38 to 89 over the memory's mismatch samples. Every one of these lies inside the 0 to 127 range.

![Ramp current against trim code](trim.png)

## Sequencer

A frame has one slot of 50 clocks a cell. In a refresh slot the sequencer drives the cell's controls as follows.

| slot clock | action |
|---|---|
| 0 | every `sel` low, `ramp_reset` high, `line_on` and `line_soft` of the slot's cell low (hold) |
| 1 | `sel` of the slot's cell high |
| 5, rising edge | `cmp` sampled, `ramp_reset` low, and the ramp rises by one level a clock |
| first rising `cmp` | `q` takes the level of `clk`, and the count of falling clock edges since clock 5 gives the code |
| 46 | `sel` low, `line_on` (or `line_soft` while the line comes up) of the cell back high, decision, and an `inc` or `dec` pulse of 8 clocks (clocks 46 to 53) unless `refresh_en` is low |
| 47 | `ramp_reset` high; the line of the previous slot's cell closes one step (off to rising, rising to on) if its synchronised `line_en` is high |

`sel` therefore falls one clock before `ramp_reset` rises in every slot. `line_en` passes two synchroniser stages. A falling `line_en` opens the line and clamps its pin on the third clock edge after the fall, at any slot clock, in refresh and in write. A line closes only at slot clock 47 of a refresh slot of the next cell, one step at a time: its soft path closes within a frame and three clocks of the rising edge, and its switch one frame later. Write mode closes no line, and a closing waits for the next refresh frame. Reset leaves every line off (`line_clamp` high, `line_on` and `line_soft` low), the first frame after reset brings up the lines whose `line_en` is high, and the second closes their switches.

Write mode gives the slots to one cell. A write starts at the end of a refresh frame and alternates a measuring slot, as above without a pulse, with a writing pulse of 80 clocks (ten steps) toward `wr_code`, with every `sel` low and the ramp at rest. From the first measuring slot that reads `wr_code`, four settling pulses of 64, 48, 32 and 16 clocks (8, 6, 4 and 2 steps) follow, each toward the level as the `q` of the measuring slot before it says, and `wr_done` rises after the last. Eight steps at 2 mV stay inside half the smallest trimmed level spacing, so no settling pulse leaves the code at any step of the specification. A write whose first measuring slot already reads `wr_code` reads it again in the next slot and raises `wr_done` with no pulse only if that slot agrees, so a write to the code that a cell holds ends 96 us after the write begins. If the second slot reads another code, the write goes on from that reading with writing pulses toward `wr_code`. After 400 writing pulses the write ends with `wr_error`. A write step runs only while the next refresh frame can still start within 2 ms of the last, and otherwise yields to a whole frame. A measuring slot that follows a closing of its own cell's line is repeated, and counts neither as a reading nor toward the 400 pulses. An opening spoils no measurement, because the line is already open through its own cell's measuring slot.

`wr_busy` is high from the clock that latches a request to the end of the last write. One request can wait while a write runs. A further request while one is waiting is refused, the waiting request is kept unchanged, and `wr_refused` stays high until the next request that is accepted.

The four-cell sequencer, routed by the stock OpenROAD flow on sky130hd, has 9366.5 µm² of standard cells. Two clock gates (the kit's sky130_fd_sc_hd__dlclkp_1) clock the slot state and the registered controls only where they can change, and the codes, the write state, the waiting request and the line states only at decisions, requests, frame ends, in write mode and where a line output moves. In a recording of normal refresh on the routed netlist the gates passed 20% and 4% of the clock edges, and the flow's estimate from that recording is 2.82 uW at 1 MHz. Its worst setup slack is 93.02 ns and its worst hold slack 0.156 ns over the slow and fast corners with a 5% derate, and detailed routing leaves no violation.

## Power

| part | condition | power | run |
|---|---|---|---|
| analog top, refresh bench's five frames, every line's switch-on included, reference included | tt | 6.31 uW | CI run of commit 2546c54 |
| analog top, refresh running once the lines are on (the bench's last two frames) | tt | 6.14 uW | the same run's waveform |
| sequencer at 1 MHz, normal refresh | typical | 2.82 uW | CI run of commit 2546c54 |
| whole IP, five frames with the switch-ons | tt | 9.13 uW | sum |
| whole IP, refresh running | tt | 8.96 uW | sum |

The whole IP stays within 10 uW at tt over the refresh bench's five frames, so a tenth of the specification's 11 uW is left for the lines' switching. The analog top drew 5.41 (ss) to 8.80 uW (ff) over those frames in the same run, largest at ff, where vdd is 1.98 V. The first frame, in which the four lines come up through their soft paths onto pins at 0 V, drew 6.71 uW at tt against 6.14 uW for a steady frame, about 28 pJ a switch-on, where it drew 15.9 uW when the lines closed straight onto their pins (CI run of commit 65469d3). A line switched on every 400 us adds at most 0.15 uW at tt (see Bias line). The two 50 nA legs that give the comparator its own bias lines account for 0.18 uW. The sequencer's estimate is made at the typical corner only.

## Layout

| block | area | wiring capacitance |
|---|---|---|
| storage_cell | 643.67 µm² | 121.4 fF |
| mux | 58.99 µm² | 20.5 fF |
| comparator | 2009.7 µm² | 436.0 fF |
| line_switch | 459.14 µm² | 84.8 fF |
| park | 34.42 µm² | 8.3 fF |
| bias | 16655 µm² | 1855.0 fF |
| buffer_core | 18202 µm² | 1410.5 fF |
| ramp | 21045 µm² | 1321 fF |

The memory has four storage cells, four buffer cores, four line switches, one mux, one park, one comparator, one ramp and one bias generator, every block drawn, 116 823 µm² in all before placement (areas and wiring from the CI run of commit b96c310). Each drawn block passes DRC and LVS in its own configuration. Every bench of the memory simulates every block extracted (capacitance only). Most of the bias generator's wiring capacitance lies on the pump gate lines and the bias lines, which carry their decoupling MIMs to their rails, and on vdd to vss. The extraction carries neither a gradient nor the distances of a gate to its diffusion edges, so the matching of a drawn row changes no simulated figure and is judged by reading the drawing: the comparator's by its layout test, the others by their files and views.

![Storage cell](storage_cell_layout.png)

![Comparator](comparator_layout.png)

![Mux](mux_layout.png)

![Line switch](line_switch_layout.png)

![Park](park_layout.png)

![Bias generator](bias_layout.png)

![Buffer core](buffer_core_layout.png)

![Ramp](ramp_layout.png)

## Sixteen-cell bank

`isolevelstore16` shares one bias generator, ramp and comparator among sixteen storage cells and buffers through a sixteen-input mux of two levels of four transmission gates, and the sequencer runs with `Cells` = 16, so a frame is 800 us. The loop bench with the sixteen-input mux as load holds a phase margin of 61.4 degrees at the worst corner, the logic bench's longest gap from one refresh frame's start to the next is 1970 us with sixteen cells, and the error model gives slip of 10^-77.5 per refresh with the 800 us frame. The bank's whole circuit ran through five frames at tt for the first time on 2026-12-22, outside CI: no wrong move, and every cell within 0.358 mV of its level after four frames from ±4 mV starts, with the line switches, the park and the bias generator from their schematics (Sixteen-cell bank run, Runs, run 9).

## Known limits

- Ramp after a rest. A ramp that follows a rest (the first ramp after power-up, or a write's measuring ramp after its 80-clock pulse) runs up to 0.45 mV faster at level 0 than a ramp of a running train (fs), 0.06 to 0.39 mV at the other corners, because each ramp's reset kicks the mirror gate line and the loop that holds it recovers only in part before the next release (design-time deck of the drawn ramp's extraction, bench guide, Ramp start after the operating point). A write therefore ends up to that much off the level that refresh then holds, less than one step.
- Droop. The pump pfet's drain is drawn longer than the nfet's so that their junction leakages cancel at 70 C, which meets the stretch goal of 20 mV/s there (12.1 mV/s at sf). The cancellation is set for 70 C, where the droop rows are judged; at lower temperatures both leakages are orders of magnitude smaller. The worst mismatch sample at sf reaches 103.1 mV/s, through the buffer's offset and the idle pfet.
- Decision noise. The ramp's own current noise, 0.59 to 0.63 mV rms at level 31, is the largest part of the noise of a decision, larger than the comparator's (0.16 to 0.41 mV) and the buffer's (0.18 to 0.21 mV). Slip and write loss are computed with all three sources at twice their `.noise` estimates. The estimates leave out noise below 1 kHz, which moves a level more slowly than refresh follows it.
- Comparator. The input pairs have offsets of 2.8 mV (p) and 1.7 mV (n) at 1σ against the plan's 1.2 mV, the comparator draws 0.70 to 0.78 uA against 0.6 uA, and one mismatch sample of the levels bench had a longest delay of 484 ns against 400 ns in the CI run of commit 4494626 (in this run, whose samples are other draws, sample 5 took 406 to 422 ns at the five corners, the longest at sf). The handover between the pairs, between codes 8 and 12 at every corner since the tail is steered from `qm`, shows in the level line (see the levels plot), and every mismatch sample still keeps its levels within 4.89 mV of a line.
- One trim. A part trimmed once at 1.8 V and 27 C keeps Δ within the level-spacing limits at every corner, but its level 31 still moves by -6.47 (sf) to +4.69 (ff) mV with the supply and temperature over the corners (bench guide, One trim). The pair handover no longer follows the supply, and how the remaining move divides between the comparator's delay and the ramp has not been measured. The reference must hold within ±0.65% for Δ/4 at level 31 at the trim's own conditions.
- Recovery from near vdd. A store near vdd comes down by less than one step a pulse, so a cell left there at power-up takes up to 90 ms (ff) to reach code 31.
- Buffer offset. In ten design-time mismatch samples at each corner of the drawn buffer core, the buffer's output lay -3.58 to +2.87 mV from its store, with a sigma of 1.86 to 1.99 mV at 0.30 V and 1.01 to 1.07 mV at 0.90 and 1.46 V, against the plan's 3 mV at 3σ (bench guide, Buffer offset; signoff/pending, buffer_offset_budget). The comparator reads the buffer's output, so the offset does not move a bias line off its level; it moves the store against it, and that difference is the idle pump pfet's drain-source voltage, through which mismatch raises the droop (121.8 mV/s in the worst sample at sf).
- First frame. The refresh bench places its cells at ±4 mV, but in the first refresh frame after the operating point, at the bench's codes (0, 11, 20 and 31), a cell's reading can move from where the placement frame read it by up to 1.70 mV at fs and 1.88 mV at tt with 1.98 V and 0 C (the refresh bench's `placement_move_mv`), and by more at other codes near the pair handover (8 to 12), which the bench does not place; at ss the cell at code 11 reads 0.77 mV off from the second frame on. Every later frame moves each cell by one step, and the rows hold (refresh_error 1.05 mV at most, refresh_error_cold 0.50 mV). The model, which does not model the first frame, differs from the transistors by up to 0.76 mV (fs), within the 1 mV limit. Part of the move is the first ramp after the bench's operating point, which differs from the later ramps by up to 0.45 mV at level 0 (bench guide, Ramp start after the operating point); the rest of its cause has not been found (design review R61, R63).
- Sixteen-cell bank. Its whole-circuit run is a make target outside CI, recorded in the sixteen-cell bank's run record. It has run through five frames once, before the line switches, the park and the bias generator were drawn.

## Source of the figures

Every figure of this datasheet comes from the run of `.ci/run` in a fresh clone of commit b96c310 on 2026-12-23 (its spec folders, build/signoff/isolevelstore/spec and build/signoff/ramp/spec), unless its line says otherwise; lines marked with the CI run of commit 2546c54 were not read again from the later run, and come from the buffer from its schematic and the ramp before its units. The run of commit b96c310 ended in SIGNOFF PASS for the memory and for the eight drawn blocks' configurations. Lines marked extracted simulate the storage cell, the mux, the comparator, the line switches, the park, the bias generator, the buffer cores and the ramp from their extracted layouts, and lines marked ramp configuration the drawn ramp extracted with the bias generator from its schematic. The comparator, the bias generator and the buffer core were simulated from their extraction with their parallel fingers merged, and the ramp with its static couplings split to vss (bench guide, Reduced extraction). Lines marked model come from the error model of that run's model and refresh benches, and lines marked estimate from `.noise`, whose figures for a clocked circuit are estimates.
