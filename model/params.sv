// daprsa_params: the model's figures, read once from the file named by +params=FILE
`timescale 1ns/1fs

package daprsa_params;

    localparam int MAX_ENTRIES = 512;
    localparam int MAX_POINTS  = 128;
    localparam int NCODES_DCO  = 16;
    localparam int NCODES_TAC  = 32;
    localparam int MAX_KNOTS   = 24;

    // scalars
    string corner;
    real   vdd_v, t_ck_ns;
    real   tac_v0_v, tac_unit_v_per_ns, tac_k0, tac_t_ped_ns, tac_timeout_ns, tac_c_h_pf;
    real   buf_offset_v, buf_settle_ns;
    real   line_d_b_ns, comb_offset_ns;
    real   dco_jitter_ns, dco_start_ns;

    // tables
    real droop_vtac_v[MAX_POINTS], droop_rate_v_per_us[MAX_POINTS];
    real line_vb_v[MAX_POINTS], line_dab_ns[MAX_POINTS], line_slope[MAX_POINTS];
    real otrim_code[MAX_POINTS], otrim_shift_ns[MAX_POINTS];
    real dco_period_ns[NCODES_DCO];
    int  n_droop, n_line, n_otrim;

    // TAC table: the points as given, then each table code's knots in dt
    real tac_point_dt_ns[MAX_POINTS], tac_point_vtac_v[MAX_POINTS];
    int  tac_point_code[MAX_POINTS];
    int  n_tac_points;
    real tac_knot_dt_ns[NCODES_TAC][MAX_KNOTS], tac_knot_vtac_v[NCODES_TAC][MAX_KNOTS];
    real tac_knot_slope[NCODES_TAC][MAX_KNOTS];
    int  tac_knots[NCODES_TAC];
    int  tac_code_low, tac_code_high;

    // spline scratch
    real knot_x[MAX_POINTS], knot_y[MAX_POINTS], knot_m[MAX_POINTS];

    bit loaded = 1'b0;

    // raw entries of the file: name, index (-1 for a scalar), text of the value
    string entry_name[MAX_ENTRIES];
    int    entry_index[MAX_ENTRIES];
    string entry_text[MAX_ENTRIES];
    int    n_entries;
    string file_name;

    // ---- parsing

    function automatic bit is_space(input byte c);
        return c == 8'd32 || c == 8'd9 || c == 8'd13 || c == 8'd10;   // space, tab, CR, LF
    endfunction

    function automatic bit is_digit(input byte c);
        return c >= "0" && c <= "9";
    endfunction

    // [+-] digits [. digits] [e [+-] digits], with at least one digit before the exponent
    function automatic bit is_number(input string s);
        int i, digits;
        i = 0;
        digits = 0;
        if (i < s.len() && (s[i] == "+" || s[i] == "-")) i++;
        while (i < s.len() && is_digit(s[i])) begin i++; digits++; end
        if (i < s.len() && s[i] == ".") begin
            i++;
            while (i < s.len() && is_digit(s[i])) begin i++; digits++; end
        end
        if (digits == 0) return 1'b0;
        if (i < s.len() && (s[i] == "e" || s[i] == "E")) begin
            i++;
            if (i < s.len() && (s[i] == "+" || s[i] == "-")) i++;
            digits = 0;
            while (i < s.len() && is_digit(s[i])) begin i++; digits++; end
            if (digits == 0) return 1'b0;
        end
        return i == s.len();
    endfunction

    function automatic void fail(input int line_number, input string what);
        if (line_number > 0) $fatal(1, "daprsa_params: %s:%0d: %s", file_name, line_number, what);
        else $fatal(1, "daprsa_params: %s: %s", file_name, what);
    endfunction

    // one line: blank, a comment, or exactly two words (key, value)
    function automatic void parse_line(input string line, input int line_number);
        string words[3];
        string key, name;
        int    n, i, start, open, index;
        n = 0;
        i = 0;
        while (i < line.len() && line[i] != "#") begin
            if (is_space(line[i])) i++;
            else begin
                start = i;
                while (i < line.len() && !is_space(line[i]) && line[i] != "#") i++;
                if (n < 3) words[n] = line.substr(start, i - 1);
                n++;
            end
        end
        if (n == 0) return;
        if (n != 2) fail(line_number, $sformatf("expected 'key value', found %0d words", n));

        key = words[0];
        open = -1;
        for (int k = 0; k < key.len(); k++)
            if (key[k] == "[") begin open = k; break; end
        if (open < 0) begin
            name = key;
            index = -1;
        end else begin
            if (open == 0 || key[key.len() - 1] != "]" || open + 2 > key.len() - 1)
                fail(line_number, $sformatf("garbled key '%s'", key));
            name = key.substr(0, open - 1);
            index = 0;
            for (int k = open + 1; k < key.len() - 1; k++) begin
                if (!is_digit(key[k])) fail(line_number, $sformatf("garbled index in '%s'", key));
                index = index * 10 + (key[k] - "0");
            end
        end
        if (name != "corner" && !is_number(words[1]))
            fail(line_number, $sformatf("'%s' is not a number", words[1]));
        for (int k = 0; k < n_entries; k++)
            if (entry_name[k] == name && entry_index[k] == index)
                fail(line_number, $sformatf("'%s' given twice", key));
        if (n_entries == MAX_ENTRIES) fail(line_number, "too many entries");
        entry_name[n_entries]  = name;
        entry_index[n_entries] = index;
        entry_text[n_entries]  = words[1];
        n_entries++;
    endfunction

    // ---- lookups

    function automatic real number(input string text);
        return text.atoreal();
    endfunction

    function automatic int find(input string name, input int index);
        for (int k = 0; k < n_entries; k++)
            if (entry_name[k] == name && entry_index[k] == index) return k;
        return -1;
    endfunction

    function automatic real scalar(input string name);
        int k;
        k = find(name, -1);
        if (k < 0) fail(0, $sformatf("required key '%s' is missing", name));
        return number(entry_text[k]);
    endfunction

    // length of the table `name`, which must run from index 0 without gaps
    function automatic int table_size(input string name, input int min_points, input int max_points);
        int n, count;
        n = 0;
        while (find(name, n) >= 0) n++;
        count = 0;
        for (int k = 0; k < n_entries; k++)
            if (entry_name[k] == name) count++;
        if (find(name, -1) >= 0) fail(0, $sformatf("'%s' is a table, given as a scalar", name));
        if (count != n) fail(0, $sformatf("table '%s' does not run from index 0 without gaps", name));
        if (n < min_points) fail(0, $sformatf("table '%s' has %0d points, needs %0d", name, n, min_points));
        if (n > max_points) fail(0, $sformatf("table '%s' has %0d points, at most %0d", name, n, max_points));
        return n;
    endfunction

    function automatic real entry(input string name, input int index);
        return number(entry_text[find(name, index)]);
    endfunction

    function automatic bit known(input string name);
        string names[25];
        names = '{"corner", "vdd_v", "t_ck_ns", "tac_v0_v", "tac_unit_v_per_ns", "tac_k0",
                  "tac_t_ped_ns", "tac_timeout_ns", "tac_c_h_pf", "droop_vtac_v",
                  "droop_rate_v_per_us", "buf_offset_v", "buf_settle_ns", "line_vb_v",
                  "line_dab_ns", "line_d_b_ns", "otrim_code", "otrim_shift_ns",
                  "comb_offset_ns", "dco_period_ns", "dco_jitter_ns", "dco_start_ns",
                  "tac_table_code", "tac_table_dt_ns", "tac_table_vtac_v"};
        foreach (names[k])
            if (names[k] == name) return 1'b1;
        return 1'b0;
    endfunction

    function automatic bit given(input string name);
        for (int k = 0; k < n_entries; k++)
            if (entry_name[k] == name) return 1'b1;
        return 1'b0;
    endfunction

    function automatic void check_rising(input string name, input int n);
        for (int i = 1; i < n; i++)
            if (!(entry(name, i) > entry(name, i - 1))) fail(0, $sformatf("table '%s' must rise", name));
    endfunction

    // ---- the file

    function automatic void load();
        int    fd, line_number, k;
        string line;
        if (loaded) return;
        loaded = 1'b1;
        n_entries = 0;
        if (!$value$plusargs("params=%s", file_name)) begin
            file_name = "(none)";
            fail(0, "no parameter file: run with +params=FILE");
        end
        fd = $fopen(file_name, "r");
        if (fd == 0) fail(0, "can't open the file");
        line_number = 0;
        while ($fgets(line, fd) > 0) begin
            line_number++;
            parse_line(line, line_number);
        end
        $fclose(fd);
        for (k = 0; k < n_entries; k++)
            if (!known(entry_name[k])) fail(0, $sformatf("unknown key '%s'", entry_name[k]));

        k = find("corner", -1);
        if (k < 0) fail(0, "required key 'corner' is missing");
        corner = entry_text[k];

        vdd_v             = scalar("vdd_v");
        t_ck_ns           = scalar("t_ck_ns");
        tac_v0_v          = scalar("tac_v0_v");
        tac_unit_v_per_ns = scalar("tac_unit_v_per_ns");
        tac_k0            = scalar("tac_k0");
        tac_t_ped_ns      = scalar("tac_t_ped_ns");
        tac_timeout_ns    = scalar("tac_timeout_ns");
        tac_c_h_pf        = scalar("tac_c_h_pf");
        buf_offset_v      = scalar("buf_offset_v");
        buf_settle_ns     = scalar("buf_settle_ns");
        line_d_b_ns       = scalar("line_d_b_ns");
        comb_offset_ns    = scalar("comb_offset_ns");
        dco_jitter_ns     = scalar("dco_jitter_ns");
        dco_start_ns      = scalar("dco_start_ns");

        n_droop = table_size("droop_vtac_v", 2, MAX_POINTS);
        if (table_size("droop_rate_v_per_us", 2, MAX_POINTS) != n_droop)
            fail(0, "droop_vtac_v and droop_rate_v_per_us differ in length");
        for (int i = 0; i < n_droop; i++) begin
            droop_vtac_v[i]        = entry("droop_vtac_v", i);
            droop_rate_v_per_us[i] = entry("droop_rate_v_per_us", i);
        end
        check_rising("droop_vtac_v", n_droop);

        n_line = table_size("line_vb_v", 4, MAX_POINTS);
        if (table_size("line_dab_ns", 4, MAX_POINTS) != n_line)
            fail(0, "line_vb_v and line_dab_ns differ in length");
        for (int i = 0; i < n_line; i++) begin
            line_vb_v[i]   = entry("line_vb_v", i);
            line_dab_ns[i] = entry("line_dab_ns", i);
        end
        check_rising("line_vb_v", n_line);
        check_rising("line_dab_ns", n_line);

        n_otrim = table_size("otrim_code", 2, MAX_POINTS);
        if (table_size("otrim_shift_ns", 2, MAX_POINTS) != n_otrim)
            fail(0, "otrim_code and otrim_shift_ns differ in length");
        for (int i = 0; i < n_otrim; i++) begin
            otrim_code[i]     = entry("otrim_code", i);
            otrim_shift_ns[i] = entry("otrim_shift_ns", i);
        end
        check_rising("otrim_code", n_otrim);
        check_rising("otrim_shift_ns", n_otrim);

        // The TAC table is optional as a whole; without it the straight law rules.
        n_tac_points = 0;
        if (given("tac_table_code") || given("tac_table_dt_ns") || given("tac_table_vtac_v")) begin
            n_tac_points = table_size("tac_table_code", 4, MAX_POINTS);
            if (table_size("tac_table_dt_ns", 4, MAX_POINTS) != n_tac_points
                || table_size("tac_table_vtac_v", 4, MAX_POINTS) != n_tac_points)
                fail(0, "tac_table_code, tac_table_dt_ns and tac_table_vtac_v differ in length");
            for (int i = 0; i < n_tac_points; i++) begin
                real code;
                code = entry("tac_table_code", i);
                if (code < 0.0 || code > real'(NCODES_TAC - 1) || code != real'($rtoi(code)))
                    fail(0, $sformatf("tac_table_code[%0d] is not a gain code 0..31", i));
                tac_point_code[i]   = $rtoi(code);
                tac_point_dt_ns[i]  = entry("tac_table_dt_ns", i);
                tac_point_vtac_v[i] = entry("tac_table_vtac_v", i);
                if (!(tac_point_dt_ns[i] > 0.0)) fail(0, $sformatf("tac_table_dt_ns[%0d] must be positive", i));
                for (int j = 0; j < i; j++)
                    if (tac_point_code[j] == tac_point_code[i] && tac_point_dt_ns[j] == tac_point_dt_ns[i])
                        fail(0, $sformatf("tac_table entries %0d and %0d give one point twice", j, i));
            end
        end
        tac_table_knots();

        if (table_size("dco_period_ns", NCODES_DCO, NCODES_DCO) != NCODES_DCO)
            fail(0, "dco_period_ns needs 16 points");
        for (int i = 0; i < NCODES_DCO; i++) begin
            dco_period_ns[i] = entry("dco_period_ns", i);
            if (!(dco_period_ns[i] > 0.0)) fail(0, "dco periods must be positive");
        end

        if (!(t_ck_ns > 0.0) || !(buf_settle_ns > 0.0) || !(tac_timeout_ns > 0.0))
            fail(0, "t_ck_ns, buf_settle_ns and tac_timeout_ns must be positive");
        if (comb_offset_ns < 0.0 || comb_offset_ns >= 0.5 * t_ck_ns)
            fail(0, "comb_offset_ns must lie in [0, t_ck_ns / 2)");
        line_spline();
        if (otrim_shift(16) > 1.0e-6 || otrim_shift(16) < -1.0e-6)
            fail(0, "otrim_shift_ns must be 0 at code 16");
    endfunction

    // ---- curves

    function automatic real hermite(input real x0, input real x1, input real y0, input real y1,
                                    input real m0, input real m1, input real x);
        real h, s;
        h = x1 - x0;
        s = (x - x0) / h;
        return (1.0 + 2.0 * s) * (1.0 - s) * (1.0 - s) * y0 + s * (1.0 - s) * (1.0 - s) * h * m0
             + s * s * (3.0 - 2.0 * s) * y1 + s * s * (s - 1.0) * h * m1;
    endfunction

    // Slopes of the not-a-knot cubic spline through knot_x, knot_y (n >= 4)
    // into knot_m. It is exact for a cubic, where a monotone cubic's
    // harmonic-mean slopes leave 4-9 ps between nine points of a line's curve.
    function automatic void spline_slopes(input int n);
        real sub[MAX_POINTS], diag[MAX_POINTS], sup[MAX_POINTS], rhs[MAX_POINTS];
        real h[MAX_POINTS], d[MAX_POINTS];
        real w;
        for (int i = 0; i < n - 1; i++) begin
            h[i] = knot_x[i + 1] - knot_x[i];
            d[i] = (knot_y[i + 1] - knot_y[i]) / h[i];
        end
        // end rows: the third derivative is continuous at the second and last but one knots
        sub[0]  = 0.0;
        diag[0] = h[1];
        sup[0]  = h[0] + h[1];
        rhs[0]  = ((h[0] + 2.0 * (h[0] + h[1])) * h[1] * d[0] + h[0] * h[0] * d[1]) / (h[0] + h[1]);
        for (int i = 1; i < n - 1; i++) begin
            sub[i]  = h[i];
            diag[i] = 2.0 * (h[i - 1] + h[i]);
            sup[i]  = h[i - 1];
            rhs[i]  = 3.0 * (h[i] * d[i - 1] + h[i - 1] * d[i]);
        end
        sub[n - 1]  = h[n - 2] + h[n - 3];
        diag[n - 1] = h[n - 3];
        sup[n - 1]  = 0.0;
        rhs[n - 1]  = (h[n - 2] * h[n - 2] * d[n - 3] + (2.0 * (h[n - 3] + h[n - 2]) + h[n - 2])
                      * h[n - 3] * d[n - 2]) / (h[n - 3] + h[n - 2]);

        // tridiagonal elimination
        for (int i = 1; i < n; i++) begin
            w = sub[i] / diag[i - 1];
            diag[i] = diag[i] - w * sup[i - 1];
            rhs[i]  = rhs[i] - w * rhs[i - 1];
        end
        knot_m[n - 1] = rhs[n - 1] / diag[n - 1];
        for (int i = n - 2; i >= 0; i--) knot_m[i] = (rhs[i] - sup[i] * knot_m[i + 1]) / diag[i];
    endfunction

    // A spline through rising points can still dip between them.
    function automatic bit spline_rises(input int n);
        real previous, value;
        for (int i = 0; i < n - 1; i++) begin
            previous = knot_y[i];
            for (int k = 1; k <= 8; k++) begin
                value = hermite(knot_x[i], knot_x[i + 1], knot_y[i], knot_y[i + 1], knot_m[i],
                                knot_m[i + 1], knot_x[i] + (knot_x[i + 1] - knot_x[i]) * real'(k) / 8.0);
                if (!(value > previous)) return 1'b0;
                previous = value;
            end
        end
        return knot_m[0] > 0.0 && knot_m[n - 1] > 0.0;
    endfunction

    function automatic void line_spline();
        for (int i = 0; i < n_line; i++) begin
            knot_x[i] = line_vb_v[i];
            knot_y[i] = line_dab_ns[i];
        end
        spline_slopes(n_line);
        if (!spline_rises(n_line)) fail(0, "the spline through line_dab_ns does not rise throughout");
        for (int i = 0; i < n_line; i++) line_slope[i] = knot_m[i];
    endfunction

    // D_A - D_B at mid offset code, straight on past the end points
    function automatic real line_dab(input real vb);
        int i;
        if (vb <= line_vb_v[0]) return line_dab_ns[0] + line_slope[0] * (vb - line_vb_v[0]);
        if (vb >= line_vb_v[n_line - 1])
            return line_dab_ns[n_line - 1] + line_slope[n_line - 1] * (vb - line_vb_v[n_line - 1]);
        i = 0;
        while (vb > line_vb_v[i + 1]) i++;
        return hermite(line_vb_v[i], line_vb_v[i + 1], line_dab_ns[i], line_dab_ns[i + 1],
                       line_slope[i], line_slope[i + 1], vb);
    endfunction

    // A code with four or more intervals in the TAC table is a table code:
    // its points, sorted in dt, are the knots of its spline. Codes with
    // fewer points only entered the straight law's fit.
    function automatic void tac_table_knots();
        int  n, order[MAX_POINTS], swap;
        tac_code_low  = NCODES_TAC;
        tac_code_high = -1;
        for (int c = 0; c < NCODES_TAC; c++) begin
            n = 0;
            for (int i = 0; i < n_tac_points; i++)
                if (tac_point_code[i] == c) begin
                    order[n] = i;
                    n++;
                end
            tac_knots[c] = 0;
            if (n < 4) continue;
            if (n > MAX_KNOTS) fail(0, $sformatf("TAC table code %0d has %0d points, at most %0d", c, n, MAX_KNOTS));
            for (int i = 1; i < n; i++)
                for (int j = i; j > 0 && tac_point_dt_ns[order[j]] < tac_point_dt_ns[order[j - 1]]; j--) begin
                    swap = order[j];
                    order[j] = order[j - 1];
                    order[j - 1] = swap;
                end
            for (int i = 0; i < n; i++) begin
                knot_x[i] = tac_point_dt_ns[order[i]];
                knot_y[i] = tac_point_vtac_v[order[i]];
                if (i > 0 && !(knot_y[i] > knot_y[i - 1]))
                    fail(0, $sformatf("TAC table code %0d: vtac does not rise with dt", c));
            end
            spline_slopes(n);
            if (!spline_rises(n)) fail(0, $sformatf("TAC table code %0d: the spline does not rise throughout", c));
            for (int i = 0; i < n; i++) begin
                tac_knot_dt_ns[c][i]  = knot_x[i];
                tac_knot_vtac_v[c][i] = knot_y[i];
                tac_knot_slope[c][i]  = knot_m[i];
            end
            tac_knots[c] = n;
            if (c < tac_code_low) tac_code_low = c;
            tac_code_high = c;
        end
        if (n_tac_points > 0 && tac_code_high < 0)
            fail(0, "the TAC table has no code with four or more intervals");
    endfunction

    // the straight law: I_T = I_u (k0 + code) from START to STOP + t_ped
    function automatic real tac_line(input real code, input real dt);
        return tac_v0_v + tac_unit_v_per_ns * (tac_k0 + code) * (dt + tac_t_ped_ns);
    endfunction

    // a table code's spline, run on past its end knots at the straight law's slope
    function automatic real tac_table_value(input int c, input real dt);
        int n, i;
        n = tac_knots[c];
        if (dt <= tac_knot_dt_ns[c][0])
            return tac_knot_vtac_v[c][0] + tac_unit_v_per_ns * (tac_k0 + c) * (dt - tac_knot_dt_ns[c][0]);
        if (dt >= tac_knot_dt_ns[c][n - 1])
            return tac_knot_vtac_v[c][n - 1] + tac_unit_v_per_ns * (tac_k0 + c) * (dt - tac_knot_dt_ns[c][n - 1]);
        i = 0;
        while (dt > tac_knot_dt_ns[c][i + 1]) i++;
        return hermite(tac_knot_dt_ns[c][i], tac_knot_dt_ns[c][i + 1], tac_knot_vtac_v[c][i],
                       tac_knot_vtac_v[c][i + 1], tac_knot_slope[c][i], tac_knot_slope[c][i + 1], dt);
    endfunction

    // vtac held after dt at a gain code: the table between its codes
    // (straight between neighbouring table codes), the straight law elsewhere
    function automatic real tac_vtac(input int code, input real dt);
        int below, above;
        if (code < tac_code_low || code > tac_code_high) return tac_line(real'(code), dt);
        if (tac_knots[code] > 0) return tac_table_value(code, dt);
        below = code;
        while (tac_knots[below] == 0) below--;
        above = code;
        while (tac_knots[above] == 0) above++;
        return (real'(above - code) * tac_table_value(below, dt) + real'(code - below) * tac_table_value(above, dt))
               / real'(above - below);
    endfunction

    function automatic bit tac_table_code(input int code);
        return code >= 0 && code < NCODES_TAC && tac_knots[code] > 0;
    endfunction

    // Largest distance (mV) of a table code's points from their least-squares
    // line in dt; as an interval in % of the 48 ns full scale with pct set.
    function automatic real tac_residual(input int code, input bit pct);
        real sx, sy, sxx, sxy, slope, intercept, n, off, worst;
        n = real'(tac_knots[code]);
        sx = 0.0; sy = 0.0; sxx = 0.0; sxy = 0.0;
        for (int i = 0; i < tac_knots[code]; i++) begin
            sx  = sx + tac_knot_dt_ns[code][i];
            sy  = sy + tac_knot_vtac_v[code][i];
            sxx = sxx + tac_knot_dt_ns[code][i] * tac_knot_dt_ns[code][i];
            sxy = sxy + tac_knot_dt_ns[code][i] * tac_knot_vtac_v[code][i];
        end
        slope     = (n * sxy - sx * sy) / (n * sxx - sx * sx);
        intercept = (sy - slope * sx) / n;
        worst = 0.0;
        for (int i = 0; i < tac_knots[code]; i++) begin
            off = 1.0e3 * (tac_knot_vtac_v[code][i] - intercept - slope * tac_knot_dt_ns[code][i]);
            if (off < 0.0) off = -off;
            if (off > worst) worst = off;
        end
        return pct ? worst / (slope * 1.0e3) / 48.0 * 100.0 : worst;
    endfunction

    // shift of tau at an offset code, relative to mid-code 16; straight
    // lines between the points and on past the ends
    function automatic real otrim_shift(input int code);
        int i;
        i = 0;
        while (i < n_otrim - 2 && real'(code) > otrim_code[i + 1]) i++;
        return otrim_shift_ns[i] + (otrim_shift_ns[i + 1] - otrim_shift_ns[i])
             * (real'(code) - otrim_code[i]) / (otrim_code[i + 1] - otrim_code[i]);
    endfunction

    // hold droop in V/us at a held voltage, interpolated the same way
    function automatic real droop_rate(input real vtac);
        int i;
        i = 0;
        while (i < n_droop - 2 && vtac > droop_vtac_v[i + 1]) i++;
        return droop_rate_v_per_us[i] + (droop_rate_v_per_us[i + 1] - droop_rate_v_per_us[i])
             * (vtac - droop_vtac_v[i]) / (droop_vtac_v[i + 1] - droop_vtac_v[i]);
    endfunction

endpackage
