import pytest

from trimsearch import LineCurve, SearchError, VbFit, offset_code, sar_search

VREF, IU, CH, K0, TPED = 0.2, 0.34e-6, 1.76e-12, 25, 6.0


def vb_true(code, dt):
    """An ideal TAC: I_u (k0 + code) charging C_H for dt + t_ped."""
    return VREF + IU * (K0 + code) * (dt + TPED) * 1e-9 / CH


def fit(points=((0, 5.0), (0, 45.0), (31, 5.0), (31, 30.0))):
    return VbFit([(c, d, vb_true(c, d)) for c, d in points])


def test_vbfit_known_answer():
    f = fit()
    assert f(12, 50.0) == pytest.approx(vb_true(12, 50.0), abs=1e-9)
    assert f(12, 0.0) == pytest.approx(vb_true(12, 0.0), abs=1e-9)
    # K_TAC at code 12: 0.34 uA * 37 / 1.76 pF = 7.15 mV/ns
    assert f.gain(12) * 1e3 == pytest.approx(7.148, abs=0.01)


def test_vbfit_refuses_bad_runs():
    with pytest.raises(SearchError):      # one interval at code 31
        fit(((0, 5.0), (0, 25.0), (31, 25.0)))
    with pytest.raises(SearchError):      # one code only
        fit(((0, 5.0), (0, 25.0), (0, 45.0)))
    swapped = [(c, d, vb_true(31 - c, d)) for c, d in ((0, 5.0), (0, 45.0), (31, 5.0), (31, 45.0))]
    with pytest.raises(SearchError):      # gain falling with the code: swapped bits
        VbFit(swapped)
    with pytest.raises(SearchError):
        VbFit([(0, 5.0, float("nan")), (0, 45.0, 0.3), (31, 5.0, 0.3), (31, 45.0, 0.9)])
    with pytest.raises(SearchError):      # vb falling with the interval
        VbFit([(0, 5.0, 0.5), (0, 45.0, 0.3), (31, 5.0, 0.6), (31, 45.0, 0.4)])
    bent = [(c, d, vb_true(c, d) + (0.01 if (c, d) == (0, 25.0) else 0.0))
            for c, d in ((0, 5.0), (0, 25.0), (0, 45.0), (31, 5.0), (31, 30.0))]
    with pytest.raises(SearchError):      # 10 mV off a straight line in dt
        VbFit(bent)


def test_offset_code_known_answer_and_sign():
    # read 0.41 at mid-code, 0.015 T a code: 0.30 is 7.3 codes down
    assert offset_code(0.41, 0.015, 0.30, 16) == 9
    assert offset_code(0.19, 0.015, 0.30, 16) == 23
    assert offset_code(0.30, 0.015, 0.30, 16) == 16
    # ends of the range
    assert offset_code(0.9, 0.015, 0.30, 16) == 0
    assert offset_code(-0.2, 0.015, 0.30, 16) == 31
    with pytest.raises(SearchError):
        offset_code(0.4, -0.015, 0.30, 16)
    with pytest.raises(SearchError):
        offset_code(0.4, float("nan"), 0.30, 16)


def line():
    # a convex line: tau/T = 2.0 (v - vref) + 2.0 (v - vref)^2
    v = [0.2 + 0.1 * i for i in range(7)]
    return LineCurve.from_taus(v, [2.0 * (x - VREF) + 2.0 * (x - VREF) ** 2 for x in v])


def test_linecurve_interpolates():
    lc = line()
    assert lc(0.7) == pytest.approx(1.5, abs=1e-9)
    # between the 0.1 V points the monotone cubic keeps the curvature: a
    # straight line would read 0.005 too high at 0.45 V
    assert lc(0.45) == pytest.approx(0.5 + 2 * 0.25 ** 2, abs=3e-3)
    assert lc(0.9) == pytest.approx(2 * 0.7 + 2 * 0.7 ** 2, abs=0.05)


def test_linecurve_refuses_falling_line():
    with pytest.raises(SearchError):
        LineCurve.from_taus([0.2, 0.3, 0.4, 0.5], [0.1, 0.3, 0.2, 0.4])
    with pytest.raises(SearchError):
        LineCurve.from_taus([0.2, 0.4, 0.3, 0.5], [0.1, 0.2, 0.3, 0.4])
    with pytest.raises(SearchError):
        LineCurve.from_taus([0.2, 0.3, 0.4], [0.1, 0.2, 0.3])


def test_sar_known_answer():
    pred = lambda c: 0.5 + 0.021 * c        # 0.85 at 16.7: 17 is nearer
    assert sar_search(pred) == 17
    pred2 = lambda c: 0.5 + 0.042 * c       # twice the gain: half the code
    assert sar_search(pred2) == 8
    assert sar_search(lambda c: 0.1) == 31  # gain too low: top code
    assert sar_search(lambda c: 2.0) == 0   # gain too high: bottom code


def test_sar_on_predicted_chain():
    f, lc = fit(), line()
    pred = lambda c: lc(f(c, 50.0)) - 0.3
    c = sar_search(pred)
    assert abs(pred(c) - 0.85) <= abs(pred(c - 1) - 0.85)
    assert abs(pred(c) - 0.85) <= abs(pred(c + 1) - 0.85)
