"""Known answers for the model's parameter fits (benches/modelfit.py)."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import modelfit  # noqa: E402
from modelfit import FitError  # noqa: E402
from waveform import MeasureError  # noqa: E402

T = 10e-9


def tac_points(v0=0.2, unit=1.6e-4, k0=25.0, t_ped=8.0, offset=0.002):
    pts = []
    for code, dt in [(0, 5.0), (0, 45.0), (31, 5.0), (31, 30.0), (16, 10.0), (16, 40.0)]:
        vt = v0 + unit * (k0 + code) * (dt + t_ped)
        pts.append((code, dt, vt, vt + offset))
    return pts


def test_tac_params_known_answer():
    p = modelfit.tac_params(tac_points())
    assert p["tac_unit_v_per_ns"] == pytest.approx(1.6e-4, rel=1e-6)
    assert p["tac_k0"] == pytest.approx(25.0, rel=1e-6)
    assert p["tac_t_ped_ns"] == pytest.approx(8.0, rel=1e-6)
    assert p["tac_v0_v"] == pytest.approx(0.2, abs=1e-9)
    assert p["buf_offset_v"] == pytest.approx(0.002, abs=1e-9)


def test_tac_params_pedestal_and_offset_sign():
    p = modelfit.tac_params(tac_points(t_ped=4.0, offset=-0.003))
    assert p["tac_t_ped_ns"] == pytest.approx(4.0, rel=1e-6)
    assert p["buf_offset_v"] == pytest.approx(-0.003, abs=1e-9)


def test_tac_params_gain_falling_with_code_fails():
    with pytest.raises(FitError):
        modelfit.tac_params(tac_points(unit=-1.6e-4, k0=-60.0))


def test_tac_params_too_few_points_fails():
    with pytest.raises(FitError):
        modelfit.tac_params(tac_points()[:3])


def test_settle_tau_exponential():
    t = np.linspace(0, 200e-9, 20001)
    v = 0.5 - 0.1 * np.exp(-t / 20e-9)
    tau = modelfit.settle_tau(t, v, 0.0, 190e-9)
    assert tau == pytest.approx(20e-9, rel=0.02)


def test_settle_tau_no_step_fails():
    t = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasureError):
        modelfit.settle_tau(t, np.full_like(t, 0.3), 0.0, 90e-9)


def square(t, delay, period=T, duty=0.5):
    return np.where(np.mod(t - delay, period) < duty * period, 1.8, 0.0)


def test_edge_delay_known_and_swapped():
    t = np.arange(0, 100e-9, 1e-12)
    b = square(t, 1e-9)
    a = square(t, 4e-9)
    assert modelfit.edge_delay(t, a, b, 0.9, 20e-9, 90e-9, T) == pytest.approx(3e-9, abs=5e-12)
    assert modelfit.edge_delay(t, b, a, 0.9, 20e-9, 90e-9, T) == pytest.approx(7e-9, abs=5e-12)


def test_edge_delay_no_edges_fails():
    t = np.arange(0, 100e-9, 1e-11)
    with pytest.raises(MeasureError):
        modelfit.edge_delay(t, square(t, 1e-9), np.zeros_like(t), 0.9, 20e-9, 90e-9, T)


def test_circular_mean_across_the_wrap():
    m = modelfit.circular_mean([9.9e-9, 0.1e-9], T)
    assert min(m, T - m) < 1e-12
    assert modelfit.circular_mean([2e-9, 4e-9], T) == pytest.approx(3e-9)


def test_unwrap_curve_rising_past_one_period():
    vb = np.array([0.5, 0.25, 0.7, 0.35])          # unsorted on purpose
    true = np.array([6e-9, 1.5e-9, 12e-9, 3.5e-9])
    x, y = modelfit.unwrap_curve(vb, np.mod(true, T), T)
    assert x == sorted(vb.tolist())
    assert y == pytest.approx([1.5e-9, 3.5e-9, 6e-9, 12e-9])


def test_unwrap_curve_negative_first_point():
    x, y = modelfit.unwrap_curve(np.array([0.2, 0.4]), np.array([9e-9, 2e-9]), T)
    assert y == pytest.approx([-1e-9, 2e-9])


def test_droop_rates_sign_and_order():
    rows = modelfit.droop_rates([(0.6, 0.5999, 100.0), (0.3, 0.3002, 100.0)])
    assert rows[0][0] == 0.3 and rows[0][1] == pytest.approx(-2e-6)
    assert rows[1][0] == 0.6 and rows[1][1] == pytest.approx(1e-6)
    rows2 = modelfit.droop_rates([(0.3, 0.3002, 100.0), (0.6, 0.5999, 100.0)])
    assert rows2 == rows


def test_droop_rates_one_hold_fails():
    with pytest.raises(FitError):
        modelfit.droop_rates([(0.3, 0.3, 100.0)])


def test_period_jitter_scales():
    assert modelfit.period_jitter(16.0, 5e-9, 10e-6) == pytest.approx(0.008)
    assert modelfit.period_jitter(32.0, 5e-9, 10e-6) == pytest.approx(0.016)
    with pytest.raises(FitError):
        modelfit.period_jitter(16.0, 5e-9, 0.0)


def test_write_params_missing_key_fails(tmp_path):
    with pytest.raises(FitError):
        modelfit.write_params(tmp_path / "p.txt", {"corner": "tt"}, {}, "test")


def test_write_params_round_trip(tmp_path):
    scalars = {k: 1.0 for k in modelfit.REQUIRED}
    scalars["corner"] = "tt"
    tables = {"droop": [(0.2, 1e-9), (0.6, 2e-9)], "line": [(0.2, 1.0), (0.4, 3.0)],
              "otrim": [(0, -2.0), (16, 0.0)], "dco": [7.0, 8.0]}
    path = tmp_path / "p.txt"
    modelfit.write_params(path, scalars, tables, "test")
    text = path.read_text()
    assert "corner tt" in text
    assert "line_dab_ns[1] 3" in text
    assert "dco_period_ns[1] 8" in text
    assert math.isclose(float(text.split("otrim_shift_ns[0] ")[1].split()[0]), -2.0)


def bowed_points(code=8, unit=7.7352e-3, q=1e-5, dts=range(2, 51, 6)):
    """vtac(dt) with a symmetric bow about 26 ns whose mean over 2..50 ns is 0,
    so its least-squares line is the straight part: the largest distance is
    336 q at both ends."""
    return [(code, float(dt), 0.2 + unit * (dt + 20) + q * ((dt - 26) ** 2 - 240)) for dt in dts]


def test_tac_table_sorts_and_keeps_every_point():
    points = bowed_points(8) + bowed_points(6) + [(16, 45.0, 0.7), (16, 5.0, 0.4)]
    codes, dts, vtacs = modelfit.tac_table(list(reversed(points)))
    assert codes == [6] * 9 + [8] * 9 + [16, 16]
    assert dts[:9] == [2.0 + 6 * i for i in range(9)]
    assert dts[-2:] == [5.0, 45.0]
    assert vtacs[-2:] == [0.4, 0.7]
    assert vtacs[9] == pytest.approx(bowed_points(8)[0][2])


@pytest.mark.parametrize("bad", ["twice", "code_32", "half_code", "zero_dt", "short_tuple",
                                 "no_table_code", "falls"])
def test_tac_table_bad_points_fail(bad):
    points = bowed_points(8)
    change = {
        "twice": lambda p: p + [(8, 14.0, 0.5)],
        "code_32": lambda p: p + [(32, 5.0, 0.4)],
        "half_code": lambda p: p + [(8.5, 5.0, 0.4)],
        "zero_dt": lambda p: p + [(16, 0.0, 0.4)],
        "short_tuple": lambda p: p + [(16, 5.0)],
        "no_table_code": lambda p: p[:3],
        "falls": lambda p: p[:4] + [(8, 28.0, 0.1)] + p[5:],
    }[bad]
    with pytest.raises(FitError):
        modelfit.tac_table(change(points))


def test_tac_linearity_known_bow():
    mv, pct = modelfit.tac_linearity(bowed_points(), 8)
    assert mv == pytest.approx(3.36, abs=1e-6)
    assert pct == pytest.approx(3.36 / 7.7352 / 48 * 100, rel=1e-6)


def test_tac_linearity_bow_of_either_sign():
    # the ends lie 336 q off and the middle 240 q the other way: the larger wins either way
    up = modelfit.tac_linearity(bowed_points(q=1e-5), 8)
    down = modelfit.tac_linearity(bowed_points(q=-1e-5), 8)
    assert down == pytest.approx(up, rel=1e-9)


def test_tac_linearity_straight_reads_zero_and_other_codes_stay_out():
    points = bowed_points(8, q=0.0) + bowed_points(9, q=3e-5)
    mv, pct = modelfit.tac_linearity(points, 8)
    assert mv < 1e-9 and pct < 1e-9
    assert modelfit.tac_linearity(points, 9)[0] == pytest.approx(3 * 3.36, rel=1e-6)


def test_tac_linearity_too_few_or_falling_fails():
    with pytest.raises(FitError):
        modelfit.tac_linearity(bowed_points()[:2] + [(9, 5.0, 0.3)], 8)
    with pytest.raises(FitError):
        modelfit.tac_linearity(bowed_points(unit=-7e-3), 8)


def test_write_params_tac_table(tmp_path):
    scalars = {k: 1.0 for k in modelfit.REQUIRED}
    scalars["corner"] = "tt"
    tables = {"droop": [(0.2, 1e-9), (0.6, 2e-9)], "line": [(0.2, 1.0), (0.4, 3.0)],
              "otrim": [(0, -2.0), (16, 0.0)], "dco": [7.0, 8.0],
              "tac": [(16, 5.0, 0.4)] + list(reversed(bowed_points(8)))}
    path = tmp_path / "p.txt"
    modelfit.write_params(path, scalars, tables, "test")
    rows = {}
    for line in path.read_text().splitlines():
        key, _, value = line.partition(" ")
        rows[key] = value
    assert rows["tac_table_code[0]"] == "8"
    assert float(rows["tac_table_dt_ns[0]"]) == 2.0
    assert float(rows["tac_table_vtac_v[0]"]) == pytest.approx(bowed_points(8)[0][2], abs=1e-7)
    assert rows["tac_table_code[9]"] == "16"
    assert "tac_table_code[10]" not in rows
    tables["tac"] = [(8, 5.0, 0.4)]
    with pytest.raises(FitError):
        modelfit.write_params(path, scalars, tables, "test")


def test_period_mod_t_known_answer():
    assert modelfit.period_mod_t([20.0, 7.0, 14.9, 25.0], 10.0) == pytest.approx([0.0, 0.3, 0.49, 0.5])
    with pytest.raises(FitError):
        modelfit.period_mod_t([7.0], 0.0)


def test_sigma_ratio_known_answers():
    # a quarter-period step samples four fixed phases, two of them high: no
    # noise but the tail past the last harmonic, taken as white (0.01)
    assert modelfit.sigma_ratio_iid([12.5] * 16, 10.0, 0.5) == pytest.approx(0.0, abs=0.015)
    # steps spread evenly over the clock period: every odd harmonic averages out
    spread = [7.0 + 0.625 * k for k in range(16)]
    assert modelfit.sigma_ratio_iid(spread, 10.0, 0.5) == pytest.approx(1.0, abs=2e-3)
    # a step of a whole period never moves the phase
    assert modelfit.sigma_ratio_iid([20.0] * 16, 10.0, 0.3) == math.inf


def test_sigma_ratio_two_steps():
    # steps of T/4 and 3T/4: phi_1 = 0, phi_2 = -1, phi_3 = 0, so at duty 1/4 the
    # variance is the Bernoulli one less the even harmonics: 1 - 2 sum_j |f_2j|^2 / (3/16)
    expected = 1 - sum(2 * math.sin(math.pi * m / 4) ** 2 / (math.pi * m) ** 2
                       for m in range(2, 20000, 4)) / (3 / 16)
    assert modelfit.sigma_ratio_iid([12.5, 17.5], 10.0, 0.25) ** 2 == pytest.approx(expected, abs=2e-4)


def test_sigma_ratio_bad_input_fails():
    with pytest.raises(FitError):
        modelfit.sigma_ratio_iid([7.0], 10.0, 1.0)
    with pytest.raises(FitError):
        modelfit.sigma_ratio_iid([], 10.0, 0.5)


def test_lfsr_codes_follow_the_logic():
    # daprsa_core from its power-up seed 0x0ACE1 (code 1): codes after each edge
    assert list(modelfit.lfsr_codes()[:12]) == [14, 5, 15, 7, 6, 5, 2, 6, 2, 6, 0, 11]
    codes = modelfit.lfsr_codes()
    assert len(codes) == 2 ** 17 - 1
    assert list(np.bincount(codes)) == [8191] + [8192] * 15


def test_sigma_ratio_lfsr_known_answers():
    # four fixed sampling phases, two of them high, whatever the codes: no noise
    assert modelfit.sigma_ratio_lfsr([12.5] * 16, 10.0, 0.5, nsamp=1024, runs=16) == 0.0
    # every step a whole period: each conversion reads all high or all low
    # (the phase is uniform), so sigma is sqrt(p (1 - p)) against sqrt(p (1 - p) / n)
    ratio = modelfit.sigma_ratio_lfsr([20.0] * 16, 10.0, 0.3, nsamp=64, runs=4000)
    assert ratio == pytest.approx(8.0, rel=0.05)


def test_sigma_ratio_lfsr_matches_a_sample_walk():
    # the same conversions walked one sample at a time, from the same draws
    periods = [7.0 + 1.1 * k for k in range(16)]
    codes = modelfit.lfsr_codes()
    rng = np.random.default_rng(3)
    counts = []
    for r in range(4):
        jitter = rng.standard_normal(63) * 0.0
        phase, high = rng.uniform(0, 10.0), 0
        for n in range(64):
            high += (phase % 10.0) < 4.0
            if n < 63:
                phase += periods[codes[r * (2 ** 17 - 1) // 4 + n]] + jitter[n]
        counts.append(high / 64)
    expected = np.std(counts, ddof=1) / math.sqrt(0.4 * 0.6 / 64)
    assert modelfit.sigma_ratio_lfsr(periods, 10.0, 0.4, nsamp=64, runs=4, seed=3) == pytest.approx(expected)


def test_sigma_ratio_lfsr_bad_input_fails():
    with pytest.raises(FitError):
        modelfit.sigma_ratio_lfsr([7.0] * 15, 10.0, 0.5)
    with pytest.raises(FitError):
        modelfit.sigma_ratio_lfsr([7.0] * 16, 10.0, 0.0)


def test_smooth_line_known_answers():
    x = [0.28 + 0.045 * k for k in range(9)]
    y = [1.4 + 18.0 * (v - 0.28) + 12.0 * (v - 0.28) ** 2 for v in x]
    fitted, residual = modelfit.smooth_line(x, y)
    assert fitted == pytest.approx(y, abs=1e-9)
    assert residual < 1e-9
    # +0.02 ns at one level, -0.02 at the next: the fit moves both toward
    # the curve and reports the larger departure
    y2 = list(y)
    y2[3] += 0.02
    y2[4] -= 0.02
    fitted, residual = modelfit.smooth_line(x, y2)
    assert abs(fitted[3] - y[3]) < 0.012 and abs(fitted[4] - y[4]) < 0.012
    assert 0.01 < residual < 0.02


def test_smooth_line_refuses_few_or_falling_levels():
    with pytest.raises(FitError):
        modelfit.smooth_line([0.3, 0.4, 0.5, 0.6, 0.7], [1, 2, 3, 4, 5])
    x = [0.28 + 0.045 * k for k in range(9)]
    with pytest.raises(FitError):
        modelfit.smooth_line(x, [5.0 - 3.0 * v for v in x])
