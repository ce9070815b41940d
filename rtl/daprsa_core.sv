// daprsa_core: conversion logic of the RSA time-to-digital converter,
// clocked by the oscillator output ckdco.
//
// Per rising edge of ckdco while a conversion counts:
//   - N_DCO counts the sampling edge (the kit sampler, outside this module,
//     takes cktau on the same edge and presents it as `sample`);
//   - N_Y adds the sample taken two edges earlier: the sampler and the
//     synchroniser flop here are two stages, so N_Y's enable is N_DCO's
//     enable delayed by two edges and both count the very same nsamp samples;
//   - a 17-bit leap-forward LFSR (x^17 + x^14 + 1) advances four steps and
//     hands four new bits to the oscillator as code[3:0]; they change on the
//     rising edge, which the oscillator is built to take without a runt.
// done rises when nsamp samples are in both counters; the counters then hold,
// and the LFSR stops until the next count starts, so the next conversion
// continues the sequence instead of replaying it.
//
// Resets (both asynchronous, active low):
//   por_n  power-up: seeds the LFSR and clears everything else. The only
//          place the seed is loaded.
//   rst_n  before each conversion: clears the counters, the synchroniser and
//          the window pipeline; the LFSR keeps its state.
// ckdco runs only during a conversion, so a synchronous reset would never
// take: both resets must be asserted AND released only while the oscillator
// is stopped (en low, ckdco low), so no release races a clock edge.
// en_cnt is likewise set before the oscillator starts and held through the
// conversion; it is not synchronised.
//
// The LFSR's bit order: s[16] is the oldest bit; one step shifts left and
// enters s[16] ^ s[13] at s[0]. x^17 + x^14 + 1 is primitive, so from any
// non-zero state the one-step sequence has period 2^17 - 1; since that
// period is prime, the four-step leap has the same period. The all-zero state
// can't be reached from a non-zero one; should it ever appear (an upset), the
// next edge reloads the seed.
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
    assign code = lfsr[3:0];
    assign clr_n = por_n & rst_n;

    // LFSR: seeded at power-up only; runs while a conversion counts
    always_ff @(posedge ckdco or negedge por_n) begin
        if (!por_n)            lfsr <= SEED;
        else if (lfsr == '0)   lfsr <= SEED;
        else if (en_cnt & ~done) lfsr <= lfsr_leap4(lfsr);
    end

    // synchroniser, window pipeline and counters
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
