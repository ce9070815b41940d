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
    assert r["cal_c1_ns"] == pytest.approx(1.0 / gain, rel=2e-3)
    assert r["cal_c0_ns"] == pytest.approx((0.12 + IDEAL_OFFSET) / -gain - IDEAL_PED, abs=0.02)
    assert abs(r["cal_c2_ns"]) < 0.5 and abs(r["cal_c3_ns"]) < 0.5
    assert r["cal_residual_pct"] < 0.02
    assert r["inl_pct"] < 0.02
    inl = section(c, "inl")
    assert [row[0] for row in inl] == [2.0 + 3.0 * i for i in range(17)]
    for dt, x, _, _ in inl:
        assert x == pytest.approx(ideal_taut(8, 20, dt), abs=1e-3)


def test_ideal_sigma_near_bernoulli(ideal):
    r, c = ideal
    assert r["sigma_runs"] == 64
    assert r["mean_t"] == pytest.approx(ideal_taut(8, 20, 25.0), abs=2e-3)
    assert r["sigma_t"] == pytest.approx(r["sigma_bernoulli_t"], rel=0.15)
    # 2^14 periods of 15.25 ns on average
    assert r["conv_us"] == pytest.approx(16384 * 15.25e-3, rel=0.02)
    assert [row[0] for row in section(c, "sigma")] == [1024, 4096, 16384]


def test_typical_trim_inl_and_cases(typical):
    r, _ = typical
    assert 6 <= r["otrim_code"] <= 25
    assert 6 <= r["trim_code"] <= 25
    assert 0.80 <= r["taut_50ns_expected"] <= 0.90
    assert r["inl_pct"] < 0.25
    for name in ("lowcode", "offset_pos", "offset_neg"):
        assert r[f"case_{name}_ok"] == 1, name
    assert 1 <= r["case_lowcode_best"] <= 4
    assert r["cases_ok"] == 1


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


def test_read_mode_known_answer(built, tmp_path):
    p = run(tmp_path, f"+params={case('model_params_ideal.txt')}", "+mode=read", "+trim=8",
            "+otrim=20")
    r = results(p.stdout)
    for i, dt in enumerate((2.0, 14.0, 26.0, 38.0, 50.0)):
        assert r[f"read_dt_{i}"] == dt
        assert r[f"read_taut_{i}"] == pytest.approx(ideal_taut(8, 20, dt), abs=2e-3)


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
