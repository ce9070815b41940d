"""The real-number model and its tester sequence (model/), built with Verilator."""
import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
BINARY = os.path.join(ROOT, "build", "model", "Vtester")
RESULT = re.compile(r"^(\w+) = (.*)$")

# the ideal file's transfer, worked out in its header
IDEAL_UNIT, IDEAL_PED, IDEAL_OFFSET = 2.344e-4, 20.0, -0.3624


def ideal_taut(trim, otrim, dt):
    vb = 0.2 + IDEAL_UNIT * (25 + trim) * (dt + IDEAL_PED)
    return 2.0 * (vb - 0.2) + IDEAL_OFFSET + 0.03 * (otrim - 16)


def case(name):
    return os.path.join(CASES, name)


def results(stdout):
    """Every `name = value` line; a value that is not a number fails."""
    found = {}
    for line in stdout.splitlines():
        m = RESULT.match(line.strip())
        if m:
            found[m.group(1)] = float(m.group(2))
    return found


def curves(path):
    """model_curves.txt as {section heading: [rows of numbers]}."""
    sections, heading = {}, None
    with open(path) as f:
        for line in f:
            line = line.strip()
            if line.startswith("#"):
                heading = line[1:].strip()
                sections[heading] = []
            elif line:
                sections[heading].append([float(v) for v in line.split()])
    return sections


def section(sections, start):
    names = [h for h in sections if h.startswith(start)]
    assert names, f"no section '{start}' in model_curves.txt"
    return sections[names[0]]


def run(workdir, *args, check=True):
    p = subprocess.run([BINARY, *args], cwd=workdir, capture_output=True, text=True)
    if check:
        assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    return p


@pytest.fixture(scope="module")
def built():
    env = dict(os.environ, TMPDIR="/tmp")
    p = subprocess.run(["make", "-C", os.path.join(ROOT, "model")], capture_output=True,
                       text=True, env=env)
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-3000:]
    assert os.access(BINARY, os.X_OK)
    return BINARY


@pytest.fixture(scope="module")
def ideal(built, tmp_path_factory):
    work = tmp_path_factory.mktemp("ideal")
    p = run(work, f"+params={case('model_params_ideal.txt')}")
    return results(p.stdout), curves(work / "model_curves.txt")


@pytest.fixture(scope="module")
def typical(built, tmp_path_factory):
    work = tmp_path_factory.mktemp("typical")
    p = run(work, f"+params={case('model_params_tt.txt')}")
    return results(p.stdout), curves(work / "model_curves.txt")


def test_ideal_codes_and_readings(ideal):
    r, _ = ideal
    assert r["otrim_code"] == 20
    assert r["trim_code"] == 8
    assert r["taut_50ns_expected"] == pytest.approx(ideal_taut(8, 20, 50.0), abs=1e-3)
    assert r["taut_2ns_expected"] == pytest.approx(ideal_taut(8, 20, 2.0), abs=1e-3)
    assert r["taut_50ns"] == pytest.approx(ideal_taut(8, 20, 50.0), abs=0.015)


def test_ideal_calibration_and_inl(ideal):
    r, c = ideal
    gain = 2.0 * IDEAL_UNIT * 33            # tau/T per ns at trim 8
    # the fit takes each point's sampling noise over 32 conversions, about 0.05 ns
    assert r["cal_k"] == 32
    assert r["cal_c1_ns"] == pytest.approx(1.0 / gain, rel=0.02)
    assert r["cal_c0_ns"] == pytest.approx((0.12 + IDEAL_OFFSET) / -gain - IDEAL_PED, abs=0.3)
    assert abs(r["cal_c2_ns"]) < 3 and abs(r["cal_c3_ns"]) < 3
    assert r["cal_residual_pct"] < 0.3
    assert r["inl_noisefree_pct"] < 0.02
    assert r["inl_noisefree_pct"] < r["inl_pct"] < 0.3
    inl = section(c, "inl")
    assert [row[0] for row in inl] == [2.0 + 3.0 * i for i in range(17)]
    for i, (dt, x, _, _) in enumerate(inl):
        assert x == pytest.approx(ideal_taut(8, 20, dt), abs=1e-3)
        assert r[f"inl_x_{i}"] == pytest.approx(x, abs=1e-6)
    calibration = section(c, "calibration")
    assert [row[0] for row in calibration] == [2.0 + 6.0 * i for i in range(9)]
    for dt, reading, expected, _ in calibration:
        assert expected == pytest.approx(ideal_taut(8, 20, dt), abs=1e-3)
        assert reading == pytest.approx(expected, abs=0.004)


