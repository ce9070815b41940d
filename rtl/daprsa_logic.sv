// daprsa_logic: the sampler flop and the conversion logic, on ckdco
`timescale 1ns/1ps
`default_nettype none

module daprsa_logic (
    input  wire        ckdco,
    input  wire        por_n,
    input  wire        rst_n,
    input  wire        en_cnt,
    input  wire        cktau,
    input  wire [14:0] nsamp,
    output wire [3:0]  code,
    output wire [14:0] n_y,
    output wire [14:0] n_dco,
    output wire        done
);

    wire sample;

    // The kit's static flop is instantiated and kept, so that the flow times its
    // hold path into the synchroniser and its output never floats through the
    // clock's low phase. cktau is asynchronous to ckdco.
    (* keep, dont_touch = "true" *)
    sky130_fd_sc_hd__dfxtp_1 u_sampler (
        .CLK (ckdco),
        .D   (cktau),
        .Q   (sample)
    );

    daprsa_core #(.NW(15)) u_core (
        .ckdco  (ckdco),
        .por_n  (por_n),
        .rst_n  (rst_n),
        .en_cnt (en_cnt),
        .sample (sample),
        .nsamp  (nsamp),
        .code   (code),
        .n_y    (n_y),
        .n_dco  (n_dco),
        .done   (done)
    );

endmodule

`default_nettype wire
