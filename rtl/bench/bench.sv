// Self-checking sequencer testbench
`timescale 1ns / 1ps

module bench;

    parameter int Cells = 4;
    parameter int Seed = 20240611;
    parameter int RandomEvents = 200;
    localparam int AddressBits = $clog2(Cells);
    localparam real SlotUs = 50.0;
    localparam real FrameUs = SlotUs * Cells;
    localparam real BoundUs = 2000.0;

    // Inputs, changed 200 ns after a rising clock edge
    logic                   clk = 1'b0;
    logic                   rst_n = 1'b1;
    logic                   refresh_en = 1'b1;
    logic                   wr_en = 1'b0;
    logic [AddressBits-1:0] wr_addr = '0;
    logic [4:0]             wr_code = '0;
    logic [AddressBits-1:0] rd_addr = '0;
    logic [Cells-1:0]       line_en = '0;
    wire                    cmp;

    always #500 clk = ~clk;

    // Sequencer under test
    wire [Cells-1:0] sel, inc, dec, line_on, line_clamp, line_soft;
    wire             ramp_reset, wr_done, wr_error, wr_busy, wr_refused, frame;
    wire [4:0]       rd_code;

    sequencer #(.Cells(Cells)) dut (
        .clk, .rst_n, .cmp, .refresh_en, .wr_en, .wr_addr, .wr_code, .rd_addr, .line_en,
        .sel, .ramp_reset, .inc, .dec, .line_on, .line_clamp, .line_soft, .rd_code, .wr_done,
        .wr_error, .wr_busy, .wr_refused, .frame
    );

    // Reference model on the same inputs
    wire [Cells-1:0] model_sel, model_inc, model_dec, model_line_on, model_line_clamp, model_line_soft;
    wire             model_ramp_reset, model_wr_done, model_wr_error, model_wr_busy;
    wire             model_wr_refused, model_frame;
    wire [4:0]       model_rd_code;

    reference #(.Cells(Cells)) model (
        .clk, .rst_n, .cmp, .refresh_en, .wr_en, .wr_addr, .wr_code, .rd_addr, .line_en,
        .sel(model_sel), .ramp_reset(model_ramp_reset), .inc(model_inc), .dec(model_dec),
        .line_on(model_line_on), .line_clamp(model_line_clamp), .line_soft(model_line_soft),
        .rd_code(model_rd_code), .wr_done(model_wr_done), .wr_error(model_wr_error), .wr_busy(model_wr_busy),
        .wr_refused(model_wr_refused), .frame(model_frame)
    );

    // Cells and quantizer, driven by the sequencer under test
    stand_in #(.Cells(Cells)) cells (.clk, .sel, .ramp_reset, .inc, .dec, .line_clamp, .line_soft, .line_on, .cmp);

    // Case bookkeeping
    string case_name;
    int    mismatches = 0;
    int    failed_checks = 0;
    int    case_mismatches;
    int    case_failures;
    int    case_resets;
    int    case_openings;
    real   case_longest_opening_ns;
    int    case_samples;
    int    case_clamped_closed;
    int    case_both_closed;
    logic  comparing = 1'b0;

    // Start each case from reset, so that a mismatch in one case does not run on into the next
    task automatic start_case(string name);
        case_name       = name;
        case_mismatches = 0;
        case_failures   = 0;
        case_resets     = 0;
        case_openings   = 0;
        case_longest_opening_ns = 0.0;
        case_samples            = 0;
        case_clamped_closed     = 0;
        case_both_closed        = 0;
        $display("case %s", name);
        @(posedge clk);
        #200;
        rst_n = 1'b0;
        clocks(2);
        rst_n     = 1'b1;
        comparing = 1'b1;
        clocks(1);
    endtask

    // Report the switch rules, which compare checks at every sample
    task automatic report_switches();
        $display("  %0d samples: %0d with a switch closed and the pin clamped, %0d with both switches closed",
                 case_samples, case_clamped_closed, case_both_closed);
    endtask

    task automatic end_case();
        comparing = 1'b0;
        $display("  %0d ramp resets, each one clock after its select fell", case_resets);
        if (case_mismatches == 0 && case_failures == 0)
            $display("case %s: pass", case_name);
        else
            $display("case %s: FAIL (%0d mismatches, %0d failed checks)",
                     case_name, case_mismatches, case_failures);
    endtask

    task automatic check(logic ok, string what);
        if (ok !== 1'b1) begin
            failed_checks++;
            case_failures++;
            $display("  failed: %s at %0.1f us", what, $realtime / 1000.0);
        end
    endtask

    // Compare with the reference model twice a clock
    wire [6 * Cells + 10:0] outputs = {sel, ramp_reset, inc, dec, line_on, line_clamp, line_soft, rd_code,
                                       wr_done, wr_error, wr_busy, wr_refused, frame};
    wire [6 * Cells + 10:0] expected = {model_sel, model_ramp_reset, model_inc, model_dec, model_line_on,
                                        model_line_clamp, model_line_soft, model_rd_code, model_wr_done,
                                        model_wr_error, model_wr_busy, model_wr_refused, model_frame};

    task automatic compare();
        if (!comparing)
            return;
        case_samples++;
        if (outputs !== expected) begin
            mismatches++;
            case_mismatches++;
            if (case_mismatches <= 4)
                $display("  mismatch at %0.1f us: sel %b/%b ramp_reset %b/%b inc %b/%b dec %b/%b line_on %b/%b line_clamp %b/%b line_soft %b/%b rd_code %0d/%0d done %b/%b error %b/%b busy %b/%b refused %b/%b frame %b/%b",
                         $realtime / 1000.0, sel, model_sel, ramp_reset, model_ramp_reset, inc, model_inc,
                         dec, model_dec, line_on, model_line_on, line_clamp, model_line_clamp, line_soft,
                         model_line_soft, rd_code, model_rd_code, wr_done, model_wr_done, wr_error,
                         model_wr_error, wr_busy, model_wr_busy, wr_refused, model_wr_refused, frame, model_frame);
        end

        // Rules that hold whatever the model says
        if (^outputs === 1'bx)
            check(1'b0, $sformatf("unknown output %b", outputs));
        if ($countones(sel) > 1)
            check(1'b0, $sformatf("more than one select %b", sel));
        if ((inc & dec) != '0)
            check(1'b0, $sformatf("inc and dec together %b", inc & dec));
        if (!ramp_reset && sel != '0 && (inc != '0 || dec != '0))
            check(1'b0, "pump pulse in a measuring window");
        if (((line_on | line_soft) & sel) != '0)
            check(1'b0, $sformatf("line_on %b or line_soft %b high while its cell is selected %b",
                                  line_on, line_soft, sel));
        if (((line_on | line_soft) & line_clamp) != '0) begin
            check(1'b0, $sformatf("line_on %b or line_soft %b high with line_clamp %b", line_on, line_soft,
                                  line_clamp));
            case_clamped_closed++;
        end
        if ((line_on & line_soft) != '0) begin
            check(1'b0, $sformatf("line_on %b and line_soft %b both high", line_on, line_soft));
            case_both_closed++;
        end
    endtask

    // Line states as the outputs show them, read 50 ns after each change
    // A cell in its hold shows neither switch closed and keeps its state. A line closes
    // one step at a time (off to rising, rising to on), only at clock 47 of a refresh
    // slot of the next cell, and comes on in the refresh frame after the one in which
    // it began rising. It opens two to three clocks after its line_en fell. Refresh
    // slots follow the frame pulse in cell order, so the clock of each is known from
    // the last rise of frame.
    localparam int LineOff = 0;
    localparam int LineRising = 1;
    localparam int LineOn = 2;

    realtime frame_rose_at = 0;
    int      frames_seen = 0;
    int      line_state [Cells];
    realtime line_rising_at [Cells];
    realtime line_on_at [Cells];
    int      line_rising_frame [Cells];
    realtime line_en_fell_at [Cells];

    initial
        for (int index = 0; index < Cells; index++) begin
            line_state[index]      = LineOff;
            line_rising_at[index]  = 0;
            line_on_at[index]      = 0;
            line_en_fell_at[index] = 0;
        end

    always @(posedge frame) begin
        frame_rose_at = $realtime;
        frames_seen++;
    end

    function automatic int shown_state(int index);
        if (line_clamp[index] === 1'b1)
            return LineOff;
        if (line_on[index] === 1'b1)
            return LineOn;
        if (line_soft[index] === 1'b1)
            return LineRising;
        return line_state[index];
    endfunction

    always @(line_clamp, line_soft, line_on) begin
        int      shown;
        realtime edge_at;
        real     after_frame;
        real     opening_ns;

        #50;
        edge_at = $realtime - 50.0;
        for (int index = 0; index < Cells; index++) begin
            shown       = shown_state(index);
            after_frame = edge_at - frame_rose_at;
            if (comparing && rst_n === 1'b1 && shown != line_state[index]) begin
                if (shown == LineOff) begin
                    opening_ns = edge_at - line_en_fell_at[index];
                    case_openings++;
                    if (opening_ns > case_longest_opening_ns)
                        case_longest_opening_ns = opening_ns;
                    check(opening_ns > 2000.0 && opening_ns <= 3000.0,
                          $sformatf("line %0d opened %0.1f clocks after its line_en fell", index, opening_ns / 1000.0));
                end else if (shown != line_state[index] + 1
                             || after_frame != 1000.0 * (50 * ((index + 1) % Cells) + 47)) begin
                    check(1'b0, $sformatf("line %0d went from state %0d to %0d %0.1f clocks after the frame pulse, not one step at clock 47 of the refresh slot of cell %0d",
                                          index, line_state[index], shown, after_frame / 1000.0, (index + 1) % Cells));
                end else if (shown == LineRising) begin
                    line_rising_at[index]    = edge_at;
                    line_rising_frame[index] = frames_seen;
                end else begin
                    line_on_at[index] = edge_at;
                    check(frames_seen == line_rising_frame[index] + 1,
                          $sformatf("line %0d came on %0d frames after it began rising", index,
                                    frames_seen - line_rising_frame[index]));
                end
            end
            line_state[index] = (rst_n === 1'b1) ? shown : LineOff;
        end
    end

    // Open every line at reset, between clock edges too
    always @(negedge rst_n)
        for (int index = 0; index < Cells; index++)
            line_state[index] = LineOff;

    // Check that a falling line_en opens its line within three clocks, at any clock and in any mode
    for (genvar index = 0; index < Cells; index++) begin : opening
        always @(negedge line_en[index]) begin
            line_en_fell_at[index] = $realtime;
            #3000;
            if (comparing && rst_n === 1'b1 && line_en[index] === 1'b0)
                check(line_clamp[index] === 1'b1 && line_soft[index] === 1'b0 && line_on[index] === 1'b0,
                      $sformatf("line %0d not open and clamped three clocks after its line_en fell", index));
        end
    end

    // Select before ramp reset
    // The select must fall one clock before every ramp reset, and the ramp must
    // still be released when it falls.
    realtime select_fell_at = 0;
    logic    selected = 1'b0;

    always @(sel) begin
        if (selected && sel == '0) begin
            select_fell_at = $realtime;
            #1;
            if (comparing && rst_n === 1'b1)
                check(ramp_reset === 1'b0, "select fell with the ramp already reset");
        end
        selected = sel != '0;
    end

    always @(posedge ramp_reset) begin
        real gap_ns;

        gap_ns = $realtime - select_fell_at;
        #1;
        if (comparing && rst_n === 1'b1) begin
            check(sel == '0, "ramp reset with a cell selected");
            check(gap_ns > 999.0 && gap_ns < 1001.0,
                  $sformatf("ramp reset %0.1f ns after the select fell, not one clock", gap_ns));
            case_resets++;
        end
    end

    always @(posedge clk) begin
        #100 compare();
        #500 compare();
    end

    // Pump pulses of each cell, by length and direction
    int  refresh_ups [Cells];
    int  refresh_downs [Cells];
    int  write_ups [Cells];
    int  write_downs [Cells];
    int  other_pulses [Cells];
    int  pulse_starts [Cells];
    int  run_length [Cells];
    logic run_up [Cells];
    real run_start [Cells];
    real write_starts [$];
    real write_ends [$];
    logic write_directions [$];
    int write_lengths [$];

    task automatic clear_pulses();
        for (int index = 0; index < Cells; index++) begin
            refresh_ups[index]   = 0;
            refresh_downs[index] = 0;
            write_ups[index]     = 0;
            write_downs[index]   = 0;
            other_pulses[index]  = 0;
        end
        write_starts.delete();
        write_ends.delete();
        write_directions.delete();
        write_lengths.delete();
    endtask

    function automatic int write_pulses(int index);
        return write_ups[index] + write_downs[index];
    endfunction

    always @(posedge clk) begin
        #300;
        for (int index = 0; index < Cells; index++) begin
            if (inc[index] === 1'b1 || dec[index] === 1'b1) begin
                if (run_length[index] == 0) begin
                    run_up[index]    = inc[index] === 1'b1;
                    run_start[index] = cells.volts[index];
                    pulse_starts[index]++;
                end
                run_length[index]++;
                if (comparing && run_length[index] > 8 && sel != '0)
                    check(1'b0, $sformatf("cell selected during a writing pulse of cell %0d", index));
            end else if (run_length[index] > 0) begin
                if (run_length[index] == 8 && run_up[index])
                    refresh_ups[index]++;
                else if (run_length[index] == 8)
                    refresh_downs[index]++;
                else if (run_length[index] == 80 || run_length[index] == 64 || run_length[index] == 48
                         || run_length[index] == 32 || run_length[index] == 16) begin
                    if (run_up[index])
                        write_ups[index]++;
                    else
                        write_downs[index]++;
                    write_starts.push_back(run_start[index]);
                    write_ends.push_back(cells.volts[index]);
                    write_directions.push_back(run_up[index]);
                    write_lengths.push_back(run_length[index]);
                end else
                    other_pulses[index]++;
                run_length[index] = 0;
            end
        end
    end

    // Time from one refresh frame's start to the next
    realtime last_frame = 0;
    real     longest_gap_us = 0.0;
    real     case_gap_us = 0.0;

    always @(posedge frame) begin
        if ($realtime - last_frame > 1000.0 * longest_gap_us)
            longest_gap_us = ($realtime - last_frame) / 1000.0;
        if ($realtime - last_frame > 1000.0 * case_gap_us)
            case_gap_us = ($realtime - last_frame) / 1000.0;
        last_frame = $realtime;
    end

    always @(posedge rst_n) last_frame = $realtime;

    // Time between the refresh slots of a cell that no write in the case touches
    realtime last_watched = 0;
    real     watched_gap_us = 0.0;

    always @(posedge sel[Cells - 1]) begin
        if (last_watched > 0 && $realtime - last_watched > 1000.0 * watched_gap_us)
            watched_gap_us = ($realtime - last_watched) / 1000.0;
        last_watched = $realtime;
    end

    // Waiting
    task automatic clocks(int count);
        repeat (count) @(posedge clk);
        #200;
    endtask

    task automatic frames(int count);
        clocks(count * 50 * Cells);
    endtask

    function automatic real level(real code);
        return cells.level_volts(code);
    endfunction

    // Put a cell at a voltage just before its next refresh slot
    task automatic place_before_slot(int index, real volts);
        @(posedge sel[(index + Cells - 1) % Cells]);
        #200;
        cells.set_cell(index, volts);
    endtask

    // Refresh slot of one cell: code read and pulses after it
    logic cmp_at_release;

    task automatic refresh_slot(int index, real volts, output int code, output int ups, output int downs);
        rd_addr = index;
        clear_pulses();
        place_before_slot(index, volts);
        @(posedge sel[index]);
        @(negedge ramp_reset);
        cmp_at_release = cmp;
        @(posedge ramp_reset);
        clocks(12);
        code  = rd_code;
        ups   = refresh_ups[index];
        downs = refresh_downs[index];
    endtask

    // Write request, latched on the next rising clock edge
    task automatic request_write(int index, int code);
        @(posedge clk);
        #200;
        wr_addr = index;
        wr_code = code;
        wr_en   = 1'b1;
        clocks(2);
        wr_en   = 1'b0;
    endtask

    // Wait for the end of the write in progress
    task automatic await_write(output logic done, output logic error, output real took_ms);
        realtime started;

        started = $realtime;
        done    = 1'b0;
        error   = 1'b0;
        fork
            @(posedge wr_done) done = 1'b1;
            @(posedge wr_error) error = 1'b1;
            #300_000_000;
        join_any
        disable fork;
        took_ms = ($realtime - started) / 1.0e6;
        clocks(2);
    endtask

    task automatic write(int index, int code, output logic done, output logic error, output real took_ms);
        request_write(index, code);
        await_write(done, error, took_ms);
    endtask

    task automatic set_steps(int index, real volts);
        cells.step_up[index]   = volts;
        cells.step_down[index] = volts;
    endtask

    // Comparator edges at chosen slot clocks, and none
    task automatic comparator_edges();
        int  code, ups, downs;
        real edge_clocks [8] = '{12.2, 20.3, 20.7, 44.2, 44.6, 45.3, 45.8, 0.0};
        int  codes [8] = '{0, 7, 8, 31, 31, 31, 31, 31};
        logic upward [8] = '{1'b1, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0};
        int  probe;

        start_case("comparator_edges");
        probe = Cells - 3;
        for (int index = 0; index < 8; index++) begin
            refresh_slot(probe, (edge_clocks[index] > 0.0) ? cells.edge_volts(edge_clocks[index]) : 1.65,
                         code, ups, downs);
            if (edge_clocks[index] > 0.0)
                $display("  edge at slot clock %0.1f: code %0d, %0d up and %0d down pulses",
                         edge_clocks[index], code, ups, downs);
            else
                $display("  no edge: code %0d, %0d up and %0d down pulses", code, ups, downs);
            check(code == codes[index], $sformatf("code %0d, expected %0d", code, codes[index]));
            check(ups == (upward[index] ? 1 : 0) && downs == (upward[index] ? 0 : 1),
                  $sformatf("pulses %0d up %0d down, expected one %s", ups, downs,
                            upward[index] ? "up" : "down"));
        end
        end_case();
    endtask

    // Comparator already high when the ramp is released
    task automatic early_cmp();
        int  code, ups, downs;
        real starts [2] = '{0.0, 0.005};

        start_case("early_cmp");
        for (int index = 0; index < 2; index++) begin
            refresh_slot(1, starts[index], code, ups, downs);
            $display("  cell at %0.3f V: code %0d, %0d up and %0d down pulses", starts[index], code, ups, downs);
            check(cmp_at_release === 1'b1, "comparator not high at the release");
            check(code == 0, $sformatf("code %0d, expected 0", code));
            check(ups == 1 && downs == 0, $sformatf("pulses %0d up %0d down, expected one up", ups, downs));
        end
        end_case();
    endtask

    // From the first match four pulses of 64, 48, 32 and 16 clocks, each toward the level
    task automatic extra_pulse();
        logic done, error;
        real  took_ms;
        int   starts [2] = '{10, 20};
        int   targets [2] = '{12, 17};
        int   lengths [4] = '{64, 48, 32, 16};
        int   first;
        int   last;
        int   probe;
        real  target;
        real  half;
        real  inner;

        start_case("extra_pulse");
        probe = Cells - 2;
        for (int index = 0; index < 2; index++) begin
            cells.set_cell(probe, level(starts[index]));
            clear_pulses();
            write(probe, targets[index], done, error, took_ms);
            target = level(targets[index]);
            last   = write_starts.size() - 1;
            first  = -1;
            for (int pulse = last; pulse >= 0; pulse--)
                if (cells.code_of(write_starts[pulse]) == targets[index])
                    first = pulse;
            $display("  code %0d to %0d: %0d writing pulses, %0d from the first match, done %b, error %b, ends %0.2f mV from its level",
                     starts[index], targets[index], write_pulses(probe), last - first + 1, done, error,
                     1.0e3 * (cells.volts[probe] - target));
            check(done && !error, "write did not end in wr_done");
            check(first >= 1 && last - first == 3, "not four pulses from the first match");
            if (first >= 1 && last - first == 3) begin
                check(cells.code_of(write_starts[first - 1]) != targets[index],
                      "cell already read the target code before the pulse ahead of the first match");
                for (int pulse = first; pulse <= last; pulse++) begin
                    check(write_lengths[pulse] == lengths[pulse - first],
                          $sformatf("pulse %0d from the first match is %0d clocks long", pulse - first, write_lengths[pulse]));
                    check(write_directions[pulse] == (write_starts[pulse] < target),
                          $sformatf("pulse %0d from the first match goes away from the level", pulse - first));
                end
                for (int pulse = 0; pulse < first; pulse++)
                    check(write_directions[pulse] == (targets[index] > starts[index]),
                          $sformatf("writing pulse %0d in the wrong direction", pulse));
            end
            check(cells.code_of(cells.volts[probe]) == targets[index], "cell left off the target code");

            // Pulses of 8, 6, 4 and 2 steps toward the level leave the cell within
            // the larger of 2 steps and half a level less 20 steps of it
            half  = (level(1) - level(0)) / 2;
            inner = half - 2 * cells.step_up[probe];
            if (inner > 20 * cells.step_up[probe])
                inner = 20 * cells.step_up[probe];
            check(half - $abs(cells.volts[probe] - target) >= inner - 1.0e-6,
                  "cell ends nearer its code boundary than the settling pulses allow");
        end
        end_case();
    endtask

    // Address and code latched at the rising edge of wr_en, and a request made during a write
    task automatic write_latch();
        logic done, error;
        real  took_ms;
        int   first, second, other;
        int   done_count;

        start_case("write_latch");
        first  = 1;
        second = Cells - 2;
        other  = Cells - 1;
        cells.set_cell(first, level(4));
        cells.set_cell(second, level(25));
        cells.set_cell(other, level(9));
        clear_pulses();

        // Change address and code while wr_en is still high
        @(posedge clk);
        #200;
        wr_addr = first;
        wr_code = 8;
        wr_en   = 1'b1;
        clocks(1);
        wr_addr = other;
        wr_code = 30;
        clocks(3);
        wr_en = 1'b0;
        await_write(done, error, took_ms);
        $display("  first write: done %b after %0.2f ms, cell %0d at code %0d, cell %0d at code %0d",
                 done, took_ms, first, cells.code_of(cells.volts[first]),
                 other, cells.code_of(cells.volts[other]));
        check(done && !error, "latched write did not end in wr_done");
        check(cells.code_of(cells.volts[first]) == 8, "latched cell not at the latched code");
        check(write_pulses(other) == 0, "cell named after the latch was written");

        // Second request made during the first write
        clear_pulses();
        done_count = 0;
        request_write(first, 16);
        @(negedge wr_done);
        clocks(60);
        request_write(second, 22);
        fork
            begin
                @(posedge wr_done);
                done_count++;
                $display("  first done with cell %0d at code %0d, %0d writing pulses on cell %0d",
                         first, cells.code_of(cells.volts[first]), write_pulses(second), second);
                check(cells.code_of(cells.volts[first]) == 16, "first write not finished at its code");
                check(write_pulses(second) == 0, "second write began before the first ended");
                @(posedge wr_done);
                done_count++;
            end
            #100_000_000;
        join_any
        disable fork;
        clocks(2);
        $display("  second done with cell %0d at code %0d", second, cells.code_of(cells.volts[second]));
        check(done_count == 2, $sformatf("%0d of two writes ended in wr_done", done_count));
        check(cells.code_of(cells.volts[second]) == 22, "request made during a write not carried out");
        end_case();
    endtask

    // Write from 0 V to code 31 at the smallest step
    task automatic full_range_write();
        logic done, error;
        real  took_ms;
        int   probe;

        start_case("full_range_write");
        probe = Cells - 3;
        set_steps(probe, 0.5e-3);
        cells.set_cell(probe, 0.0);
        clear_pulses();
        write(probe, 31, done, error, took_ms);
        $display("  0 V to code 31 at 0.5 mV: %0d writing pulses, %0.2f ms, done %b, error %b, ends at %0.4f V",
                 write_pulses(probe), took_ms, done, error, cells.volts[probe]);
        check(done && !error, "write did not end in wr_done");
        check(write_pulses(probe) <= 401, "more writing pulses than the limit");
        check(cells.code_of(cells.volts[probe]) == 31, "cell not at code 31");
        set_steps(probe, 1.0e-3);
        end_case();
    endtask

    // A line raised while a long write runs
    // Both closings wait for a refresh frame's line window, so the soft path can wait
    // through one write stretch and the switch through the next. Refresh frames start
    // at most RefreshBound clocks apart, so each wait is at most that and three clocks.
    task automatic line_write_latency();
        logic    done, error;
        int      probe;
        int      line;
        real     raise_delays_us [3] = '{0.3, 60.3, 180.3};
        realtime raised_at;
        real     soft_us;
        real     on_us;
        real     longest_soft_us;
        real     longest_on_us;

        start_case("line_write_latency");
        probe           = Cells - 3;
        line            = Cells - 1;
        longest_soft_us = 0;
        longest_on_us   = 0;
        for (int round = 0; round < 3; round++) begin
            // Start a full-range write with the line off
            line_en[line] = 1'b0;
            clocks(4);
            set_steps(probe, 0.5e-3);
            cells.set_cell(probe, 0.0);
            clear_pulses();
            request_write(probe, 31);

            // Raise the line inside the write's first stretch
            @(model.write_slot_start);
            #(1000.0 * raise_delays_us[round]);
            line_rising_at[line] = 0;
            line_on_at[line]     = 0;
            line_en[line]        = 1'b1;
            raised_at            = $realtime;
            fork
                wait (line_on_at[line] != 0);
                #(1000.0 * 3.0 * 2000.0);
            join_any
            disable fork;
            soft_us = line_rising_at[line] == 0 ? -1.0 : (line_rising_at[line] - raised_at) / 1000.0;
            on_us   = line_on_at[line] == 0 ? -1.0 : (line_on_at[line] - raised_at) / 1000.0;
            if (soft_us > longest_soft_us)
                longest_soft_us = soft_us;
            if (on_us > longest_on_us)
                longest_on_us = on_us;
            $display("  line %0d raised %0.1f us into a write: soft path closed %0.1f us later, switch %0.1f us later",
                     line, raise_delays_us[round], soft_us, on_us);
            check(soft_us > 0 && soft_us <= 2003.0, "soft path not closed within a refresh gap of the raise");
            check(on_us > 0 && on_us <= 4003.0, "switch not closed within two refresh gaps of the raise");
            await_end(done, error);
            check(done && !error, "write did not end in wr_done");
        end
        $display("  longest wait in write mode: %0.1f us to the soft path, %0.1f us to the switch",
                 longest_soft_us, longest_on_us);
        set_steps(probe, 1.0e-3);
        end_case();
    endtask

    // Write to a code above the cell's ceiling, with line_en edges that spoil some of its slots
    task automatic unreachable_write();
        logic done, error;
        real  took_ms;
        int   probe;
        int   frames_after;
        int   toggles;

        start_case("unreachable_write");
        probe = Cells - 2;
        cells.ceiling[probe] = 1.2;
        cells.set_cell(probe, level(10));
        clear_pulses();
        toggles = 0;
        request_write(probe, 31);
        fork
            await_write(done, error, took_ms);
            repeat (10) begin
                clocks(2900);
                line_en[probe] = !line_en[probe];
                toggles++;
            end
        join
        $display("  code 10 to 31 under a 1.2 V ceiling with %0d line_en edges: %0d writing pulses, %0.2f ms, done %b, error %b",
                 toggles, write_pulses(probe), took_ms, done, error);
        check(error && !done, "write did not end in wr_error");
        check(write_pulses(probe) == 400, $sformatf("%0d writing pulses, expected 400", write_pulses(probe)));

        // Refresh resumes
        clear_pulses();
        frames_after = 0;
        fork
            repeat (3) begin
                @(posedge frame);
                frames_after++;
            end
            #(3.0 * 1000.0 * FrameUs + 1000.0);
        join_any
        disable fork;
        check(frames_after == 3 && write_pulses(probe) == 0 && refresh_downs[probe] + refresh_ups[probe] >= 2,
              "refresh did not resume after wr_error");
        cells.ceiling[probe] = 1.8;
        end_case();
    endtask

    // Back-to-back writes with the longest refresh gap
    task automatic refresh_gap();
        logic done, error;
        real  took_ms;
        int   targets [4] = '{31, 0, 25, 3};
        int   starts [4] = '{0, 31, 5, 31};
        int   written [4];
        int   done_count;

        start_case("refresh_gap");
        written = '{0, 1, 2, 0};
        for (int index = 0; index < 3; index++)
            cells.set_cell(written[index], level(starts[index]));
        clear_pulses();
        case_gap_us    = 0.0;
        watched_gap_us = 0.0;
        last_watched   = 0;
        done_count     = 0;

        // Raise wr_en again at each wr_done
        for (int index = 0; index < 4; index++) begin
            write(written[index], targets[index], done, error, took_ms);
            if (done)
                done_count++;
            $display("  cell %0d from code %0d to %0d: done %b, error %b, %0.2f ms, ends at code %0d",
                     written[index], starts[index], targets[index], done, error, took_ms,
                     cells.code_of(cells.volts[written[index]]));
            check(cells.code_of(cells.volts[written[index]]) == targets[index], "cell not at its code");
        end
        frames(1);
        $display("  longest gap from one frame's start to the next: %0.1f us", case_gap_us);
        $display("  longest gap between the slots of cell %0d: %0.1f us", Cells - 1, watched_gap_us);
        $display("  refresh gap for %0d cells: %0.1f us", Cells, case_gap_us);
        check(done_count == 4, $sformatf("%0d of 4 writes ended in wr_done", done_count));
        check(case_gap_us <= BoundUs, "refresh frames more than 2 ms apart");
        check(watched_gap_us <= BoundUs, "a cell's slots more than 2 ms apart");
        check(case_gap_us > FrameUs, "no write step between frames");
        end_case();
    endtask

    // Same code twice, and end codes from outside the code range
    task automatic same_code();
        logic done, error;
        real  took_ms;
        int   probe;
        real  outside [4];
        int   outside_codes [4] = '{0, 0, 31, 31};
        string outside_names [4] = '{"0 V", "slot clock 12.2", "slot clock 44.6", "1.6 V"};

        start_case("same_code");
        probe = Cells - 3;

        // Write, then write the same code again
        for (int code = 14; code <= 31; code += 17) begin
            cells.set_cell(probe, level(code - 2));
            write(probe, code, done, error, took_ms);
            check(done && !error && cells.code_of(cells.volts[probe]) == code,
                  $sformatf("first write of code %0d failed", code));
            clear_pulses();
            write(probe, code, done, error, took_ms);
            $display("  code %0d written twice: second write done %b with %0d writing pulses",
                     code, done, write_pulses(probe));
            check(done && !error, "second write did not end in wr_done");
            check(write_pulses(probe) == 0, "second write pulsed the cell");
        end

        // Cells on their level, a little to either side
        for (int side = -1; side <= 1; side += 2) begin
            cells.set_cell(probe, level(side > 0 ? 31 : 0) + side * 0.003);
            clear_pulses();
            write(probe, side > 0 ? 31 : 0, done, error, took_ms);
            $display("  code %0d on a cell %0d mV off its level: done %b with %0d writing pulses",
                     side > 0 ? 31 : 0, side * 3, done, write_pulses(probe));
            check(done && !error && write_pulses(probe) == 0, "write of the code the cell reads pulsed it");
        end

        // Below code 0 and above code 31
        outside[0] = 0.0;
        outside[1] = cells.edge_volts(12.2);
        outside[2] = cells.edge_volts(44.6);
        outside[3] = 1.6;
        for (int index = 0; index < 4; index++) begin
            cells.set_cell(probe, outside[index]);
            clear_pulses();
            write(probe, outside_codes[index], done, error, took_ms);
            $display("  code %0d from %s: done %b with %0d writing pulses, ends at code %0d",
                     outside_codes[index], outside_names[index], done, write_pulses(probe),
                     cells.code_of(cells.volts[probe]));
            check(done && !error, "write did not end in wr_done");
            check(write_pulses(probe) >= 2, "write matched a clipped code");
            check(cells.code_of(cells.volts[probe]) == outside_codes[index], "cell not at the written code");
        end
        end_case();
    endtask

    // Write from near vdd, where dec moves the cell slowly
    task automatic write_from_vdd();
        logic done, error;
        real  took_ms;
        int   probe;

        start_case("write_from_vdd");
        probe = 0;
        cells.set_cell(probe, 1.75);
        clear_pulses();
        write(probe, 31, done, error, took_ms);
        $display("  1.75 V to code 31: %0d writing pulses, %0.2f ms, done %b, error %b, ends at %0.4f V",
                 write_pulses(probe), took_ms, done, error, cells.volts[probe]);
        check(done && !error, "write did not end in wr_done");
        check(cells.code_of(cells.volts[probe]) == 31, "cell not at code 31");
        end_case();
    endtask

    // Reset held over a few clock edges, then the first frame's timing
    // The first clock edge after reset starts a frame and raises frame, and
    // cell 0 is selected on the next one.
    task automatic check_reset(int hold_ns, output real frame_after_ns);
        int      edges;
        realtime released;

        rst_n = 1'b0;
        #(hold_ns / 2);
        check(sel == '0 && ramp_reset && inc == '0 && dec == '0 && line_on == '0 && line_clamp == '1
              && line_soft == '0 && !wr_done && !wr_error && !wr_busy && !wr_refused && !frame && rd_code == 0,
              $sformatf("outputs not at their reset values: %b", outputs));
        #(hold_ns / 2);
        rst_n    = 1'b1;
        released = $realtime;
        fork
            @(posedge frame);
            #2000;
        join_any
        disable fork;
        frame_after_ns = $realtime - released;
        check(frame === 1'b1, "no frame pulse within two clocks of reset");
        #100;
        check(frame && sel == '0 && ramp_reset, "first clock after reset is not the start of a frame");
        @(posedge clk);
        #100;
        check(!frame && sel == 1 && ramp_reset, "cell 0 not selected on the second clock after reset");
        edges = 1;
        fork
            forever begin
                @(posedge clk);
                edges++;
            end
            @(posedge frame);
        join_any
        disable fork;
        check(edges == 50 * Cells, $sformatf("second frame pulse %0d clocks after the first", edges));
    endtask

    task automatic reset_mid_frame();
        logic done, error;
        real  took_ms;
        real  frame_after_ns;
        int   probe;

        start_case("reset_mid_frame");
        probe = 1;

        // During a writing pulse
        cells.set_cell(probe, level(5));
        request_write(probe, 20);
        @(posedge inc[probe]);
        clocks(20);
        check_reset(2300, frame_after_ns);
        clear_pulses();
        fork
            @(posedge wr_done) check(1'b0, "wr_done after the write was reset");
            frames(3);
        join_any
        disable fork;
        $display("  reset during a writing pulse: %0d writing pulses in the next 3 frames", write_pulses(probe));
        check(write_pulses(probe) == 0, "write went on after reset");

        // While the ramp runs
        @(posedge sel[Cells - 2]);
        @(negedge ramp_reset);
        clocks(10);
        check_reset(700, frame_after_ns);
        frames(1);

        // A write after reset works
        write(probe, 12, done, error, took_ms);
        $display("  write after reset: done %b, cell at code %0d", done, cells.code_of(cells.volts[probe]));
        check(done && cells.code_of(cells.volts[probe]) == 12, "write after reset failed");
        end_case();
    endtask

    // Busy across a write and its waiting request, and a refused third request
    task automatic write_busy();
        int   first, second, third;
        int   dones;
        int   idle_clocks;
        logic done_seen;
        logic refused_early;

        start_case("write_busy");
        first  = 1;
        second = Cells - 2;
        third  = Cells - 1;
        cells.set_cell(first, level(6));
        cells.set_cell(second, level(20));
        cells.set_cell(third, level(9));
        clear_pulses();
        check(!wr_busy && !wr_refused, "busy or refused before any request");

        // First request, busy from the clock that latches it
        @(posedge clk);
        #200;
        wr_addr = first;
        wr_code = 12;
        wr_en   = 1'b1;
        @(posedge clk);
        #100;
        check(wr_busy === 1'b1, "wr_busy not high on the clock that latched the request");
        #100;
        wr_en = 1'b0;

        // Second request while the first runs, then a third that must be refused
        @(posedge dut.writing);
        clocks(60);
        request_write(second, 22);
        refused_early = wr_refused;
        clocks(10);
        request_write(third, 30);
        $display("  second request: refused %b; third request: refused %b", refused_early, wr_refused);
        check(!refused_early, "the waiting request was refused");
        check(wr_refused === 1'b1, "the third request was not refused");

        // Both writes end, busy throughout
        dones       = 0;
        idle_clocks = 0;
        done_seen   = wr_done;
        fork
            while (dones < 2) begin
                @(posedge clk);
                #100;
                if (wr_done && !done_seen) begin
                    dones++;
                    if (dones == 1) begin
                        $display("  first write done: busy %b, refused %b, cell %0d at code %0d",
                                 wr_busy, wr_refused, first, cells.code_of(cells.volts[first]));
                        check(wr_busy === 1'b1, "wr_busy fell with a request waiting");
                        check(wr_refused === 1'b1, "wr_refused fell before an accepted request");
                        check(cells.code_of(cells.volts[first]) == 12, "first write not at its code");
                    end else begin
                        $display("  second write done: busy %b, cell %0d at code %0d, cell %0d at code %0d with %0d writing pulses",
                                 wr_busy, second, cells.code_of(cells.volts[second]), third,
                                 cells.code_of(cells.volts[third]), write_pulses(third));
                        check(wr_busy === 1'b0, "wr_busy not low on the clock of the last wr_done");
                    end
                end else if (!wr_busy) begin
                    idle_clocks++;
                end
                done_seen = wr_done;
            end
            #150_000_000;
        join_any
        disable fork;
        check(dones == 2, $sformatf("%0d of two writes ended", dones));
        check(idle_clocks == 0, $sformatf("wr_busy low for %0d clocks before the last write ended", idle_clocks));
        check(cells.code_of(cells.volts[second]) == 22, "waiting request not carried out with its own cell and code");
        check(write_pulses(third) == 0 && cells.code_of(cells.volts[third]) == 9, "refused request was written");

        // An accepted request clears the flag
        request_write(third, 11);
        $display("  next request: busy %b, refused %b", wr_busy, wr_refused);
        check(wr_busy === 1'b1 && wr_refused === 1'b0, "accepted request left wr_refused high");
        @(posedge wr_done);
        #100;
        check(wr_busy === 1'b0 && cells.code_of(cells.volts[third]) == 11, "last write not done");
        end_case();
    endtask

    // A write at the largest step whose first match lies just past the level
    task automatic largest_step();
        logic done, error;
        real  took_ms;
        int   probe;
        int   target;
        int   first;
        int   last;
        int   lengths [4] = '{64, 48, 32, 16};
        real  start;

        start_case("largest_step");
        probe  = Cells - 2;
        target = 17;
        set_steps(probe, 2.0e-3);

        // Place the cell after its refresh slot, 0.25 mV below the code, so that
        // the first 80-clock pulse of 20 mV lands it 1 mV above the level
        start = level(target) - (level(1) - level(0)) / 2 - 0.25e-3;
        @(posedge frame);
        #200;
        clear_pulses();
        request_write(probe, target);
        @(posedge sel[Cells - 1]);
        clocks(6);
        cells.set_cell(probe, start);
        await_write(done, error, took_ms);

        last  = write_starts.size() - 1;
        first = -1;
        for (int pulse = last; pulse >= 0; pulse--)
            if (cells.code_of(write_starts[pulse]) == target)
                first = pulse;
        $display("  code %0d at 2.0 mV: %0d writing pulses, done %b, error %b, first match %0.2f mV from the level, ends %0.2f mV from it",
                 target, write_pulses(probe), done, error,
                 first >= 0 ? 1.0e3 * (write_starts[first] - level(target)) : 0.0,
                 1.0e3 * (cells.volts[probe] - level(target)));
        check(done && !error, "write did not end in wr_done");
        check(first == 1 && last == 4, $sformatf("first match at pulse %0d of %0d, expected 1 of 4", first, last));
        if (first == 1 && last == 4) begin
            check(write_starts[first] > level(target) && write_starts[first] < level(target) + 2.0e-3,
                  "first match not just past the level");
            for (int pulse = first; pulse <= last; pulse++) begin
                check(write_lengths[pulse] == lengths[pulse - first],
                      $sformatf("pulse %0d from the first match is %0d clocks long", pulse - first, write_lengths[pulse]));
                check(write_directions[pulse] == (write_starts[pulse] < level(target)),
                      $sformatf("pulse %0d from the first match goes away from the level", pulse - first));
                check(cells.code_of(write_ends[pulse]) == target,
                      $sformatf("settling pulse %0d left the code, %0.2f mV from the level", pulse - first,
                                1.0e3 * (write_ends[pulse] - level(target))));
            end
        end
        check(cells.code_of(cells.volts[probe]) == target, "cell left off the target code");
        set_steps(probe, 1.0e-3);
        end_case();
    endtask

    // Frame pulse at the first frame's start after reset
    task automatic first_frame();
        real frame_after_ns;

        start_case("first_frame");
        for (int hold = 0; hold < 3; hold++) begin
            @(posedge clk);
            #(150 + 300 * hold);
            check_reset(1700 + 1000 * hold, frame_after_ns);
            $display("  reset released at clock phase %0d ns: frame rose %0.1f ns later",
                     150 + 300 * hold + 1700 + 1000 * hold - 1000 * ((150 + 300 * hold + 1700 + 1000 * hold) / 1000),
                     frame_after_ns);
            check(frame_after_ns < 1000.0, "frame did not rise on the first clock after reset");
        end
        end_case();
    endtask

    // Wait for a rising clock edge and a little after it
    task automatic to_clock(int count);
        repeat (count) @(posedge clk);
        #300;
    endtask

    // Clock 0 of the next refresh slot of a cell, 300 ns after its edge
    task automatic refresh_slot_start(int index);
        @(posedge frame);
        to_clock(50 * index);
    endtask

    // Ramp reset edge that takes a line_en edge made after the clock edge at edge_at, in refresh
    // The edge reaches the second synchroniser stage two clocks later, so the first
    // window of the cell at least three clocks on takes it.
    function automatic realtime window_after(int index, realtime frame_at, realtime edge_at);
        realtime window;

        window = frame_at + 1000.0 * (50 * ((index + 1) % Cells) + 47);
        while (window < edge_at + 3000.0)
            window = window + 1000.0 * FrameUs;
        return window;
    endfunction

    // Wait for a change of one cell's line state, or give up after a time
    task automatic await_line(int index, real limit_us, output realtime changed_at);
        changed_at = 0;
        fork
            @(line_clamp[index]) changed_at = $realtime;
            #(1000.0 * limit_us);
        join_any
        disable fork;
    endtask

    // A line_en edge at every slot clock of a refresh slot, in the cell's own slot and in the next
    // A rising edge starts the line rising at the cell's next window, and a falling one
    // opens it on the third clock edge after it.
    task automatic line_refresh();
        int      probe;
        int      slots [2];
        int      clock;
        int      edges;
        int      late;
        int      slow;
        int      unchanged;
        int      shifted_before;
        int      first_frame_seen;
        int      frame_count;
        int      wrong_pulses;
        int      rising_lines;
        int      on_lines;
        logic    rising;
        realtime frame_at;
        realtime edge_at;
        realtime expected_at;
        realtime changed_at;

        // Every line_en high through reset, as in the whole-circuit benches
        line_en = '1;
        start_case("line_refresh");
        clear_pulses();
        frames(1);
        clocks(5);
        wrong_pulses = 0;
        for (int index = 0; index < Cells; index++)
            if (refresh_ups[index] + refresh_downs[index] != 1)
                wrong_pulses++;
        rising_lines = 0;
        for (int index = 0; index < Cells; index++)
            if (line_state[index] == LineRising)
                rising_lines++;
        frames(1);
        on_lines = 0;
        for (int index = 0; index < Cells; index++)
            if (line_state[index] == LineOn)
                on_lines++;
        $display("  every line_en high through reset: %0d of %0d lines rising after the first frame and %0d on after the second, %0d cells without a refresh pulse in the first",
                 rising_lines, Cells, on_lines, wrong_pulses);
        check(rising_lines == Cells, "a line not rising after the first frame");
        check(on_lines == Cells, "a line not on after the second frame");
        check(wrong_pulses == 0, "a cell gave no refresh pulse in the first frame after reset");
        line_en = '0;
        frames(2);

        probe    = 1;
        slots[0] = probe;
        slots[1] = (probe + 1) % Cells;
        rd_addr  = probe;
        edges    = 0;
        late     = 0;
        slow     = 0;
        unchanged = 0;
        cells.set_cell(probe, level(14) + 0.3e-3);
        frames(1);

        // Count pulses from a clock of slot 0 at which no pulse runs
        @(posedge frame);
        to_clock(10);
        clear_pulses();
        first_frame_seen = frames_seen;
        shifted_before   = cells.shifted_selections[probe];

        for (int slot_index = 0; slot_index < 2; slot_index++)
            for (int edge_index = 0; edge_index < 100; edge_index++) begin
                clock  = edge_index / 2;
                rising = edge_index % 2 == 0;

                // Edge at a slot clock, and the change it makes
                refresh_slot_start(slots[slot_index]);
                frame_at = frame_rose_at;
                if (clock > 0)
                    to_clock(clock);
                edge_at        = $realtime - 300;
                line_en[probe] = rising;
                expected_at    = rising ? window_after(probe, frame_at, edge_at) : edge_at + 3000.0;
                await_line(probe, 2.0 * FrameUs, changed_at);
                edges++;
                if (changed_at == 0 || line_clamp[probe] !== !rising) begin
                    unchanged++;
                    $display("  edge at clock %0d of the slot of cell %0d: line state did not change",
                             clock, slots[slot_index]);
                end else if (changed_at != expected_at) begin
                    late++;
                    $display("  edge at clock %0d of the slot of cell %0d: line state changed %0.1f clocks after it, expected %0.1f",
                             clock, slots[slot_index], (changed_at - edge_at) / 1000.0,
                             (expected_at - edge_at) / 1000.0);
                end
                if (changed_at - edge_at > 1000.0 * (FrameUs + 2.0))
                    slow++;
            end

        // Every refresh slot of every cell gave its pulse
        @(posedge frame);
        to_clock(10);
        frame_count  = frames_seen - first_frame_seen;
        wrong_pulses = 0;
        for (int index = 0; index < Cells; index++)
            if (refresh_ups[index] + refresh_downs[index] != frame_count || other_pulses[index] != 0)
                wrong_pulses++;
        $display("  %0d line_en edges at every clock of the slots of cells %0d and %0d: %0d changes at the wrong clock, %0d later than a frame and the synchroniser, %0d missing",
                 edges, slots[0], slots[1], late, slow, unchanged);
        $display("  %0d frames: %0d of %0d cells without one refresh pulse in each, %0d selections of cell %0d read during a line's recovery",
                 frame_count, wrong_pulses, Cells, cells.shifted_selections[probe] - shifted_before, probe);
        check(late == 0 && unchanged == 0, "a line state changed at the wrong clock");
        check(slow == 0, "a line state changed later than a frame and the synchroniser after its edge");
        check(wrong_pulses == 0, "a refresh slot lost its pump pulse");
        check(cells.shifted_selections[probe] == shifted_before, "a refresh slot read the cell during a line's recovery");

        // The cell stays on its level's code
        line_en = '0;
        frames(3);
        $display("  three frames later: code %0d, cell %0.2f mV from level 14",
                 rd_code, 1.0e3 * (cells.volts[probe] - level(14)));
        check(rd_code == 14 && cells.code_of(cells.volts[probe]) == 14, "cell not on code 14");
        end_case();
    endtask

    // A line_en edge at every slot clock of a write's measuring slots, each way
    // A rising edge waits for the next refresh frame. The probe's line starts rising in
    // the frame's last slot, so the write's next measuring slot reads it during its
    // recovery and must be repeated with no pulse. A falling edge opens the line
    // within three clocks. A write that ends with the line rising has it dropped, and
    // the next write repeats that clock's pair of edges, so that no line comes on.
    task automatic line_write();
        logic    done, error;
        int      probe;
        int      target;
        int      clock;
        int      edges;
        int      made;
        int      writes;
        int      wrong_ends;
        int      wrong_frames;
        int      unchanged;
        int      late_openings;
        int      spoilt;
        int      unrepeated;
        int      shifted_before;
        int      frames_at_edge;
        int      pulses_before;
        logic    rising;
        logic    ended;
        realtime slot_at;
        realtime edge_at;
        realtime changed_at;
        realtime select_at;

        start_case("line_write");
        probe         = Cells - 2;
        rd_addr       = probe;
        edges         = 0;
        made          = 0;
        writes        = 0;
        wrong_ends    = 0;
        wrong_frames  = 0;
        unchanged     = 0;
        late_openings = 0;
        spoilt        = 0;
        unrepeated    = 0;
        target        = 31;
        shifted_before = cells.shifted_selections[probe];
        set_steps(probe, 0.5e-3);
        cells.set_cell(probe, level(31));

        while (edges < 100) begin
            // Write across the range, one way and back
            target = 32 - target;
            clear_pulses();
            request_write(probe, target);
            writes++;
            ended = 1'b0;
            while (!ended && edges < 100) begin
                clock  = edges / 2;
                rising = edges % 2 == 0;

                // Edge at a clock of the next measuring slot
                slot_at = 0;
                fork
                    @(model.write_slot_start) slot_at = $realtime;
                    wait (wr_busy === 1'b0);
                join_any
                disable fork;
                if (slot_at == 0) begin
                    ended = 1'b1;
                    break;
                end
                #300;
                if (clock > 0)
                    to_clock(clock);
                line_en[probe] = rising;
                edge_at        = $realtime;
                frames_at_edge = frames_seen;
                edges++;
                made++;

                // Expect the opening within three clocks
                if (!rising) begin
                    await_line(probe, 4.0, changed_at);
                    if (changed_at == 0 || line_clamp[probe] !== 1'b1 || changed_at - edge_at > 3000.0) begin
                        late_openings++;
                        $display("  falling edge at clock %0d of a measuring slot: line not open and clamped within three clocks",
                                 clock);
                    end
                    continue;
                end

                // Expect the closing in the next refresh frame
                await_line(probe, BoundUs + 2.0 * FrameUs, changed_at);
                if (changed_at == 0 || line_clamp[probe] !== 1'b0) begin
                    unchanged++;
                    $display("  rising edge at clock %0d of a measuring slot: line did not start rising", clock);
                    continue;
                end
                if (frames_seen != frames_at_edge + 1) begin
                    wrong_frames++;
                    $display("  rising edge at clock %0d of a measuring slot: line started rising %0d frames later",
                             clock, frames_seen - frames_at_edge);
                end

                // The write's next measuring slot is repeated with no pulse
                if (wr_busy === 1'b1) begin
                    @(posedge sel[probe]);
                    select_at     = $realtime;
                    pulses_before = pulse_starts[probe];
                    @(posedge sel[probe]);
                    spoilt++;
                    if (select_at - changed_at != 4000.0 || $realtime - select_at != 50_000.0
                        || pulse_starts[probe] != pulses_before) begin
                        unrepeated++;
                        $display("  rising edge at clock %0d of a measuring slot: slot %0.1f us after the closing, next one %0.1f us later, %0d pulses between",
                                 clock, (select_at - changed_at) / 1000.0, ($realtime - select_at) / 1000.0,
                                 pulse_starts[probe] - pulses_before);
                    end
                end
            end

            // Drop a line that the ended write left rising, and repeat its pair of edges
            // The write ends on a clock edge, so the drop waits until after it.
            if (edges % 2 == 1) begin
                #300;
                line_en[probe] = 1'b0;
                edges--;
            end

            // The write ends on its code
            await_end(done, error);
            $display("  write to code %0d at 0.5 mV with line_en edges: %0d writing pulses, done %b, error %b, ends at code %0d",
                     target, write_pulses(probe), done, error, cells.code_of(cells.volts[probe]));
            if (!done || error || cells.code_of(cells.volts[probe]) != target)
                wrong_ends++;
        end

        $display("  %0d line_en edges in the measuring slots of %0d writes: %0d closings outside the next refresh frame, %0d missing, %0d openings later than three clocks",
                 made, writes, wrong_frames, unchanged, late_openings);
        $display("  %0d measuring slots after a closing, %0d of them not repeated without a pulse, %0d selections read during a line's recovery",
                 spoilt, unrepeated, cells.shifted_selections[probe] - shifted_before);
        check(wrong_ends == 0, "a write did not end on its code");
        check(wrong_frames == 0 && unchanged == 0, "a line did not start rising in the next refresh frame");
        check(late_openings == 0, "a line did not open within three clocks in write mode");
        check(spoilt > 0 && unrepeated == 0, "a measuring slot after a closing was not repeated without a pulse");
        check(cells.shifted_selections[probe] - shifted_before == spoilt,
              "a selection other than a spoilt measuring slot read the cell during a line's recovery");

        line_en = '0;
        set_steps(probe, 1.0e-3);
        frames(2);
        end_case();
    endtask

    // Rises of each cell's select, and the last rise of wr_done
    int               selections [Cells];
    logic [Cells-1:0] sel_before = '0;
    realtime          done_rose_at = 0;

    always @(sel) begin
        for (int index = 0; index < Cells; index++)
            if (sel[index] === 1'b1 && sel_before[index] !== 1'b1)
                selections[index]++;
        sel_before = sel;
    end

    always @(posedge wr_done) done_rose_at = $realtime;

    // Wait for the end of the write in progress, which may have come already
    // Call it after the clock edge that starts the write, since wr_done falls there.
    task automatic await_end(output logic done, output logic error);
        fork
            wait (wr_done === 1'b1 || wr_error === 1'b1);
            #300_000_000;
        join_any
        disable fork;
        done  = wr_done === 1'b1;
        error = wr_error === 1'b1;
        clocks(2);
    endtask

    // A write to the code the cell already reads, confirmed by a second slot
    task automatic confirm_same();
        logic    done, error;
        int      probe;
        int      selects;
        int      codes [3] = '{0, 14, 31};
        real     offsets [3] = '{3.0e-3, -2.0e-3, -3.0e-3};
        real     done_clocks;
        realtime first_at;

        start_case("confirm_same");
        probe   = Cells - 3;
        rd_addr = probe;
        for (int index = 0; index < 3; index++) begin
            cells.set_cell(probe, level(codes[index]) + offsets[index]);
            clear_pulses();
            fork
                request_write(probe, codes[index]);
                begin
                    @(model.write_slot_start);
                    first_at = $realtime;
                    selects  = selections[probe];
                    #300;
                end
            join
            await_end(done, error);
            selects     = selections[probe] - selects;
            done_clocks = (done_rose_at - first_at) / 1000.0;
            $display("  code %0d on a cell %0d mV off its level: done %b, error %b, %0d measuring slots, %0d writing pulses, wr_done %0.1f clocks after the write began, rd_code %0d",
                     codes[index], $rtoi(1.0e3 * offsets[index]), done, error, selects, write_pulses(probe),
                     done_clocks, rd_code);
            check(done && !error, "write did not end in wr_done");
            check(selects == 2, $sformatf("%0d measuring slots, expected 2", selects));
            check(write_pulses(probe) == 0, "write pulsed the cell");
            check(done_clocks > 95.5 && done_clocks < 96.5, "wr_done not at the decision of the second slot");
            check(rd_code == codes[index], "rd_code not the written code");
        end
        end_case();
    endtask

    // A first slot that reads the target falsely, and the cell's own code in the second
    task automatic false_match();
        logic    done, error;
        real     took_ms;
        int      probe;
        int      starts [2] = '{20, 20};
        int      targets [2] = '{21, 19};
        logic    upward;
        string   direction;
        logic    ended_early;
        real     pulse_clocks;
        realtime first_at;

        start_case("false_match");
        probe   = Cells - 2;
        rd_addr = probe;
        for (int index = 0; index < 2; index++) begin
            cells.set_cell(probe, level(starts[index]) + 1.0e-3);
            clear_pulses();

            // Shift the first slot's reading onto the target
            fork
                request_write(probe, targets[index]);
                begin
                    @(model.write_slot_start);
                    first_at = $realtime;
                    #300;
                    cells.disturb_reading(probe, level(targets[index]) - level(starts[index]));
                end
            join

            // First writing pulse, or an end on the false reading
            ended_early = 1'b0;
            fork
                @(posedge inc[probe] or posedge dec[probe]);
                @(posedge wr_done or posedge wr_error) ended_early = 1'b1;
            join_any
            disable fork;
            pulse_clocks = ($realtime - first_at) / 1000.0;
            upward       = inc[probe];
            direction    = upward ? "up" : "down";
            await_write(done, error, took_ms);
            frames(1);
            $display("  code %0d to %0d, first slot read as %0d: first writing pulse %0.1f clocks after the write began, %s, %0d writing pulses, done %b, error %b, ends at code %0d, rd_code %0d",
                     starts[index], targets[index], targets[index], pulse_clocks, direction,
                     write_pulses(probe), done, error, cells.code_of(cells.volts[probe]), rd_code);
            check(!ended_early, "write ended on the false reading of its first slot");
            check(pulse_clocks > 99.5 && pulse_clocks < 100.5, "first writing pulse not after the second measuring slot");
            check(upward == (targets[index] > starts[index]), "first writing pulse away from the target");
            check(done && !error, "write did not end in wr_done");
            check(cells.code_of(cells.volts[probe]) == targets[index], "cell not at the target code");
            check(rd_code == targets[index], "rd_code not the target code");
        end

        // The repeated slot counts no pulse toward the limit
        cells.ceiling[probe] = 1.2;
        cells.set_cell(probe, level(10));
        clear_pulses();
        fork
            request_write(probe, 31);
            begin
                @(model.write_slot_start);
                #300;
                cells.disturb_reading(probe, level(31) - level(10));
            end
        join
        await_write(done, error, took_ms);
        $display("  code 10 to 31 under a 1.2 V ceiling, first slot read as 31: %0d writing pulses, %0.2f ms, done %b, error %b",
                 write_pulses(probe), took_ms, done, error);
        check(error && !done, "write did not end in wr_error");
        check(write_pulses(probe) == 400, $sformatf("%0d writing pulses, expected 400", write_pulses(probe)));
        cells.ceiling[probe] = 1.8;
        end_case();
    endtask

    // A write whose first measuring slot follows a change of its own cell's line
    // A line_en edge at every clock of the frame's last refresh slot, each way, with the
    // write waiting for the frame's end. A rising edge up to clock 44 starts the line
    // rising at clock 47 of that slot, which spoils the first measuring slot, so it is
    // repeated and two readings of the present code then end the write. Later rising
    // edges close the line only in the next frame, after the write. A falling edge
    // opens the line, which spoils nothing.
    task automatic line_confirm();
        logic    done, error;
        logic    rising;
        int      probe;
        int      target;
        int      selects;
        int      expected;
        int      spoilt;
        int      expected_spoilt;
        int      wrong_slots;
        int      wrong_ends;
        int      pulsed;
        real     done_clocks;
        realtime first_at;

        start_case("line_confirm");
        probe           = Cells - 2;
        target          = 14;
        rd_addr         = probe;
        spoilt          = 0;
        expected_spoilt = 0;
        wrong_slots     = 0;
        wrong_ends      = 0;
        pulsed          = 0;
        for (int direction = 0; direction < 2; direction++)
            for (int clock = 0; clock < 50; clock++) begin
                // Settle the line off before a rising edge and on before a falling one
                rising         = direction == 0;
                line_en[probe] = !rising;
                while (line_state[probe] != (rising ? LineOff : LineOn))
                    @(posedge clk);
                @(posedge frame);
                cells.set_cell(probe, level(target) + 0.3e-3);
                @(posedge frame);
                #200;
                clear_pulses();
                expected = (rising && clock <= 44) ? 3 : 2;
                if (expected == 3)
                    expected_spoilt++;

                // Request in slot 0, edge in the last slot
                request_write(probe, target);
                #(frame_rose_at + 1000.0 * (50 * (Cells - 1) + clock) + 300.0 - $realtime);
                line_en[probe] = rising;
                @(model.write_slot_start);
                first_at = $realtime;
                selects  = selections[probe];
                #300;
                await_end(done, error);

                selects     = selections[probe] - selects;
                done_clocks = (done_rose_at - first_at) / 1000.0;
                if (selects == 3)
                    spoilt++;
                if (selects != expected) begin
                    wrong_slots++;
                    $display("  %0s edge at clock %0d of the last slot: %0d measuring slots, expected %0d",
                             rising ? "rising" : "falling", clock, selects, expected);
                end
                if (!done || error || rd_code != target
                    || done_clocks < 50.0 * (selects - 1) + 45.5 || done_clocks > 50.0 * (selects - 1) + 46.5) begin
                    wrong_ends++;
                    $display("  %0s edge at clock %0d of the last slot: done %b, error %b, rd_code %0d, wr_done %0.1f clocks after the write began",
                             rising ? "rising" : "falling", clock, done, error, rd_code, done_clocks);
                end
                if (write_pulses(probe) != 0)
                    pulsed++;
            end
        $display("  100 writes of code %0d to a cell on it, a rising and a falling line_en edge at each clock of the frame's last slot: %0d with the first slot spoilt (expected %0d), %0d with the wrong number of slots, %0d ended wrongly, %0d pulsed",
                 target, spoilt, expected_spoilt, wrong_slots, wrong_ends, pulsed);
        check(wrong_slots == 0, "a write measured a wrong number of slots after a line change");
        check(wrong_ends == 0, "a write did not end in wr_done on its code at the decision of its last slot");
        check(pulsed == 0, "a write to the present code pulsed the cell");
        line_en = '0;
        frames(2);
        end_case();
    endtask

    // A line comes on through the rising state, for exactly one frame
    // Every line is raised at one slot clock and read after every clock edge until it is
    // on. It starts rising at its first window, shows line_soft at every clock of the
    // next frame but those of its hold, and comes on at the window after, where line_soft
    // falls on the edge that raises line_on. A write waiting for the frame in which the
    // probe's line comes on measures its first slot again, unless the line is dropped
    // early enough for the synchroniser to open it before that window.
    task automatic line_rising();
        logic             done, error;
        int               raise_clocks [9] = '{0, 1, 23, 44, 45, 46, 47, 48, 49};
        int               drop_clocks [3] = '{-1, 44, 45};
        int               expected_slots [3] = '{3, 2, 3};
        int               soft_clocks [Cells];
        int               slot;
        int               wrong_starts;
        int               wrong_lengths;
        int               wrong_soft;
        int               wrong_handovers;
        int               not_on;
        int               probe;
        int               target;
        int               selects;
        logic [Cells-1:0] soft_before;
        realtime          frame_at;
        realtime          edge_at;
        realtime          first_at;

        start_case("line_rising");
        wrong_starts    = 0;
        wrong_lengths   = 0;
        wrong_soft      = 0;
        wrong_handovers = 0;
        not_on          = 0;
        for (int round = 0; round < 9; round++) begin
            // Raise every line at a slot clock, and read the lines after each edge
            slot = round % Cells;
            @(posedge frame);
            frame_at = frame_rose_at;
            to_clock(50 * slot + raise_clocks[round]);
            edge_at = $realtime - 300.0;
            for (int index = 0; index < Cells; index++)
                soft_clocks[index] = 0;
            soft_before = '0;
            line_en     = '1;
            repeat (100 * Cells + 60) begin
                @(posedge clk);
                #100;
                for (int index = 0; index < Cells; index++) begin
                    if (line_soft[index] === 1'b1)
                        soft_clocks[index]++;
                    if (line_on[index] === 1'b1 && line_on_at[index] == $realtime - 100.0
                        && (soft_before[index] !== 1'b1 || line_soft[index] !== 1'b0))
                        wrong_handovers++;
                end
                soft_before = line_soft;
            end

            // Check one frame rising, from the first window on
            for (int index = 0; index < Cells; index++) begin
                if (line_rising_at[index] != window_after(index, frame_at, edge_at))
                    wrong_starts++;
                if (line_on_at[index] - line_rising_at[index] != 1000.0 * FrameUs)
                    wrong_lengths++;
                if (soft_clocks[index] != 50 * Cells - 46)
                    wrong_soft++;
                if (line_state[index] != LineOn)
                    not_on++;
            end
            $display("  raised at clock %0d of slot %0d: line 0 rising %0.1f clocks after the raise, on %0.1f clocks after that, line_soft high for %0d clocks",
                     raise_clocks[round], slot, (line_rising_at[0] - edge_at) / 1000.0,
                     (line_on_at[0] - line_rising_at[0]) / 1000.0, soft_clocks[0]);
            line_en = '0;
            clocks(4);
        end
        $display("  %0d lines raised in 9 rounds: %0d not rising at their first window, %0d not on one frame later, %0d with line_soft high for other than %0d clocks, %0d handovers not on one edge, %0d not on at the end",
                 9 * Cells, wrong_starts, wrong_lengths, wrong_soft, 50 * Cells - 46, wrong_handovers, not_on);
        check(wrong_starts == 0, "a line did not start rising at its first window");
        check(wrong_lengths == 0, "a line did not come on one frame after it began rising");
        check(wrong_soft == 0, "line_soft not high at every clock of the rising frame outside the hold");
        check(wrong_handovers == 0, "line_soft did not fall on the edge that raised line_on");
        check(not_on == 0, "a line not on two frames after its raise");
        report_switches();

        // Wait with a write for the frame in which the probe's line would come on
        probe   = Cells - 2;
        target  = 14;
        rd_addr = probe;
        for (int variant = 0; variant < 3; variant++) begin
            @(posedge frame);
            cells.set_cell(probe, level(target) + 0.3e-3);
            to_clock(10);
            line_en[probe] = 1'b1;
            @(posedge frame);
            #200;
            clear_pulses();
            check(line_state[probe] == LineRising, "probe line not rising in the frame before the write");
            request_write(probe, target);
            if (drop_clocks[variant] >= 0) begin
                #(frame_rose_at + 1000.0 * (50 * (Cells - 1) + drop_clocks[variant]) + 300.0 - $realtime);
                line_en[probe] = 1'b0;
            end
            @(model.write_slot_start);
            first_at = $realtime;
            selects  = selections[probe];
            #300;
            await_end(done, error);
            selects = selections[probe] - selects;
            if (drop_clocks[variant] < 0)
                $display("  rising line kept on: %0d measuring slots, line %0s, done %b, rd_code %0d",
                         selects, line_state[probe] == LineOn ? "on" : "not on", done, rd_code);
            else
                $display("  rising line dropped at clock %0d of the last slot: %0d measuring slots, line %0s, done %b, rd_code %0d",
                         drop_clocks[variant], selects, line_state[probe] == LineOff ? "off" : "not off", done, rd_code);
            check(selects == expected_slots[variant],
                  $sformatf("%0d measuring slots, expected %0d", selects, expected_slots[variant]));
            check(line_state[probe] == (drop_clocks[variant] < 0 ? LineOn : LineOff), "probe line in the wrong state");
            check(done && !error && rd_code == target && write_pulses(probe) == 0,
                  "write to the present code did not end in wr_done without a pulse");
            line_en[probe] = 1'b0;
            clocks(4);
        end
        end_case();
    endtask

    // A falling line_en at every slot clock of a refresh frame, from rising and from on
    // Each round raises half the lines at one slot clock, the other half one frame later
    // at the same clock, and drops every line there one more frame later, when the first
    // half is on and the second rising. The drop falls in the hold of one cell and in the
    // window slot of the cell before it.
    task automatic line_off_refresh();
        int slot;
        int from_rising;
        int from_on;
        int rising_here;
        int on_here;
        int without_both;
        int not_open;

        start_case("line_off_refresh");
        from_rising  = 0;
        from_on      = 0;
        without_both = 0;
        not_open     = 0;
        for (int clock = 0; clock < 50; clock++) begin
            // Raise the two halves a frame apart
            slot = clock % Cells;
            for (int half = 0; half < 2; half++) begin
                @(posedge frame);
                to_clock(50 * slot + clock);
                for (int index = 0; index < Cells; index++)
                    if ((index + clock) % 2 == half)
                        line_en[index] = 1'b1;
            end

            // Drop every line, and read them three clocks later
            @(posedge frame);
            to_clock(50 * slot + clock);
            rising_here = 0;
            on_here     = 0;
            for (int index = 0; index < Cells; index++)
                if (line_state[index] == LineRising)
                    rising_here++;
                else if (line_state[index] == LineOn)
                    on_here++;
            line_en = '0;
            to_clock(3);
            for (int index = 0; index < Cells; index++)
                if (line_clamp[index] !== 1'b1 || line_soft[index] !== 1'b0 || line_on[index] !== 1'b0)
                    not_open++;
            from_rising += rising_here;
            from_on     += on_here;
            if (rising_here == 0 || on_here == 0)
                without_both++;
        end
        $display("  %0d lines dropped at every clock of a refresh slot: %0d rising and %0d on, %0d clocks without both, %0d not open and clamped three clocks later, %0d openings, the longest %0.1f clocks after line_en fell",
                 50 * Cells, from_rising, from_on, without_both, not_open, case_openings,
                 case_longest_opening_ns / 1000.0);
        check(not_open == 0, "a line not open and clamped three clocks after line_en fell");
        check(without_both == 0, "a slot clock at which no line was dropped rising, or none on");
        check(case_longest_opening_ns <= 3000.0, "an opening later than three clocks");
        report_switches();
        end_case();
    endtask

    // A falling line_en at every clock of a write's measuring slot and of its writing pulse
    // An unreachable write holds write mode between refresh frames. Each round raises the
    // even lines, the odd ones after the next frame, and after one more frame drops each
    // line at its own clock of the second measuring slot after that frame or of the
    // writing pulse that follows, when the even lines are on and the odd ones rising.
    // Each of the 130 clocks is taken once on and once rising. The measuring slot still
    // gives its writing pulse, because an opening spoils nothing.
    localparam int WriteStepClocks = 130;

    task automatic line_off_write();
        logic done, error;
        logic tested_on [WriteStepClocks];
        logic tested_rising [WriteStepClocks];
        int   drop_clock [Cells];
        int   probe;
        int   pair;
        int   rounds;
        int   wrong_states;
        int   not_open;
        int   unpulsed;
        int   left_write;
        int   missing;
        int   pulses_before;
        int   frames_before;

        start_case("line_off_write");
        probe = Cells - 2;
        cells.ceiling[probe] = 1.2;
        cells.set_cell(probe, level(10));
        for (int clock = 0; clock < WriteStepClocks; clock++) begin
            tested_on[clock]     = 1'b0;
            tested_rising[clock] = 1'b0;
        end
        pair         = 0;
        rounds       = 0;
        wrong_states = 0;
        not_open     = 0;
        unpulsed     = 0;
        left_write   = 0;
        while (pair < 2 * WriteStepClocks) begin
            // Keep an unreachable write running with pulses to spare
            if (wr_busy === 1'b1 && write_pulses(probe) > 330)
                await_end(done, error);
            if (wr_busy !== 1'b1) begin
                clear_pulses();
                request_write(probe, 31);
            end

            // Bring the even lines on and the odd ones rising
            for (int index = 0; index < Cells; index += 2)
                line_en[index] = 1'b1;
            @(posedge frame);
            frames(1);
            line_en = '1;
            @(posedge frame);
            @(model.write_slot_start);
            @(model.write_slot_start);
            pulses_before = pulse_starts[probe];
            frames_before = frames_seen;
            for (int index = 0; index < Cells; index++)
                drop_clock[index] = (pair + index) / 2;
            #300;

            // Drop each line at its clock of the step
            for (int clock = 0; clock < WriteStepClocks; clock++) begin
                for (int index = 0; index < Cells; index++)
                    if (drop_clock[index] == clock) begin
                        if (line_state[index] == LineOn && index % 2 == 0)
                            tested_on[clock] = 1'b1;
                        else if (line_state[index] == LineRising && index % 2 == 1)
                            tested_rising[clock] = 1'b1;
                        else
                            wrong_states++;
                        line_en[index] = 1'b0;
                    end
                to_clock(1);
            end
            line_en = '0;
            to_clock(3);
            for (int index = 0; index < Cells; index++)
                if (line_clamp[index] !== 1'b1 || line_soft[index] !== 1'b0 || line_on[index] !== 1'b0)
                    not_open++;
            if (frames_seen != frames_before)
                left_write++;
            if (pulse_starts[probe] == pulses_before)
                unpulsed++;
            pair += Cells;
            rounds++;
        end

        missing = 0;
        for (int clock = 0; clock < WriteStepClocks; clock++)
            if (!tested_on[clock] || !tested_rising[clock])
                missing++;
        $display("  %0d rounds in write mode, a line dropped on and one rising at each clock of a measuring slot and its writing pulse: %0d clocks missed, %0d lines in another state, %0d not open and clamped three clocks after the last drop, %0d rounds that met a refresh frame, %0d measuring slots without their writing pulse",
                 rounds, missing, wrong_states, not_open, left_write, unpulsed);
        $display("  %0d openings, the longest %0.1f clocks after line_en fell", case_openings,
                 case_longest_opening_ns / 1000.0);
        check(missing == 0 && wrong_states == 0, "a clock of the write step was not dropped both on and rising");
        check(not_open == 0, "a line not open and clamped after line_en fell");
        check(left_write == 0, "a round of drops met a refresh frame");
        check(unpulsed == 0, "a measuring slot with an opening gave no writing pulse");
        check(case_longest_opening_ns <= 3000.0, "an opening later than three clocks");
        report_switches();
        cells.ceiling[probe] = 1.8;
        end_case();
    endtask

    // Random writes, reads, refresh_en, line_en and cell voltages, with a fixed seed
    // The seed is a module variable, because $random on an automatic one crashes vvp.
    int seed;

    task automatic random_sequence(int events);
        int   choice;
        int   requests;
        int   index;

        start_case("random");
        seed     = Seed;
        requests = 0;
        cells.delay_spread_ns = 30.0;
        for (int cell_index = 0; cell_index < Cells; cell_index++) begin
            cells.step_up[cell_index]   = (5 + $unsigned($random(seed)) % 16) * 1.0e-4;
            cells.step_down[cell_index] = (5 + $unsigned($random(seed)) % 16) * 1.0e-4;
        end

        for (int event_index = 0; event_index < events; event_index++) begin
            clocks(20 + $unsigned($random(seed)) % 3000);
            choice = $unsigned($random(seed)) % 100;
            index  = $unsigned($random(seed)) % Cells;
            if (choice < 30) begin
                wr_addr = index;
                wr_code = $unsigned($random(seed)) % 32;
                wr_en   = 1'b1;
                requests++;
                clocks(1 + $unsigned($random(seed)) % 4);
                wr_en   = 1'b0;
            end else if (choice < 50) begin
                rd_addr = index;
            end else if (choice < 58) begin
                refresh_en = 1'b0;
                clocks(50 + $unsigned($random(seed)) % 400);
                refresh_en = 1'b1;
            end else if (choice < 88) begin
                cells.set_cell(index, ($unsigned($random(seed)) % 1751) * 1.0e-3);
            end else if (choice < 93) begin
                cells.step_up[index]   = (5 + $unsigned($random(seed)) % 16) * 1.0e-4;
                cells.step_down[index] = (5 + $unsigned($random(seed)) % 16) * 1.0e-4;
            end else if (choice < 98) begin
                line_en[index] = !line_en[index];
            end else begin
                #($unsigned($random(seed)) % 250);
                rst_n = 1'b0;
                clocks(1 + $unsigned($random(seed)) % 3);
                rst_n = 1'b1;
            end
        end
        $display("  %0d events, %0d write requests, %0.1f ms", events, requests, $realtime / 1.0e6);
        cells.delay_spread_ns = 0.0;
        line_en = '0;
        end_case();
    endtask

    // Stop a hung run
    initial begin
        #5_000_000_000;
        $display("bench timed out at %0.1f ms", $realtime / 1.0e6);
        $finish;
    end

    initial begin
        $display("bench with %0d cells, seed %0d", Cells, Seed);
        for (int index = 0; index < Cells; index++) begin
            run_length[index] = 0;
            cells.volts[index] = level(3 + 7 * index % 29);
        end

        // Power-on reset pulse, as in the whole-circuit benches
        #100 rst_n = 1'b0;
        #200 rst_n = 1'b1;
        frames(1);

        comparator_edges();
        early_cmp();
        extra_pulse();
        largest_step();
        write_latch();
        write_busy();
        full_range_write();
        unreachable_write();
        refresh_gap();
        same_code();
        write_from_vdd();
        reset_mid_frame();
        first_frame();
        line_refresh();
        line_write();
        confirm_same();
        false_match();
        line_confirm();
        line_rising();
        line_off_refresh();
        line_off_write();
        line_write_latency();
        random_sequence(RandomEvents);

        $display("mismatches: %0d", mismatches);
        $display("failed checks: %0d", failed_checks);
        $display("longest refresh gap: %0.1f us", longest_gap_us);
        $display("bench finished at %0.1f ms", $realtime / 1.0e6);
        $finish;
    end

endmodule
