"""The TAC trim search: predict tau/T(50 ns) from block runs, binary-search
the 5-bit current code onto the target, then judge the whole-chain runs.

The rule (plan, "Trim search"):
  * vtac, and so vb, is affine in the interval and in the code, because
    I_T = I_u (k0 + code) charges C_H for dt + t_ped: two TAC-and-buffer runs
    at each of two codes give vb(code, dt) for all 32 codes;
  * one stepped-vctrl run of the line pair and combiner gives tau(vctrl),
    curvature included;
  * tau/T(50 ns, code) = tau(vb(code, 50 ns)) / T is increasing in the code:
    successive approximation, MSB first, then the better neighbour;
  * the chosen code and its neighbour across the target are run on the whole
    chain; a duty that falls as the code rises, or missing cktau edges, mean
    the loop gain is too high there (tau wrapped past T).
"""

from dataclasses import dataclass

import numpy as np

TARGET = 0.85
BITS = 5
NCODES = 1 << BITS


class SearchError(Exception):
    """The block runs can't support a prediction."""


@dataclass
class TacFit:
    """vb(code, dt) from four block runs: codes c_lo, c_hi at intervals d1, d2.

    vb[(code, dt)] in volts, dt in ns.
    """

    c_lo: int
    c_hi: int
    d1: float
    d2: float
    vb: dict

    def __post_init__(self):
        if self.c_hi <= self.c_lo or self.d2 <= self.d1:
            raise SearchError("TAC runs need two different codes and intervals")
        for key in [(self.c_lo, self.d1), (self.c_lo, self.d2),
                    (self.c_hi, self.d1), (self.c_hi, self.d2)]:
            if key not in self.vb or not np.isfinite(self.vb[key]):
                raise SearchError(f"TAC run missing at code {key[0]}, {key[1]} ns")
        for c in (self.c_lo, self.c_hi):
            if self.slope(c) <= 0:
                raise SearchError(f"vb does not rise with the interval at code {c}")
        if self.slope(self.c_hi) <= self.slope(self.c_lo):
            raise SearchError("the TAC gain does not rise with the code")

    def slope(self, code):
        """dvb/ddt in V/ns at one of the two measured codes."""
        return (self.vb[(code, self.d2)] - self.vb[(code, self.d1)]) / (self.d2 - self.d1)

    def _at(self, code, fn):
        w = (code - self.c_lo) / (self.c_hi - self.c_lo)
        return (1 - w) * fn(self.c_lo) + w * fn(self.c_hi)

    def gain(self, code):
        """K_TAC seen at vb, V/ns, affine in the code."""
        return self._at(code, self.slope)

    def intercept(self, code):
        """vb at dt = 0 (the pedestal t_ped already charged), affine in code."""
        return self._at(code, lambda c: self.vb[(c, self.d1)] - self.slope(c) * self.d1)

    def vb_at(self, code, dt):
        return self.intercept(code) + self.gain(code) * dt


def unwrap_duty(duties):
    """Turn duties read modulo 1 into a rising tau/T.

    The first point is taken at vctrl = vref, where the two lines are equal
    and |tau| < T/2: a duty above 0.5 there is a small negative tau. After
    that each fall of more than half a period is a wrap past T.
    """
    out = []
    k = 0.0
    for i, d in enumerate(duties):
        if not (0.0 <= d <= 1.0):
            raise SearchError(f"duty {d} outside [0, 1]")
        if i == 0:
            k = -1.0 if d > 0.5 else 0.0
        elif d + k < out[-1] - 0.5:
            k += 1.0
        out.append(d + k)
    return out


