import numpy as np
import pytest

from waveform import (MeasureError, crossings, duty_whole_periods,
                      high_fraction, read_wrdata, value_at)

T = 10e-9


def square(duty, n=12, t0=1.3e-9, period=T, edge=50e-12, skip=()):
    """A trapezoid clock of known duty, rising at t0 + k*period."""
    ts, vs = [0.0], [0.0]
    for k in range(n):
        if k in skip:
            continue
        r = t0 + k * period
        f = r + duty * period
        ts += [r - edge / 2, r + edge / 2, f - edge / 2, f + edge / 2]
        vs += [0.0, 1.8, 1.8, 0.0]
    ts.append(t0 + n * period)
    vs.append(0.0)
    return np.array(ts), np.array(vs)


def test_duty_known_answer():
    t, v = square(0.3)
    d, n, miss = duty_whole_periods(t, v, 0.9, 0, 1e-6, period=T)
    assert d == pytest.approx(0.3, abs=1e-4)   # 0.7 would mean swapped edges
    assert n == 11 and miss == 0


def test_duty_window_cuts_whole_periods():
    t, v = square(0.8)
    # a window that starts and ends mid-period still reads 0.8
    d, n, _ = duty_whole_periods(t, v, 0.9, 4.0e-9, 97e-9, period=T)
    assert d == pytest.approx(0.8, abs=1e-4)
    assert n == 8


def test_missing_edge_counted():
    t, v = square(0.4, skip=(5,))
    d, n, miss = duty_whole_periods(t, v, 0.9, 0, 1e-6, period=T)
    assert miss == 1


def test_stuck_output_fails():
    t = np.linspace(0, 100e-9, 50)
    with pytest.raises(MeasureError):
        duty_whole_periods(t, np.full_like(t, 1.8), 0.9, 0, 100e-9)
    assert high_fraction(t, np.full_like(t, 1.8), 0.9, 0, 100e-9) == 1.0


def test_crossings_interpolate():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 2.0, 0.0])
    assert crossings(t, v, 0.5)[0] == pytest.approx(0.25)
    assert crossings(t, v, 0.5, rising=False)[0] == pytest.approx(1.75)


def test_read_wrdata(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text(" 0 0.1 0 1\n 1e-9 0.2 1e-9 2\n 2e-9 0.3 2e-9 3\n")
    t, (a, b) = read_wrdata(p, 2)
    assert list(b) == [1, 2, 3] and a[2] == pytest.approx(0.3)
    assert value_at(t, a, 0.5e-9) == pytest.approx(0.15)
    with pytest.raises(MeasureError):
        value_at(t, a, 5e-9)


@pytest.mark.parametrize("text", ["", "0 1\n1 x\n2 3\n", "0 1 2\n1 2 3\n2 3 4\n",
                                  "0 nan\n1 1\n2 2\n"])
def test_read_wrdata_garbled(tmp_path, text):
    p = tmp_path / "w.txt"
    p.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(p, 1)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "none.txt", 1)
