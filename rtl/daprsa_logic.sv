// daprsa_logic: the conversion logic's top, clocked by the oscillator.
// The sampler is the kit's static flip-flop (sky130_fd_sc_hd__dfxtp_1),
// instantiated here and kept, so that the flow times its hold path into the
// synchroniser; its output never floats through the clock's low phase. cktau
// is asynchronous to ckdco: the sampler and the synchroniser flop in
// daprsa_core are the two synchroniser stages.
// Reset rules, timing and bit orders: see daprsa_core.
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
