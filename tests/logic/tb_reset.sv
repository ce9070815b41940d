// Icarus reset test of daprsa_digital on the kit's functional cell models:
// every input driven, por_n asserted and released, then every output bit
// checked for X or Z in both phases of ck_in. Prints "reset_unknown = N".
`timescale 1ns/1ps
`default_nettype none

module tb_reset;

    logic        ck_in = 1'b0;
    logic        por_n;          // X until its fall, the power-up reset edge
    logic        req = 1'b0, wr = 1'b0;
    logic [2:0]  addr = '0;
    logic [19:0] wdata = '0;
    logic        start = 1'b0, stop = 1'b0;
    logic        cka = 1'b0, ckb = 1'b0, cktau = 1'b0, ckdco = 1'b0;

    wire  [32:0] result_a, result_b;
    wire         result_sel, busy;
    wire  [19:0] c0, c1, c2, c3;
    wire         arm, ck_in_a, ck_in_b, en;
    wire  [4:0]  trim, otrim;
    wire  [3:0]  code;

    always #5 ck_in = ~ck_in;

    daprsa_digital dut (
        .ck_in (ck_in), .por_n (por_n),
        .req (req), .wr (wr), .addr (addr), .wdata (wdata),
        .result_a (result_a), .result_b (result_b), .result_sel (result_sel), .busy (busy),
        .c0 (c0), .c1 (c1), .c2 (c2), .c3 (c3),
        .start (start), .stop (stop),
        .cka (cka), .ckb (ckb), .cktau (cktau), .ckdco (ckdco),
        .arm (arm), .trim (trim), .otrim (otrim),
        .ck_in_a (ck_in_a), .ck_in_b (ck_in_b), .en (en), .code (code)
    );

    // every output bit, in port order
    wire [165:0] outputs = {result_a, result_b, result_sel, busy, c0, c1, c2, c3,
                            arm, trim, otrim, ck_in_a, ck_in_b, en, code};

    logic [165:0] unknown = '0;

    task automatic look();
        for (int i = 0; i < 166; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
    endtask

    initial begin
        #1 por_n = 1'b0;
        #51 por_n = 1'b1;
        #100;
        @(posedge ck_in) #1 look();
        @(negedge ck_in) #1 look();
        if (unknown != '0) $display("unknown output bits: %b", unknown);
        $display("reset_unknown = %0d", $countones(unknown));
        $finish;
    end

endmodule

`default_nettype wire
