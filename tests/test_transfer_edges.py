import numpy as np
import pytest

from transfer import single_edges
from trimsearch import LineCurve, SearchError
from waveform import MeasureError


def step_wave(t, edges, lo=0.0, hi=1.8, rise=50e-12):
    """A signal starting low that toggles at each time in edges."""
    v = np.full_like(t, lo)
    level = lo
    for e in edges:
        level = hi if level == lo else lo
        v = np.where(t >= e, level, v)
    return v


def test_single_edges_known_answer():
    t = np.arange(0, 400e-9, 20e-12)
    ck = step_wave(t, [200e-9, 280e-9])
    # line A 34 ns on the rising edge, 36 on the falling; line B 31 and 32
    cka = step_wave(t, [234e-9, 316e-9])
    ckb = step_wave(t, [231e-9, 312e-9])
    e = single_edges(t, ck, cka, ckb, 0.9, 190e-9, 400e-9)
    assert e["tau"] == pytest.approx(3.5e-9, abs=0.05e-9)   # a swapped pair gives -3.5
    assert e["d_a"] == pytest.approx(35e-9, abs=0.05e-9)


def test_single_edges_need_two_input_edges():
    t = np.arange(0, 400e-9, 20e-12)
    ck = step_wave(t, [200e-9])
    cka = step_wave(t, [234e-9])
    with pytest.raises(MeasureError):
        single_edges(t, ck, cka, cka, 0.9, 190e-9, 400e-9)


def test_single_edges_line_that_passes_nothing():
    t = np.arange(0, 400e-9, 20e-12)
    ck = step_wave(t, [200e-9, 280e-9])
    dead = np.zeros_like(t)
    with pytest.raises(MeasureError):
        single_edges(t, ck, dead, step_wave(t, [231e-9, 312e-9]), 0.9, 190e-9, 400e-9)


def test_line_from_taus():
    lc = LineCurve.from_taus([0.2, 0.3, 0.4, 0.5], [0.0, 0.2, 0.45, 0.75])
    assert lc(0.35) == pytest.approx(0.32, abs=0.01)
    with pytest.raises(SearchError):
        LineCurve.from_taus([0.2, 0.3, 0.4, 0.5], [0.0, 0.2, 0.1, 0.75])
    with pytest.raises(SearchError):
        LineCurve.from_taus([0.2, 0.3], [0.0, 0.2])


def test_single_edges_delay_longer_than_the_edge_spacing():
    t = np.arange(0, 500e-9, 20e-12)
    ck = step_wave(t, [200e-9, 280e-9])
    cka = step_wave(t, [290e-9, 372e-9])     # 90 and 92 ns: both answers after the 2nd input
    ckb = step_wave(t, [260e-9, 341e-9])
    e = single_edges(t, ck, cka, ckb, 0.9, 190e-9, 500e-9)
    assert e["d_a"] == pytest.approx(91e-9, abs=0.05e-9)
    assert e["tau"] == pytest.approx(30.5e-9, abs=0.05e-9)