@dataclass
class LineCurve:
    """tau/T against line A's control voltage, from the stepped run."""

    vctrl: list
    taut: list

    @classmethod
    def from_steps(cls, vctrl, duties, slack=0.03):
        """Steps whose duty could not be read are given as None and dropped."""
        pts = [(v, d) for v, d in zip(vctrl, duties) if d is not None]
        if len(pts) < 4:
            raise SearchError(f"only {len(pts)} readable steps in the line run")
        v = [p[0] for p in pts]
        if any(b <= a for a, b in zip(v, v[1:])):
            raise SearchError("vctrl steps must rise")
        taut = unwrap_duty([p[1] for p in pts])
        for a, b in zip(taut, taut[1:]):
            if b < a - slack:
                raise SearchError("tau falls as vctrl rises: the line is not monotonic")
        return cls(v, taut)

    @classmethod
    def from_taus(cls, vctrl, taut, slack=0.03):
        """tau/T read edge by edge (no modulo T): only monotonic checks."""
        if len(vctrl) < 4 or len(taut) != len(vctrl):
            raise SearchError("the line run needs four or more steps")
        if any(b <= a for a, b in zip(vctrl, vctrl[1:])):
            raise SearchError("vctrl steps must rise")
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


def predictor(tac, line, dt=50.0):
    """code -> predicted tau/T at interval dt."""
    return lambda code: line(tac.vb_at(code, dt))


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


def neighbour(code, pred, target=TARGET, ncodes=NCODES):
    """The code next to `code` on the other side of the target."""
    step = 1 if pred(code) <= target else -1
    n = code + step
    if n < 0 or n >= ncodes:
        n = code - step
    return n


@dataclass
class Verified:
    """A whole-chain run at one code: tau/T at 50 ns (None if cktau had no
    whole period), and the count of missing cktau edges."""

    code: int
    taut50: object
    missing: int = 0


def wrapped_codes(runs):
    """Codes whose chain run shows a loop gain too high: missing edges, no
    reading, or a duty lower than that of a lower code."""
    bad = set()
    by_code = sorted(runs, key=lambda r: r.code)
    for r in by_code:
        if r.taut50 is None or r.missing > 0:
            bad.add(r.code)
    for lo in by_code:
        for hi in by_code:
            if hi.code > lo.code and lo.code not in bad and hi.code not in bad:
                if hi.taut50 < lo.taut50:
                    bad.add(hi.code)
    return bad


def decide(runs, target=TARGET, ncodes=NCODES):
    """From the whole-chain runs, return (code, next_code_to_run).

    code is the best trusted code so far (None if none), next_code_to_run is
    a code still worth running (None when the runs bracket the target, or
    the range is used up)."""
    if not runs:
        raise SearchError("no whole-chain run to judge")
    bad = wrapped_codes(runs)
    good = [r for r in runs if r.code not in bad]
    tried = {r.code for r in runs}
    if not good:
        nxt = min(tried) - 1
        return None, (nxt if nxt >= 0 else None)
    best = min(good, key=lambda r: (abs(r.taut50 - target), r.code))
    below = [r for r in good if r.taut50 <= target]
    above = [r for r in good if r.taut50 > target]
    if below and above:
        return best.code, None
    if below:
        # every trusted reading is low: one code higher, unless that one wrapped
        nxt = max(r.code for r in good) + 1
        if nxt in bad or nxt >= ncodes or nxt in tried:
            return best.code, None
        return best.code, nxt
    nxt = min(r.code for r in good) - 1
    if nxt < 0 or nxt in tried:
        return best.code, None
    return best.code, nxt


def chain_offset(runs, pred):
    """Median of (whole-chain reading - block prediction) over the trusted
    runs: what the combiner and the running clock add to the single-edge
    prediction. None when no run is trusted."""
    bad = wrapped_codes(runs)
    diffs = sorted(r.taut50 - pred(r.code) for r in runs if r.code not in bad)
    if not diffs:
        return None
    n = len(diffs)
    return diffs[n // 2] if n % 2 else 0.5 * (diffs[n // 2 - 1] + diffs[n // 2])


def next_codes(runs, pred, target=TARGET, ncodes=NCODES):
    """Codes still to run at 50 ns: the search on the prediction corrected by
    the chain's offset, and its neighbour across the target, less those run
    already. With no trusted run, one code below the lowest tried."""
    tried = {r.code for r in runs}
    off = chain_offset(runs, pred)
    if off is None:
        nxt = min(tried) - 1
        return [nxt] if nxt >= 0 and nxt not in tried else []
    corrected = lambda c: pred(c) + off
    c = sar_search(corrected, target)
    n = neighbour(c, corrected, target, ncodes)
    return [x for x in (c, n) if x not in tried]
