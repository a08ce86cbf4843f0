// Behavioural cells and quantizer
`timescale 1ns / 1ps

module stand_in #(
    parameter int Cells = 4
) (
    input  logic             clk,
    input  logic [Cells-1:0] sel,
    input  logic             ramp_reset,
    input  logic [Cells-1:0] inc,
    input  logic [Cells-1:0] dec,
    input  logic [Cells-1:0] line_clamp,
    input  logic [Cells-1:0] line_soft,
    input  logic [Cells-1:0] line_on,
    output logic             cmp
);

    localparam real Level = 0.0375;
    localparam real FirstLevel = 0.3;
    localparam real ClockNs = 1000.0;
    localparam real Slope = Level / ClockNs;
    localparam real Vdd = 1.8;

    // Comparator delay, and its spread from edge to edge
    real delay_ns = 200.0;
    real delay_spread_ns = 0.0;

    // Cell state and pump steps (step is the move of one 8-clock refresh pulse)
    real volts [Cells];
    real step_up [Cells];
    real step_down [Cells];
    real ceiling [Cells];
    int  pokes = 0;
    int  seed = 1;

    initial begin
        for (int index = 0; index < Cells; index++) begin
            volts[index]     = FirstLevel;
            step_up[index]   = 1.0e-3;
            step_down[index] = 1.0e-3;
            ceiling[index]   = Vdd;
        end
    end

    // Rest voltage of the ramp that puts level k at the rising edge 8 + k clocks after release
    function automatic real rest();
        return FirstLevel - (8.0 - delay_ns / ClockNs) * Level;
    endfunction

    function automatic real level_volts(real code);
        return FirstLevel + code * Level;
    endfunction

    // Cell voltage whose comparator edge comes at a given slot clock
    function automatic real edge_volts(real slot_clock);
        return rest() + (slot_clock - 5.0 - delay_ns / ClockNs) * Level;
    endfunction

    // Code that an ideal quantizer reads, unclipped
    function automatic int code_of(real cell_volts);
        return $floor((cell_volts - FirstLevel) / Level + 0.5);
    endfunction

    task automatic set_cell(int index, real cell_volts);
        volts[index] = cell_volts;
        pokes++;
    endtask

    // The idle pfet opposes dec near vdd, so the down step falls to a tenth there
    function automatic real down_scale(real cell_volts);
        if (cell_volts <= Vdd - 0.3)
            return 1.0;
        if (cell_volts >= Vdd - 0.1)
            return 0.1;
        return 1.0 - 0.9 * (cell_volts - (Vdd - 0.3)) / 0.2;
    endfunction

    // Move each pumped cell once a clock
    always @(negedge clk) begin
        for (int index = 0; index < Cells; index++) begin
            if (inc[index] === 1'b1 && dec[index] !== 1'b1) begin
                if (volts[index] < ceiling[index])
                    volts[index] = volts[index] + step_up[index] / 8.0;
                if (volts[index] > ceiling[index])
                    volts[index] = ceiling[index];
            end else if (dec[index] === 1'b1 && inc[index] !== 1'b1)
                volts[index] = volts[index] - step_down[index] / 8.0 * down_scale(volts[index]);
            if (volts[index] < 0.0)
                volts[index] = 0.0;
        end
        if (|inc || |dec)
            pokes++;
    end

    // Ramp held at rest while reset, rising one level a clock once released
    realtime released_at;
    logic    running;

    // Wake the comparator at every release and reset of the ramp
    always @(ramp_reset) begin
        running = ramp_reset === 1'b0;
        if (running)
            released_at = $realtime;
        pokes++;
    end

    function automatic real ramp_volts();
        return running ? rest() + Slope * ($realtime - released_at) : rest();
    endfunction

    // Line switch disturbance
    // A closing, of the soft switch from off or of the line switch from rising, drags
    // the node that the mux reads down by three quarters of a level, and the node
    // recovers in 20 us. A selection that rises within that time reads shifted until
    // it ends, and later ones read true. An opening moves nothing, because the cell's
    // hold opens the switch before each of its measuring slots anyway.
    localparam real LineShift = -0.75 * Level;
    localparam real RecoveryNs = 20_000.0;

    realtime          line_changed_at [Cells];
    real              shift [Cells];
    real              supply_shift [Cells];
    logic [Cells-1:0] supply_pending = '0;
    logic [Cells-1:0] clamp_seen = '1;
    logic [Cells-1:0] soft_seen = '0;
    logic [Cells-1:0] sel_seen = '0;
    int               shifted_selections [Cells];

    initial
        for (int index = 0; index < Cells; index++) begin
            line_changed_at[index]    = -1.0e9;
            shift[index]              = 0.0;
            supply_shift[index]       = 0.0;
            shifted_selections[index] = 0;
        end

    // Compare the line outputs once they have all changed
    always @(line_clamp, line_soft, line_on) begin
        #1;
        for (int index = 0; index < Cells; index++)
            if ((clamp_seen[index] === 1'b1 && line_clamp[index] === 1'b0)
                || (soft_seen[index] === 1'b1 && line_on[index] === 1'b1))
                line_changed_at[index] = $realtime;
        clamp_seen = line_clamp;
        soft_seen  = line_soft;
    end

    // Shift one reading of a cell, as a supply step during its slot does
    // Called outside the cell's selection, the shift waits for its next one.
    task automatic disturb_reading(int index, real offset);
        supply_shift[index]   = offset;
        supply_pending[index] = 1'b1;
        if (sel[index] === 1'b1)
            shift[index] = shift[index] + offset;
        pokes++;
    endtask

    // Set each reading's shift as its selection rises, and clear it as it falls
    always @(sel) begin
        for (int index = 0; index < Cells; index++) begin
            if (sel[index] === 1'b1 && sel_seen[index] !== 1'b1) begin
                shift[index] = supply_pending[index] ? supply_shift[index] : 0.0;
                if ($realtime - line_changed_at[index] < RecoveryNs) begin
                    shift[index] = shift[index] + LineShift;
                    shifted_selections[index]++;
                end
            end else if (sel[index] !== 1'b1 && sel_seen[index] === 1'b1) begin
                shift[index]          = 0.0;
                supply_pending[index] = 1'b0;
            end
        end
        sel_seen = sel;
        pokes++;
    end

    // Mux output, held while no cell is selected
    real input_volts = 0.0;

    // Comparator input stage: above when the ramp is over the selected cell
    logic above = 1'b0;
    int   seen;
    real  wait_ns;

    always begin
        for (int index = 0; index < Cells; index++)
            if (sel[index] === 1'b1)
                input_volts = volts[index] + shift[index];
        above = ramp_volts() > input_volts;
        wait_ns = (!above && running) ? (input_volts - ramp_volts()) / Slope : -1.0;
        seen = pokes;
        if (wait_ns >= 0.0) begin
            fork
                #(wait_ns);
                wait (pokes != seen);
            join_any
            disable fork;

            // Set the crossing directly, because the rounded wait can end a picosecond short
            if (pokes == seen) begin
                above = 1'b1;
                wait (pokes != seen);
            end
        end else begin
            wait (pokes != seen);
        end
    end

    // Output after the delay, kept 2 ns clear of every clock edge
    // An edge on a clock edge is a race in the capture that either code
    // satisfies, and the reference model cannot tell which one the RTL took.
    realtime edge_at;
    real     phase;

    always @(above) begin
        edge_at = $realtime + delay_ns;
        if (delay_spread_ns > 0.0)
            edge_at = edge_at + delay_spread_ns * ($unsigned($random(seed)) % 1001 - 500.0) / 500.0;
        phase = edge_at - (ClockNs / 2.0) * $floor(edge_at / (ClockNs / 2.0));
        if (phase < 1.0)
            edge_at = edge_at + 2.0;
        else if (phase > ClockNs / 2.0 - 1.0)
            edge_at = edge_at + (ClockNs / 2.0 - phase) + 2.0;
        cmp <= #(edge_at - $realtime) above;
    end

    initial cmp = 1'b0;

endmodule
