// daprsa_regs: host registers on ck_in; c0..c3 are s10.10 ns (20-bit two's complement, LSB 2^-10 ns)
`timescale 1ns/1ps
`default_nettype none

module daprsa_regs (
    input  wire         clk,
    input  wire         rst_n,
    input  wire         wr,
    input  wire  [2:0]  addr,
    input  wire  [19:0] wdata,
    output logic [4:0]  trim,
    output logic [4:0]  otrim,
    output logic [19:0] c0,
    output logic [19:0] c1,
    output logic [19:0] c2,
    output logic [19:0] c3,
    output logic [14:0] nsamp
);

    localparam logic [2:0] A_TRIM  = 3'd0;
    localparam logic [2:0] A_OTRIM = 3'd1;
    localparam logic [2:0] A_C0    = 3'd2;
    localparam logic [2:0] A_C1    = 3'd3;
    localparam logic [2:0] A_C2    = 3'd4;
    localparam logic [2:0] A_C3    = 3'd5;
    localparam logic [2:0] A_NSAMP = 3'd6;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim  <= 5'd16;
            otrim <= 5'd16;
            c0    <= '0;
            c1    <= '0;
            c2    <= '0;
            c3    <= '0;
            nsamp <= 15'd16384;
        end else if (wr) begin
            case (addr)
                A_TRIM:  trim  <= wdata[4:0];
                A_OTRIM: otrim <= wdata[4:0];
                A_C0:    c0    <= wdata;
                A_C1:    c1    <= wdata;
                A_C2:    c2    <= wdata;
                A_C3:    c3    <= wdata;
                A_NSAMP: nsamp <= wdata[14:0];
                default: ;
            endcase
        end
    end

endmodule

`default_nettype wire
