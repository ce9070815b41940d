// daprsa_cosim: daprsa_core for ngspice's d_cosim code model (Icarus)
`timescale 1ns/1ps
`default_nettype none

// d_cosim lists the ports' digital nodes in declaration order, inputs then
// outputs, each vector MSB first. The outputs are split in two because the
// Icarus shim passes at most 32 bits a port, and a wider port hangs the
// transient.
module daprsa_cosim (
    input  wire [19:0] din,
    output wire [29:0] dcnt,
    output wire [4:0]  dctl
);

    wire [3:0]  code;
    wire [14:0] n_y, n_dco;
    wire        done;

    // resets move only while the oscillator is stopped
    daprsa_core #(.NW(15)) u_core (
        .ckdco  (din[0]),
        .por_n  (din[1]),
        .rst_n  (din[2]),
        .en_cnt (din[3]),
        .sample (din[4]),
        .nsamp  (din[19:5]),
        .code   (code),
        .n_y    (n_y),
        .n_dco  (n_dco),
        .done   (done)
    );

    assign dcnt = {n_dco, n_y};
    assign dctl = {done, code};

endmodule

`default_nettype wire
