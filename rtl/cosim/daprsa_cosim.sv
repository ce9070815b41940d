// daprsa_cosim: daprsa_core for ngspice's d_cosim code model running Icarus
// Verilog (simulation="ivlng"). One input vector; the outputs are two
// vectors because ngspice's Icarus shim passes at most 32 bits a port (a
// wider port hangs the transient). d_cosim lists the ports' digital nodes in
// declaration order, inputs then outputs, each vector MSB first.
//
//   din[0]      ckdco    oscillator clock (the sampler's clock too)
//   din[1]      por_n    power-up reset, seeds the LFSR
//   din[2]      rst_n    counter reset before each conversion
//   din[3]      en_cnt   count enable
//   din[4]      sample   the kit sampler's Q (dfxtp netlist in the deck)
//   din[19:5]   nsamp    samples to count, nsamp[0] at din[5]
//
//   dcnt[14:0]  n_y      ones counted, n_y[0] at dcnt[0]
//   dcnt[29:15] n_dco    samples counted, n_dco[0] at dcnt[15]
//   dctl[3:0]   code     oscillator code, code[0] at dctl[0]
//   dctl[4]     done
//
// In the deck (see tests/rtl/cosim_smoke.sp):
//   a_lg [ns14 .. ns0 smp cnt rst por ck]
//   +    [nd14 .. nd0 ny14 .. ny0 done c3 c2 c1 c0] lg
//   .model lg d_cosim simulation="ivlng" sim_args=["build/rtl/daprsa_cosim.vvp"]
// Resets are asserted and released only while the oscillator is stopped.
`timescale 1ns/1ps
`default_nettype none

module daprsa_cosim (
    input  wire [19:0] din,
    output wire [29:0] dcnt,
    output wire [4:0]  dctl
);

    wire [3:0]  code;
    wire [14:0] n_y, n_dco;
    wire        done;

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
