// daprsa_model: real-number model of the analog macro (cells/daprsa.spice)
`timescale 1ns/1fs

module daprsa_model (
    input  wire       start, stop, arm,
    input  wire [4:0] trim,
    input  wire [4:0] otrim,
    input  wire       ck_in_a, ck_in_b,
    input  wire       en,
    input  wire [3:0] code,
    output logic      cka, ckb,
    output logic      cktau,
    output logic      ckdco,
    output real       vtac, vb
);
    import daprsa_params::*;

    // a die's deviation from the file's figures
    real die_offset_ns = 0.0;       // added to D_A - D_B
    real die_tac_gain  = 1.0;       // multiplies the TAC gain

    // line B's control, the TAC's reset level
    real vref;

    initial begin
        real value;
        load();
        vref = tac_v0_v;
        if ($value$plusargs("die_offset_ns=%f", value)) die_offset_ns = value;
        if ($value$plusargs("die_tac_gain=%f", value)) die_tac_gain = value;
    end

    tac u_tac (
        .start (start), .stop (stop), .arm (arm), .trim (trim),
        .gain_scale (die_tac_gain), .vtac (vtac)
    );

    buffer u_buffer (.vtac (vtac), .vb (vb));

    // line A's offset trim is tied to mid-code 16
    vcdl #(.CONTROLLED (1'b1)) u_line_a (
        .in (ck_in_a), .out (cka), .vctrl (vb), .otrim (5'd16), .offset_ns (die_offset_ns)
    );

    vcdl #(.CONTROLLED (1'b0)) u_line_b (
        .in (ck_in_b), .out (ckb), .vctrl (vref), .otrim (otrim), .offset_ns (0.0)
    );

    combiner u_combiner (.cka (cka), .ckb (ckb), .cktau (cktau));

    dco u_dco (.en (en), .code (code), .ckdco (ckdco));

endmodule
