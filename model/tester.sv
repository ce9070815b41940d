// tester: the macro model and its conversion logic on a production tester.
// We drive the pins as a tester would and trim, calibrate and measure from pins
// and counts only: the offset and gain searches, a cubic calibration, INL,
// sigma and the die cases. Each conversion also reports its expected reading,
// the time average of cktau over the counting window, which is E[N_Y/N_DCO]
// without the sampling noise.
`timescale 1ns/1fs

module tester;

    localparam real CK_PERIOD_NS   = 10.0;
    localparam real FULL_SCALE_NS  = 48.0;
    localparam real HOLD_SETTLE_NS = 200.0;
    localparam int  NSAMP_DEFAULT  = 16384;
    localparam int  NCODES         = 32;

    // design figures of the TAC: always-on current units, nominal pedestal
    localparam int  K0 = 25;
    localparam real T_PED_NS = 8.0;

    localparam real OFFSET_DT_NS  = 25.0;
    localparam real OFFSET_TARGET = 0.30;
    localparam real GAIN_DT_NS    = 50.0;
    localparam real GAIN_TARGET   = 0.85;
    localparam real WINDOW_LOW    = 0.80;
    localparam real WINDOW_HIGH   = 0.90;
    localparam real LOW_END_MIN   = 0.05;

    // read mode follows the transistor chain bench
    localparam real READ_DELAY_NS  = 180.0;
    localparam real READ_WINDOW_NS = 40.0;

    // expected readings without the oscillator (model-side tools)
    localparam real QUIET_WINDOW_NS = 400.0;

    localparam int  N_CAL    = 9;
    localparam int  N_INL    = 17;
    localparam int  N_SIGMA  = 64;
    localparam int  MAX_EDGES = 256;

    // ---- pins
    logic        start = 1'b0, stop = 1'b0, arm = 1'b0;
    logic [4:0]  trim = 5'd0, otrim = 5'd16;
    logic        ck_in = 1'b0;
    logic        en = 1'b0, en_cnt = 1'b0;
    logic        por_n = 1'b1, rst_n = 1'b1;
    logic [14:0] nsamp = 15'(NSAMP_DEFAULT);
    wire         cka, ckb, cktau, ckdco, done;
    wire  [3:0]  code;
    wire  [14:0] n_y, n_dco;
    real         vtac, vb;

    daprsa_model u_model (
        .start (start), .stop (stop), .arm (arm), .trim (trim), .otrim (otrim),
        .ck_in_a (ck_in), .ck_in_b (ck_in), .en (en), .code (code),
        .cka (cka), .ckb (ckb), .cktau (cktau), .ckdco (ckdco), .vtac (vtac), .vb (vb)
    );

    daprsa_logic u_logic (
        .ckdco (ckdco), .por_n (por_n), .rst_n (rst_n), .en_cnt (en_cnt), .cktau (cktau),
        .nsamp (nsamp), .code (code), .n_y (n_y), .n_dco (n_dco), .done (done)
    );

    // CK_IN, free-running into both lines
    initial forever #(CK_PERIOD_NS / 2.0) ck_in = ~ck_in;

    // ---- cktau's high time, for expected readings
    real high_ns = 0.0, t_cktau = 0.0;

    always @(cktau) begin
        if (!cktau) high_ns = high_ns + ($realtime - t_cktau);
        t_cktau = $realtime;
    end

    function automatic real high_until(input real t);
        return high_ns + (cktau ? t - t_cktau : 0.0);
    endfunction

    // first and last counted sampling edges
    real t_first, t_last, high_first, high_last;

    always @(posedge ckdco) begin
        if (en_cnt && n_dco == 15'd0) begin
            t_first    = $realtime;
            high_first = high_until($realtime);
        end
        if (en_cnt && n_dco == nsamp - 15'd1) begin
            t_last    = $realtime;
            high_last = high_until($realtime);
        end
    end

    // ---- cktau's edges, for duties over whole periods
    bit  recording = 1'b0;
    real rise_time[MAX_EDGES], fall_time[MAX_EDGES];
    int  n_rise, n_fall;

    always @(posedge cktau) if (recording && n_rise < MAX_EDGES) begin
        rise_time[n_rise] = $realtime;
        n_rise++;
    end

    always @(negedge cktau) if (recording && n_fall < MAX_EDGES) begin
        fall_time[n_fall] = $realtime;
        n_fall++;
    end

    // From the first rising edge in the window to the last, one falling
    // edge a period and no period missing; -1 when there is no such stretch.
    function automatic real duty_whole_periods(input real t_from, input real t_to);
        int  first, last, falls;
        real high;
        first = -1;
        last  = -1;
        for (int i = 0; i < n_rise; i++)
            if (rise_time[i] >= t_from && rise_time[i] <= t_to) begin
                if (first < 0) first = i;
                last = i;
            end
        if (first < 0 || last == first) return -1.0;
        high = 0.0;
        for (int k = first; k < last; k++) begin
            if (rise_time[k + 1] - rise_time[k] > 1.5 * CK_PERIOD_NS) return -1.0;
            falls = 0;
            for (int j = 0; j < n_fall; j++)
                if (fall_time[j] > rise_time[k] && fall_time[j] < rise_time[k + 1]) begin
                    falls++;
                    high = high + (fall_time[j] - rise_time[k]);
                end
            if (falls != 1) return -1.0;
        end
        return high / (rise_time[last] - rise_time[first]);
    endfunction

    // ---- conversions

    task wait_ns(input real d);
        if (d > 1.0e-6) #(d);
    endtask

    // arm pulse, then START and STOP dt_ns apart (10 ns pulses)
    task edges(input real dt_ns, output real t_stop);
        real t_start;
        #8.0 arm = 1'b1;
        #20.0 arm = 1'b0;
        #12.0 start = 1'b1;
        t_start = $realtime;
        if (dt_ns < 10.0) begin
            wait_ns(dt_ns);
            stop = 1'b1;
            t_stop = $realtime;
            wait_ns(t_start + 10.0 - $realtime);
            start = 1'b0;
            wait_ns(t_stop + 10.0 - $realtime);
            stop = 1'b0;
        end else begin
            #10.0 start = 1'b0;
            wait_ns(t_start + dt_ns - $realtime);
            stop = 1'b1;
            t_stop = $realtime;
            #10.0 stop = 1'b0;
        end
    endtask

    real t_en = 0.0;
    int  conversions = 0;
    int  curves = 0;

    // watchdog on the count, in simulated time
    initial forever begin
        #10000.0;
        if (en && $realtime - t_en > 100.0 * real'(nsamp) + 1000.0)
            $fatal(1, "tester: no done after %0d samples' worth of time", nsamp);
    end

    // One counted conversion. Resets move only while the oscillator is stopped.
    task convert(input int gain_code, input int offset_code, input real dt_ns,
                           output int ny, output int ndco, output real expected,
                           output real busy_ns);
        real t_stop;
        trim  = 5'(gain_code);
        otrim = 5'(offset_code);
        edges(dt_ns, t_stop);
        wait_ns(t_stop + HOLD_SETTLE_NS - $realtime);
        en_cnt = 1'b1;
        en     = 1'b1;
        t_en   = $realtime;
        @(posedge done);
        busy_ns = $realtime - t_en;
        en = 1'b0;
        #10.0 en_cnt = 1'b0;
        ny   = int'(n_y);
        ndco = int'(n_dco);
        if (ndco != int'(nsamp)) $fatal(1, "tester: N_DCO %0d, expected %0d", ndco, nsamp);
        expected = (high_last - high_first) / (t_last - t_first);
        #10.0 rst_n = 1'b0;
        #10.0 rst_n = 1'b1;
        #10.0;
        conversions++;
    endtask

    // one conversion with the oscillator off, read over whole periods
    task quiet_duty(input int gain_code, input int offset_code, input real dt_ns,
                              input real delay_ns, input real window_ns, output real duty);
        real t_stop;
        trim  = 5'(gain_code);
        otrim = 5'(offset_code);
        edges(dt_ns, t_stop);
        wait_ns(t_stop + delay_ns - 1.0 - $realtime);
        n_rise = 0;
        n_fall = 0;
        recording = 1'b1;
        wait_ns(t_stop + delay_ns + window_ns - $realtime);
        recording = 1'b0;
        duty = duty_whole_periods(t_stop + delay_ns, t_stop + delay_ns + window_ns);
    endtask

    function automatic bit wrapped(input int ny, input int ndco);
        return ny == 0 || ny == ndco;
    endfunction

    function automatic real distance(input real a, input real b);
        return a > b ? a - b : b - a;
    endfunction

    // ---- trim: offset code, then gain code
    int  found_otrim, found_trim, pred_code;
    real taut_50, taut_50_expected, taut_2_expected;

    task trim_sequence();
        int  ny, ndco, trial, top_bit, ny_next, ndco_next;
        real r, e, busy, r5, r45, slope, intercept, accepted, c, r_next, e_next;

        // offset: MSB first from mid-code, towards 0.30 at 25 ns and gain code 0
        $fdisplay(curves, "# offset search, gain code 0, 25 ns: otrim n_y n_dco wrapped");
        found_otrim = 0;
        for (int b = 4; b >= 0; b--) begin
            trial = found_otrim | (1 << b);
            convert(0, trial, OFFSET_DT_NS, ny, ndco, e, busy);
            r = real'(ny) / real'(ndco);
            $fdisplay(curves, "%0d %0d %0d %0d", trial, ny, ndco, wrapped(ny, ndco));
            if (!wrapped(ny, ndco) && r <= OFFSET_TARGET) found_otrim = trial;
        end

        // The gain search starts from a straight line at gain code 0: code c
        // charges C_H as code 0 does over (dt + t_ped) (k0 + c) / k0 - t_ped.
        convert(0, found_otrim, 5.0, ny, ndco, e, busy);
        r5 = real'(ny) / real'(ndco);
        convert(0, found_otrim, 45.0, ny, ndco, e, busy);
        r45 = real'(ny) / real'(ndco);
        slope     = (r45 - r5) / 40.0;
        intercept = r5 - 5.0 * slope;
        if (slope > 0.0) begin
            c = real'(K0) * ((GAIN_TARGET - intercept) / slope + T_PED_NS)
                / (GAIN_DT_NS + T_PED_NS) - real'(K0);
            pred_code = c < 0.0 ? 0 : c > 31.0 ? 31 : int'(c + 0.5);
        end else pred_code = 31;

        // The line under-reads the gain of a convex transfer, so the
        // prediction lies a few codes above the best: below 8 it leaves the
        // MSB at 0 without a reading. A trial that reads below the accepted
        // code, or has no cktau edges, has wrapped and counts as too high.
        found_trim = 0;
        accepted   = intercept + GAIN_DT_NS * slope;
        top_bit    = pred_code >= 8 ? 4 : 3;
        $fdisplay(curves, "# gain search, 50 ns, from pred_code %0d: trim n_y n_dco wrapped",
                  pred_code);
        for (int b = top_bit; b >= 0; b--) begin
            trial = found_trim | (1 << b);
            convert(trial, found_otrim, GAIN_DT_NS, ny, ndco, e, busy);
            r = real'(ny) / real'(ndco);
            $fdisplay(curves, "%0d %0d %0d %0d", trial, ny, ndco, wrapped(ny, ndco) || r < accepted);
            if (!wrapped(ny, ndco) && r >= accepted && r <= GAIN_TARGET) begin
                found_trim = trial;
                accepted   = r;
            end
        end

        // verify: the result or the next code up, whichever reads nearer 0.85
        convert(found_trim, found_otrim, GAIN_DT_NS, ny, ndco, e, busy);
        r = real'(ny) / real'(ndco);
        if (found_trim < NCODES - 1) begin
            convert(found_trim + 1, found_otrim, GAIN_DT_NS, ny_next, ndco_next, e_next, busy);
            r_next = real'(ny_next) / real'(ndco_next);
            if (!wrapped(ny_next, ndco_next) && r_next >= r
                && distance(r_next, GAIN_TARGET) < distance(r, GAIN_TARGET)) begin
                found_trim = found_trim + 1;
                r = r_next;
                e = e_next;
            end
        end
        taut_50          = r;
        taut_50_expected = e;
        convert(found_trim, found_otrim, 2.0, ny, ndco, taut_2_expected, busy);
    endtask

    task trim_report();
        trim_sequence();
        $display("otrim_code = %0d", found_otrim);
        $display("pred_code = %0d", pred_code);
        $display("trim_code = %0d", found_trim);
        $display("taut_50ns = %.5f", taut_50);
        $display("taut_50ns_expected = %.5f", taut_50_expected);
        $display("taut_2ns_expected = %.5f", taut_2_expected);
        $display("trim_conversions = %0d", conversions);
    endtask

    // ---- calibration: least-squares cubic dt(x) in x scaled to [-1, 1]
    real cal_dt[N_CAL], cal_x[N_CAL];
    real fit_scaled[4], fit_raw[4], fit_center, fit_half;
    real normal[4][5];

    function automatic real powr(input real x, input int n);
        real p;
        p = 1.0;
        for (int i = 0; i < n; i++) p = p * x;
        return p;
    endfunction

    function automatic void fit_cubic();
        real lo, hi, s, factor, pivot_value, binomial;
        int  pivot;
        lo = cal_x[0];
        hi = cal_x[0];
        for (int i = 1; i < N_CAL; i++) begin
            if (cal_x[i] < lo) lo = cal_x[i];
            if (cal_x[i] > hi) hi = cal_x[i];
        end
        if (!(hi > lo)) $fatal(1, "tester: calibration readings do not spread");
        fit_center = 0.5 * (hi + lo);
        fit_half   = 0.5 * (hi - lo);

        // normal equations
        for (int r = 0; r < 4; r++)
            for (int k = 0; k < 5; k++) normal[r][k] = 0.0;
        for (int i = 0; i < N_CAL; i++) begin
            s = (cal_x[i] - fit_center) / fit_half;
            for (int r = 0; r < 4; r++) begin
                for (int k = 0; k < 4; k++) normal[r][k] = normal[r][k] + powr(s, r + k);
                normal[r][4] = normal[r][4] + powr(s, r) * cal_dt[i];
            end
        end

        // Gaussian elimination, partial pivoting
        for (int col = 0; col < 4; col++) begin
            pivot = col;
            for (int r = col + 1; r < 4; r++)
                if (distance(normal[r][col], 0.0) > distance(normal[pivot][col], 0.0)) pivot = r;
            for (int k = 0; k < 5; k++) begin
                pivot_value = normal[col][k];
                normal[col][k] = normal[pivot][k];
                normal[pivot][k] = pivot_value;
            end
            if (distance(normal[col][col], 0.0) < 1.0e-12) $fatal(1, "tester: singular calibration fit");
            for (int r = col + 1; r < 4; r++) begin
                factor = normal[r][col] / normal[col][col];
                for (int k = col; k < 5; k++) normal[r][k] = normal[r][k] - factor * normal[col][k];
            end
        end
        for (int r = 3; r >= 0; r--) begin
            fit_scaled[r] = normal[r][4];
            for (int k = r + 1; k < 4; k++) fit_scaled[r] = fit_scaled[r] - normal[r][k] * fit_scaled[k];
            fit_scaled[r] = fit_scaled[r] / normal[r][r];
        end

        // the same cubic in x itself, for the report
        for (int j = 0; j < 4; j++) fit_raw[j] = 0.0;
        for (int k = 0; k < 4; k++) begin
            binomial = 1.0;
            for (int j = 0; j <= k; j++) begin
                fit_raw[j] = fit_raw[j] + fit_scaled[k] * binomial * powr(-fit_center, k - j)
                                          / powr(fit_half, k);
                binomial = binomial * real'(k - j) / real'(j + 1);
            end
        end
    endfunction

    function automatic real dt_estimate(input real x);
        real s;
        s = (x - fit_center) / fit_half;
        return fit_scaled[0] + s * (fit_scaled[1] + s * (fit_scaled[2] + s * fit_scaled[3]));
    endfunction

    // ---- model-side tools for the die cases (not tester steps)

    // the offset code the tester's rule gives on expected readings
    task quiet_offset_code(output int offset_code);
        int  trial;
        real r;
        offset_code = 0;
        for (int b = 4; b >= 0; b--) begin
            trial = offset_code | (1 << b);
            quiet_duty(0, trial, OFFSET_DT_NS, HOLD_SETTLE_NS, QUIET_WINDOW_NS, r);
            if (r > 0.0 && r <= OFFSET_TARGET) offset_code = trial;
        end
    endtask

    // the gain code whose expected 50 ns reading is nearest 0.85, among the
    // codes below the first wrap
    task best_code(input int offset_code, output int best);
        real r, previous, best_distance;
        best          = -1;
        best_distance = 1.0e9;
        previous      = -1.0;
        for (int c = 0; c < NCODES; c++) begin
            quiet_duty(c, offset_code, GAIN_DT_NS, HOLD_SETTLE_NS, QUIET_WINDOW_NS, r);
            if (r < 0.0 || r < previous) break;
            if (distance(r, GAIN_TARGET) < best_distance) begin
                best = c;
                best_distance = distance(r, GAIN_TARGET);
            end
            previous = r;
        end
        if (best < 0) $fatal(1, "tester: no gain code reads clear of a wrap");
    endtask

    task best_at_gain(input real gain, output int best);
        int offset_code;
        u_model.die_tac_gain = gain;
        quiet_offset_code(offset_code);
        best_code(offset_code, best);
    endtask

    // ---- the tester sequence

    real dt_inl[N_INL], x_inl[N_INL], error_inl[N_INL];
    real taut_sigma[N_SIGMA];

    task sigma_set(input int n, output real mean, output real sigma, output real busy_mean);
        int  ny, ndco;
        real e, busy, sum, squares;
        nsamp = 15'(n);
        sum = 0.0;
        busy_mean = 0.0;
        for (int i = 0; i < N_SIGMA; i++) begin
            convert(found_trim, found_otrim, OFFSET_DT_NS, ny, ndco, e, busy);
            taut_sigma[i] = real'(ny) / real'(ndco);
            sum = sum + taut_sigma[i];
            busy_mean = busy_mean + busy / real'(N_SIGMA);
        end
        mean = sum / real'(N_SIGMA);
        squares = 0.0;
        for (int i = 0; i < N_SIGMA; i++)
            squares = squares + (taut_sigma[i] - mean) * (taut_sigma[i] - mean);
        sigma = $sqrt(squares / real'(N_SIGMA - 1));
    endtask

    task tester_sequence(input int n_main);
        int  ny, ndco, worst;
        int  best, sigma_n[3];
        real e, busy, residual, mean, sigma, busy_mean, gain;
        bit  ok, all_ok;

        // trim
        trim_report();

        // calibration
        $fdisplay(curves, "# calibration: dt_ns expected_taut fit_ns");
        for (int i = 0; i < N_CAL; i++) begin
            cal_dt[i] = 2.0 + 6.0 * real'(i);
            convert(found_trim, found_otrim, cal_dt[i], ny, ndco, cal_x[i], busy);
        end
        fit_cubic();
        residual = 0.0;
        for (int i = 0; i < N_CAL; i++) begin
            if (distance(dt_estimate(cal_x[i]), cal_dt[i]) > residual)
                residual = distance(dt_estimate(cal_x[i]), cal_dt[i]);
            $fdisplay(curves, "%.1f %.6f %.4f", cal_dt[i], cal_x[i], dt_estimate(cal_x[i]));
        end
        $display("cal_c0_ns = %.6g", fit_raw[0]);
        $display("cal_c1_ns = %.6g", fit_raw[1]);
        $display("cal_c2_ns = %.6g", fit_raw[2]);
        $display("cal_c3_ns = %.6g", fit_raw[3]);
        $display("cal_residual_pct = %.5f", residual / FULL_SCALE_NS * 100.0);

        // INL on fresh conversions
        $fdisplay(curves, "# inl: dt_ns expected_taut dt_estimate_ns error_pct_fs");
        worst = 0;
        for (int i = 0; i < N_INL; i++) begin
            dt_inl[i] = 2.0 + 3.0 * real'(i);
            convert(found_trim, found_otrim, dt_inl[i], ny, ndco, x_inl[i], busy);
            error_inl[i] = (dt_estimate(x_inl[i]) - dt_inl[i]) / FULL_SCALE_NS * 100.0;
            if (distance(error_inl[i], 0.0) > distance(error_inl[worst], 0.0)) worst = i;
            $fdisplay(curves, "%.1f %.6f %.4f %.5f", dt_inl[i], x_inl[i], dt_estimate(x_inl[i]),
                      error_inl[i]);
        end
        $display("inl_pct = %.5f", distance(error_inl[worst], 0.0));
        $display("inl_signed_worst_pct = %.5f", error_inl[worst]);

        // sigma at 25 ns, the LFSR running on between conversions
        $fdisplay(curves, "# sigma at 25 ns: n_dco runs mean_t sigma_t sigma_bernoulli_t");
        sigma_n = '{n_main / 16, n_main / 4, n_main};
        for (int k = 0; k < 3; k++) begin
            sigma_set(sigma_n[k], mean, sigma, busy_mean);
            $fdisplay(curves, "%0d %0d %.6f %.6f %.6f", sigma_n[k], N_SIGMA, mean, sigma,
                      $sqrt(mean * (1.0 - mean) / real'(sigma_n[k])));
        end
        $display("sigma_t = %.6f", sigma);
        $display("mean_t = %.6f", mean);
        $display("sigma_bernoulli_t = %.6f", $sqrt(mean * (1.0 - mean) / real'(n_main)));
        $display("sigma_runs = %0d", N_SIGMA);
        $display("conv_us = %.3f", busy_mean * 1.0e-3);

        // die cases, each a fresh trim
        all_ok = 1'b1;

        // the die's TAC gain: the first on a 0.02 grid up from 1 whose best
        // code lies in 1..4 (a bisection fails where the offset code clamps)
        gain = 1.0;
        best_at_gain(gain, best);
        while ((best < 1 || best > 4) && gain < 3.0) begin
            gain = gain + 0.02;
            best_at_gain(gain, best);
        end
        if (best < 1 || best > 4) $fatal(1, "tester: no die_tac_gain up to 3 gives a best code in 1..4");
        u_model.die_tac_gain = gain;
        $fdisplay(curves, "# case lowcode, die_tac_gain %.4f", gain);
        trim_sequence();
        best_code(found_otrim, best);
        ok = (found_trim - best <= 1) && (best - found_trim <= 1)
             && taut_50_expected >= WINDOW_LOW && taut_50_expected <= WINDOW_HIGH;
        all_ok &= ok;
        $display("case_lowcode_gain = %.4f", gain);
        $display("case_lowcode_otrim = %0d", found_otrim);
        $display("case_lowcode_code = %0d", found_trim);
        $display("case_lowcode_best = %0d", best);
        $display("case_lowcode_taut_50ns_expected = %.5f", taut_50_expected);
        $display("case_lowcode_ok = %0d", ok);
        u_model.die_tac_gain = 1.0;

        u_model.die_offset_ns = 2.2;
        $fdisplay(curves, "# case offset_pos, die_offset_ns 2.2");
        trim_sequence();
        ok = taut_50_expected >= WINDOW_LOW && taut_50_expected <= WINDOW_HIGH
             && taut_2_expected >= LOW_END_MIN;
        all_ok &= ok;
        $display("case_offset_pos_otrim = %0d", found_otrim);
        $display("case_offset_pos_code = %0d", found_trim);
        $display("case_offset_pos_taut_50ns_expected = %.5f", taut_50_expected);
        $display("case_offset_pos_taut_2ns_expected = %.5f", taut_2_expected);
        $display("case_offset_pos_ok = %0d", ok);

        u_model.die_offset_ns = -2.2;
        $fdisplay(curves, "# case offset_neg, die_offset_ns -2.2");
        trim_sequence();
        ok = taut_50_expected >= WINDOW_LOW && taut_50_expected <= WINDOW_HIGH
             && taut_2_expected >= LOW_END_MIN;
        all_ok &= ok;
        $display("case_offset_neg_otrim = %0d", found_otrim);
        $display("case_offset_neg_code = %0d", found_trim);
        $display("case_offset_neg_taut_50ns_expected = %.5f", taut_50_expected);
        $display("case_offset_neg_taut_2ns_expected = %.5f", taut_2_expected);
        $display("case_offset_neg_ok = %0d", ok);
        u_model.die_offset_ns = 0.0;

        $display("cases_ok = %0d", all_ok);
        $display("conversions = %0d", conversions);
    endtask

    // read mode: five conversions read like the transistor chain bench
    task read_sequence(input int gain_code, input int offset_code);
        real dt, duty;
        for (int i = 0; i < 5; i++) begin
            dt = 2.0 + 12.0 * real'(i);
            quiet_duty(gain_code, offset_code, dt, READ_DELAY_NS, READ_WINDOW_NS, duty);
            if (duty < 0.0)
                $fatal(1, "tester: no whole period of cktau at %.1f ns (gain %0d, offset %0d)",
                       dt, gain_code, offset_code);
            $display("read_dt_%0d = %.1f", i, dt);
            $display("read_taut_%0d = %.5f", i, duty);
        end
    endtask

    // sigma mode: sigma at 25 ns at given codes, no trim
    task sigma_sequence(input int n);
        real mean, sigma, busy_mean, e, busy;
        int  ny, ndco;
        convert(found_trim, found_otrim, OFFSET_DT_NS, ny, ndco, e, busy);
        sigma_set(n, mean, sigma, busy_mean);
        $display("sigma_t = %.6f", sigma);
        $display("mean_t = %.6f", mean);
        $display("expected_t = %.6f", e);
        $display("sigma_bernoulli_t = %.6f", $sqrt(mean * (1.0 - mean) / real'(n)));
        $display("sigma_runs = %0d", N_SIGMA);
        $display("conv_us = %.3f", busy_mean * 1.0e-3);
    endtask

    initial begin
        string mode;
        int    n, gain_code, offset_code;
        if (!$value$plusargs("mode=%s", mode)) mode = "tester";
        if (!$value$plusargs("nsamp=%d", n)) n = NSAMP_DEFAULT;
        if (n < 16 || n > 32767) $fatal(1, "tester: nsamp %0d outside 16..32767", n);
        nsamp = 15'(n);

        // power-up reset with the oscillator stopped
        #2.0 por_n = 1'b0;
        rst_n = 1'b0;
        #10.0 por_n = 1'b1;
        rst_n = 1'b1;
        #10.0;

        // +mode=trim stops after the trim, +mode=read reads cktau as the
        // transistor chain bench does, +mode=sigma measures sigma at given codes
        if (mode == "tester" || mode == "trim") begin
            curves = $fopen("model_curves.txt", "w");
            if (curves == 0) $fatal(1, "tester: can't write model_curves.txt");
            if (mode == "tester") tester_sequence(n);
            else trim_report();
            $fclose(curves);
        end else if (mode == "read") begin
            if (!$value$plusargs("trim=%d", gain_code) || !$value$plusargs("otrim=%d", offset_code))
                $fatal(1, "tester: read mode needs +trim=N and +otrim=M");
            if (gain_code < 0 || gain_code > 31 || offset_code < 0 || offset_code > 31)
                $fatal(1, "tester: codes must lie in 0..31");
            read_sequence(gain_code, offset_code);
        end else if (mode == "sigma") begin
            if (!$value$plusargs("trim=%d", found_trim) || !$value$plusargs("otrim=%d", found_otrim))
                $fatal(1, "tester: sigma mode needs +trim=N and +otrim=M");
            if (found_trim < 0 || found_trim > 31 || found_otrim < 0 || found_otrim > 31)
                $fatal(1, "tester: codes must lie in 0..31");
            sigma_sequence(n);
        end else $fatal(1, "tester: unknown mode '%s'", mode);
        $finish;
    end

endmodule
