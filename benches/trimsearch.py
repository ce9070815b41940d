"""The trim search: vb and tau/T from chain readings, offset code first, then the gain code."""

from dataclasses import dataclass

import numpy as np

TARGET = 0.85
BITS = 5
NCODES = 1 << BITS


class SearchError(Exception):
    """The chain readings can't support a prediction."""


class VbFit:
    """vb(code, dt) from conversions at two or more gain codes.

    I_T = I_u (k0 + code) charges C_H for dt + t_ped, so vb is bilinear in
    the code and the interval: vb = p0 + p1 dt + p2 code + p3 code dt, fitted
    by least squares to [(code, dt_ns, vb)] with two intervals at each of
    two codes or more."""

    def __init__(self, points, tolerance=2e-3):
        pts = [(float(c), float(d), float(v)) for c, d, v in points]
        if any(not np.isfinite(v) for _, _, v in pts):
            raise SearchError("a vb reading is not a number")
        codes = {c for c, _, _ in pts}
        if len(codes) < 2 or any(len({d for c2, d, _ in pts if c2 == c}) < 2 for c in codes):
            raise SearchError("vb needs two intervals at each of two gain codes")
        a = np.array([[1.0, d, c, c * d] for c, d, _ in pts])
        v = np.array([v for _, _, v in pts])
        self.p, *_ = np.linalg.lstsq(a, v, rcond=None)
        self.residual = float(np.max(np.abs(a @ self.p - v)))
        if self.residual > tolerance:
            raise SearchError(f"vb is {self.residual * 1e3:.1f} mV off bilinear")
        for c in (min(codes), max(codes)):
            if self.gain(c) <= 0:
                raise SearchError(f"vb does not rise with the interval at gain code {c:g}")
        if self.gain(max(codes)) <= self.gain(min(codes)):
            raise SearchError("the TAC gain does not rise with the code")

    def gain(self, code):
        """dvb/ddt in V/ns."""
        return float(self.p[1] + self.p[3] * code)

    def __call__(self, code, dt):
        p0, p1, p2, p3 = self.p
        return float(p0 + p1 * dt + p2 * code + p3 * code * dt)


def offset_code(reading, step, target, mid, ncodes=NCODES):
    """The offset code that moves a reading taken at `mid` onto target,
    given tau/T's rise per code; clamped to the trim's range."""
    if not step > 0:
        raise SearchError(f"offset step {step} is not positive")
    code = mid + int(round((target - reading) / step))
    return min(max(code, 0), ncodes - 1)


@dataclass
class LineCurve:
    """tau/T against line A's control voltage vb, at mid offset code."""

    vctrl: list
    taut: list

    @classmethod
    def from_taus(cls, vctrl, taut, slack=0.03):
        """Points read clear of both wraps: only monotonic checks."""
        if len(vctrl) < 4 or len(taut) != len(vctrl):
            raise SearchError("the line curve needs four or more points")
        if any(b <= a for a, b in zip(vctrl, vctrl[1:])):
            raise SearchError("the control voltages must rise")
        if any(b < a - slack for a, b in zip(taut, taut[1:])):
            raise SearchError("tau falls as vctrl rises: the line is not monotonic")
        return cls(list(vctrl), list(taut))

    def slopes(self):
        """Fritsch-Carlson slopes: a monotone cubic through the steps, which
        keeps the line's curvature between them and adds no wiggle."""
        x = np.asarray(self.vctrl, float)
        y = np.asarray(self.taut, float)
        h = np.diff(x)
        d = np.diff(y) / h
        m = np.empty_like(y)
        m[0], m[-1] = d[0], d[-1]
        for i in range(1, len(y) - 1):
            if d[i - 1] * d[i] <= 0:
                m[i] = 0.0
            else:
                w1, w2 = 2 * h[i] + h[i - 1], h[i] + 2 * h[i - 1]
                m[i] = (w1 + w2) / (w1 / d[i - 1] + w2 / d[i])
        return m

    def __call__(self, v):
        """tau/T at control voltage v; straight on past the end steps."""
        x, y = self.vctrl, self.taut
        m = self.slopes()
        if v <= x[0]:
            return float(y[0] + m[0] * (v - x[0]))
        if v >= x[-1]:
            return float(y[-1] + m[-1] * (v - x[-1]))
        i = int(np.searchsorted(x, v)) - 1
        h = x[i + 1] - x[i]
        s = (v - x[i]) / h
        h00 = (1 + 2 * s) * (1 - s) ** 2
        h10 = s * (1 - s) ** 2
        h01 = s * s * (3 - 2 * s)
        h11 = s * s * (s - 1)
        return float(h00 * y[i] + h10 * h * m[i] + h01 * y[i + 1] + h11 * h * m[i + 1])


def sar_search(pred, target=TARGET, bits=BITS):
    """MSB-first successive approximation for an increasing pred(code), then
    the better of the result and the next code up. Returns the code."""
    code = 0
    for b in reversed(range(bits)):
        trial = code | (1 << b)
        if pred(trial) <= target:
            code = trial
    top = (1 << bits) - 1
    if code < top and abs(pred(code + 1) - target) < abs(pred(code) - target):
        code += 1
    return code
