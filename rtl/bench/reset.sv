// Sequencer reset test
`timescale 1ns / 1ps

module reset_test;

    parameter int Cells = 4;
    localparam int AddressBits = $clog2(Cells);
    localparam int Outputs = 6 * Cells + 11;

    logic                   clk;
    logic                   rst_n;
    logic                   refresh_en;
    logic                   wr_en;
    logic [AddressBits-1:0] wr_addr;
    logic [4:0]             wr_code;
    logic [AddressBits-1:0] rd_addr;
    logic [Cells-1:0]       line_en;
    wire                    cmp;
    wire                    cmp_stand_in;
    logic                   cmp_unknown;

    wire [Cells-1:0] sel, inc, dec, line_on, line_clamp, line_soft;
    wire             ramp_reset, wr_done, wr_error, wr_busy, wr_refused, frame;
    wire [4:0]       rd_code;

    sequencer #(.Cells(Cells)) dut (
        .clk, .rst_n, .cmp, .refresh_en, .wr_en, .wr_addr, .wr_code, .rd_addr, .line_en,
        .sel, .ramp_reset, .inc, .dec, .line_on, .line_clamp, .line_soft, .rd_code, .wr_done,
        .wr_error, .wr_busy, .wr_refused, .frame
    );

    // The comparator input is X until the inputs go known
    stand_in #(.Cells(Cells)) cells (.clk, .sel, .ramp_reset, .inc, .dec, .line_clamp, .line_soft, .line_on,
                                     .cmp(cmp_stand_in));

    assign cmp = cmp_unknown ? 1'bx : cmp_stand_in;

    // rd_code sits at bits 5 to 9, below the four write flags and frame
    wire [Outputs-1:0] outputs = {sel, ramp_reset, inc, dec, line_on, line_clamp, line_soft, rd_code, wr_done,
                                  wr_error, wr_busy, wr_refused, frame};

    int samples = 0;
    int unknowns = 0;
    logic checking = 1'b0;

    // Count unknown output bits twice a clock, and once more between edges
    task automatic sample(string phase);
        int count;

        count = 0;
        for (int bit_index = 0; bit_index < Outputs; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                count++;
        samples++;
        unknowns += count;
        if (count > 0 && unknowns - count < 8)
            $display("  %0d unknown outputs %b %s at %0.2f us", count, outputs, phase, $realtime / 1000.0);
    endtask

    always @(posedge clk) if (checking) #100 sample("after a rising edge");
    always @(negedge clk) if (checking) #100 sample("after a falling edge");

    task automatic data_unknown();
        refresh_en  = 1'bx;
        wr_en       = 1'bx;
        wr_addr     = 'x;
        wr_code     = 'x;
        rd_addr     = 'x;
        line_en     = 'x;
        cmp_unknown = 1'b1;
    endtask

    task automatic clocks(int count);
        repeat (count) @(posedge clk);
        #200;
    endtask

    initial begin
        $display("reset test with %0d cells", Cells);
        clk         = 1'bx;
        rst_n       = 1'bx;
        data_unknown();
        for (int index = 0; index < Cells; index++)
            cells.volts[index] = cells.level_volts(2 + 9 * index % 30);

        // Every input unknown, then reset with the clock and data still unknown
        #2000;
        rst_n = 1'b0;
        #1000;
        checking = 1'b1;
        sample_registered("in reset, inputs unknown");

        // Inputs go known while reset is held
        #1000;
        refresh_en  = 1'b1;
        wr_en       = 1'b0;
        wr_addr     = '0;
        wr_code     = '0;
        rd_addr     = '0;
        line_en     = '1;
        cmp_unknown = 1'b0;
        clk         = 1'b0;
        fork
            forever #500 clk = ~clk;
        join_none
        #5200;
        sample("in reset, inputs known");

        // Release between clock edges and run through a write and reads
        rst_n = 1'b1;
        $display("  reset released at %0.2f us", $realtime / 1000.0);
        clocks(300);
        wr_addr = Cells - 1;
        wr_code = 20;
        wr_en   = 1'b1;
        clocks(2);
        wr_en = 1'b0;
        for (int index = 0; index < 8 * Cells; index++) begin
            clocks(50);
            rd_addr = index % Cells;
            line_en[(3 * index) % Cells] = !line_en[(3 * index) % Cells];
        end
        clocks(2000);

        // Reset again with the clock running and the data inputs unknown
        rst_n       = 1'b0;
        checking    = 1'b0;
        data_unknown();
        clocks(3);
        sample_registered("in a second reset, data inputs unknown");
        refresh_en  = 1'b1;
        wr_en       = 1'b0;
        wr_addr     = '0;
        wr_code     = '0;
        rd_addr     = Cells - 1;
        line_en     = {(Cells / 2){2'b01}};
        cmp_unknown = 1'b0;
        checking    = 1'b1;
        clocks(3);
        rst_n = 1'b1;
        clocks(100 * Cells);
        checking = 1'b0;

        $display("reset test: %0d unknown output bits in %0d samples", unknowns, samples);
        $display("reset test finished at %0.1f ms", $realtime / 1.0e6);
        $finish;
    end

    // In reset with unknown inputs only rd_code may be unknown, since it follows rd_addr
    task automatic sample_registered(string phase);
        int count;

        count = 0;
        for (int bit_index = 0; bit_index < Outputs; bit_index++)
            if ((bit_index < 5 || bit_index > 9) && outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                count++;
        samples++;
        unknowns += count;
        if (count > 0)
            $display("  %0d unknown outputs %b %s", count, outputs, phase);
    endtask

endmodule
