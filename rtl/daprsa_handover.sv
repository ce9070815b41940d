// daprsa_handover: the result to a host that reads on a clock of its own.
// Two copies of the word and a select, after the register-and-multiplexer
// scheme of "Asynchronous sampling of an active non-synchronised
// time-to-digital converter" (Solution): a load writes the copy that the
// select does not name, and the select moves to it one cycle later, so no
// edge ever changes the named copy and the select together. A host that
// captures word_a, word_b and select on one edge of its own clock, lets the
// select settle and then takes select ? word_b : word_a, gets either the old
// word or the new one whole, at any phase. Loads must be two cycles apart.
`timescale 1ns/1ps
`default_nettype none

module daprsa_handover #(
    parameter int W = 33
) (
    input  wire          clk,
    input  wire          rst_n,
    input  wire          load,
    input  wire  [W-1:0] word,
    output logic [W-1:0] word_a,
    output logic [W-1:0] word_b,
    output logic         select
);

    logic flip;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            word_a <= '0;
            word_b <= '0;
            select <= 1'b0;
            flip   <= 1'b0;
        end else begin
            flip <= load;
            if (load && select)  word_a <= word;
            if (load && !select) word_b <= word;
            if (flip)            select <= ~select;
        end
    end

endmodule

`default_nettype wire
