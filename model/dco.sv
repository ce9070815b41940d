// dco: the sampling oscillator, one period a code, with Gaussian period jitter
`timescale 1ns/1fs

module dco (
    input  wire       en,
    input  wire [3:0] code,
    output logic      ckdco
);
    import daprsa_params::*;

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
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        rng = 64'h9E3779B97F4A7C15 * (longint'(seed) + 1);
        if (rng == 0) rng = 64'h9E3779B97F4A7C15;
        ckdco = 1'b0;
    end

    // The code present at a rising edge sets the period that starts there;
    // the logic moves it on that same edge, for the next period.
    initial forever begin
        @(posedge en);
        #(dco_start_ns);
        while (en) begin
            if ($isunknown(code)) $fatal(1, "dco: code is unknown at a rising edge");
            period = dco_period_ns[code] + dco_jitter_ns * gaussian();
            ckdco = 1'b1;
            #(period / 2.0);
            ckdco = 1'b0;
            #(period / 2.0);
        end
    end

    // en low stops the ring low at once
    always @(negedge en) ckdco = 1'b0;

endmodule
