import pytest

from trimsearch import (LineCurve, SearchError, TacFit, Verified, decide,
                        neighbour, predictor, sar_search, unwrap_duty,
                        wrapped_codes)

VREF, IU, CH, K0, TPED = 0.2, 0.34e-6, 2e-12, 25, 6.0


def vb_true(code, dt):
    """An ideal TAC: I_u (k0 + code) charging C_H for dt + t_ped."""
    return VREF + IU * (K0 + code) * (dt + TPED) * 1e-9 / CH


def fit():
    runs = {(c, d): vb_true(c, d) for c in (0, 31) for d in (5.0, 45.0)}
    return TacFit(0, 31, 5.0, 45.0, runs)


def test_tacfit_known_answer():
    f = fit()
    assert f.vb_at(16, 50.0) == pytest.approx(vb_true(16, 50.0), abs=1e-9)
    assert f.vb_at(16, 0.0) == pytest.approx(vb_true(16, 0.0), abs=1e-9)
    # K_TAC at code 16: 0.34 uA * 41 / 2 pF = 6.97 mV/ns
    assert f.gain(16) * 1e3 == pytest.approx(6.97, abs=0.01)


def test_tacfit_refuses_bad_runs():
    runs = {(c, d): vb_true(c, d) for c in (0, 31) for d in (5.0, 45.0)}
    del runs[(31, 45.0)]
    with pytest.raises(SearchError):
        TacFit(0, 31, 5.0, 45.0, runs)
    swapped = {(c, d): vb_true(31 - c, d) for c in (0, 31) for d in (5.0, 45.0)}
    with pytest.raises(SearchError):      # gain falling with the code: swapped bits
        TacFit(0, 31, 5.0, 45.0, swapped)


def test_unwrap():
    assert unwrap_duty([0.98, 0.05, 0.5, 0.95, 0.1]) == pytest.approx(
        [-0.02, 0.05, 0.5, 0.95, 1.1])
    with pytest.raises(SearchError):
        unwrap_duty([0.1, 1.2])


def line():
    # a convex line: tau/T = 2.0 (v - vref) + 2.0 (v - vref)^2
    v = [0.2 + 0.1 * i for i in range(7)]
    taut = [2.0 * (x - VREF) + 2.0 * (x - VREF) ** 2 for x in v]
    return LineCurve.from_steps(v, [t % 1.0 for t in taut])


def test_linecurve_unwraps_and_interpolates():
    lc = line()
    # 0.7 V gives 1.0 + 0.5 = 1.5 T, read modulo 1 as 0.5 and unwrapped
    assert lc(0.7) == pytest.approx(1.5, abs=1e-9)
    # between the 0.1 V steps the monotone cubic keeps the curvature: a
    # straight line would read 0.46 + 0.005 too high at 0.45 V
    assert lc(0.45) == pytest.approx(0.5 + 2 * 0.25 ** 2, abs=3e-3)
    assert lc(0.9) == pytest.approx(2 * 0.7 + 2 * 0.7 ** 2, abs=0.05)


def test_linecurve_refuses_falling_line():
    with pytest.raises(SearchError):
        LineCurve.from_steps([0.2, 0.3, 0.4, 0.5], [0.1, 0.3, 0.2, 0.4])
    with pytest.raises(SearchError):
        LineCurve.from_steps([0.2, 0.3, 0.4, 0.5], [0.1, None, None, 0.4])


def test_sar_known_answer():
    pred = lambda c: 0.5 + 0.021 * c        # 0.85 at 16.7: 17 is nearer
    assert sar_search(pred) == 17
    pred2 = lambda c: 0.5 + 0.042 * c       # twice the gain: half the code
    assert sar_search(pred2) == 8
    assert sar_search(lambda c: 0.1) == 31  # gain too low: top code
    assert sar_search(lambda c: 2.0) == 0   # gain too high: bottom code


def test_sar_on_predicted_chain():
    pred = predictor(fit(), line())
    c = sar_search(pred)
    assert abs(pred(c) - 0.85) <= abs(pred(c - 1) - 0.85)
    assert abs(pred(c) - 0.85) <= abs(pred(c + 1) - 0.85)
    n = neighbour(c, pred)
    assert abs(n - c) == 1
    assert (pred(n) - 0.85) * (pred(c) - 0.85) <= 0


def test_wrap_reads_as_too_much_gain():
    # the higher code reads lower: it has wrapped past T
    runs = [Verified(20, 0.88), Verified(21, 0.05)]
    assert wrapped_codes(runs) == {21}
    assert decide(runs) == (20, 19)
    assert decide(list(reversed(runs))) == (20, 19)


def test_missing_edges_read_as_too_much_gain():
    runs = [Verified(12, 0.83), Verified(13, 0.9, missing=2)]
    assert decide(runs) == (12, None)   # 13 wrapped: 12 stands
    assert decide([Verified(5, None), Verified(6, None)]) == (None, 4)


def test_decide_picks_nearest_in_both_orders():
    a, b = Verified(10, 0.83), Verified(11, 0.88)
    assert decide([a, b]) == (10, None)
    assert decide([b, a]) == (10, None)
    c, d = Verified(10, 0.80), Verified(11, 0.86)
    assert decide([c, d]) == (11, None)
    assert decide([d, c]) == (11, None)


def test_decide_extends_one_side():
    assert decide([Verified(10, 0.70), Verified(11, 0.75)]) == (11, 12)
    assert decide([Verified(10, 0.95), Verified(11, 0.97)]) == (10, 9)
    with pytest.raises(SearchError):
        decide([])


def test_chain_offset_and_next_codes():
    from trimsearch import chain_offset, next_codes
    pred = lambda c: 0.5 + 0.02 * c          # 0.85 at 17.5
    # the chain reads 0.09 above the prediction: the next search lands lower
    runs = [Verified(17, pred(17) + 0.09), Verified(18, pred(18) + 0.09)]
    assert chain_offset(runs, pred) == pytest.approx(0.09)
    assert sorted(next_codes(runs, pred)) == [13, 14]
    # readings below the prediction push the search up
    runs = [Verified(17, pred(17) - 0.06), Verified(18, pred(18) - 0.06)]
    assert sorted(next_codes(runs, pred)) == [20, 21]
    # codes already run are not run again: the search has converged
    runs = [Verified(17, pred(17)), Verified(18, pred(18))]
    assert next_codes(runs, pred) == []
    # wrapped readings are not trusted: step below the lowest code tried
    runs = [Verified(17, 0.05, missing=3), Verified(18, None)]
    assert chain_offset(runs, pred) is None
    assert next_codes(runs, pred) == [16]