def test_ideal_sigma_near_bernoulli(ideal):
    r, c = ideal
    assert r["sigma_runs"] == 64
    assert r["mean_t"] == pytest.approx(ideal_taut(8, 20, 25.0), abs=2e-3)
    # The 17-bit LFSR's codes repeat within eight conversions of 2^14, so 64
    # runs hold about eight independent code sequences: over starting points
    # in the LFSR this estimate of a 1.18 ratio spreads from 0.84 to 1.48.
    assert 0.75 < r["sigma_t"] / r["sigma_bernoulli_t"] < 1.6
    # 2^14 periods of 15.25 ns on average
    assert r["conv_us"] == pytest.approx(16384 * 15.25e-3, rel=0.02)
    assert [row[0] for row in section(c, "sigma")] == [1024, 4096, 16384]


def test_typical_trim_inl_and_cases(typical):
    r, _ = typical
    assert 6 <= r["otrim_code"] <= 25
    assert 6 <= r["trim_code"] <= 25
    assert 0.80 <= r["taut_50ns_expected"] <= 0.90
    assert r["taut_2ns_expected"] >= 0.05
    assert r["inl_pct"] < 0.4
    for name in ("lowcode", "offset_pos", "offset_neg"):
        assert r[f"case_{name}_ok"] == 1, name
        assert r[f"case_{name}_taut_2ns_expected"] >= 0.05, name
    assert 1 <= r["case_lowcode_best"] <= 4
    assert r["cases_ok"] == 1


def test_typical_inl_between_points(typical):
    r, c = typical
    errors = [row[3] for row in section(c, "inl")]
    assert r["inl_between_pct"] == pytest.approx(max(abs(e) for e in errors[1::2]), abs=1e-4)
    assert r["inl_between_pct"] <= r["inl_pct"]


def test_typical_sigma_ratio_and_periods(typical):
    r, _ = typical
    assert r["sigma_ratio"] == pytest.approx(r["sigma_t"] / r["sigma_bernoulli_t"], abs=2e-3)
    # 7.0 + 1.1 k ns against T = 10 ns
    hand = [0.3, 0.19, 0.08, 0.03, 0.14, 0.25, 0.36, 0.47, 0.42, 0.31, 0.2, 0.09, 0.02, 0.13,
            0.24, 0.35]
    assert [r[f"dco{k}_mod_t"] for k in range(16)] == pytest.approx(hand, abs=1e-4)


def test_typical_worst_error_sign(typical):
    r, c = typical
    errors = [row[3] for row in section(c, "inl")]
    worst = max(errors, key=abs)
    # the curve holds errors of both signs, so the pick is not one-sided
    assert min(errors) < 0 < max(errors)
    assert r["inl_signed_worst_pct"] == pytest.approx(worst, abs=1e-4)
    assert r["inl_pct"] == pytest.approx(abs(worst), abs=1e-4)


def test_wrap_counts_as_too_high(built, tmp_path):
    # at 1.6 times the TAC gain, gain code 16 puts tau past T at 50 ns
    params = f"+params={case('model_params_tt.txt')}"
    r = results(run(tmp_path, params, "+mode=trim", "+die_tac_gain=1.6").stdout)
    gain_trials = section(curves(tmp_path / "model_curves.txt"), "gain search")
    assert gain_trials[0][0] == 16 and gain_trials[0][3] == 1
    assert 0.80 <= r["taut_50ns_expected"] <= 0.90

    # the best code by reading, below the first wrap
    readings = []
    for code in range(32):
        p = run(tmp_path, params, "+mode=read", f"+trim={code}",
                f"+otrim={int(r['otrim_code'])}", "+die_tac_gain=1.6")
        x = results(p.stdout)["read_taut_4"]
        if readings and x < readings[-1]:
            break
        readings.append(x)
    best = min(range(len(readings)), key=lambda c: abs(readings[c] - 0.85))
    assert abs(r["trim_code"] - best) <= 1


def test_second_offset_pass_keeps_the_low_end(built, tmp_path):
    # At 1.9 times the TAC gain the first passes stop at gain 4 and offset 1,
    # where 2 ns reads 0.03; the offset searched again at 14 ns and the gain
    # walked from there bring it back over 0.05.
    params = f"+params={case('model_params_tt.txt')}"
    r = results(run(tmp_path, params, "+mode=trim", "+die_tac_gain=1.9").stdout)
    first = results(run(tmp_path, params, "+mode=read", f"+trim={int(r['trim_first_code'])}",
                        f"+otrim={int(r['otrim_first_code'])}", "+die_tac_gain=1.9").stdout)
    assert first["read_taut_0"] < 0.05
    assert r["otrim_code"] > r["otrim_first_code"]
    assert abs(r["trim_code"] - r["trim_first_code"]) <= 4
    assert r["taut_2ns_expected"] >= 0.05
    assert 0.80 <= r["taut_50ns_expected"] <= 0.90
    walk = section(curves(tmp_path / "model_curves.txt"), "gain walk")
    assert walk[0][0] == r["trim_first_code"]
    assert section(curves(tmp_path / "model_curves.txt"), "offset search, gain code 0")


