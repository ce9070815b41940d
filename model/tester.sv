// tester: the macro model and its conversion logic on a production tester.
// We drive the pins as a tester would and trim, calibrate and measure from pins
// and counts only: two offset and two gain passes, a cubic calibration on
// averaged counts, INL, sigma and the die cases. Each conversion also reports
// its expected reading, the time average of cktau over the counting window,
// which is E[N_Y/N_DCO] without the sampling noise; INL is judged on it.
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
    // The second offset pass puts 0.30 at 14 ns: a straight transfer through
    // that point and 0.85 at 50 ns reads 0.117 at 2 ns, and a convex one more.
    localparam real RETRIM_DT_NS  = 14.0;
    localparam int  GAIN_WALK     = 4;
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
    // 32 conversions a calibration point: at the typical file the worst INL
    // over seeds 1-10 is 0.18 % FS, against 0.27 with 16 and 0.39 with 8
    localparam int  CAL_K_DEFAULT = 32;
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

    // The oscillator starts on a CK_IN edge, as the control starts it.
    task count(output real busy_ns);
        en_cnt = 1'b1;
        @(posedge ck_in);
        en   = 1'b1;
        t_en = $realtime;
        @(posedge done);
        busy_ns = $realtime - t_en;
        en = 1'b0;
        #10.0 en_cnt = 1'b0;
    endtask

    task counter_reset();
        #10.0 rst_n = 1'b0;
        #10.0 rst_n = 1'b1;
        #10.0;
    endtask

    // One counted conversion. Resets move only while the oscillator is stopped.
    task convert(input int gain_code, input int offset_code, input real dt_ns,
                 output int ny, output int ndco, output real expected, output real busy_ns);
        real t_stop;
        trim  = 5'(gain_code);
        otrim = 5'(offset_code);
        edges(dt_ns, t_stop);
        wait_ns(t_stop + HOLD_SETTLE_NS - $realtime);
        count(busy_ns);
        ny   = int'(n_y);
        ndco = int'(n_dco);
        if (ndco != int'(nsamp)) $fatal(1, "tester: N_DCO %0d, expected %0d", ndco, nsamp);
        expected = (high_last - high_first) / (t_last - t_first);
        counter_reset();
        conversions++;
    endtask

    // Where the LFSR stands when a die's test begins depends on what ran
    // before; a seed-long uncounted run stands for that history. The seed's
    // jitter stream alone would leave two seeds' counts correlated (0.6).
    task advance_lfsr(input int n);
        logic [14:0] kept;
        real         busy;
        kept  = nsamp;
        nsamp = 15'(n);
        count(busy);
        counter_reset();
        nsamp = kept;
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

    // A 50 ns reading under the offset target has wrapped: 50 ns reads
    // above 14 ns and 25 ns at any code the searches visit.
    function automatic bit wrapped_50(input int ny, input int ndco);
        return wrapped(ny, ndco) || real'(ny) / real'(ndco) < OFFSET_TARGET;
    endfunction

    function automatic real distance(input real a, input real b);
        return a > b ? a - b : b - a;
    endfunction

    task note(input string line);
        if (curves != 0) $fdisplay(curves, "%s", line);
    endtask

    // ---- trim: offset, gain, offset again at that gain, gain again nearby
    int  found_otrim, found_trim, pred_code, first_otrim, first_trim;
    real taut_50, taut_50_expected, taut_2, taut_2_expected;

    // MSB first towards OFFSET_TARGET at one gain code and interval
    task offset_search(input int gain_code, input real dt_ns, output int offset_code);
        int  ny, ndco, trial;
        real r, e, busy;
        note($sformatf("# offset search, gain code %0d, %.0f ns: otrim n_y n_dco wrapped", gain_code, dt_ns));
        offset_code = 0;
        for (int b = 4; b >= 0; b--) begin
            trial = offset_code | (1 << b);
            convert(gain_code, trial, dt_ns, ny, ndco, e, busy);
            r = real'(ny) / real'(ndco);
            note($sformatf("%0d %0d %0d %0d", trial, ny, ndco, wrapped(ny, ndco)));
            if (!wrapped(ny, ndco) && r <= OFFSET_TARGET) offset_code = trial;
        end
    endtask

    // One 50 ns reading of the final gain walk.
    task gain_read(input int gain_code, output real r, output real e, output bit wrap);
        int  ny, ndco;
        real busy;
        convert(gain_code, found_otrim, GAIN_DT_NS, ny, ndco, e, busy);
        r    = real'(ny) / real'(ndco);
        wrap = wrapped_50(ny, ndco);
        note($sformatf("%0d %0d %0d %0d", gain_code, ny, ndco, wrap));
    endtask

    // From the first gain result, one code at a time within GAIN_WALK codes:
    // up while the reading stays under 0.85, or down from a reading over it
    // or wrapped, keeping the code nearest 0.85 below the first wrap.
    task gain_walk(input int first);
        int  c, low, high;
        real r, e;
        bit  wrap;
        low  = first - GAIN_WALK < 0 ? 0 : first - GAIN_WALK;
        high = first + GAIN_WALK > NCODES - 1 ? NCODES - 1 : first + GAIN_WALK;
        note($sformatf("# gain walk, 50 ns, from code %0d: trim n_y n_dco wrapped", first));
        c = first;
        gain_read(c, r, e, wrap);
        found_trim = -1;
        if (!wrap) begin
            found_trim       = c;
            taut_50          = r;
            taut_50_expected = e;
        end
        if (!wrap && r <= GAIN_TARGET) begin
            while (c < high) begin
                c++;
                gain_read(c, r, e, wrap);
                if (wrap || r < taut_50) break;
                if (distance(r, GAIN_TARGET) < distance(taut_50, GAIN_TARGET)) begin
                    found_trim       = c;
                    taut_50          = r;
                    taut_50_expected = e;
                end
                if (r >= GAIN_TARGET) break;
            end
        end else begin
            while (c > low) begin
                c--;
                gain_read(c, r, e, wrap);
                if (wrap) continue;
                if (found_trim < 0 || r > GAIN_TARGET
                    || distance(r, GAIN_TARGET) <= distance(taut_50, GAIN_TARGET)) begin
                    found_trim       = c;
                    taut_50          = r;
                    taut_50_expected = e;
                end
                if (r <= GAIN_TARGET) break;
            end
            // every code wrapped: the lowest stays, and the die fails its window
            if (found_trim < 0) begin
                found_trim       = low;
                taut_50          = r;
                taut_50_expected = e;
            end
        end
    endtask

    task trim_sequence();
        int  ny, ndco, trial, top_bit;
        real r, e, busy, r5, r45, slope, intercept, accepted, c;

        // offset: at gain code 0 and 25 ns
        offset_search(0, OFFSET_DT_NS, found_otrim);
        first_otrim = found_otrim;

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
        note($sformatf("# gain search, 50 ns, from pred_code %0d: trim n_y n_dco wrapped", pred_code));
        for (int b = top_bit; b >= 0; b--) begin
            trial = found_trim | (1 << b);
            convert(trial, found_otrim, GAIN_DT_NS, ny, ndco, e, busy);
            r = real'(ny) / real'(ndco);
            note($sformatf("%0d %0d %0d %0d", trial, ny, ndco, wrapped(ny, ndco) || r < accepted));
            if (!wrapped(ny, ndco) && r >= accepted && r <= GAIN_TARGET) begin
                found_trim = trial;
                accepted   = r;
            end
        end
        first_trim = found_trim;

        // The 25 ns offset at gain code 0 also holds the gain's share of the
        // reading, so a die with a strong TAC loses its low end: the offset is
        // searched again at the gain found, and the gain walked from there.
        offset_search(first_trim, RETRIM_DT_NS, found_otrim);
        gain_walk(first_trim);

        convert(found_trim, found_otrim, 2.0, ny, ndco, taut_2_expected, busy);
        taut_2 = real'(ny) / real'(ndco);
    endtask

    task trim_report();
        trim_sequence();
        $display("otrim_first_code = %0d", first_otrim);
        $display("trim_first_code = %0d", first_trim);
        $display("otrim_code = %0d", found_otrim);
        $display("pred_code = %0d", pred_code);
        $display("trim_code = %0d", found_trim);
        $display("taut_50ns = %.5f", taut_50);
        $display("taut_50ns_expected = %.5f", taut_50_expected);
        $display("taut_2ns = %.5f", taut_2);
        $display("taut_2ns_expected = %.5f", taut_2_expected);
        $display("trim_conversions = %0d", conversions);
        if (daprsa_params::tac_table_code(found_trim)) begin
            $display("tac_residual_mv = %.4f", daprsa_params::tac_residual(found_trim, 1'b0));
            $display("tac_residual_pct = %.5f", daprsa_params::tac_residual(found_trim, 1'b1));
        end
    endtask

    // ---- calibration: least-squares cubic dt(x) in x scaled to [-1, 1]
    real cal_dt[N_CAL], cal_x[N_CAL], cal_expected[N_CAL], fit_x[N_CAL];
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
        lo = fit_x[0];
        hi = fit_x[0];
        for (int i = 1; i < N_CAL; i++) begin
            if (fit_x[i] < lo) lo = fit_x[i];
            if (fit_x[i] > hi) hi = fit_x[i];
        end
        if (!(hi > lo)) $fatal(1, "tester: calibration readings do not spread");
        fit_center = 0.5 * (hi + lo);
        fit_half   = 0.5 * (hi - lo);

        // normal equations
        for (int r = 0; r < 4; r++)
            for (int k = 0; k < 5; k++) normal[r][k] = 0.0;
        for (int i = 0; i < N_CAL; i++) begin
            s = (fit_x[i] - fit_center) / fit_half;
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

    // Each point is the mean of cal_k counted conversions: one count's
    // sampling noise (0.0039 T, 0.6 % FS) would be fitted into the cubic.
    task calibrate(input int cal_k);
        int  ny, ndco;
        real e, busy, sum_x, sum_e;
        for (int i = 0; i < N_CAL; i++) begin
            cal_dt[i] = 2.0 + 6.0 * real'(i);
            sum_x = 0.0;
            sum_e = 0.0;
            for (int k = 0; k < cal_k; k++) begin
                convert(found_trim, found_otrim, cal_dt[i], ny, ndco, e, busy);
                sum_x = sum_x + real'(ny) / real'(ndco);
                sum_e = sum_e + e;
            end
            cal_x[i]        = sum_x / real'(cal_k);
            cal_expected[i] = sum_e / real'(cal_k);
        end
    endtask

    // ---- INL: the cubic against the expected reading at 17 intervals

    real dt_inl[N_INL], x_inl[N_INL], error_inl[N_INL];
    real inl_noisefree;

    task expected_readings();
        int  ny, ndco;
        real busy;
        for (int i = 0; i < N_INL; i++) begin
            dt_inl[i] = 2.0 + 3.0 * real'(i);
            convert(found_trim, found_otrim, dt_inl[i], ny, ndco, x_inl[i], busy);
        end
    endtask

    // worst |error| over every interval, or over those between calibration points
    function automatic int inl_worst(input bit between);
        int worst;
        worst = between ? 1 : 0;
        for (int i = 0; i < N_INL; i++) begin
            error_inl[i] = (dt_estimate(x_inl[i]) - dt_inl[i]) / FULL_SCALE_NS * 100.0;
            if ((!between || i % 2 == 1) && distance(error_inl[i], 0.0) > distance(error_inl[worst], 0.0))
                worst = i;
        end
        return worst;
    endfunction

    // the noise-free fit first, for comparison, then the tester's own
    task calibration_report(input int cal_k, input real test_ns);
        real residual;
        int  worst, worst_between;
        for (int i = 0; i < N_CAL; i++) fit_x[i] = cal_expected[i];
        fit_cubic();
        inl_noisefree = distance(error_inl[inl_worst(1'b0)], 0.0);

        for (int i = 0; i < N_CAL; i++) fit_x[i] = cal_x[i];
        fit_cubic();
        note("# calibration: dt_ns reading_taut expected_taut fit_ns");
        residual = 0.0;
        for (int i = 0; i < N_CAL; i++) begin
            if (distance(dt_estimate(cal_x[i]), cal_dt[i]) > residual)
                residual = distance(dt_estimate(cal_x[i]), cal_dt[i]);
            note($sformatf("%.1f %.6f %.6f %.4f", cal_dt[i], cal_x[i], cal_expected[i], dt_estimate(cal_x[i])));
        end
        worst_between = inl_worst(1'b1);
        worst = inl_worst(1'b0);
        note("# inl: dt_ns expected_taut dt_estimate_ns error_pct_fs");
        for (int i = 0; i < N_INL; i++)
            note($sformatf("%.1f %.6f %.4f %.5f", dt_inl[i], x_inl[i], dt_estimate(x_inl[i]), error_inl[i]));

        $display("cal_k = %0d", cal_k);
        $display("cal_c0_ns = %.6g", fit_raw[0]);
        $display("cal_c1_ns = %.6g", fit_raw[1]);
        $display("cal_c2_ns = %.6g", fit_raw[2]);
        $display("cal_c3_ns = %.6g", fit_raw[3]);
        $display("cal_residual_pct = %.5f", residual / FULL_SCALE_NS * 100.0);
        $display("inl_pct = %.5f", distance(error_inl[worst], 0.0));
        $display("inl_signed_worst_pct = %.5f", error_inl[worst]);
        $display("inl_between_pct = %.5f", distance(error_inl[worst_between], 0.0));
        $display("inl_noisefree_pct = %.5f", inl_noisefree);
        for (int i = 0; i < N_INL; i++) $display("inl_x_%0d = %.6f", i, x_inl[i]);
        $display("test_ms = %.4f", test_ns * 1.0e-6);
    endtask

    // trim and calibration, the tester's time for one die
    task trim_and_calibrate(input int cal_k);
        real t_begin, test_ns;
        t_begin = $realtime;
        trim_report();
        calibrate(cal_k);
        test_ns = $realtime - t_begin;
        expected_readings();
        calibration_report(cal_k, test_ns);
    endtask

    // ---- model-side tools for the die cases (not tester steps)

    // the offset code the tester's rule gives on expected readings
    task quiet_offset_code(input int gain_code, input real dt_ns, output int offset_code);
        int  trial;
        real r;
        offset_code = 0;
        for (int b = 4; b >= 0; b--) begin
            trial = offset_code | (1 << b);
            quiet_duty(gain_code, trial, dt_ns, HOLD_SETTLE_NS, QUIET_WINDOW_NS, r);
            if (r > 0.0 && r <= OFFSET_TARGET) offset_code = trial;
        end
    endtask

    // the gain code in low..high whose expected 50 ns reading is nearest
    // 0.85, among the codes below the first wrap
    task best_code(input int offset_code, input int low, input int high, output int best);
        real r, previous, best_distance;
        best          = -1;
        best_distance = 1.0e9;
        previous      = -1.0;
        for (int c = low; c <= high; c++) begin
            quiet_duty(c, offset_code, GAIN_DT_NS, HOLD_SETTLE_NS, QUIET_WINDOW_NS, r);
            if (r < OFFSET_TARGET || r < previous) break;
            if (distance(r, GAIN_TARGET) < best_distance) begin
                best = c;
                best_distance = distance(r, GAIN_TARGET);
            end
            previous = r;
        end
        if (best < 0) $fatal(1, "tester: no gain code in %0d..%0d reads clear of a wrap", low, high);
    endtask

    // both passes of the trim on expected readings
    task best_trim(output int offset_code, output int best);
        int first;
        quiet_offset_code(0, OFFSET_DT_NS, offset_code);
        best_code(offset_code, 0, NCODES - 1, first);
        quiet_offset_code(first, RETRIM_DT_NS, offset_code);
        best_code(offset_code, first - GAIN_WALK < 0 ? 0 : first - GAIN_WALK,
                  first + GAIN_WALK > NCODES - 1 ? NCODES - 1 : first + GAIN_WALK, best);
    endtask

    task best_at_gain(input real gain, output int best);
        int offset_code;
        u_model.die_tac_gain = gain;
        best_trim(offset_code, best);
    endtask

    task die_case(input string name, output bit ok);
        ok = taut_50_expected >= WINDOW_LOW && taut_50_expected <= WINDOW_HIGH
             && taut_2_expected >= LOW_END_MIN;
        $display("case_%s_otrim_first = %0d", name, first_otrim);
        $display("case_%s_otrim = %0d", name, found_otrim);
        $display("case_%s_code_first = %0d", name, first_trim);
        $display("case_%s_code = %0d", name, found_trim);
        $display("case_%s_taut_50ns_expected = %.5f", name, taut_50_expected);
        $display("case_%s_taut_2ns_expected = %.5f", name, taut_2_expected);
    endtask

    // ---- the tester sequence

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

    // each period's distance to the nearest multiple of T, in T
    task period_report();
        real m;
        for (int k = 0; k < daprsa_params::NCODES_DCO; k++) begin
            m = daprsa_params::dco_period_ns[k] / CK_PERIOD_NS;
            $display("dco%0d_mod_t = %.4f", k, distance(m, real'($rtoi(m + 0.5))));
        end
    endtask

    task sigma_report(input real mean, input real sigma, input int n, input real busy_mean);
        real bernoulli;
        bernoulli = $sqrt(mean * (1.0 - mean) / real'(n));
        $display("sigma_t = %.6f", sigma);
        $display("mean_t = %.6f", mean);
        $display("sigma_bernoulli_t = %.6f", bernoulli);
        $display("sigma_ratio = %.4f", sigma / bernoulli);
        $display("sigma_runs = %0d", N_SIGMA);
        $display("conv_us = %.3f", busy_mean * 1.0e-3);
        period_report();
    endtask

    task tester_sequence(input int n_main, input int cal_k);
        int  best, offset_code, sigma_n[3];
        real mean, sigma, busy_mean, gain;
        bit  ok, all_ok;

        trim_and_calibrate(cal_k);

        // sigma at 25 ns, the LFSR running on between conversions
        note("# sigma at 25 ns: n_dco runs mean_t sigma_t sigma_bernoulli_t");
        sigma_n = '{n_main / 16, n_main / 4, n_main};
        for (int k = 0; k < 3; k++) begin
            sigma_set(sigma_n[k], mean, sigma, busy_mean);
            note($sformatf("%0d %0d %.6f %.6f %.6f", sigma_n[k], N_SIGMA, mean, sigma,
                           $sqrt(mean * (1.0 - mean) / real'(sigma_n[k]))));
        end
        sigma_report(mean, sigma, n_main, busy_mean);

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
        note($sformatf("# case lowcode, die_tac_gain %.4f", gain));
        trim_sequence();
        die_case("lowcode", ok);
        ok &= (found_trim - best <= 1) && (best - found_trim <= 1);
        all_ok &= ok;
        $display("case_lowcode_gain = %.4f", gain);
        $display("case_lowcode_best = %0d", best);
        $display("case_lowcode_ok = %0d", ok);
        u_model.die_tac_gain = 1.0;

        u_model.die_offset_ns = 2.2;
        note("# case offset_pos, die_offset_ns 2.2");
        trim_sequence();
        die_case("offset_pos", ok);
        all_ok &= ok;
        $display("case_offset_pos_ok = %0d", ok);

        u_model.die_offset_ns = -2.2;
        note("# case offset_neg, die_offset_ns -2.2");
        trim_sequence();
        die_case("offset_neg", ok);
        all_ok &= ok;
        $display("case_offset_neg_ok = %0d", ok);
        u_model.die_offset_ns = 0.0;

        $display("cases_ok = %0d", all_ok);
        $display("conversions = %0d", conversions);
    endtask

    // read mode: conversions read like the transistor chain bench, at n
    // intervals evenly spaced from 2 to 50 ns
    task read_sequence(input int gain_code, input int offset_code, input int n);
        real dt, duty;
        for (int i = 0; i < n; i++) begin
            dt = 2.0 + FULL_SCALE_NS * real'(i) / real'(n - 1);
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
        sigma_report(mean, sigma, n, busy_mean);
        $display("expected_t = %.6f", e);
    endtask

    task codes_from(input string what, output int gain_code, output int offset_code);
        if (!$value$plusargs("trim=%d", gain_code) || !$value$plusargs("otrim=%d", offset_code))
            $fatal(1, "tester: %s mode needs +trim=N and +otrim=M", what);
        if (gain_code < 0 || gain_code > 31 || offset_code < 0 || offset_code > 31)
            $fatal(1, "tester: codes must lie in 0..31");
    endtask

    initial begin
        string mode;
        int    n, seed, cal_k, n_read, gain_code, offset_code;
        if (!$value$plusargs("mode=%s", mode)) mode = "tester";
        if (!$value$plusargs("nsamp=%d", n)) n = NSAMP_DEFAULT;
        if (n < 16 || n > 32767) $fatal(1, "tester: nsamp %0d outside 16..32767", n);
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (seed < 0) $fatal(1, "tester: seed %0d is negative", seed);
        if (!$value$plusargs("cal_k=%d", cal_k)) cal_k = CAL_K_DEFAULT;
        if (cal_k < 1 || cal_k > 256) $fatal(1, "tester: cal_k %0d outside 1..256", cal_k);
        if (!$value$plusargs("nread=%d", n_read)) n_read = 5;
        if (n_read < 2 || n_read > 97) $fatal(1, "tester: nread %0d outside 2..97", n_read);
        nsamp = 15'(n);

        // power-up reset with the oscillator stopped
        #2.0 por_n = 1'b0;
        rst_n = 1'b0;
        #10.0 por_n = 1'b1;
        rst_n = 1'b1;
        #10.0;

        // +mode=trim stops after the trim, +mode=inl after the calibration and
        // INL, +mode=read reads cktau as the transistor chain bench does,
        // +mode=sigma measures sigma at given codes
        if (mode == "tester" || mode == "trim" || mode == "inl" || mode == "sigma")
            advance_lfsr(16 + (seed % 3211) * 9973 % 32000);
        if (mode == "tester" || mode == "trim") begin
            curves = $fopen("model_curves.txt", "w");
            if (curves == 0) $fatal(1, "tester: can't write model_curves.txt");
            if (mode == "tester") tester_sequence(n, cal_k);
            else trim_report();
            $fclose(curves);
        end else if (mode == "inl") begin
            trim_and_calibrate(cal_k);
            $display("conversions = %0d", conversions);
        end else if (mode == "read") begin
            codes_from("read", gain_code, offset_code);
            read_sequence(gain_code, offset_code, n_read);
        end else if (mode == "sigma") begin
            codes_from("sigma", found_trim, found_otrim);
            sigma_sequence(n);
        end else $fatal(1, "tester: unknown mode '%s'", mode);
        $finish;
    end

endmodule
