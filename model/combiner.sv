// combiner: cktau rises with ckb, falls comb_offset_ns after cka rises
`timescale 1ns/1fs

module combiner (
    input  wire  cka,
    input  wire  ckb,
    output logic cktau
);
    import daprsa_params::*;

    initial begin
        load();
        cktau = 1'b0;
    end

    always @(posedge ckb) cktau = 1'b1;

    // The reset is a nonblocking update, so on a set at the same instant it
    // lands last and wins, as the latch's reset pulse blocks the set pulse.
    always @(posedge cka) begin
        if (comb_offset_ns > 1.0e-6) #(comb_offset_ns);
        cktau <= 1'b0;
    end

endmodule
