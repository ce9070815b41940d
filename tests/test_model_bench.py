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


def cubic(v):
    return 1.2 + 20.0 * (v - 0.26) + 15.0 * (v - 0.26) ** 2 + 8.0 * (v - 0.26) ** 3


CURVE = [(v, cubic(v)) for v in (0.26, 0.35, 0.42, 0.50, 0.57, 0.64)]


def test_line_params_known_answer():
    line, otrim, comb, d_b, residual = model.line_params(reads(CURVE), [28.7e-9, 28.8e-9, 28.6e-9])
    assert residual < 1e-6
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


def test_line_levels_span_the_range():
    tac = {"tac_v0_v": 0.19, "tac_unit_v_per_ns": 1.5e-4, "tac_k0": 26.6, "tac_t_ped_ns": 16.0}
    wanted = model.line_levels(tac)
    mid = [level.vb for level in wanted if level.otrim == model.OTRIM_MID]
    assert len(wanted) == model.LINE_LEVELS + len(model.OTRIM_ENDS)
    assert len(mid) == model.LINE_LEVELS
    assert mid[0] == pytest.approx(model.vtac_at(tac, 0, 2.0), abs=1e-4)
    assert mid[-1] == pytest.approx(model.VB_TOP, abs=1e-4)
    assert np.all(np.diff(mid) > 0.03)
    ends = [level for level in wanted if level.otrim != model.OTRIM_MID]
    assert sorted(level.otrim for level in ends) == [0, 31]
    anchor = min(mid, key=lambda v: abs(v - model.vtac_at(tac, 0, 25.0)))
    assert all(level.vb == anchor for level in ends)


def test_line_levels_refuse_a_flat_tac():
    tac = {"tac_v0_v": 0.19, "tac_unit_v_per_ns": 1e-6, "tac_k0": 26.6, "tac_t_ped_ns": 16.0}
    with pytest.raises(FitError):
        model.line_levels(tac)


def transfer_curve(dt):
    """A convex duty against the interval with a known cubic bow."""
    return 0.12 + 0.0145 * dt + 2.0e-5 * dt * dt + 3.0e-7 * dt ** 3


def test_chain_inl_of_a_cubic_is_zero():
    dts = model.INL_DT
    worst, signed, errors = model.chain_inl(dts, [transfer_curve(d) for d in dts])
    assert worst < 0.02
    assert len(errors) == 17


def test_chain_inl_known_bump_between_calibration_points():
    # a 0.002 T bump at 23 ns, between calibration points, reads about
    # 0.002 / 0.0167 T/ns = 0.12 ns, 0.25 % FS, with its sign
    dts = model.INL_DT
    bump = [transfer_curve(d) + (0.002 if d == 23.0 else 0.0) for d in dts]
    worst, signed, errors = model.chain_inl(dts, bump)
    slope = (transfer_curve(23.5) - transfer_curve(22.5))
    assert worst == pytest.approx(0.002 / slope / 48 * 100, rel=0.1)
    assert signed > 0
    dip = [transfer_curve(d) - (0.002 if d == 23.0 else 0.0) for d in dts]
    assert model.chain_inl(dts, dip)[1] == pytest.approx(-signed, rel=0.1)


def test_chain_inl_worst_in_either_order():
    dts = model.INL_DT
    low = [transfer_curve(d) + (0.001 if d == 5.0 else 0.0) - (0.003 if d == 41.0 else 0.0)
           for d in dts]
    high = [transfer_curve(d) + (0.003 if d == 5.0 else 0.0) - (0.001 if d == 41.0 else 0.0)
            for d in dts]
    worst, signed, errors = model.chain_inl(dts, low)
    assert signed < 0 and worst == pytest.approx(abs(errors[dts.index(41.0)]))
    worst, signed, errors = model.chain_inl(dts, high)
    assert signed > 0 and worst == pytest.approx(abs(errors[dts.index(5.0)]))


def test_chain_inl_missing_or_garbled_fails():
    dts = list(model.INL_DT)
    duties = [transfer_curve(d) for d in dts]
    with pytest.raises(MeasureError):
        model.chain_inl(dts[:-1], duties)
    with pytest.raises(MeasureError):
        model.chain_inl([d for d in dts if d != 26.0], [x for d, x in zip(dts, duties) if d != 26.0])
    with pytest.raises(MeasureError):
        model.chain_inl(dts, duties[:5] + [float("nan")] + duties[6:])
    with pytest.raises(MeasureError):
        model.chain_inl(dts, duties[::-1])


def test_interp_line_straight_past_the_ends():
    line = [(0.2, 1.0), (0.4, 3.0), (0.6, 6.0)]
    assert model.interp_line(line, 0.3) == pytest.approx(2.0)
    assert model.interp_line(line, 0.1) == pytest.approx(0.0)
    assert model.interp_line(line, 0.7) == pytest.approx(7.5)


def test_line_params_fit_takes_out_one_level_s_scatter():
    bumped = [(v, d + (0.03 if k == 2 else 0.0)) for k, (v, d) in enumerate(CURVE)]
    line, _, _, _, residual = model.line_params(reads(bumped), [28.7e-9])
    # a least-squares cubic through six levels keeps most of a lone bump
    # out of the table, and reports it
    assert abs(line[2][1] - cubic(CURVE[2][0])) < 0.015
    assert 0.015 < residual < 0.03
