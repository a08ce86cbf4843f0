// Refresh sequencer
`timescale 1ns / 1ps

module sequencer #(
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

    localparam logic [6:0]  SlotLast     = 7'd49;
    localparam logic [6:0]  SelectTick   = 7'd1;
    localparam logic [6:0]  RampTick     = 7'd5;
    localparam logic [6:0]  DecideTick   = 7'd46;
    localparam logic [6:0]  ResetTick    = 7'd47;
    localparam logic [6:0]  RefreshPulse = 7'd8;
    localparam logic [6:0]  WritePulse   = 7'd80;
    localparam logic [6:0]  SettlePulse  = 7'd64;
    localparam logic [6:0]  SettleShrink = 7'd16;
    localparam logic [8:0]  WriteLimit   = 9'd400;
    localparam int          TopCode      = 31;

    typedef logic [AddressBits-1:0] cell_t;
    localparam cell_t       LastSlot     = cell_t'(Cells - 1);

    // A write step is a measuring slot and a writing pulse. Steps run only while
    // the next ordinary refresh frame can still start within RefreshBound clocks
    // of the last one, so the other cells drift less than one step between frames.
    // Write mode counts its own clocks from the end of the frame, so no counter
    // runs during refresh.
    localparam logic [12:0] RefreshBound = 13'd2000;
    localparam logic [12:0] WriteStep    = 13'd130;
    localparam logic [12:0] FrameClocks  = 13'(50 * Cells);

    typedef enum logic [1:0] {
        REFRESH = 2'd0,
        MEASURE = 2'd1,
        WRITE   = 2'd2
    } mode_t;

    mode_t      mode, mode_next;
    logic [6:0] tick, tick_next;
    cell_t      slot, slot_next;
    logic       armed, armed_next;

    // Count falling clock edges while the ramp runs
    logic [5:0] falls;
    logic [5:0] falls_gray;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            falls <= '0;
        else if (!armed)
            falls <= '0;
        else if (falls != 6'h3f)
            falls <= falls + 6'd1;
    end

    assign falls_gray = falls ^ (falls >> 1);

    // Capture clk and the count at the first comparator edge
    // The count is held in Gray code: a capture that coincides with a
    // falling clock edge reads one of two neighbours, and both lie on the
    // code boundary where either code is right.
    logic       hit;
    logic       q;
    logic [5:0] count_gray;

    always_ff @(posedge cmp or negedge armed) begin
        if (!armed) begin
            hit        <= 1'b0;
            q          <= 1'b0;
            count_gray <= '0;
        end else if (!hit) begin
            hit        <= 1'b1;
            q          <= clk;
            count_gray <= falls_gray;
        end
    end

    // Synchronise the capture flag
    // One stage only: the decision reads it a whole clock later, so a comparator
    // edge up to slot clock 45 still counts. With two stages, edges after clock 44
    // read as timeouts, and the upper half of code 31 was lost.
    logic hit_seen;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            hit_seen <= 1'b0;
        else
            hit_seen <= hit;
    end

    // Decode the code and the direction
    logic              early;
    logic [5:0]        count;
    logic signed [7:0] code_raw;
    logic              in_range;
    logic              step_up;
    logic [4:0]        code_clipped;

    always_comb begin
        for (int bit_index = 0; bit_index < 6; bit_index++)
            count[bit_index] = ^(count_gray >> bit_index);
    end

    assign code_raw = $signed({2'b00, count}) - 8'sd8;
    wire [4:0] code_low = code_raw[4:0];
    assign in_range = !early && hit_seen && code_raw >= 0 && code_raw <= TopCode;

    // Outside codes 0 to 31 the count decides, because q would make
    // false stable points beyond the end levels.
    always_comb begin
        if (early)
            step_up = 1'b1;
        else if (!hit_seen)
            step_up = 1'b0;
        else if (code_raw < 0)
            step_up = 1'b1;
        else if (code_raw > TopCode)
            step_up = 1'b0;
        else
            step_up = !q;
    end

    always_comb begin
        if (early || (hit_seen && code_raw < 0))
            code_clipped = 5'd0;
        else if (!hit_seen || code_raw > TopCode)
            code_clipped = 5'd31;
        else
            code_clipped = code_low;
    end

    // Write request and its state
    logic        wr_en_last;
    logic        write_pending;
    logic        writing;
    cell_t       request_cell;
    logic [4:0]  request_code;
    cell_t       write_cell;
    logic [4:0]  write_code;
    logic        write_up;
    logic        write_moved;
    logic        write_confirm;
    logic [1:0]  write_stage;
    logic        write_final;
    logic        write_repeat;
    logic [6:0]  write_length;
    logic [8:0]  write_pulses;
    logic [11:0] write_clocks;
    logic        write_match;

    assign write_match = in_range && code_low == write_code;

    // Target read before any pulse, the first time and again
    wire unmoved_match = write_match && !write_moved;
    wire confirmed     = unmoved_match && write_confirm;

    // Pump pulse
    logic [6:0] pulse_left, pulse_left_next;
    cell_t      pulse_cell, pulse_cell_next;
    logic       pulse_up, pulse_up_next;

    logic [4:0] codes [Cells];

    // Bias lines and the write slots they spoil
    logic [Cells-1:0] line_first;
    logic [Cells-1:0] line_second;
    logic [Cells-1:0] line_window;
    logic [Cells-1:0] line_hold;
    logic [Cells-1:0] line_risen;
    logic [Cells-1:0] line_clamp_next;
    logic [Cells-1:0] line_risen_next;
    logic [Cells-1:0] line_soft_next;
    logic [Cells-1:0] line_on_next;
    logic [Cells-1:0] line_closing;
    logic [Cells-1:0] line_moves;
    logic [Cells-1:0] remeasure;

    wire cell_t active_cell = (mode == REFRESH) ? slot : write_cell;
    wire       deciding  = mode != WRITE && tick == DecideTick - 7'd1;
    wire       discard   = mode == MEASURE && remeasure[active_cell];
    wire       slot_end  = mode != WRITE && tick == SlotLast;
    wire       write_end = mode == WRITE && tick == write_length - 7'd1;
    wire       frame_end = mode == REFRESH && slot_end && slot == LastSlot;
    wire       request   = wr_en && !wr_en_last;
    wire       accept    = request && !write_pending;
    wire       start     = frame_end && write_pending && !writing;
    wire       decide_write = deciding && mode == MEASURE && !discard;
    wire       write_stop = (decide_write && (confirmed || write_pulses == WriteLimit))
                         || (write_end && write_final);
    wire       pending_next = accept || (write_pending && !start);
    wire       writing_next = start || (writing && !write_stop);
    wire cell_t write_cell_next = start ? request_cell : write_cell;

    // A frame always leaves room for one step, so only write mode checks the bound
    wire step_fits = mode == REFRESH
                  || FrameClocks + 13'(write_clocks) + 13'd1 + WriteStep <= RefreshBound;

    // Next slot clock and mode
    always_comb begin
        mode_next = mode;
        slot_next = slot;
        tick_next = tick + 7'd1;

        // A write starts or resumes only at the end of a refresh frame, and
        // yields to a whole frame whenever its next step would break the bound.
        if (slot_end) begin
            tick_next = '0;
            if (mode == REFRESH) begin
                slot_next = (slot == LastSlot) ? '0 : slot + cell_t'(1);
                if (frame_end && (writing || write_pending))
                    mode_next = MEASURE;
            end else if (wr_done || wr_error || (write_repeat && !step_fits)) begin
                mode_next = REFRESH;
                slot_next = '0;
            end else if (!write_repeat) begin
                mode_next = WRITE;
            end
        end else if (write_end) begin
            tick_next = '0;
            if (write_final || !step_fits) begin
                mode_next = REFRESH;
                slot_next = '0;
            end else begin
                mode_next = MEASURE;
            end
        end
    end

    assign armed_next = mode_next != WRITE && tick_next >= RampTick && tick_next < DecideTick;

    // Next pump pulse
    always_comb begin
        pulse_left_next = (pulse_left != 0) ? pulse_left - 7'd1 : 7'd0;
        pulse_cell_next = pulse_cell;
        pulse_up_next   = pulse_up;

        if (deciding && mode == REFRESH && refresh_en && !discard) begin
            pulse_left_next = RefreshPulse;
            pulse_cell_next = active_cell;
            pulse_up_next   = step_up;
        end else if (slot_end && mode == MEASURE && mode_next == WRITE) begin
            pulse_left_next = write_length;
            pulse_cell_next = write_cell;
            pulse_up_next   = write_up;
        end
    end

    // Next analog controls
    logic [Cells-1:0] sel_next;
    logic             ramp_reset_next;
    logic [Cells-1:0] inc_next;
    logic [Cells-1:0] dec_next;
    logic             frame_next;
    logic             early_next;
    wire              early_sample = mode_next != WRITE && tick_next == RampTick;

    always_comb begin
        sel_next = '0;
        if (mode_next != WRITE && tick_next >= SelectTick && tick_next < DecideTick)
            sel_next[(mode_next == REFRESH) ? slot_next : write_cell] = 1'b1;

        ramp_reset_next = mode_next == WRITE || tick_next < RampTick || tick_next >= ResetTick;

        inc_next = '0;
        dec_next = '0;
        if (pulse_left_next != 0) begin
            if (pulse_up_next)
                inc_next[pulse_cell_next] = 1'b1;
            else
                dec_next[pulse_cell_next] = 1'b1;
        end

        frame_next = mode_next == REFRESH && slot_next == '0 && tick_next == 7'd0;

        // Sample cmp at the ramp's release
        // A comparator already high there means the cell lies below the ramp's
        // start (a store at 0 V after power-up), and no rising edge will come.
        early_next = early_sample ? cmp : early;
    end

    // Bias line states and holds
    // A line is off (clamped), rising (through the soft switch) or on. It closes one
    // step only at the ramp reset of a refresh slot of the next cell, so the inner node
    // has the rest of the frame to recover before the cell is measured again. A low
    // synchronised enable opens and clamps the line at once, because a radio may
    // ground the pin as it drops line_en. The state lives in line_clamp and line_risen,
    // since the hold hides it on the switch outputs. The hold is decoded from next-state
    // values, because the write cell is loaded on the edge that starts its first slot.
    wire   window_open   = mode_next == REFRESH && tick_next == ResetTick;
    wire   hold_open     = mode_next != WRITE && tick_next < DecideTick;
    wire cell_t measured = (mode_next == REFRESH) ? slot_next : write_cell_next;

    always_comb begin
        for (int index = 0; index < Cells; index++) begin
            line_window[index] = window_open && slot_next == cell_t'((index + 1) % Cells);
            line_hold[index]   = hold_open && measured == cell_t'(index);
        end
        line_clamp_next = ~line_second | (line_clamp & ~line_window);
        line_risen_next = line_second & (line_risen | (line_window & ~line_clamp));
        line_soft_next  = ~line_clamp_next & ~line_risen_next & ~line_hold;
        line_on_next    = line_risen_next & ~line_hold;
        line_closing    = (line_clamp & ~line_clamp_next) | (line_risen_next & ~line_risen);
        line_moves      = (line_clamp_next ^ line_clamp) | (line_risen_next ^ line_risen)
                        | (line_soft_next ^ line_soft) | (line_on_next ^ line_on);
    end

    // Clock enables
    // Each gated group sees a clock at every edge where one of its registers
    // can change. The slot group changes at the ends of slots and pulses, at the
    // decision, and at the select, ramp release and ramp reset clocks. The hold
    // group also sees every edge where a line moves, so an opening takes effect at
    // any slot clock and not only at a decision.
    wire slot_enable = slot_end || write_end || deciding || pulse_left != 0
                    || tick_next == SelectTick || tick_next == RampTick || tick_next == ResetTick;
    wire hold_enable = deciding || request || frame_end || write_end || mode != REFRESH
                    || line_moves != '0;

    logic slot_clock;
    logic hold_clock;

    OPENROAD_CLKGATE slot_gate (.CK(clk), .E(slot_enable), .GCK(slot_clock));
    OPENROAD_CLKGATE hold_gate (.CK(clk), .E(hold_enable), .GCK(hold_clock));

    // Registers on the free clock: slot clock, window, request edge and line synchronisers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tick        <= SlotLast;
            armed       <= 1'b0;
            wr_en_last  <= 1'b0;
            line_first  <= '0;
            line_second <= '0;
        end else begin
            tick        <= tick_next;
            armed       <= armed_next;
            wr_en_last  <= wr_en;
            line_first  <= line_en;
            line_second <= line_first;
        end
    end

    // Slot state and the registered analog controls
    // Reset leaves the last clock of a frame, so the first edge after reset
    // starts a frame and raises frame. Every output is a register, so that no
    // decode glitch reaches an analog switch.
    always_ff @(posedge slot_clock or negedge rst_n) begin
        if (!rst_n) begin
            mode       <= REFRESH;
            slot       <= LastSlot;
            early      <= 1'b0;
            pulse_left <= '0;
            pulse_cell <= '0;
            pulse_up   <= 1'b0;
            sel        <= '0;
            ramp_reset <= 1'b1;
            inc        <= '0;
            dec        <= '0;
            frame      <= 1'b0;
        end else begin
            mode       <= mode_next;
            slot       <= slot_next;
            early      <= early_next;
            pulse_left <= pulse_left_next;
            pulse_cell <= pulse_cell_next;
            pulse_up   <= pulse_up_next;
            sel        <= sel_next;
            ramp_reset <= ramp_reset_next;
            inc        <= inc_next;
            dec        <= dec_next;
            frame      <= frame_next;
        end
    end

    // Codes, the write and its request, and the line switches
    always_ff @(posedge hold_clock or negedge rst_n) begin
        if (!rst_n) begin
            write_pending <= 1'b0;
            writing       <= 1'b0;
            request_cell  <= '0;
            request_code  <= '0;
            write_cell    <= '0;
            write_code    <= '0;
            write_up      <= 1'b0;
            write_moved   <= 1'b0;
            write_confirm <= 1'b0;
            write_stage   <= '0;
            write_final   <= 1'b0;
            write_repeat  <= 1'b0;
            write_length  <= WritePulse;
            write_pulses  <= '0;
            write_clocks  <= '0;
            wr_done       <= 1'b0;
            wr_error      <= 1'b0;
            wr_busy       <= 1'b0;
            wr_refused    <= 1'b0;
            line_on       <= '0;
            line_soft     <= '0;
            line_clamp    <= '1;
            line_risen    <= '0;
            remeasure     <= '0;
            for (int index = 0; index < Cells; index++)
                codes[index] <= '0;
        end else begin
            // Count write-mode clocks from the end of the last refresh frame
            if (frame_end)
                write_clocks <= '0;
            else if (mode != REFRESH)
                write_clocks <= write_clocks + 12'd1;

            // Latch a request at the rising edge of wr_en, or refuse it
            // One request waits while a write runs, and a further one is refused
            // so that the waiting cell and code are never replaced.
            write_pending <= pending_next;
            if (accept) begin
                request_cell <= wr_addr;
                request_code <= wr_code;
                wr_refused   <= 1'b0;
            end else if (request) begin
                wr_refused   <= 1'b1;
            end

            // Start the write at the end of a refresh frame
            writing <= writing_next;
            if (start) begin
                write_cell    <= request_cell;
                write_code    <= request_code;
                write_moved   <= 1'b0;
                write_confirm <= 1'b0;
                write_stage   <= '0;
                write_final   <= 1'b0;
                write_pulses  <= '0;
                wr_done       <= 1'b0;
                wr_error      <= 1'b0;
            end

            // Decide at the end of the ramp, unless a line switch spoilt the write slot
            if (deciding && !discard) begin
                codes[active_cell] <= code_clipped;

                // From the first slot that reads the target, four pulses of eight, six,
                // four and two steps follow, each toward the level as q says, and the write
                // ends after the last. Eight steps stay inside half the smallest level
                // spacing at a step of 2 mV, so no settling pulse leaves the code, and
                // the four leave the cell within two steps of its level.
                // A write that reads its target before any pulse ends only when its next
                // unspoilt slot reads it too, because a supply step during one slot can
                // move the reading by a code. The first of the two slots gives no pulse
                // and is repeated like a spoilt one.
                if (mode == MEASURE) begin
                    if (confirmed)
                        wr_done <= 1'b1;
                    else if (unmoved_match)
                        write_confirm <= 1'b1;
                    else if (write_pulses == WriteLimit)
                        wr_error <= 1'b1;
                    else if (write_match) begin
                        write_up     <= step_up;
                        write_length <= SettlePulse - SettleShrink * 7'(write_stage);
                        write_stage  <= write_stage + 2'd1;
                        write_final  <= write_stage == 2'd3;
                        write_pulses <= write_pulses + 9'd1;
                    end else begin
                        write_up     <= in_range ? code_low < write_code : step_up;
                        write_length <= WritePulse;
                        write_stage  <= '0;
                        write_moved  <= 1'b1;
                        write_pulses <= write_pulses + 9'd1;
                    end
                end
            end

            // Repeat a spoilt slot, and the first one on the target
            if (deciding && mode == MEASURE)
                write_repeat <= discard || (unmoved_match && !write_confirm);

            if (write_end && write_final) begin
                write_final <= 1'b0;
                wr_done     <= 1'b1;
            end

            // Busy from a latched request to the end of the last write
            wr_busy <= pending_next || writing_next;

            // Move the line switches and mark the write slots that a closing spoils
            // An opening needs no mark, because the cell's own hold opens the switch
            // for its measuring slot anyway. Any decision of the cell clears its mark.
            line_on    <= line_on_next;
            line_soft  <= line_soft_next;
            line_clamp <= line_clamp_next;
            line_risen <= line_risen_next;
            for (int index = 0; index < Cells; index++)
                if (line_closing[index])
                    remeasure[index] <= 1'b1;
                else if (deciding && active_cell == cell_t'(index))
                    remeasure[index] <= 1'b0;
        end
    end

    assign rd_code = codes[rd_addr];

endmodule
