// Behavioural stand-in for the kit's clock gate in Verilator benches:
// a latch open while CLK is low, ANDed with CLK.
`timescale 1ns/1ps
`default_nettype none

module sky130_fd_sc_hd__dlclkp_1 (
    input  wire  CLK,
    input  wire  GATE,
    output wire  GCLK
);

    logic enable;

    always_latch begin
        if (!CLK) enable = GATE;
    end

    assign GCLK = CLK & enable;

endmodule

`default_nettype wire
