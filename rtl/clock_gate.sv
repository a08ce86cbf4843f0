// Clock gate for simulation
`timescale 1ns / 1ps

// Behavioural stand-in for the flow's OPENROAD_CLKGATE (sky130_fd_sc_hd__dlclkp_1).
// The enable passes a latch while CK is low and is held while CK is high,
// so a change of E after a rising edge never cuts or stretches a pulse.
module OPENROAD_CLKGATE (
    input  logic CK,
    input  logic E,
    output logic GCK
);

    logic enable;

    always_latch
        if (!CK)
            enable = E;

    assign GCK = CK & enable;

endmodule
