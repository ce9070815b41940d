// daprsa_params: the model's figures, read once from the file named by +params=FILE
`timescale 1ns/1fs

package daprsa_params;

    localparam int MAX_ENTRIES = 256;
    localparam int MAX_POINTS  = 32;
    localparam int NCODES_DCO  = 16;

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
        string names[22];
        names = '{"corner", "vdd_v", "t_ck_ns", "tac_v0_v", "tac_unit_v_per_ns", "tac_k0",
                  "tac_t_ped_ns", "tac_timeout_ns", "tac_c_h_pf", "droop_vtac_v",
                  "droop_rate_v_per_us", "buf_offset_v", "buf_settle_ns", "line_vb_v",
                  "line_dab_ns", "line_d_b_ns", "otrim_code", "otrim_shift_ns",
                  "comb_offset_ns", "dco_period_ns", "dco_jitter_ns", "dco_start_ns"};
        foreach (names[k])
            if (names[k] == name) return 1'b1;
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

        n_otrim = table_size("otrim_code", 2, MAX_POINTS);
        if (table_size("otrim_shift_ns", 2, MAX_POINTS) != n_otrim)
            fail(0, "otrim_code and otrim_shift_ns differ in length");
        for (int i = 0; i < n_otrim; i++) begin
            otrim_code[i]     = entry("otrim_code", i);
            otrim_shift_ns[i] = entry("otrim_shift_ns", i);
        end
        check_rising("otrim_code", n_otrim);
        check_rising("otrim_shift_ns", n_otrim);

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
        fritsch_carlson();
        if (otrim_shift(16) > 1.0e-6 || otrim_shift(16) < -1.0e-6)
            fail(0, "otrim_shift_ns must be 0 at code 16");
    endfunction

    // ---- curves

    // Fritsch-Carlson slopes of line_dab: a monotone cubic through the
    // points, the same curve as the transistor trim search's LineCurve
    function automatic void fritsch_carlson();
        real h0, h1, d0, d1, w1, w2;
        line_slope[0] = (line_dab_ns[1] - line_dab_ns[0]) / (line_vb_v[1] - line_vb_v[0]);
        line_slope[n_line - 1] = (line_dab_ns[n_line - 1] - line_dab_ns[n_line - 2])
                               / (line_vb_v[n_line - 1] - line_vb_v[n_line - 2]);
        for (int i = 1; i < n_line - 1; i++) begin
            h0 = line_vb_v[i] - line_vb_v[i - 1];
            h1 = line_vb_v[i + 1] - line_vb_v[i];
            d0 = (line_dab_ns[i] - line_dab_ns[i - 1]) / h0;
            d1 = (line_dab_ns[i + 1] - line_dab_ns[i]) / h1;
            if (d0 * d1 <= 0.0) line_slope[i] = 0.0;
            else begin
                w1 = 2.0 * h1 + h0;
                w2 = h1 + 2.0 * h0;
                line_slope[i] = (w1 + w2) / (w1 / d0 + w2 / d1);
            end
        end
    endfunction

    // D_A - D_B at mid offset code, straight on past the end points
    function automatic real line_dab(input real vb);
        int  i;
        real h, s;
        if (vb <= line_vb_v[0]) return line_dab_ns[0] + line_slope[0] * (vb - line_vb_v[0]);
        if (vb >= line_vb_v[n_line - 1])
            return line_dab_ns[n_line - 1] + line_slope[n_line - 1] * (vb - line_vb_v[n_line - 1]);
        i = 0;
        while (vb > line_vb_v[i + 1]) i++;
        h = line_vb_v[i + 1] - line_vb_v[i];
        s = (vb - line_vb_v[i]) / h;
        return (1.0 + 2.0 * s) * (1.0 - s) * (1.0 - s) * line_dab_ns[i]
             + s * (1.0 - s) * (1.0 - s) * h * line_slope[i]
             + s * s * (3.0 - 2.0 * s) * line_dab_ns[i + 1]
             + s * s * (s - 1.0) * h * line_slope[i + 1];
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
