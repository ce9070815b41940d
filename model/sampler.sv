// Behavioural stand-in for the kit's sampler flop, for model simulations only
`timescale 1ns/1fs

module sky130_fd_sc_hd__dfxtp_1 (
    input      CLK,
    input      D,
    output reg Q
);
    initial Q = 1'b0;

    always @(posedge CLK) Q <= D;

endmodule
