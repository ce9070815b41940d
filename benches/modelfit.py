"""The real-number model's parameters from block runs: fits and the parameter file."""

import math

import numpy as np

from trimsearch import SearchError, VbFit
from waveform import MeasureError, crossings

OTRIM_MID = 16
TAC_CODES = 32
TABLE_MIN_INTERVALS = 4
FULL_SCALE_NS = 48.0


class FitError(Exception):
    """The block runs can't give a model parameter."""


def tac_params(points, tolerance=5e-3):
    """TAC parameters from [(code, dt_ns, vtac_v, vb_v)] held after each conversion.

    vtac = v0 + unit (k0 + code) (dt + t_ped), so the bilinear fit
    vtac = p0 + p1 dt + p2 code + p3 code dt gives unit = p3, k0 = p1/p3,
    t_ped = p2/p3 and v0 = p0 - p1 t_ped. The binary groups of the trim DAC
    do not add up exactly (3.4 mV off the fit at code 16 and 10 ns, ss_cold),
    so the fit allows 5 mV and its residual is printed."""
    try:
        fit = VbFit([(c, d, vt) for c, d, vt, _ in points], tolerance=tolerance)
    except SearchError as exc:
        raise FitError(f"TAC: {exc}") from exc
    p0, p1, p2, p3 = (float(x) for x in fit.p)
    if p3 <= 0:
        raise FitError("TAC: the gain does not rise with the code")
    t_ped = p2 / p3
    return {
        "tac_unit_v_per_ns": p3,
        "tac_k0": p1 / p3,
        "tac_t_ped_ns": t_ped,
        "tac_v0_v": p0 - p1 * t_ped,
        "buf_offset_v": float(np.mean([vb - vt for _, _, vt, vb in points])),
        "tac_fit_residual_mv": fit.residual * 1e3,
    }


def tac_table(points):
    """The model's TAC table from [(code, dt_ns, vtac_v, ...)] held after each
    conversion: three lists (codes, intervals, vtac), sorted by code and
    interval. A code with four or more intervals is one of the model's table
    codes, so vtac must rise with dt there; codes with fewer points only
    enter the straight law's fit."""
    rows, seen = [], set()
    for point in points:
        if len(point) < 3:
            raise FitError(f"TAC table: {point!r} is not (code, dt_ns, vtac_v)")
        code, dt, vtac = point[0], float(point[1]), float(point[2])
        if code != int(code) or not 0 <= int(code) < TAC_CODES:
            raise FitError(f"TAC table: code {code} is not a gain code 0..{TAC_CODES - 1}")
        if not (dt > 0 and math.isfinite(dt) and math.isfinite(vtac)):
            raise FitError(f"TAC table: point ({code}, {dt}, {vtac}) is not usable")
        key = (int(code), round(dt, 6))
        if key in seen:
            raise FitError(f"TAC table: code {int(code)} at {dt:g} ns given twice")
        seen.add(key)
        rows.append((int(code), dt, vtac))
    rows.sort()
    counts = {}
    for code, _, _ in rows:
        counts[code] = counts.get(code, 0) + 1
    table_codes = [c for c, n in counts.items() if n >= TABLE_MIN_INTERVALS]
    if not table_codes:
        raise FitError(f"TAC table: no code has {TABLE_MIN_INTERVALS} or more intervals")
    for code in table_codes:
        v = [vt for c, _, vt in rows if c == code]
        if any(b <= a for a, b in zip(v, v[1:])):
            raise FitError(f"TAC table: vtac does not rise with dt at code {code}")
    return [r[0] for r in rows], [r[1] for r in rows], [r[2] for r in rows]


