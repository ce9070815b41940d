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
