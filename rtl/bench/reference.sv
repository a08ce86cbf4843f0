// Reference model of the refresh sequencer
`timescale 1ns / 1ps

module reference #(
    parameter int Cells = 4,
    localparam int AddressBits = $clog2(Cells)
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   cmp,
    input  logic                   refresh_en,
    input  logic                   wr_en,
    input  logic [AddressBits-1:0] wr_addr,
    input  logic [4:0]             wr_code,
    input  logic [AddressBits-1:0] rd_addr,
    input  logic [Cells-1:0]       line_en,
    output logic [Cells-1:0]       sel,
    output logic                   ramp_reset,
    output logic [Cells-1:0]       inc,
    output logic [Cells-1:0]       dec,
    output logic [Cells-1:0]       line_on,
    output logic [Cells-1:0]       line_clamp,
    output logic [Cells-1:0]       line_soft,
    output logic [4:0]             rd_code,
    output logic                   wr_done,
    output logic                   wr_error,
    output logic                   wr_busy,
    output logic                   wr_refused,
    output logic                   frame
);

    localparam int SlotClocks = 50;
    localparam int SelectClock = 1;
    localparam int ReleaseClock = 5;
    localparam int DecisionClock = 46;
    localparam int ResetClock = 47;
    localparam int RefreshClocks = 8;
    localparam int WriteClocks = 80;
    localparam int SettleClocks = 64;
    localparam int SettleShrink = 16;
    localparam int CodeOffset = 8;
    localparam int TopCode = 31;
    localparam int PulseLimit = 400;
    localparam int FrameBound = 2000;
    localparam int StepClocks = SlotClocks + WriteClocks;
    localparam int LineOff = 0;
    localparam int LineRising = 1;
    localparam int LineOn = 2;

    // Last code read from each cell
    logic [4:0] codes [Cells];

    assign rd_code = codes[rd_addr];

    // Comparator capture while the ramp runs
    logic measuring = 1'b0;
    logic captured;
    logic captured_clock;
    int   falls;
    int   captured_falls;

    always @(negedge clk)
        if (measuring)
            falls++;

    always @(posedge cmp)
        if (measuring && !captured) begin
            captured       = 1'b1;
            captured_clock = clk;
            captured_falls = falls;
        end

    // Request held for the next write, and the one held before this clock
    // A request made while another waits is refused and leaves it unchanged.
    logic waiting;
    int   waiting_cell;
    int   waiting_code;
    logic wr_en_seen;
    logic latched_now;
    logic had_request;
    int   had_cell;
    int   had_code;

    // Write in progress
    logic writing;
    int   write_cell;
    int   write_code;
    int   write_pulses;
    logic write_moved;
    logic write_confirm;
    int   write_stage;
    logic write_final;
    int   write_clocks;
    logic write_up;

    // Pump pulse under way
    int   pulse_clocks;
    int   pulse_cell;

    // Clocks since the start of the last refresh frame
    int   since_frame;

    // Bias lines: synchroniser stages, line states, cells held for their own slot,
    // the line that the ramp reset of this clock may close, and cells whose next
    // write measurement is spoilt
    logic [Cells-1:0] line_first;
    logic [Cells-1:0] line_second;
    logic [Cells-1:0] line_synced;
    int               line_state [Cells];
    logic [Cells-1:0] line_rising;
    logic [Cells-1:0] held;
    int               line_moving;
    logic [Cells-1:0] remeasure;

    // Start of each measuring slot of a write, for the testbench to time its stimulus
    event write_slot_start;

    // Result of one measurement, code unclipped
    typedef struct packed {
        int   code;
        logic below;
        logic above;
        logic up;
    } result_t;

    task automatic apply_reset();
        sel          = '0;
        ramp_reset   = 1'b1;
        inc          = '0;
        dec          = '0;
        line_on      = '0;
        line_soft    = '0;
        line_clamp   = '1;
        line_rising  = '0;
        wr_done      = 1'b0;
        wr_error     = 1'b0;
        wr_busy      = 1'b0;
        wr_refused   = 1'b0;
        frame        = 1'b0;
        line_first   = '0;
        line_second  = '0;
        held         = '0;
        line_moving  = -1;
        remeasure    = '0;
        measuring    = 1'b0;
        captured     = 1'b0;
        waiting      = 1'b0;
        wr_en_seen   = 1'b0;
        writing      = 1'b0;
        write_final  = 1'b0;
        pulse_clocks = 0;
        since_frame  = 0;
        for (int index = 0; index < Cells; index++) begin
            codes[index]      = '0;
            line_state[index] = LineOff;
        end
    endtask

    // Wait for the next clock and do what every clock does
    // A request latched on this edge counts from the next one, so a write
    // never starts on the edge that makes its request.
    task automatic next_clock();
        @(posedge clk);
        had_request = waiting;
        had_cell    = waiting_cell;
        had_code    = waiting_code;

        latched_now = wr_en === 1'b1 && !wr_en_seen && !waiting;
        if (latched_now) begin
            waiting      = 1'b1;
            waiting_cell = wr_addr;
            waiting_code = wr_code;
            wr_refused   = 1'b0;
        end else if (wr_en === 1'b1 && !wr_en_seen) begin
            wr_refused   = 1'b1;
        end
        wr_en_seen = wr_en === 1'b1;

        since_frame++;
        frame = 1'b0;

        if (pulse_clocks > 0) begin
            pulse_clocks--;
            if (pulse_clocks == 0) begin
                inc[pulse_cell] = 1'b0;
                dec[pulse_cell] = 1'b0;
            end
        end
    endtask

    task automatic start_pulse(int index, logic up, int clocks);
        pulse_cell   = index;
        pulse_clocks = clocks;
        inc[index]   = up;
        dec[index]   = !up;
    endtask

    // Decode the capture into a code and a direction
    function automatic result_t decide(logic early);
        result_t result;
        result.code  = captured_falls - CodeOffset;
        result.below = early || (captured && result.code < 0);
        result.above = !early && (!captured || result.code > TopCode);
        if (result.below)
            result.up = 1'b1;
        else if (result.above)
            result.up = 1'b0;
        else
            result.up = !captured_clock;
        return result;
    endfunction

    function automatic logic [4:0] clipped(result_t result);
        if (result.below)
            return 5'd0;
        if (result.above)
            return 5'd31;
        return result.code[4:0];
    endfunction

    // Act on a measuring slot of the write
    // On the target code four pulses follow, eight, six, four and two refresh
    // steps long, each toward the level as the slot before it says, and the
    // write ends after the last. A write that has not moved yet ends on two
    // readings of the target in a row, and the first of them asks for the slot
    // again with no pulse.
    task automatic write_decide(result_t result, output logic again);
        logic on_target;

        on_target = !result.below && !result.above && result.code == write_code;
        again     = 1'b0;
        if (on_target && !write_moved && write_confirm) begin
            wr_done = 1'b1;
            writing = 1'b0;
        end else if (on_target && !write_moved) begin
            write_confirm = 1'b1;
            again         = 1'b1;
        end else if (write_pulses == PulseLimit) begin
            wr_error = 1'b1;
            writing  = 1'b0;
        end else if (on_target) begin
            write_up     = result.up;
            write_clocks = SettleClocks - SettleShrink * write_stage;
            write_final  = write_stage == 3;
            write_stage  = write_stage + 1;
            write_pulses = write_pulses + 1;
        end else begin
            write_up     = (result.below || result.above) ? result.up : result.code < write_code;
            write_clocks = WriteClocks;
            write_stage  = 0;
            write_moved  = 1'b1;
            write_pulses = write_pulses + 1;
        end
    endtask

    // One slot of 50 clocks on a cell, entered on the edge of its clock 0
    // The cell's line is held from that edge until the select falls at the decision,
    // one clock before the ramp is reset. The ramp reset of a refresh slot lets the
    // line of the cell before it close one step. A write measuring slot after a
    // closing of its cell's line leaves the code, the pulses and the write as they
    // were, and is repeated. Any decision of the cell clears its mark.
    task automatic run_slot(int index, logic refresh, output logic again);
        logic    early;
        logic    spoilt;
        result_t result;

        sel         = '0;
        ramp_reset  = 1'b1;
        again       = 1'b0;
        held        = '0;
        held[index] = 1'b1;
        if (!refresh)
            -> write_slot_start;

        for (int clock = 1; clock < SlotClocks; clock++) begin
            next_clock();
            if (clock == SelectClock)
                sel[index] = 1'b1;

            if (clock == ReleaseClock) begin
                early      = cmp;
                ramp_reset = 1'b0;
                falls      = 0;
                captured   = 1'b0;
                measuring  = 1'b1;
            end

            if (clock == DecisionClock) begin
                measuring        = 1'b0;
                sel              = '0;
                held             = '0;
                result           = decide(early);
                spoilt           = !refresh && remeasure[index];
                remeasure[index] = 1'b0;
                again            = spoilt;
                if (!spoilt) begin
                    codes[index] = clipped(result);
                    if (!refresh)
                        write_decide(result, again);
                    else if (refresh_en === 1'b1)
                        start_pulse(index, result.up, RefreshClocks);
                end
            end

            if (clock == ResetClock) begin
                ramp_reset = 1'b1;
                if (refresh)
                    line_moving = (index + Cells - 1) % Cells;
            end
        end
    endtask

    // Writing pulse, entered on the edge of its first clock, no cell selected and ramp at rest
    task automatic write_pulse();
        sel        = '0;
        ramp_reset = 1'b1;
        held       = '0;
        start_pulse(write_cell, write_up, write_clocks);
        repeat (write_clocks - 1)
            next_clock();
    endtask

    // Refresh frames, with write steps between them
    // The state after reset is the last clock before a frame, so the first
    // edge after reset starts the first frame with its frame pulse.
    task automatic operate();
        logic again;

        next_clock();
        forever begin
            since_frame = 0;
            frame       = 1'b1;
            for (int slot = 0; slot < Cells; slot++) begin
                if (slot > 0)
                    next_clock();
                run_slot(slot, 1'b1, again);
            end
            next_clock();

            // Write steps, each a measuring slot and a pulse, while the next frame can start in time
            while ((writing || had_request) && since_frame + StepClocks <= FrameBound) begin
                if (!writing) begin
                    writing       = 1'b1;
                    write_cell    = had_cell;
                    write_code    = had_code;
                    write_pulses  = 0;
                    write_moved   = 1'b0;
                    write_confirm = 1'b0;
                    write_stage   = 0;
                    write_final   = 1'b0;
                    wr_done       = 1'b0;
                    wr_error      = 1'b0;
                    waiting       = latched_now;
                end

                // A slot to repeat gives no pulse, and waits for the next frame if the bound says so
                run_slot(write_cell, 1'b0, again);
                next_clock();
                if (!writing)
                    break;
                if (again)
                    continue;

                write_pulse();
                next_clock();
                if (write_final) begin
                    write_final = 1'b0;
                    wr_done     = 1'b1;
                    writing     = 1'b0;
                    break;
                end
            end
        end
    endtask

    // Bias lines and busy flag, settled after what each clock edge did
    // A low synchronised enable opens a line at once. With the enable high, the line's
    // window steps it from off to rising and from rising to on, and each of these
    // closings spoils its cell's next write measurement.
    always @(posedge clk) begin
        if (rst_n === 1'b1) begin
            line_synced = line_second;
            line_second = line_first;
            line_first  = line_en;
            #1;
            if (rst_n === 1'b1) begin
                if (line_moving >= 0 || (~line_synced & ~line_clamp) != '0)
                    for (int index = 0; index < Cells; index++) begin
                        if (line_synced[index] !== 1'b1) begin
                            line_state[index] = LineOff;
                        end else if (index == line_moving && line_state[index] != LineOn) begin
                            line_state[index] = line_state[index] + 1;
                            remeasure[index]  = 1'b1;
                        end
                        line_clamp[index]  = line_state[index] == LineOff;
                        line_rising[index] = line_state[index] == LineRising;
                    end
                line_soft   = line_rising & ~held;
                line_on     = ~line_clamp & ~line_rising & ~held;
                line_moving = -1;
                wr_busy     = waiting || writing;
            end
        end
    end

    // Reset, then run until the next reset
    initial begin
        forever begin
            apply_reset();
            wait (rst_n === 1'b1);
            fork
                operate();
                @(negedge rst_n);
            join_any
            disable fork;
        end
    end

endmodule
