// Self-checking Icarus bench of daprsa_logic (kit sampler model + core).
// Closes with "N passed, M failed"; exits non-zero on any failure.
//
// The clock imitates the oscillator: each period is 7 + 1.25*code ns, the
// code being the one the logic set on the previous edge; between
// conversions it stops low, and the resets move only then.
`timescale 1ns/1ps
`default_nettype none

module tb_daprsa_logic;

    logic        ckdco = 1'b0;
    logic        por_n;       // X until the first statement: its fall to 0
    logic        rst_n;       // is the power-up reset edge
    logic        en_cnt = 1'b0;
    logic        cktau = 1'b0;
    logic [14:0] nsamp = 15'd64;
    wire  [3:0]  code;
    wire  [14:0] n_y, n_dco;
    wire         done;

    daprsa_logic dut (
        .ckdco (ckdco), .por_n (por_n), .rst_n (rst_n), .en_cnt (en_cnt),
        .cktau (cktau), .nsamp (nsamp),
        .code (code), .n_y (n_y), .n_dco (n_dco), .done (done)
    );

    int passed = 0, failed = 0;

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL: %s", what);
        end
    endtask

    // reference LFSR, one step: x^17 + x^14 + 1
    function automatic logic [16:0] ref_step(input logic [16:0] s);
        return {s[15:0], s[16] ^ s[13]};
    endfunction

    localparam logic [16:0] SEED = 17'h0ACE1;
    localparam int          LEN  = 131071;     // 2^17 - 1

    // one oscillator period: rising edge, then the period the code sets;
    // cktau (if driven from `pattern`) moves in mid-low phase, far from edges
    logic pattern_on = 1'b0;
    logic pattern [0:255];
    int   pidx = 0;

    task automatic edge_once();
        realtime p;
        p = 7.0 + 1.25 * code;
        ckdco = 1'b1;
        #(p / 2.0);
        ckdco = 1'b0;
        #(p / 4.0);
        if (pattern_on) begin
            cktau = pattern[pidx % 256];
            pidx++;
        end
        #(p / 4.0);
    endtask

    task automatic no_x(input string when_);
        // an X or Z anywhere makes the reduction XOR unknown
        check((^{code, n_y, n_dco, done}) !== 1'bx, {"no X on outputs ", when_});
    endtask

    // ---- tests ---------------------------------------------------------
    logic [16:0] s, r;
    int          n, ones, first_zero, bad;
    logic [3:0]  seq1 [0:31];
    logic [3:0]  seq2 [0:31];
    logic [16:0] end1;
    bit          differ;

    initial begin
        por_n = 1'b0; rst_n = 1'b0;
        // 1. the one-step LFSR the core leaps over has period 2^17-1, never 0
        s = SEED; n = 0; first_zero = 0;
        do begin
            s = ref_step(s); n++;
            if (s == 17'd0) first_zero = 1;
        end while (s != SEED && n < LEN + 10);
        check(n == LEN, $sformatf("one-step LFSR period %0d, expect %0d", n, LEN));
        check(first_zero == 0, "one-step LFSR never reaches zero");

        // 2. power-up: seed forced, no X after por_n / rst_n
        #5;
        no_x("in reset");
        check(dut.u_core.lfsr == SEED, "seed loaded at por_n");
        #5 por_n = 1'b1; rst_n = 1'b1;
        #5 no_x("after por_n/rst_n release");

        // 3. known answer: the first codes from the seed
        en_cnt = 1'b1;
        nsamp  = 15'd8;
        begin
            logic [3:0] ka [0:7];
            ka = '{4'd14, 4'd5, 4'd15, 4'd7, 4'd6, 4'd5, 4'd2, 4'd6};
            check(code == SEED[3:0], "code = seed[3:0] before the first edge");
            for (int i = 0; i < 8; i++) begin
                edge_once();
                check(code == ka[i], $sformatf("code %0d = %0d, expect %0d", i, code, ka[i]));
            end
        end
        for (int i = 0; i < 4; i++) edge_once();
        no_x("after a conversion (sampler X flushed)");
        check(done == 1'b1, "done after 8 samples");

        // 4. the leap-forward LFSR: four reference steps per edge, never 0,
        //    back at its start after exactly 2^17-1 edges (power-up again)
        en_cnt = 1'b0; por_n = 1'b0; rst_n = 1'b0;
        #5 por_n = 1'b1; rst_n = 1'b1; en_cnt = 1'b1;
        nsamp = 15'h7FFF;
        r = SEED; first_zero = 0; n = 0;
        begin
            bad = 0;
            for (int i = 1; i <= LEN; i++) begin
                // fast clock: only the sequence matters here
                #1 ckdco = 1'b1;
                #1 ckdco = 1'b0;
                r = ref_step(ref_step(ref_step(ref_step(r))));
                if (dut.u_core.lfsr != r) bad++;
                if (dut.u_core.lfsr == 17'd0) first_zero = 1;
                if (dut.u_core.lfsr == SEED && n == 0) n = i;
                // keep the counters from filling: reset them while stopped
                if (dut.u_core.n_dco > 15'd30000) begin
                    #1 rst_n = 1'b0;
                    #1 rst_n = 1'b1;
                end
            end
            check(bad == 0, $sformatf("leap-forward LFSR = 4 reference steps (%0d mismatches)", bad));
        end
        check(first_zero == 0, "leap-forward LFSR never reaches zero");
        check(n == LEN, $sformatf("leap-forward LFSR period %0d, expect %0d", n, LEN));

        // 5. counting: a known cktau pattern, 64 samples; N_Y and N_DCO
        //    count the same window (ones at its first and last sample and
        //    right outside it, so a shifted window is seen)
        en_cnt = 1'b0; rst_n = 1'b0; cktau = 1'b0;
        #5 rst_n = 1'b1;
        nsamp = 15'd64;
        for (int i = 0; i < 256; i++) pattern[i] = ((i * 37 + 11) % 7) < 3;   // fixed, irregular
        // the first counted sample is the first edge; pattern[k] is sampled
        // at edge k+1 (it is set in the low phase before that edge)
        pattern[0] = 1'b1; pattern[63] = 1'b1; pattern[64] = 1'b1; pattern[65] = 1'b1;
        ones = 0;
        for (int i = 0; i < 64; i++) ones += pattern[i];
        cktau = pattern[0]; pidx = 1; pattern_on = 1'b1;
        en_cnt = 1'b1;
        for (int i = 0; i < 70; i++) edge_once();
        pattern_on = 1'b0;
        check(n_dco == 15'd64, $sformatf("n_dco = %0d, expect nsamp = 64", n_dco));
        check(n_y == ones, $sformatf("n_y = %0d, expect %0d ones in the window", n_y, ones));
        check(done == 1'b1, "done at nsamp, counters hold");
        edge_once(); edge_once();
        check(n_dco == 15'd64 && n_y == ones, "counters hold after done");

        // 6. two conversions, counters-only reset between them: different
        //    code sequences, and the LFSR continues (not re-seeded)
        en_cnt = 1'b0; rst_n = 1'b0;
        #5 rst_n = 1'b1; en_cnt = 1'b1; nsamp = 15'd32;
        for (int i = 0; i < 32; i++) begin edge_once(); seq1[i] = code; end
        for (int i = 0; i < 4; i++) edge_once();
        check(done == 1'b1, "first conversion done");
        end1 = dut.u_core.lfsr;
        edge_once();
        check(dut.u_core.lfsr == end1, "LFSR frozen after done");
        // oscillator stopped: counters-only reset
        en_cnt = 1'b0; rst_n = 1'b0;
        #5;
        no_x("in counter reset");
        check(dut.u_core.lfsr == end1, "rst_n leaves the LFSR alone");
        rst_n = 1'b1; en_cnt = 1'b1;
        r = end1;
        for (int i = 0; i < 32; i++) begin edge_once(); seq2[i] = code; end
        differ = 0;
        for (int i = 0; i < 32; i++) if (seq1[i] != seq2[i]) differ = 1;
        check(differ, "second conversion's codes differ from the first's");
        r = ref_step(ref_step(ref_step(ref_step(end1))));
        check(seq2[0] == r[3:0], "second conversion continues the sequence");
        for (int i = 0; i < 4; i++) edge_once();
        check(n_dco == 15'd32 && done == 1'b1, "second conversion counts nsamp");
        no_x("after the second conversion");

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "daprsa_logic tests failed");
        $finish;
    end

endmodule

`default_nettype wire
