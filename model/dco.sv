// dco: the sampling oscillator, one period a code, with Gaussian period jitter
`timescale 1ns/1fs

module dco (
    input  wire       en,
    input  wire [3:0] code,
    output logic      ckdco
);
    import daprsa_params::*;

    // ckdco's high phase is w's slow rise, the same at every code
    localparam real HIGH_NS = 1.7;

    longint unsigned rng;
    real period;

    // xorshift64*, uniform in (0, 1)
    function automatic real uniform();
        longint unsigned scrambled;
        rng = rng ^ (rng >> 12);
        rng = rng ^ (rng << 25);
        rng = rng ^ (rng >> 27);
        scrambled = rng * 64'h2545F4914F6CDD1D;
        return (real'(scrambled >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    // Box-Muller
    function automatic real gaussian();
        real u1, u2;
        u1 = uniform();
        u2 = uniform();
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    initial begin
        int seed;
        load();
        for (int k = 0; k < NCODES_DCO; k++)
            if (!(dco_period_ns[k] > 2.0 * HIGH_NS))
                $fatal(1, "dco: the period at code %0d is under twice ckdco's high phase", k);
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        rng = 64'h9E3779B97F4A7C15 * (longint'(seed) + 1);
        if (rng == 0) rng = 64'h9E3779B97F4A7C15;
        ckdco = 1'b0;
    end

    // The bank on x sets the low phase that follows the high one. The logic
    // moves the code on the rising edge and it reaches the bank 0.3 ns later
    // (tt), well inside the high phase, so the code read as ckdco falls sets
    // the period that began at that rising edge. A 0 -> 15 -> 0 step through
    // a kit flop and buffer at tt gave the new code's period from that edge.
    initial forever begin
        @(posedge en);
        #(dco_start_ns);
        while (en) begin
            ckdco = 1'b1;
            #(HIGH_NS);
            ckdco = 1'b0;
            if ($isunknown(code)) $fatal(1, "dco: code is unknown after a rising edge");
            period = dco_period_ns[code] + dco_jitter_ns * gaussian();
            #(period - HIGH_NS);
        end
    end

    // en low stops the ring low at once
    always @(negedge en) ckdco = 1'b0;

endmodule