def tac_linearity(points, code):
    """Largest distance (mV) of vtac(dt) at one gain code from its
    least-squares straight line, and the same as an interval in % of the
    48 ns full scale (mV over the line's slope in mV/ns)."""
    pts = sorted((float(p[1]), float(p[2])) for p in points if int(p[0]) == code)
    if len({dt for dt, _ in pts}) < 3:
        raise FitError(f"TAC linearity: code {code} has fewer than three intervals")
    dt = np.array([p[0] for p in pts])
    v = np.array([p[1] for p in pts])
    slope, intercept = np.polyfit(dt, v, 1)
    if not slope > 0:
        raise FitError(f"TAC linearity: vtac does not rise with dt at code {code}")
    residual_mv = float(np.max(np.abs(v - intercept - slope * dt))) * 1e3
    return residual_mv, residual_mv / (slope * 1e3) / FULL_SCALE_NS * 100


def period_mod_t(periods_ns, t_ck_ns):
    """Each period's distance to the nearest multiple of T, in T. Near 0, a
    code lands its next sample at nearly the same phase of cktau."""
    if not t_ck_ns > 0:
        raise FitError("the clock period must be positive")
    out = []
    for p in periods_ns:
        m = float(p) / t_ck_ns
        out.append(abs(m - round(m)))
    return out


def sigma_ratio_iid(periods_ns, t_ck_ns, duty, jitter_ns=0.0, harmonics=4000):
    """sigma of N_Y/N_DCO over the Bernoulli limit for many samples, with the
    codes independent and uniform. The sampling phase walks on the circle of
    one clock period; harmonic m of cktau (duty p) has power
    sin^2(pi m p)/(pi m)^2 and the walk's step has characteristic value
    phi_m, so the variance grows by sum 2 |f_m|^2 Re((1 + phi_m)/(1 - phi_m))
    over p (1 - p)."""
    if not (0 < duty < 1 and t_ck_ns > 0 and len(periods_ns) > 0 and jitter_ns >= 0):
        raise FitError("sigma ratio: needs 0 < duty < 1, a clock period and periods")
    m = np.arange(1, harmonics + 1)[:, None]
    p = np.asarray(periods_ns, float)[None, :]
    phi = np.mean(np.exp(2j * np.pi * m * p / t_ck_ns), axis=1)
    phi *= np.exp(-2 * (np.pi * m[:, 0] * jitter_ns / t_ck_ns) ** 2)
    power = 2 * np.sin(np.pi * m[:, 0] * duty) ** 2 / (np.pi * m[:, 0]) ** 2
    # a harmonic that cktau does not hold can't add noise, even where phi_m = 1
    held = power > 1e-15
    if np.any(np.abs(1 - phi[held]) < 1e-12):
        return math.inf
    gain = np.real((1 + phi[held]) / (1 - phi[held]))
    variance = np.sum(power[held] * gain) + (duty * (1 - duty) - np.sum(power))
    return math.sqrt(variance / (duty * (1 - duty)))


LFSR_SEED = 0x0ACE1
LFSR_PERIOD = 2 ** 17 - 1
_lfsr_cache = {}


def lfsr_codes(count=LFSR_PERIOD, state=LFSR_SEED):
    """The oscillator's codes as the logic gives them: after each rising
    edge the 17-bit LFSR s' = {s[15:0], s[16] ^ s[13]} has taken four steps
    and the code is s[3:0]."""
    key = (count, state)
    if key not in _lfsr_cache:
        out = np.empty(count, np.int64)
        for i in range(count):
            for _ in range(4):
                state = ((state << 1) & 0x1FFFF) | (((state >> 16) ^ (state >> 13)) & 1)
            out[i] = state & 0xF
        _lfsr_cache[key] = out
    return _lfsr_cache[key]