def test_read_mode_known_answer(built, tmp_path):
    p = run(tmp_path, f"+params={case('model_params_ideal.txt')}", "+mode=read", "+trim=8",
            "+otrim=20")
    r = results(p.stdout)
    assert len(r) == 10
    for i, dt in enumerate((2.0, 14.0, 26.0, 38.0, 50.0)):
        assert r[f"read_dt_{i}"] == dt
        assert r[f"read_taut_{i}"] == pytest.approx(ideal_taut(8, 20, dt), abs=2e-3)


def test_read_mode_17_intervals(built, tmp_path):
    p = run(tmp_path, f"+params={case('model_params_ideal.txt')}", "+mode=read", "+trim=8",
            "+otrim=20", "+nread=17")
    r = results(p.stdout)
    assert len(r) == 34
    for i in range(17):
        assert r[f"read_dt_{i}"] == 2.0 + 3.0 * i
        assert r[f"read_taut_{i}"] == pytest.approx(ideal_taut(8, 20, 2.0 + 3.0 * i), abs=2e-3)


# the table file's law, worked out in its header
def table_vtac(code, dt):
    straight = 0.2 + IDEAL_UNIT * (25 + code) * (dt + IDEAL_PED)
    bow = {6: 2e-6 * (dt - 26) ** 3, 8: 1e-5 * ((dt - 26) ** 2 - 240), 10: 1e-6 * (dt - 26) ** 3}
    if code == 7:
        return (table_vtac(6, dt) + table_vtac(8, dt)) / 2
    return straight + bow.get(code, 0.0)


@pytest.mark.parametrize("code, otrim", [(6, 22), (7, 20), (8, 20), (12, 19)])
def test_tac_table_law(built, tmp_path, code, otrim):
    # Even reads land on the table's points, odd ones between them: code 6's
    # cubic bow sits 1.1 mV off a straight segment there (0.0023 T). Code 7
    # lies between table codes, code 12 outside them.
    p = run(tmp_path, f"+params={case('model_params_ideal_table.txt')}", "+mode=read",
            f"+trim={code}", f"+otrim={otrim}", "+nread=17")
    r = results(p.stdout)
    for i in range(17):
        dt = 2.0 + 3.0 * i
        taut = 2.0 * (table_vtac(code, dt) - 0.2) + IDEAL_OFFSET + 0.03 * (otrim - 16)
        assert r[f"read_taut_{i}"] == pytest.approx(taut, abs=6e-4), dt


def test_tac_residual_at_trimmed_code(built, tmp_path):
    p = run(tmp_path, f"+params={case('model_params_ideal_table.txt')}", "+mode=trim")
    r = results(p.stdout)
    assert r["trim_code"] == 8
    assert r["tac_residual_mv"] == pytest.approx(3.36, abs=1e-3)
    assert r["tac_residual_pct"] == pytest.approx(3.36 / (IDEAL_UNIT * 33e3) / 48 * 100, abs=1e-4)
    plain = results(run(tmp_path, f"+params={case('model_params_ideal.txt')}", "+mode=trim").stdout)
    assert "tac_residual_mv" not in plain


def test_seed_moves_every_conversion(built, tmp_path):
    def trial_counts(seed):
        work = tmp_path / f"seed{seed}"
        work.mkdir(exist_ok=True)
        run(work, f"+params={case('model_params_ideal.txt')}", "+mode=trim", f"+seed={seed}")
        return curves(work / "model_curves.txt")

    one, again, two = trial_counts(1), trial_counts(1), trial_counts(2)
    assert one == again
    # the same trials in the same order (the ideal file's searches don't
    # depend on the noise), each with its own count
    pairs = [(a, b) for name in one for a, b in zip(one[name], two[name])]
    assert len(pairs) == 17 and all(a[0] == b[0] for a, b in pairs)
    assert sum(a[1] != b[1] for a, b in pairs) >= 15


def test_calibration_with_noise(built, tmp_path):
    def inl(seed):
        p = run(tmp_path, f"+params={case('model_params_ideal.txt')}", "+mode=inl",
                f"+seed={seed}", "+cal_k=2")
        return results(p.stdout)

    one, two = inl(1), inl(2)
    for r in (one, two):
        assert r["cal_k"] == 2
        assert r["inl_noisefree_pct"] < 0.02
        assert r["inl_pct"] > r["inl_noisefree_pct"] + 0.03
        assert r["inl_between_pct"] <= r["inl_pct"]
        # the trim's conversions and 9 x 2 calibration ones, 250 us each
        conv_ms = 16384 * 15.25e-6
        assert r["test_ms"] == pytest.approx((r["trim_conversions"] + 18) * conv_ms, rel=0.03)
    assert abs(one["inl_pct"] - two["inl_pct"]) > 1e-3
    assert one["cal_c1_ns"] != two["cal_c1_ns"]
    assert [one[f"inl_x_{i}"] for i in range(17)] == pytest.approx(
        [ideal_taut(8, 20, 2.0 + 3.0 * i) for i in range(17)], abs=1e-3)


