# Sequencer flow

The four-cell sequencer (rtl/sequencer.sv) goes through the stock OpenROAD flow on sky130hd with config.mk and sequencer.sdc. You run it with `make flow`, which works in build/flow, or through the flow bench, which works in its own run folder. run.sh runs the flow from synthesis to the final report, simulates the routed netlist in normal refresh, and then runs report.tcl, which times the routed design at the slow and fast corners and estimates its power at the typical corner.

## Clock gating

The sequencer's registers sit on three clocks. The slot counter, the ramp window, the request edge detector, the falling-edge count and the line synchronisers see every edge of `clk`. Two clock gates (`OPENROAD_CLKGATE`, which the platform's map file turns into sky130_fd_sc_hd__dlclkp_1 because config.mk defines OPENROAD_CLKGATE) feed the other two. The slot gate passes an edge only where the slot state, the pump pulse or a registered analog control can change. The hold gate passes an edge only at a decision, a write request, the end of a frame, in write mode or where a line output or line state moves, so the codes, the write state, the waiting request and the line states see two edges a slot in refresh, at the start of the cell's hold and at the decision, which also ends the hold. An opening after a falling `line_en` is such a move, so it gets its edge at any slot clock. rtl/clock_gate.sv is a behavioural model of the gate for Icarus and is not one of the flow's VERILOG_FILES.

## Power estimate

OpenSTA's default activities cannot show the gating, because every clock net, a gated one included, is counted at the full rate of its clock. The flow therefore simulates the routed netlist (results/.../6_final.v) in Icarus with the kit's functional cell models, the bench's stand-in cells and quantizer (rtl/bench/stand_in.sv) and activity.sv. The simulation resets, waits two frames with every `line_en` high, in which every line rises and comes on, and records ten frames of refresh (2 ms) as refresh.vcd in the reports folder. It fails if a line is not on when the recording begins. Inputs are static during the recording, `line_soft` stays low, and no write runs. report.tcl reads the recording with `read_vcd` and requires every pin to be annotated from it, except the pins of antenna diodes, which the simulation netlist leaves out and which have no power of their own. `power_uw` is the total that `report_power` then gives at the typical corner (tt, 25 C, 1.80 V), with `cmp` counted as a clock of two edges a slot.

The report also prints the power with the default activities (every data input at 0.02 a clock, every clock net at full rate) and the share of clock edges that each gate passes in the recording, so you can see that the estimate follows the gating.

| figure | what it is |
|---|---|
| setup_slack_ns, hold_slack_ns | worst of the slow (ss, 100 C, 1.60 V) and fast (ff, −40 C, 1.95 V) corners, with the SDC's 5% derates, on the routed design and its extracted parasitics |
| route_violations | what detailed routing leaves |
| cell_area_um2 | every standard cell except fill and well taps |
| power_uw | typical corner at 1 MHz, from the recording of normal refresh |
