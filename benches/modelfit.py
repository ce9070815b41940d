"""The real-number model's parameters from block runs: fits and the parameter file."""

import math

import numpy as np

from trimsearch import SearchError, VbFit
from waveform import MeasureError, crossings

OTRIM_MID = 16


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


def write_params(path, scalars, tables, source):
    """The model's parameter file: scalars, then each table as key[i] rows."""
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
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
