// Refresh activity of the routed sequencer
`timescale 1ns / 1ps

module activity;

    parameter int Frames = 10;
    localparam int Cells = 4;
    localparam int AddressBits = $clog2(Cells);
    localparam int FrameClocks = 50 * Cells;

    logic                   clk = 1'b0;
    logic                   rst_n = 1'b1;
    logic                   refresh_en = 1'b1;
    logic                   wr_en = 1'b0;
    logic [AddressBits-1:0] wr_addr = '0;
    logic [4:0]             wr_code = '0;
    logic [AddressBits-1:0] rd_addr = '0;
    logic [Cells-1:0]       line_en = '0;
    wire                    cmp;

    wire [Cells-1:0] sel, inc, dec, line_on, line_clamp, line_soft;
    wire             ramp_reset, wr_done, wr_error, wr_busy, wr_refused, frame;
    wire [4:0]       rd_code;

    always #500 clk = ~clk;

    sequencer dut (
        .clk, .rst_n, .cmp, .refresh_en, .wr_en, .wr_addr, .wr_code, .rd_addr, .line_en,
        .sel, .ramp_reset, .inc, .dec, .line_on, .line_clamp, .line_soft, .rd_code, .wr_done,
        .wr_error, .wr_busy, .wr_refused, .frame
    );

    stand_in #(.Cells(Cells)) cells (.clk, .sel, .ramp_reset, .inc, .dec, .line_clamp, .line_soft, .line_on, .cmp);

    // Count the frames and the pump pulses, so that the log shows refresh running
    int   frames_seen = 0;
    int   pulses = 0;
    logic lines_on;

    always @(posedge frame) frames_seen++;
    always @(posedge (|inc || |dec)) pulses++;

    string vcd;

    initial begin
        if (!$value$plusargs("vcd=%s", vcd)) begin
            $display("activity: no +vcd=FILE given");
            $finish;
        end

        // Cells a little off four levels across the range, lines on as in use
        for (int index = 0; index < Cells; index++)
            cells.volts[index] = cells.level_volts(3 + 9 * index) + (index % 2 == 0 ? 0.3e-3 : -0.3e-3);
        line_en = '1;

        // Reset, then two frames for the lines to rise and come on and the cells to settle
        #100 rst_n = 1'b0;
        #200 rst_n = 1'b1;
        repeat (2 * FrameClocks) @(posedge clk);
        #250;
        lines_on = line_clamp == '0 && line_soft == '0;

        // Record whole frames of refresh, starting between clock edges
        $dumpfile(vcd);
        $dumpvars(0, dut);
        frames_seen = 0;
        pulses = 0;
        repeat (Frames * FrameClocks) @(posedge clk);
        #250;
        $dumpflush;
        $display("activity: %0d frames and %0d pump pulses recorded in %0.1f us", frames_seen, pulses,
                 Frames * FrameClocks * 1.0);
        if (!lines_on)
            $display("activity: a line was not on when the recording began");
        if (frames_seen != Frames || pulses != Frames * Cells)
            $display("activity: refresh did not run as expected");
        $finish;
    end

endmodule
