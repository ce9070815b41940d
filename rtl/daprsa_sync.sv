// daprsa_sync: two-flop synchroniser into the clk domain
`timescale 1ns/1ps
`default_nettype none

module daprsa_sync #(
    parameter logic RESET_VALUE = 1'b0
) (
    input  wire  clk,
    input  wire  rst_n,
    input  wire  d,
    output logic q
);

    logic meta;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta <= RESET_VALUE;
            q    <= RESET_VALUE;
        end else begin
            meta <= d;
            q    <= meta;
        end
    end

endmodule

`default_nettype wire
