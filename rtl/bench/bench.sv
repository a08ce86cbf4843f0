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
    wire                    cmp;

    always #500 clk = ~clk;

    // Sequencer under test
    wire [Cells-1:0] sel, inc, dec;
    wire             ramp_reset, wr_done, wr_error, frame;
    wire [4:0]       rd_code;

    sequencer #(.Cells(Cells)) dut (
        .clk, .rst_n, .cmp, .refresh_en, .wr_en, .wr_addr, .wr_code, .rd_addr,
        .sel, .ramp_reset, .inc, .dec, .rd_code, .wr_done, .wr_error, .frame
    );

    // Reference model on the same inputs
    wire [Cells-1:0] model_sel, model_inc, model_dec;
    wire             model_ramp_reset, model_wr_done, model_wr_error, model_frame;
    wire [4:0]       model_rd_code;

    reference #(.Cells(Cells)) model (
        .clk, .rst_n, .cmp, .refresh_en, .wr_en, .wr_addr, .wr_code, .rd_addr,
        .sel(model_sel), .ramp_reset(model_ramp_reset), .inc(model_inc), .dec(model_dec),
        .rd_code(model_rd_code), .wr_done(model_wr_done), .wr_error(model_wr_error),
        .frame(model_frame)
    );

    // Cells and quantizer, driven by the sequencer under test
    stand_in #(.Cells(Cells)) cells (.clk, .sel, .ramp_reset, .inc, .dec, .cmp);

    // Case bookkeeping
    string case_name;
    int    mismatches = 0;
    int    failed_checks = 0;
    int    case_mismatches;
    int    case_failures;
    logic  comparing = 1'b0;

    // Start each case from reset, so that a mismatch in one case does not run on into the next
    task automatic start_case(string name);
        case_name       = name;
        case_mismatches = 0;
        case_failures   = 0;
        $display("case %s", name);
        @(posedge clk);
        #200;
        rst_n = 1'b0;
        clocks(2);
        rst_n     = 1'b1;
        comparing = 1'b1;
        clocks(1);
    endtask

    task automatic end_case();
        comparing = 1'b0;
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
    wire [3 * Cells + 9:0] outputs = {sel, ramp_reset, inc, dec, rd_code, wr_done, wr_error, frame};
    wire [3 * Cells + 9:0] expected = {model_sel, model_ramp_reset, model_inc, model_dec,
                                       model_rd_code, model_wr_done, model_wr_error, model_frame};

    task automatic compare();
        if (!comparing)
            return;
        if (outputs !== expected) begin
            mismatches++;
            case_mismatches++;
            if (case_mismatches <= 4)
                $display("  mismatch at %0.1f us: sel %b/%b ramp_reset %b/%b inc %b/%b dec %b/%b rd_code %0d/%0d done %b/%b error %b/%b frame %b/%b",
                         $realtime / 1000.0, sel, model_sel, ramp_reset, model_ramp_reset, inc, model_inc,
                         dec, model_dec, rd_code, model_rd_code, wr_done, model_wr_done,
                         wr_error, model_wr_error, frame, model_frame);
        end

        // Rules that hold whatever the model says
        if (^outputs === 1'bx)
            check(1'b0, $sformatf("unknown output %b", outputs));
        if ($countones(sel) > 1)
            check(1'b0, $sformatf("more than one select %b", sel));
        if ((inc & dec) != '0)
            check(1'b0, $sformatf("inc and dec together %b", inc & dec));
        if (!ramp_reset && (inc != '0 || dec != '0))
            check(1'b0, "pump pulse while the ramp runs");
    endtask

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
                end
                run_length[index]++;
            end else if (run_length[index] > 0) begin
                if (run_length[index] == 8 && run_up[index])
                    refresh_ups[index]++;
                else if (run_length[index] == 8)
                    refresh_downs[index]++;
                else if (run_length[index] == 80 || run_length[index] == 40 || run_length[index] == 20) begin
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

    // From the first match three pulses of 80, 40 and 20 clocks, each toward the level
    task automatic extra_pulse();
        logic done, error;
        real  took_ms;
        int   starts [2] = '{10, 20};
        int   targets [2] = '{12, 17};
        int   lengths [3] = '{80, 40, 20};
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
            check(first >= 1 && last - first == 2, "not three pulses from the first match");
            if (first >= 1 && last - first == 2) begin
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
            half  = (level(1) - level(0)) / 2;
            inner = half - 5 * cells.step_up[probe];
            if (inner > 10 * cells.step_up[probe])
                inner = 10 * cells.step_up[probe];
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

    // Write to a code above the cell's ceiling
    task automatic unreachable_write();
        logic done, error;
        real  took_ms;
        int   probe;
        int   frames_after;

        start_case("unreachable_write");
        probe = Cells - 2;
        cells.ceiling[probe] = 1.2;
        cells.set_cell(probe, level(10));
        clear_pulses();
        write(probe, 31, done, error, took_ms);
        $display("  code 10 to 31 under a 1.2 V ceiling: %0d writing pulses, %0.2f ms, done %b, error %b",
                 write_pulses(probe), took_ms, done, error);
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
    task automatic check_reset(int hold_ns);
        int edges;

        rst_n = 1'b0;
        #(hold_ns / 2);
        check(sel == '0 && ramp_reset && inc == '0 && dec == '0 && !wr_done && !wr_error && !frame
              && rd_code == 0, $sformatf("outputs not at their reset values: %b", outputs));
        #(hold_ns / 2);
        rst_n = 1'b1;
        @(posedge clk);
        #100;
        check(sel == 1 && ramp_reset, "cell 0 not selected on the first clock after reset");
        edges = 1;
        fork
            forever begin
                @(posedge clk);
                edges++;
            end
            @(posedge frame);
        join_any
        disable fork;
        check(edges == 50 * Cells, $sformatf("first frame pulse %0d clocks after reset", edges));
    endtask

    task automatic reset_mid_frame();
        logic done, error;
        real  took_ms;
        int   probe;

        start_case("reset_mid_frame");
        probe = 1;

        // During a writing pulse
        cells.set_cell(probe, level(5));
        request_write(probe, 20);
        @(posedge inc[probe]);
        clocks(20);
        check_reset(2300);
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
        check_reset(700);
        frames(1);

        // A write after reset works
        write(probe, 12, done, error, took_ms);
        $display("  write after reset: done %b, cell at code %0d", done, cells.code_of(cells.volts[probe]));
        check(done && cells.code_of(cells.volts[probe]) == 12, "write after reset failed");
        end_case();
    endtask

    // Random writes, reads, refresh_en and cell voltages, with a fixed seed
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
            end else if (choice < 98) begin
                cells.step_up[index]   = (5 + $unsigned($random(seed)) % 16) * 1.0e-4;
                cells.step_down[index] = (5 + $unsigned($random(seed)) % 16) * 1.0e-4;
            end else begin
                #($unsigned($random(seed)) % 250);
                rst_n = 1'b0;
                clocks(1 + $unsigned($random(seed)) % 3);
                rst_n = 1'b1;
            end
        end
        $display("  %0d events, %0d write requests, %0.1f ms", events, requests, $realtime / 1.0e6);
        cells.delay_spread_ns = 0.0;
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
        write_latch();
        full_range_write();
        unreachable_write();
        refresh_gap();
        same_code();
        write_from_vdd();
        reset_mid_frame();
        random_sequence(RandomEvents);

        $display("mismatches: %0d", mismatches);
        $display("failed checks: %0d", failed_checks);
        $display("longest refresh gap: %0.1f us", longest_gap_us);
        $display("bench finished at %0.1f ms", $realtime / 1.0e6);
        $finish;
    end

endmodule
