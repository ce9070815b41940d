"""Known answers for the model bench's readers and line fit (benches/model.py)."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import model  # noqa: E402
from modelfit import FitError  # noqa: E402
from waveform import MeasureError  # noqa: E402


def osc_log(found=1, drop=None):
    lines = [f"found = {found}", "start_ns = 23.25"]
    lines += [f"p{k}_ns = {7.0 + 1.2 * k:.3f}" for k in range(16) if k != drop]
    return "\n".join(lines) + "\n"


def test_read_osc_known_answer():
    periods, start = model.read_osc(osc_log())
    assert periods[0] == pytest.approx(7.0)
    assert periods[15] == pytest.approx(25.0)
    assert start == pytest.approx(23.25)


def test_read_osc_missing_or_unfound_fails():
    with pytest.raises(MeasureError):
        model.read_osc(osc_log(drop=5))
    with pytest.raises(MeasureError):
        model.read_osc(osc_log(found=0))


def test_read_hold_sign_and_order():
    holds = model.read_hold("hold_a = 0.30 0.2999\nhold_c = 0.60 0.6002\n")
    assert holds[0] == (0.30, 0.2999, model.HOLD_US)
    assert holds[1] == (0.60, 0.6002, model.HOLD_US)


def test_read_hold_garbled_fails():
    with pytest.raises(MeasureError):
        model.read_hold("hold_a = 0.30\nhold_c = 0.60 0.6002\n")
    with pytest.raises(ValueError):
        model.read_hold("hold_a = 0.30 x\nhold_c = 0.60 0.6002\n")


def test_read_noise_known_answer_and_missing():
    current, noise = model.read_noise("unit_current_a = -9.8e-06\nunit_noise_a = 1.7e-08\n")
    assert current == pytest.approx(9.8e-6)
    assert noise == pytest.approx(1.7e-8)
    with pytest.raises(MeasureError):
        model.read_noise("unit_current_a = 9.8e-06\nunit_noise_a = \n")


def reads(dab_ns, shift_low=-2.5, shift_high=3.5, comb=0.05):
    """Line reads (vb, dab mod T, duty, otrim, key) as read_line gives them."""
    out = []
    T = model.T_CK
    for i, (vb, d) in enumerate(dab_ns):
        key = (0, 25.0) if i == 1 else (31, float(i))
        dab = (d * 1e-9) % T
        duty = ((d + comb) * 1e-9 % T) / T
        out.append((vb, dab, duty, model.OTRIM_MID, key))
        if i == 1:
            for code, shift in ((0, shift_low), (31, shift_high)):
                dd = (d + shift) * 1e-9
                out.append((vb, dd % T, (dd + comb * 1e-9) % T / T, code, key))
    return out


CURVE = [(0.26, 1.2), (0.35, 3.0), (0.42, 4.5), (0.50, 6.3), (0.57, 8.4), (0.64, 10.5)]


def test_line_params_known_answer():
    line, otrim, comb, d_b = model.line_params(reads(CURVE), [28.7e-9, 28.8e-9, 28.6e-9])
    assert [v for v, _ in line] == [v for v, _ in CURVE]
    assert [d for _, d in line] == pytest.approx([d for _, d in CURVE], abs=1e-6)
    assert otrim == [(0, pytest.approx(-2.5)), (16, 0.0), (31, pytest.approx(3.5))]
    assert comb == pytest.approx(0.05, abs=1e-6)
    assert d_b == pytest.approx(28.7)


def test_line_params_offset_falling_with_code_fails():
    with pytest.raises(FitError):
        model.line_params(reads(CURVE, shift_low=2.0, shift_high=-2.0), [28.7e-9])


def test_line_params_implausible_line_b_delay_fails():
    with pytest.raises(FitError):
        model.line_params(reads(CURVE), [2e-9])


def test_line_decks_rise_to_the_top_level():
    tac = {"tac_v0_v": 0.19, "tac_unit_v_per_ns": 1.5e-4, "tac_k0": 26.6, "tac_t_ped_ns": 16.0}
    decks = model.line_decks(tac)
    points = [p for deck in decks for p in deck]
    levels = sorted(model.vtac_at(tac, c, dt) for c, dt, _ in points)
    assert len(points) == 6
    assert levels[0] == pytest.approx(model.vtac_at(tac, 0, 2.0))
    assert levels[-1] == pytest.approx(model.VB_TOP, abs=0.002)
    assert all(2.0 <= dt <= 50.0 for _, dt, _ in points)
    assert np.all(np.diff(levels) > 0.03)


def test_interp_line_straight_past_the_ends():
    line = [(0.2, 1.0), (0.4, 3.0), (0.6, 6.0)]
    assert model.interp_line(line, 0.3) == pytest.approx(2.0)
    assert model.interp_line(line, 0.1) == pytest.approx(0.0)
    assert model.interp_line(line, 0.7) == pytest.approx(7.5)
