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
    output logic [Cells-1:0]       sel,
    output logic                   ramp_reset,
    output logic [Cells-1:0]       inc,
    output logic [Cells-1:0]       dec,
    output logic [4:0]             rd_code,
    output logic                   wr_done,
    output logic                   wr_error,
    output logic                   frame
);

    localparam logic [6:0]  SlotLast     = 7'd49;
    localparam logic [6:0]  SelectTick   = 7'd1;
    localparam logic [6:0]  RampTick     = 7'd5;
    localparam logic [6:0]  DecideTick   = 7'd46;
    localparam logic [6:0]  RefreshPulse = 7'd8;
    localparam logic [6:0]  WritePulse   = 7'd80;
    localparam logic [6:0]  HalfPulse    = 7'd40;
    localparam logic [6:0]  QuarterPulse = 7'd20;
    localparam logic [8:0]  WriteLimit   = 9'd400;
    localparam int          TopCode      = 31;

    typedef logic [AddressBits-1:0] cell_t;
    localparam cell_t       LastSlot     = cell_t'(Cells - 1);

    // A write step is a measuring slot and a writing pulse. Steps run only while
    // the next ordinary refresh frame can still start within RefreshBound clocks
    // of the last one, so the other cells drift less than one step between frames.
    // The count has room for the bound plus a step, because a sum that wraps
    // makes every step fit and starves the other cells.
    localparam logic [11:0] RefreshBound = 12'd2000;
    localparam logic [11:0] WriteStep    = 12'd130;

    typedef enum logic [1:0] {
        REFRESH = 2'd0,
        MEASURE = 2'd1,
        WRITE   = 2'd2
    } mode_t;

    mode_t      mode, mode_next;
    logic [6:0] tick, tick_next;
    cell_t      slot, slot_next;
    logic       armed;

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

    // Sample cmp at the ramp's release
    // A comparator already high there means the cell lies below the ramp's
    // start (a store at 0 V after power-up), and no rising edge will come.
    logic early;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            early <= 1'b0;
        else if (mode_next != WRITE && tick_next == RampTick)
            early <= cmp;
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
    logic       wr_en_last;
    logic       write_pending;
    logic       writing;
    cell_t      request_cell;
    logic [4:0] request_code;
    cell_t      write_cell;
    logic [4:0] write_code;
    logic       write_up;
    logic       write_moved;
    logic [1:0] write_stage;
    logic       write_final;
    logic [6:0] write_length;
    logic [8:0] write_pulses;
    logic       write_match;
    logic [11:0] since_frame;

    assign write_match = in_range && code_low == write_code;

    // Pump pulse
    logic [6:0] pulse_left, pulse_left_next;
    cell_t      pulse_cell, pulse_cell_next;
    logic       pulse_up, pulse_up_next;

    logic [4:0] codes [Cells];

    wire cell_t active_cell = (mode == REFRESH) ? slot : write_cell;
    wire       deciding  = mode != WRITE && tick == DecideTick - 7'd1;
    wire       slot_end  = mode != WRITE && tick == SlotLast;
    wire       write_end = mode == WRITE && tick == write_length - 7'd1;
    wire       frame_end = mode == REFRESH && slot_end && slot == LastSlot;
    wire       step_fits = since_frame + 12'd1 + WriteStep <= RefreshBound;
    wire       write_next = (writing || write_pending) && step_fits;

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
                if (frame_end && write_next)
                    mode_next = MEASURE;
            end else if (wr_done || wr_error) begin
                mode_next = REFRESH;
                slot_next = '0;
            end else begin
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

    // Next pump pulse
    always_comb begin
        pulse_left_next = (pulse_left != 0) ? pulse_left - 7'd1 : 7'd0;
        pulse_cell_next = pulse_cell;
        pulse_up_next   = pulse_up;

        if (deciding && mode == REFRESH && refresh_en) begin
            pulse_left_next = RefreshPulse;
            pulse_cell_next = active_cell;
            pulse_up_next   = step_up;
        end else if (slot_end && mode == MEASURE && mode_next == WRITE) begin
            pulse_left_next = write_length;
            pulse_cell_next = write_cell;
            pulse_up_next   = write_up;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode          <= REFRESH;
            tick          <= '0;
            slot          <= '0;
            armed         <= 1'b0;
            wr_en_last    <= 1'b0;
            write_pending <= 1'b0;
            writing       <= 1'b0;
            since_frame   <= '0;
            request_cell  <= '0;
            request_code  <= '0;
            write_cell    <= '0;
            write_code    <= '0;
            write_up      <= 1'b0;
            write_moved   <= 1'b0;
            write_stage   <= '0;
            write_final   <= 1'b0;
            write_length  <= WritePulse;
            write_pulses  <= '0;
            wr_done       <= 1'b0;
            wr_error      <= 1'b0;
            pulse_left    <= '0;
            pulse_cell    <= '0;
            pulse_up      <= 1'b0;
            for (int index = 0; index < Cells; index++)
                codes[index] <= '0;
        end else begin
            mode       <= mode_next;
            tick       <= tick_next;
            slot       <= slot_next;
            pulse_left <= pulse_left_next;
            pulse_cell <= pulse_cell_next;
            pulse_up   <= pulse_up_next;
            wr_en_last <= wr_en;

            armed <= mode_next != WRITE && tick_next >= RampTick && tick_next < DecideTick;

            // Count clocks from the start of the last refresh frame
            if (mode_next == REFRESH && slot_next == '0 && tick_next == 7'd0)
                since_frame <= '0;
            else if (since_frame != 12'hfff)
                since_frame <= since_frame + 12'd1;

            // Latch a write request at the rising edge of wr_en
            // A request made during a write waits for it to end, so that
            // the write in progress keeps its cell and code.
            if (wr_en && !wr_en_last) begin
                write_pending <= 1'b1;
                request_cell  <= wr_addr;
                request_code  <= wr_code;
            end else if (frame_end && write_next && !writing) begin
                write_pending <= 1'b0;
            end

            // Start the write at the end of a refresh frame
            if (frame_end && write_next && !writing) begin
                writing      <= 1'b1;
                write_cell   <= request_cell;
                write_code   <= request_code;
                write_moved  <= 1'b0;
                write_stage  <= '0;
                write_final  <= 1'b0;
                write_pulses <= '0;
                wr_done      <= 1'b0;
                wr_error     <= 1'b0;
            end

            // Decide at the end of the ramp
            if (deciding) begin
                codes[active_cell] <= code_clipped;

                // From the first slot that reads the target, three pulses of ten, five and
                // two and a half steps follow, each toward the level as q says, and the write
                // ends after the last. A cell then ends at least ten steps inside its code,
                // where one pulse after the first match left it near the code boundary
                // whenever noise made that match early.
                if (mode == MEASURE) begin
                    if (write_match && !write_moved) begin
                        wr_done <= 1'b1;
                        writing <= 1'b0;
                    end else if (write_pulses == WriteLimit) begin
                        wr_error <= 1'b1;
                        writing  <= 1'b0;
                    end else if (write_match) begin
                        write_up     <= step_up;
                        write_length <= (write_stage == 2'd0) ? WritePulse
                                      : (write_stage == 2'd1) ? HalfPulse : QuarterPulse;
                        write_stage  <= write_stage + 2'd1;
                        write_final  <= write_stage == 2'd2;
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

            if (write_end && write_final) begin
                write_final <= 1'b0;
                wr_done     <= 1'b1;
                writing     <= 1'b0;
            end
        end
    end

    // Register the analog controls so that no decode glitch reaches a switch
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sel        <= '0;
            ramp_reset <= 1'b1;
            inc        <= '0;
            dec        <= '0;
            frame      <= 1'b0;
        end else begin
            sel <= '0;
            if (mode_next == WRITE || tick_next >= SelectTick)
                sel[(mode_next == REFRESH) ? slot_next : write_cell] <= 1'b1;

            ramp_reset <= mode_next == WRITE || tick_next < RampTick || tick_next >= DecideTick;

            inc <= '0;
            dec <= '0;
            if (pulse_left_next != 0) begin
                if (pulse_up_next)
                    inc[pulse_cell_next] <= 1'b1;
                else
                    dec[pulse_cell_next] <= 1'b1;
            end

            frame <= mode_next == REFRESH && slot_next == '0 && tick_next == 7'd0;
        end
    end

    assign rd_code = codes[rd_addr];

endmodule