def variant(tmp_path, name, change):
    with open(case("model_params_tt.txt")) as f:
        lines = f.read().splitlines()
    path = tmp_path / name
    path.write_text("\n".join(change(lines)) + "\n")
    return str(path)


@pytest.mark.parametrize("what", ["missing_key", "garbled", "no_params", "no_file", "gap",
                                  "unknown_key", "three_words"])
def test_bad_parameters_stop_the_model(built, tmp_path, what):
    files = {
        "missing_key": case("model_params_missing_key.txt"),
        "garbled": case("model_params_garbled.txt"),
        "no_file": str(tmp_path / "absent.txt"),
        "gap": lambda: variant(tmp_path, "gap.txt",
                               lambda ls: [l for l in ls if not l.startswith("line_vb_v[2]")]),
        "unknown_key": lambda: variant(tmp_path, "unknown.txt", lambda ls: ls + ["tac_gain 1"]),
        "three_words": lambda: variant(tmp_path, "words.txt",
                                       lambda ls: ls + ["buf_offset_v 0.002 V"]),
    }
    args = ["+mode=read", "+trim=16", "+otrim=16"]
    if what != "no_params":
        target = files[what]
        args.insert(0, f"+params={target() if callable(target) else target}")
    p = run(tmp_path, *args, check=False)
    assert p.returncode != 0
    assert "read_taut_0" not in p.stdout


def table_variant(tmp_path, name, change):
    with open(case("model_params_ideal_table.txt")) as f:
        lines = f.read().splitlines()
    path = tmp_path / name
    path.write_text("\n".join(change(lines)) + "\n")
    return str(path)


def replace_value(key, value):
    return lambda ls: [f"{key} {value}" if l.split()[:1] == [key] else l for l in ls]


@pytest.mark.parametrize("what", ["missing_dt", "half_code", "code_32", "negative_dt",
                                  "twice", "twice_short", "falls", "no_table_code", "as_scalar"])
def test_bad_table_stops_the_model(built, tmp_path, what):
    # entry 0 is code 6 at 50 ns, 1 code 8 at 50 ns, 3 code 0 at 45 ns, 6 code 6 at 44 ns
    change = {
        "missing_dt": lambda ls: [l for l in ls if not l.startswith("tac_table_dt_ns[5] ")],
        "half_code": replace_value("tac_table_code[0]", "6.5"),
        "code_32": replace_value("tac_table_code[0]", "32"),
        "negative_dt": replace_value("tac_table_dt_ns[0]", "-50"),
        "twice": replace_value("tac_table_dt_ns[6]", "50"),
        "twice_short": replace_value("tac_table_dt_ns[3]", "5"),
        "falls": replace_value("tac_table_vtac_v[1]", "0.3"),
        "no_table_code": lambda ls: [l for l in ls if not l.startswith("tac_table")]
                         + [f"{k}[{i}] {v}" for i, (c, dt) in enumerate([(8, 5), (8, 25), (8, 45)])
                            for k, v in (("tac_table_code", c), ("tac_table_dt_ns", dt),
                                         ("tac_table_vtac_v", table_vtac(8, dt)))],
        "as_scalar": lambda ls: ls + ["tac_table_code 8"],
    }[what]
    path = table_variant(tmp_path, f"{what}.txt", change)
    p = run(tmp_path, f"+params={path}", "+mode=read", "+trim=8", "+otrim=20", check=False)
    assert p.returncode != 0
    assert "read_taut_0" not in p.stdout
    assert "daprsa_params" in p.stdout + p.stderr


def test_icarus_runs_the_model_alike(built, tmp_path):
    p = subprocess.run(["make", "-C", os.path.join(ROOT, "model"), "iverilog"],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    args = [f"+params={case('model_params_tt.txt')}", "+mode=read", "+trim=21", "+otrim=16"]
    icarus = subprocess.run(["vvp", "-n", os.path.join(ROOT, "build", "model", "tester.vvp"),
                             *args], cwd=tmp_path, capture_output=True, text=True)
    assert icarus.returncode == 0, icarus.stdout[-2000:] + icarus.stderr[-2000:]
    verilated = results(run(tmp_path, *args).stdout)
    assert results(icarus.stdout) == verilated
    assert len(verilated) == 10