def sigma_ratio_lfsr(periods_ns, t_ck_ns, duty, jitter_ns=0.0, nsamp=16384, runs=1024, seed=1):
    """sigma of N_Y/N_DCO over the Bernoulli limit with the logic's own codes.
    cktau is high for the first duty * T of each clock period. Each of `runs`
    conversions of nsamp samples starts at its own place in the LFSR's
    period, spread evenly, and at a uniform phase of cktau (the die's
    oscillator start-up within a clock period). A few dozen conversions in a
    row would not do: the codes repeat within eight conversions of 2^14."""
    if not (0 < duty < 1 and t_ck_ns > 0 and len(periods_ns) == 16 and jitter_ns >= 0
            and nsamp >= 16 and runs >= 2):
        raise FitError("sigma ratio: needs 0 < duty < 1, a clock period, 16 periods and runs")
    rng = np.random.default_rng(seed)
    steps = np.asarray(periods_ns, float)[np.tile(lfsr_codes(), 2 + nsamp // LFSR_PERIOD)]
    counts = np.empty(runs)
    for r in range(runs):
        first = r * LFSR_PERIOD // runs
        walk = steps[first:first + nsamp - 1] + jitter_ns * rng.standard_normal(nsamp - 1)
        phase = np.mod(rng.uniform(0, t_ck_ns) + np.concatenate(([0.0], np.cumsum(walk))), t_ck_ns)
        counts[r] = np.count_nonzero(phase < duty * t_ck_ns) / nsamp
    return float(np.std(counts, ddof=1) / math.sqrt(duty * (1 - duty) / nsamp))


def settle_tau(t, v, t_from, t_final, tolerance=1e-3):
    """First-order time constant of v settling after t_from: the time to come
    within `tolerance` of its value at t_final, over ln(step / tolerance)."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if not (t[0] <= t_from < t_final <= t[-1]):
        raise MeasureError("settling window outside the waveform")
    final = float(np.interp(t_final, t, v))
    start = float(np.interp(t_from, t, v))
    step = abs(start - final)
    if step <= tolerance:
        raise MeasureError(f"a step of {step * 1e3:.2f} mV is too small to time")
    m = (t >= t_from) & (t <= t_final)
    outside = np.nonzero(np.abs(v[m] - final) > tolerance)[0]
    t_in = t[m][outside[-1] + 1] if outside.size else t_from
    return (t_in - t_from) / math.log(step / tolerance)


def circular_mean(values, period):
    """Mean of values taken modulo period, in [0, period)."""
    a = 2 * math.pi * np.asarray(values, float) / period
    mean = math.atan2(float(np.mean(np.sin(a))), float(np.mean(np.cos(a))))
    return (mean / (2 * math.pi) * period) % period


def edge_delay(t, a, b, thr, t_from, t_to, period):
    """Delay of a's rising edges after b's, modulo the period, averaged over
    the rising edges of b in [t_from, t_to - period] (each with an edge of a
    within one period after it)."""
    ra = crossings(t, a, thr, rising=True)
    rb = crossings(t, b, thr, rising=True)
    rb = rb[(rb >= t_from) & (rb <= t_to - period)]
    if rb.size < 2:
        raise MeasureError(f"{rb.size} rising edges of line B's output in the window")
    delays = []
    for tb in rb:
        later = ra[ra >= tb]
        if later.size == 0 or later[0] - tb >= period * 1.05:
            raise MeasureError(f"no edge of line A's output within a period after {tb:.4g} s")
        delays.append(later[0] - tb)
    spread = np.ptp(np.mod(np.asarray(delays) - delays[0] + period / 2, period))
    if spread > 0.1 * period:
        raise MeasureError(f"edge delays spread over {spread * 1e9:.2f} ns in one read")
    return circular_mean(delays, period)


def unwrap_curve(vb, dab_mod, period, first_range=(-0.3, 0.7)):
    """D_A - D_B against vb from readings modulo the period. The lowest vb
    is placed in first_range (in periods); each next reading is taken as the
    smallest value not below the previous less 0.1 period, which holds while
    neighbouring points differ by less than 0.9 period."""
    order = np.argsort(vb)
    x = [float(vb[i]) for i in order]
    y = [float(dab_mod[i]) % period for i in order]
    lo, hi = first_range[0] * period, first_range[1] * period
    first = y[0]
    while first >= hi:
        first -= period
    while first < lo:
        first += period
    out = [first]
    for value in y[1:]:
        floor = out[-1] - 0.1 * period
        k = math.ceil((floor - value) / period)
        out.append(value + k * period)
    for a, b in zip(x, x[1:]):
        if b - a < 1e-3:
            raise FitError("two line points at the same vb")
    return x, out


def smooth_line(x, y, degree=3):
    """D_A - D_B at each level from a least-squares polynomial in vb, and
    the largest residual. Held levels scatter by 0.01-0.025 ns about a
    smooth curve (their 40 ns reads, the bias still settling at ss_cold),
    and 0.03 ns of D_A is 0.5 % FS of INL, so the model takes the fit."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if x.size < degree + 3 or x.size != y.size:
        raise FitError(f"the line fit needs {degree + 3} or more levels, has {x.size}")
    centre = x.mean()
    coef = np.polyfit(x - centre, y, degree)
    fitted = np.polyval(coef, x - centre)
    if np.any(np.diff(fitted) <= 0):
        raise FitError("the fitted line does not rise with vb")
    return [float(v) for v in fitted], float(np.max(np.abs(y - fitted)))


def droop_rates(holds):
    """Droop table from [(vtac_start_v, vtac_end_v, hold_us)]: the rate (V/us,
    positive when vtac falls) at each start level, sorted by level."""
    if len(holds) < 2:
        raise FitError("the droop table needs two holds")
    rows = []
    for v0, v1, span in holds:
        if not span > 0:
            raise FitError(f"hold of {span} us")
        rows.append((v0, (v0 - v1) / span))
    rows.sort()
    if rows[-1][0] - rows[0][0] < 0.05:
        raise FitError("the two holds sit at nearly the same vtac")
    return rows


def period_jitter(period_ns, noise_a_rms, current_a):
    """Period jitter estimate (ns rms) of a current-starved ring: the period
    goes as 1/I, so the current's noise over the band up to 1/(2P) moves it
    by P * sigma_I / I."""
    if not (period_ns > 0 and current_a > 0 and noise_a_rms >= 0):
        raise FitError("jitter needs a positive period and current")
    return period_ns * noise_a_rms / current_a


REQUIRED = ("corner", "vdd_v", "t_ck_ns", "tac_v0_v", "tac_unit_v_per_ns", "tac_k0",
            "tac_t_ped_ns", "tac_c_h_pf", "tac_timeout_ns", "buf_offset_v", "buf_settle_ns",
            "line_d_b_ns", "comb_offset_ns", "dco_jitter_ns", "dco_start_ns")
TABLES = {"droop": ("droop_vtac_v", "droop_rate_v_per_us"),
          "line": ("line_vb_v", "line_dab_ns"),
          "otrim": ("otrim_code", "otrim_shift_ns"),
          "dco": (None, "dco_period_ns")}
TAC_TABLE = ("tac_table_code", "tac_table_dt_ns", "tac_table_vtac_v")


def write_params(path, scalars, tables, source):
    """The model's parameter file: scalars, then each table as key[i] rows.
    tables["tac"], optional, holds (code, dt_ns, vtac_v) points."""
    missing = [k for k in REQUIRED if k not in scalars]
    if missing:
        raise FitError(f"parameters missing: {', '.join(missing)}")
    lines = [f"# daprsa model parameters at corner {scalars['corner']}, written by {source}"]
    for key in REQUIRED:
        value = scalars[key]
        lines.append(f"{key} {value}" if isinstance(value, str) else f"{key} {value:.6g}")
    for name, (xkey, ykey) in TABLES.items():
        rows = tables.get(name)
        if not rows:
            raise FitError(f"table {name} is empty")
        for i, row in enumerate(rows):
            if xkey is not None:
                lines.append(f"{xkey}[{i}] {row[0]:.6g}")
                lines.append(f"{ykey}[{i}] {row[1]:.6g}")
            else:
                lines.append(f"{ykey}[{i}] {row:.6g}")
    if tables.get("tac") is not None:
        codes, dts, vtacs = tac_table(tables["tac"])
        for i, (code, dt, vtac) in enumerate(zip(codes, dts, vtacs)):
            lines.append(f"{TAC_TABLE[0]}[{i}] {code}")
            lines.append(f"{TAC_TABLE[1]}[{i}] {dt:.6g}")
            lines.append(f"{TAC_TABLE[2]}[{i}] {vtac:.7g}")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
