// daprsa_core: conversion logic of the RSA time-to-digital converter, on ckdco.
// On each rising edge of a counted conversion, N_DCO counts the edge, N_Y adds
// the sample taken two edges earlier, and a 17-bit LFSR leaps four steps to
// give the oscillator its next code. done rises when nsamp samples are in both
// counters; the counters then hold and the LFSR stops, so the next conversion
// continues the sequence instead of replaying it.
`timescale 1ns/1ps
`default_nettype none

module daprsa_core #(
    parameter int          NW   = 15,          // counter width
    parameter logic [16:0] SEED = 17'h0ACE1    // non-zero LFSR seed
) (
    input  wire           ckdco,
    input  wire           por_n,
    input  wire           rst_n,
    input  wire           en_cnt,
    input  wire           sample,   // the sampler's Q (cktau at each edge)
    input  wire  [NW-1:0] nsamp,
    output logic [3:0]    code,
    output logic [NW-1:0] n_y,
    output logic [NW-1:0] n_dco,
    output logic          done
);

    // ---- 17-bit Fibonacci LFSR, four steps per edge
    // s[16] is the oldest bit, and one step shifts left and enters s[16] ^ s[13]
    // at s[0]. x^17 + x^14 + 1 is primitive and 2^17 - 1 is prime, so the
    // four-step leap also has period 2^17 - 1.
    function automatic logic [16:0] lfsr_step(input logic [16:0] s);
        return {s[15:0], s[16] ^ s[13]};
    endfunction

    function automatic logic [16:0] lfsr_leap4(input logic [16:0] s);
        logic [16:0] t;
        t = s;
        for (int i = 0; i < 4; i++) t = lfsr_step(t);
        return t;
    endfunction

    logic [16:0] lfsr;
    logic        full;      // N_DCO has counted nsamp edges
    logic        win;       // this edge is a counted sample
    logic        d1, d2;    // win delayed by one and two edges
    logic        sync_q;    // synchroniser: second stage after the sampler
    logic        clr_n;     // counter-side reset: either reset clears

    assign full = (n_dco == nsamp);
    assign win  = en_cnt & ~full;
    assign done = en_cnt & full & ~d1 & ~d2;
    // code changes on the rising edge, which the oscillator takes without a runt
    assign code = lfsr[3:0];

    // ckdco runs only during a conversion, so both resets are asynchronous. They
    // must be asserted and released only while the oscillator is stopped (en and
    // ckdco low), so no release races a clock edge. en_cnt is likewise set
    // before the oscillator starts, held through the conversion and not
    // synchronised.
    assign clr_n = por_n & rst_n;

    // LFSR: seeded at power-up only, so rst_n leaves its state. The all-zero
    // state can't be reached from a non-zero one; after an upset the next edge
    // reloads the seed.
    always_ff @(posedge ckdco or negedge por_n) begin
        if (!por_n)            lfsr <= SEED;
        else if (lfsr == '0)   lfsr <= SEED;
        else if (en_cnt & ~done) lfsr <= lfsr_leap4(lfsr);
    end

    // The sampler and sync_q are the two synchroniser stages, so N_Y's enable is
    // N_DCO's delayed by two edges and both count the same nsamp samples.
    always_ff @(posedge ckdco or negedge clr_n) begin
        if (!clr_n) begin
            sync_q <= 1'b0;
            d1     <= 1'b0;
            d2     <= 1'b0;
            n_dco  <= '0;
            n_y    <= '0;
        end else begin
            sync_q <= sample;
            d1     <= win;
            d2     <= d1;
            if (win) n_dco <= n_dco + 1'b1;
            if (d2 && sync_q) n_y <= n_y + 1'b1;
        end
    end

endmodule

`default_nettype wire
