"""Edge and duty measurements on ngspice waveforms written by `wrdata`.

Used by the `transfer` and `convert` benches. Every function raises
MeasureError when its input is missing, garbled or does not hold what the
measurement needs: a figure is never made up from a partial waveform.
"""

import math

import numpy as np


class MeasureError(Exception):
    """The waveform can't give the figure asked for."""


def read_wrdata(path, ncols):
    """Read an ngspice `wrdata` file of `ncols` signals.

    wrdata writes, for each signal, a pair of columns (time, value); all
    signals of one transient share the time axis. Returns (t, [v1, v2, ...]).
    """
    try:
        with open(path) as f:
            lines = f.read().split("\n")
    except OSError as exc:
        raise MeasureError(f"can't read {path}: {exc}") from exc
    rows = []
    for n, line in enumerate(lines, 1):
        s = line.strip()
        if not s:
            continue
        parts = s.split()
        if len(parts) != 2 * ncols:
            raise MeasureError(f"{path}:{n}: {len(parts)} columns, expected {2 * ncols}")
        try:
            vals = [float(p) for p in parts]
        except ValueError as exc:
            raise MeasureError(f"{path}:{n}: unparsed line {s[:60]!r}") from exc
        if not all(math.isfinite(v) for v in vals):
            raise MeasureError(f"{path}:{n}: non-finite value")
        rows.append(vals)
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows)} samples, too few")
    a = np.array(rows)
    t = a[:, 0]
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{path}: time goes backwards")
    return t, [a[:, 2 * k + 1] for k in range(ncols)]


def crossings(t, v, thr, rising=True):
    """Times where v crosses thr upwards (rising) or downwards, interpolated."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value arrays differ or are too short")
    above = v >= thr
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    with np.errstate(divide="ignore", invalid="ignore"):
        frac = np.where(v1 != v0, (thr - v0) / (v1 - v0), 0.0)
    return t0 + frac * (t1 - t0)


def duty_whole_periods(t, v, thr, t_from, t_to, period=None):
    """Duty cycle of v over the whole periods between t_from and t_to.

    The window is cut from the first rising edge at or after t_from to the
    last rising edge at or before t_to, so it holds whole periods only. The
    high time is summed edge to edge. Returns (duty, n_periods, n_missing):
    n_missing counts periods of length `period` that had no rising edge
    (0 when period is None).
    """
    if t_to <= t_from:
        raise MeasureError("empty window")
    rise = crossings(t, v, thr, rising=True)
    fall = crossings(t, v, thr, rising=False)
    rise = rise[(rise >= t_from) & (rise <= t_to)]
    if rise.size < 2:
        raise MeasureError(f"{rise.size} rising edges in the window: no whole period")
    r0, r1 = rise[0], rise[-1]
    fall = fall[(fall > r0) & (fall < r1)]
    # each period [rise_k, rise_k+1) must hold exactly one falling edge
    n_periods = rise.size - 1
    if fall.size != n_periods:
        raise MeasureError(f"{n_periods} periods but {fall.size} falling edges")
    if np.any(fall <= rise[:-1]) or np.any(fall >= rise[1:]):
        raise MeasureError("falling edges do not interleave the rising edges")
    high = float(np.sum(fall - rise[:-1]))
    duty = high / float(r1 - r0)
    missing = 0
    if period is not None:
        gaps = np.diff(rise)
        missing = int(np.sum(np.round(gaps / period) - 1))
    return duty, n_periods, missing


def high_fraction(t, v, thr, t_from, t_to):
    """Share of [t_from, t_to] where v is above thr (for a stuck output)."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    m = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(m) < 2:
        raise MeasureError("no samples in the window")
    tt, hi = t[m], (v[m] >= thr).astype(float)
    return float(np.sum(np.diff(tt) * hi[:-1]) / (tt[-1] - tt[0]))


def value_at(t, v, when):
    """Linear interpolation of v at time `when`, which must lie inside t."""
    t = np.asarray(t, float)
    if not (t[0] <= when <= t[-1]):
        raise MeasureError(f"time {when:g} outside the waveform [{t[0]:g}, {t[-1]:g}]")
    return float(np.interp(when, t, v))
