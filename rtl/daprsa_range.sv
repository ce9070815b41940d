// daprsa_range: line B's edges before line A's first edge, after the launch
// into empty lines. Both lines take the same CK_IN edge, so the count is 0
// for tau < 0, 1 for 0 <= tau < T and 2 or more for tau >= T. The count runs
// on ckb as a saturating thermometer code (one bit moves per edge), and the
// first cka edge copies it, so a ckb edge that meets that cka edge can only
// leave the count at one of its two neighbours. The outputs are static from
// the first cka edge until clear and are read through synchronisers.
`timescale 1ns/1ps
`default_nettype none

module daprsa_range (
    input  wire  cka,
    input  wire  ckb,
    input  wire  clear,      // high while the lines are gated off and empty
    output logic decided,    // line A's first edge has come
    output logic under,      // no ckb edge before it
    output logic over        // two or more
);

    logic [1:0] count;       // thermometer: 00, 01, 11

    always_ff @(posedge ckb or posedge clear) begin
        if (clear) count <= 2'b00;
        else       count <= {count[0], 1'b1};
    end

    always_ff @(posedge cka or posedge clear) begin
        if (clear) begin
            decided <= 1'b0;
            under   <= 1'b0;
            over    <= 1'b0;
        end else if (!decided) begin
            decided <= 1'b1;
            under   <= ~count[0];
            over    <= count[1];
        end
    end

endmodule

`default_nettype wire
