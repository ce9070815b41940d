// daprsa_range: line B's edges ahead of line A's first edge, as range flags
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

    // Both lines take the same CK_IN edge into empty lines, so the count is 0
    // for tau < 0, 1 for 0 <= tau < T and 2 or more for tau >= T. It is a
    // saturating thermometer code (one bit moves per edge), so a ckb edge that
    // meets the copying cka edge can only leave one of its two neighbours.
    always_ff @(posedge ckb or posedge clear) begin
        if (clear) count <= 2'b00;
        else       count <= {count[0], 1'b1};
    end

    // the first cka edge copies the count, and the flags stay static until
    // clear, to be read through synchronisers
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
