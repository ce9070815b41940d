#!/usr/bin/env python3
"""model: block runs at this corner, the real-number model's parameters, its tester sequence and its agreement with the chain."""

import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
ROOT = os.path.dirname(HERE)

import chain  # noqa: E402
import modelfit  # noqa: E402
from chain import OTRIM_MID, T_CK, Level, Request, driver, env, run, supplies  # noqa: E402
from modelfit import FitError  # noqa: E402
from waveform import MeasureError, crossings, read_wrdata  # noqa: E402

TESTER = os.path.join(ROOT, "build", "model", "Vtester")
OSC_DECK = os.path.join(HERE, "osc.sp")

# TAC and buffer: vtac and vb held after each conversion (code, dt_ns); the
# table then takes nine intervals at every other code within the tester's
# +-4 code walk from the first trim, the model being straight in code
# between them
TAC_POINTS = [(0, 5.0), (0, 45.0), (31, 5.0), (31, 30.0), (16, 10.0), (16, 40.0)]
TABLE_DT = tuple(2.0 + 6.0 * k for k in range(9))
TABLE_CODES = (-4, -2, 0, 2, 4)

# Calibration: each of the nine points the mean of CAL_K conversions of
# 2^14. Over ten seeds at the typical file the worst INL was 0.39 / 0.27 /
# 0.18 % FS at K = 8 / 16 / 32; at ss_cold K = 16 left one seed at 0.44 %
# FS (the others 0.13-0.27), so K is 32, at 78 ms of test time a die.
CAL_K = 32

# The line pair in the chain's own deck with vb held from a source, at nine
# levels from the vb of 2 ns at gain code 0 up to VB_TOP (at typical line A
# starts to drop clock pulses near 0.7 V, past the 0.58 V that the trimmed
# gain reaches at 50 ns). The offset trim's ends are read at the level
# nearest 25 ns at gain code 0, each in a deck of its own.
LINE_LEVELS = 9
OTRIM_ENDS = (0, 31)
# at ss_cold a mid level reads 0.025 ns low 120 ns after the clock's start
# and within 0.005 ns of its 400 ns value from 160 ns
LINE_SETTLE = 160e-9
VB_TOP = 0.64
LINE_PROBES = ("cktau", "vb", "cka", "ckb", "ck_b")

# Hold droop: 2 and 50 ns at gain code 16, each held HOLD_US
HOLD_US = 100.0
HOLD_CODE = 16

# The oscillator's unit nfet (w=2 l=2 behind its RC gate filter): current
# noise integrated up to 1/(2 T_MIN), T_MIN = 6 ns
NOISE_FMAX = 1 / (2 * 6e-9)

# TAC time-out from START, and C_H as drawn (cells/tac.spice)
TAC_TIMEOUT_NS = 86.0
TAC_C_H_PF = 1.8

# Agreement with the chain at the tester's codes, at five intervals, or
# with DAPRSA_INL_CHAIN=1 (make inl-chain) at the 17 INL intervals, which
# also give the chain's own INL. The 26 ns conversion reads once more with
# the oscillator running and the sampler clocked.
AGREE_DT = (2.0, 14.0, 26.0, 38.0, 50.0)
INL_DT = tuple(2.0 + 3.0 * k for k in range(17))
CAL_DT = INL_DT[::2]
OSC_DT, OSC_CODE = 26.0, 8
FULL_SCALE_NS = 48.0
TESTER_SEEDS = tuple(range(1, 11))

# Chain decks side by side. Signoff counts this bench as one of its eight
# runs at once, so every deck more oversubscribes the cores: six a run put
# eighteen ngspice processes beside the convert, flags and events decks.
CHAIN_JOBS = 3

TESTER_FIGURES = ("otrim_code", "trim_code", "pred_code", "taut_50ns", "taut_50ns_expected",
                  "taut_2ns_expected", "cal_c0_ns", "cal_c1_ns", "cal_c2_ns", "cal_c3_ns",
                  "cal_residual_pct", "inl_pct", "inl_signed_worst_pct", "sigma_t", "mean_t",
                  "sigma_bernoulli_t", "sigma_runs", "conv_us", "case_lowcode_code",
                  "case_lowcode_best", "case_lowcode_ok", "case_offset_pos_otrim",
                  "case_offset_pos_ok", "case_offset_neg_otrim", "case_offset_neg_ok",
                  "cases_ok")
INL_FIGURES = ("trim_code", "otrim_code", "inl_pct", "inl_signed_worst_pct", "inl_between_pct",
               "cal_k", "test_ms")


# ---------------------------------------------------------------- decks ---

# The TAC deck: the bias, TAC, buffer and line A's input alone, its clock
# held, so a 1 ns step follows the conversions. After a 30 ns conversion
# at gain code 31 vb is still 3.7 mV low 80 ns after STOP and 0.4 mV low
# at 110 ns (buffer slewing, tt), so each conversion is read from 120 ns.
T_START = 40e-9
T_SETTLE = 120e-9
T_RETRIM = 60e-9
T_READ = 40e-9
TAC_STEP = 1e-9
RELTOL = chain.RELTOL


def schedule(conversions, settle=None):
    """Times of successive conversions [(gain, dt_ns, otrims)]: for each,
    (t0, t_stop, [(t_switch, t_read_from, t_read_to) for each offset code])."""
    settle = T_SETTLE if settle is None else settle
    marks, t0 = [], 0.0
    for _, dt, otrims in conversions:
        t_stop = t0 + T_START + dt * 1e-9
        t_switch, wait, reads = t0 + 2e-9, t_stop + settle - t0 - 2e-9, []
        for _ in otrims:
            t_from = t_switch + wait
            reads.append((t_switch, t_from, t_from + T_READ))
            t_switch, wait = t_from + T_READ, T_RETRIM
        marks.append((t0, t_stop, reads))
        t0 = reads[-1][2]
    return marks, t0


def stimulus(conversions, vdd, settle=None):
    """arm, START, STOP, gain and offset trim drivers for the conversions."""
    marks, t_end = schedule(conversions, settle)
    arm, start, stop = [(0.0, 0)], [(0.0, 0)], [(0.0, 0)]
    gain = [[(0.0, (conversions[0][0] >> b) & 1)] for b in range(5)]
    offset = [[(0.0, (conversions[0][2][0] >> b) & 1)] for b in range(5)]
    for (code, dt, otrims), (t0, t_stop, reads) in zip(conversions, marks):
        for b in range(5):
            gain[b].append((t0 + 2e-9, (code >> b) & 1))
            for otrim, (t_switch, _, _) in zip(otrims, reads):
                offset[b].append((t_switch, (otrim >> b) & 1))
        arm += [(t0 + 8e-9, 1), (t0 + 28e-9, 0)]
        start += [(t0 + T_START, 1), (t0 + T_START + 10e-9, 0)]
        stop += [(t_stop, 1), (t_stop + 10e-9, 0)]
    text = driver("arm", arm, vdd) + driver("start", start, vdd) + driver("stop", stop, vdd)
    for b in range(5):
        text += driver(f"trim{b}", gain[b], vdd) + driver(f"otrim{b}", offset[b], vdd)
    return text, marks, t_end


def deck_tac(header, netlist, vdd, points, probes=("vb",),
             title="model: TAC and buffer, vtac and vb against code and interval"):
    """Bias, TAC and buffer with line A's input as the buffer's load (its
    clock idle): the probes at each conversion of points, read after it
    settles."""
    conversions = [(c, d, (OTRIM_MID,)) for c, d in points]
    stim, marks, t_end = stimulus(conversions, vdd)
    saved = " ".join(f"v({p})" for p in probes)
    return f"""{title}
.include {header}
.include {netlist}
.option klu reltol={RELTOL}
{supplies(vdd)}xcref vref 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
{stim}
vck_s ck_s 0 {vdd}
xdck_a ck_s 0 0 vccd vccd ck_a sky130_fd_sc_hd__inv_2
xbias iref vbn vbp vbpc vdda 0 bias
xtac start stop arm trim0 trim1 trim2 trim3 trim4 vref vb vbp vbpc vtac vdda 0 tac
xbuf vtac vb vbn vdda 0 buffer
xla ck_a cka vb vref vbn otrim0 otrim1 otrim2 otrim3 otrim4 vdda 0 vcdl
.tran {TAC_STEP:.4e} {t_end:.4e} 0 {TAC_STEP:.4e}
.control
set num_threads=1
save {saved}
run
wrdata tac_wave.txt {saved}
.endc
.end
""", conversions, marks


def read_tac(path, conversions, marks):
    t, (vtac, vb) = read_wrdata(path, 2)
    points, taus = [], []
    for (code, dt, _), (_, t_stop, reads) in zip(conversions, marks):
        _, t_from, t_to = reads[0]
        window = (t >= t_from) & (t <= t_to)
        if not window.any():
            raise MeasureError(f"no TAC samples at gain {code}, {dt} ns")
        points.append((code, dt, float(vtac[window].mean()), float(vb[window].mean())))
        taus.append(modelfit.settle_tau(t, vb, t_stop + 20e-9, t_from) * 1e9)
    return points, float(np.median(taus))


def deck_hold(header, netlist, vdd):
    """Bias, TAC, buffer and line A's input: 2 and 50 ns at code 16, each held."""
    hold = HOLD_US * 1e-6
    t1 = 40e-9
    t2 = t1 + 2e-9 + 1e-6 + hold + 2e-6
    arm = [(0.0, 0), (8e-9, 1), (28e-9, 0), (t2 - 1e-6, 1), (t2 - 0.8e-6, 0)]
    start = [(0.0, 0), (t1, 1), (t1 + 10e-9, 0), (t2, 1), (t2 + 10e-9, 0)]
    stop = [(0.0, 0), (t1 + 2e-9, 1), (t1 + 12e-9, 0), (t2 + 50e-9, 1), (t2 + 60e-9, 0)]
    reads = [(t1 + 2e-9 + 1e-6, t1 + 2e-9 + 1e-6 + hold),
             (t2 + 50e-9 + 1e-6, t2 + 50e-9 + 1e-6 + hold)]
    stim = driver("arm", arm, vdd) + driver("start", start, vdd) + driver("stop", stop, vdd)
    for b in range(5):
        stim += driver(f"trim{b}", [(0.0, (HOLD_CODE >> b) & 1)], vdd)
    t_end = reads[1][1] + 1e-7
    return f"""model: hold droop at two levels
.include {header}
.include {netlist}
{supplies(vdd)}xcref vref 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
{stim}
xdck_a 0 0 0 vccd vccd ck_a sky130_fd_sc_hd__inv_2
xbias iref vbn vbp vbpc vdda 0 bias
xtac start stop arm trim0 trim1 trim2 trim3 trim4 vref vb vbp vbpc vtac vdda 0 tac
xbuf vtac vb vbn vdda 0 buffer
xla ck_a cka vb vref vbn 0 0 0 0 vdda vdda 0 vcdl
.tran 1n {t_end:.4e} 0 100n
.control
set num_threads=1
save v(vtac)
run
meas tran va0 find v(vtac) at={reads[0][0]:.6e}
meas tran va1 find v(vtac) at={reads[0][1]:.6e}
meas tran vc0 find v(vtac) at={reads[1][0]:.6e}
meas tran vc1 find v(vtac) at={reads[1][1]:.6e}
echo "hold_a = $&va0 $&va1"
echo "hold_c = $&vc0 $&vc1"
.endc
.end
"""


def read_hold(log):
    holds = []
    for name in ("hold_a", "hold_c"):
        m = re.findall(rf"^{name} = (\S+) (\S+)\s*$", log, re.M)
        if len(m) != 1:
            raise MeasureError(f"hold deck: {len(m)} lines of {name}")
        v0, v1 = (float(x) for x in m[0])
        holds.append((v0, v1, HOLD_US))
    return holds


def deck_osc(header, netlist, vdd):
    """The osc bench's own deck, models and cells included here."""
    text = open(OSC_DECK).read().replace("{vdd}", f"{vdd}")
    title, rest = text.split("\n", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n{rest}"


def read_osc(log):
    values = {}
    for name in ["found", "start_ns"] + [f"p{k}_ns" for k in range(16)]:
        m = re.findall(rf"^{name} = (\S+)\s*$", log, re.M)
        if len(m) != 1:
            raise MeasureError(f"osc deck: {len(m)} lines of {name}")
        values[name] = float(m[0])
    if values["found"] != 1:
        raise MeasureError("osc deck: a measure did not find its edges")
    return [values[f"p{k}_ns"] for k in range(16)], values["start_ns"]


def deck_noise(header, netlist, vdd):
    """Current noise of the oscillator's unit nfet at its bias, drain at 0.5 V."""
    return f"""model: oscillator unit current noise
.include {header}
.include {netlist}
vdd vdda 0 {vdd}
iref vdda iref dc 10u ac 1
xbias iref vbn vbp vbpc vdda 0 bias
xrg vbn gn 0 sky130_fd_pr__res_high_po w=0.35 l=100
xcg gn 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* the drain held at 0.5 V, about x's level mid-ramp; a 1 Ohm
* transimpedance turns the unit's drain current noise into v(out)
vdr dr 0 0.5
vsense dr dn 0
xmn dn gn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
hsense out 0 vsense 1
.control
set num_threads=1
op
let idc = i(vsense)
echo "unit_current_a = $&idc"
noise v(out) iref dec 20 1k {NOISE_FMAX:.4e}
setplot noise2
let total = onoise_total
echo "unit_noise_a = $&total"
.endc
.end
"""


def read_noise(log):
    values = {}
    for name in ("unit_current_a", "unit_noise_a"):
        m = re.findall(rf"^{name} = (\S+)\s*$", log, re.M)
        if len(m) != 1:
            raise MeasureError(f"noise deck: {len(m)} lines of {name}")
        values[name] = abs(float(m[0]))
    return values["unit_current_a"], values["unit_noise_a"]


def log_of(workdir, name):
    return open(os.path.join(workdir, name, f"{name}.log")).read()


# ------------------------------------------------------------ line runs ---

def vtac_at(tac, code, dt):
    return tac["tac_v0_v"] + tac["tac_unit_v_per_ns"] * (tac["tac_k0"] + code) * (dt + tac["tac_t_ped_ns"])


def line_levels(tac):
    """vb held from a source at each level, evenly spaced from the vb of 2 ns
    at gain code 0 up to VB_TOP; the level nearest 25 ns at gain code 0 is
    held again at each end of the offset trim."""
    low = vtac_at(tac, 0, 2.0)
    top = min(VB_TOP, vtac_at(tac, 31, 50.0))
    if not top > low + 0.1:
        raise FitError(f"the TAC spans only {low:.3f}-{top:.3f} V")
    levels = [round(float(v), 4) for v in np.linspace(low, top, LINE_LEVELS)]
    anchor = int(np.argmin([abs(v - vtac_at(tac, 0, 25.0)) for v in levels]))
    wanted = [Level(v, settle=LINE_SETTLE) for v in levels]
    wanted += [Level(levels[anchor], o, settle=LINE_SETTLE) for o in OTRIM_ENDS]
    return wanted


def read_line(workdir, level, vdd):
    """(vb, D_A - D_B mod T, duty, otrim, vb level) of one held level, and
    line B's delay from the first clock edge into it."""
    path = os.path.join(workdir, "chain_wave.txt")
    t, (cktau, vb, cka, ckb, ck_b) = read_wrdata(path, 5)
    half = vdd / 2
    reading = chain.read_level(path, level, vdd, LINE_PROBES)
    t_from, t_to = reading.window
    dab = modelfit.edge_delay(t, cka, ckb, half, t_from, t_to, T_CK)
    duty = reading.taut if reading.missing == 0 else None
    first_in = crossings(t, ck_b, half, rising=True)
    first_out = crossings(t, ckb, half, rising=True)
    if first_in.size == 0 or first_out.size == 0:
        raise MeasureError("no clock edge into or out of line B")
    return [(reading.vb, dab, duty, level.otrim, level.vb)], first_out[0] - first_in[0]


def line_params(reads, d_b_values):
    """Line table, offset trim table, combiner offset and line B's delay."""
    mid = [r for r in reads if r[3] == OTRIM_MID]
    vb = np.array([r[0] for r in mid])
    dab = np.array([r[1] for r in mid])
    x, y = modelfit.unwrap_curve(vb, dab, T_CK)
    if any(b <= a for a, b in zip(y, y[1:])):
        raise FitError("D_A - D_B does not rise with vb")
    fitted, residual = modelfit.smooth_line(x, [d * 1e9 for d in y])
    line = list(zip(x, fitted))

    # offset trim: the reads at other codes against mid-code, same conversion
    shifts = {OTRIM_MID: 0.0}
    for r in reads:
        if r[3] != OTRIM_MID:
            base = [m for m in mid if m[4] == r[4]]
            if len(base) != 1:
                raise FitError(f"no mid-code read beside otrim {r[3]}")
            delta = (r[1] - base[0][1] + T_CK / 2) % T_CK - T_CK / 2
            shifts[r[3]] = delta * 1e9
    otrim = sorted(shifts.items())
    if any(b[1] <= a[1] for a, b in zip(otrim, otrim[1:])):
        raise FitError("tau does not rise with the offset code")

    # combiner: cktau's high time less the edge delay, where neither wraps
    extra = [r[2] * T_CK - r[1] for r in reads
             if r[2] is not None and 0.15 * T_CK < r[1] < 0.85 * T_CK]
    if not extra:
        raise FitError("no read gives the combiner's offset")
    d_b = float(np.median(d_b_values))
    if not 5e-9 < d_b < 80e-9:
        raise FitError(f"line B's delay {d_b * 1e9:.1f} ns is not plausible")
    return line, otrim, float(np.mean(extra)) * 1e9, d_b * 1e9, residual


def interp_line(line, v):
    x = [a for a, _ in line]
    y = [b for _, b in line]
    if v <= x[0]:
        return y[0] + (y[1] - y[0]) / (x[1] - x[0]) * (v - x[0])
    if v >= x[-1]:
        return y[-1] + (y[-1] - y[-2]) / (x[-1] - x[-2]) * (v - x[-1])
    return float(np.interp(v, x, y))


# ------------------------------------------------------------- the INL ---

def chain_inl(dts, duties, cal_dts=CAL_DT):
    """INL of the chain's own duty: a least-squares cubic dt(x) through the
    calibration intervals, then (dt_estimate - dt) / 48 ns at every
    interval, in % FS. Returns (worst magnitude, signed worst, errors)."""
    dts = [float(d) for d in dts]
    if len(dts) != len(duties) or len(set(dts)) != len(dts):
        raise MeasureError("the INL needs one duty for each interval")
    x = np.asarray(duties, float)
    if not np.all(np.isfinite(x)):
        raise MeasureError("a duty is missing")
    if np.any(np.diff(x[np.argsort(dts)]) <= 0):
        raise MeasureError("the duty does not rise with the interval")
    index = {d: i for i, d in enumerate(dts)}
    missing = [d for d in cal_dts if float(d) not in index]
    if missing:
        raise MeasureError(f"no reading at calibration intervals {missing}")
    xc = np.array([x[index[float(d)]] for d in cal_dts])
    centre, half = 0.5 * (xc.max() + xc.min()), 0.5 * (xc.max() - xc.min())
    coef = np.polyfit((xc - centre) / half, np.asarray(cal_dts, float), 3)
    errors = (np.polyval(coef, (x - centre) / half) - np.asarray(dts)) / FULL_SCALE_NS * 100
    worst = int(np.argmax(np.abs(errors)))
    return float(abs(errors[worst])), float(errors[worst]), [float(e) for e in errors]


# -------------------------------------------------------------- tester ----

def tester(workdir, params, *args):
    """Run the model's tester and return its name = number figures."""
    if not os.access(TESTER, os.X_OK):
        raise SystemExit(f"model: {TESTER} is missing (run make -C model)")
    p = subprocess.run([TESTER, f"+params={params}", *args], cwd=workdir,
                       capture_output=True, text=True)
    tag = "_".join(a.strip("+").replace("=", "") for a in args) or "tester"
    with open(os.path.join(workdir, f"tester_{tag}.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    if p.returncode != 0:
        raise SystemExit(f"model: the tester failed ({p.returncode}), see tester_{tag}.log")
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", p.stdout, re.M):
        try:
            figures[name] = float(value)
        except ValueError as exc:
            raise SystemExit(f"model: tester printed {name} = {value!r}") from exc
    return figures


def need(figures, names, what):
    missing = [n for n in names if n not in figures]
    if missing:
        raise SystemExit(f"model: the {what} did not print {', '.join(missing)}")


def tac_runs(header, netlist, vdd, work, name, points):
    """The TAC-and-buffer deck at points; (code, dt, vtac, vb) each, and
    the buffer's settling time constant."""
    text, conversions, marks = deck_tac(header, netlist, vdd, points, ("vtac", "vb"))
    run(text, os.path.join(work, name), name)
    return read_tac(os.path.join(work, name, "tac_wave.txt"), conversions, marks)


def main():
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    work = env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    intervals = INL_DT if os.environ.get("DAPRSA_INL_CHAIN") == "1" else AGREE_DT
    if not os.access(TESTER, os.X_OK):
        raise SystemExit(f"model: {TESTER} is missing (run make -C model)")
    t_wall = time.time()

    # block runs: the TAC deck first, for the line conversions' vb levels
    with ThreadPoolExecutor(4) as pool:
        jobs = [pool.submit(run, deck_hold(header, netlist, vdd), os.path.join(work, "hold"), "hold"),
                pool.submit(run, deck_osc(header, netlist, vdd), os.path.join(work, "osc"), "osc"),
                pool.submit(run, deck_noise(header, netlist, vdd), os.path.join(work, "noise"), "noise")]
        tac_points, buf_tau = tac_runs(header, netlist, vdd, work, "tac", TAC_POINTS)
        tac = modelfit.tac_params(tac_points)
        levels = line_levels(tac)
        chain.levels(header, netlist, vdd, work, "line", levels, LINE_PROBES, jobs=CHAIN_JOBS)
        for job in jobs:
            job.result()
    line_reads = [read_line(os.path.join(work, f"line{i}"), level, vdd)
                  for i, level in enumerate(levels)]

    droop = modelfit.droop_rates(read_hold(log_of(work, "hold")))
    periods, start = read_osc(log_of(work, "osc"))
    current, noise = read_noise(log_of(work, "noise"))
    jitter = modelfit.period_jitter(float(np.mean(periods)), noise, current)
    reads = [r for deck_reads, _ in line_reads for r in deck_reads]
    line, otrim, comb, d_b, line_residual = line_params(reads, [d for _, d in line_reads])

    scalars = dict(tac)
    scalars.update({"corner": corner, "vdd_v": vdd, "t_ck_ns": T_CK * 1e9,
                    "tac_c_h_pf": TAC_C_H_PF, "tac_timeout_ns": TAC_TIMEOUT_NS,
                    "buf_settle_ns": buf_tau, "line_d_b_ns": d_b, "comb_offset_ns": comb,
                    "dco_jitter_ns": jitter, "dco_start_ns": start})
    tables = {"droop": droop, "line": line, "otrim": otrim, "dco": periods}

    # the first trim on the straight TAC law, then the TAC's table at its
    # code and neighbours, one deck a code
    first_params = os.path.join(work, "params_first.txt")
    modelfit.write_params(first_params, scalars, tables, "benches/model.py")
    first = tester(work, first_params, "+mode=trim")
    need(first, ["trim_code"], "first trim")
    codes = sorted({min(max(int(first["trim_code"]) + k, 0), 31) for k in TABLE_CODES})
    with ThreadPoolExecutor(len(codes)) as pool:
        table_runs = list(pool.map(
            lambda c: tac_runs(header, netlist, vdd, work, f"tac{c}", [(c, d) for d in TABLE_DT]),
            codes))
    table_points = [p for points, _ in table_runs for p in points]
    tables["tac"] = [(c, d, vt) for c, d, vt, _ in tac_points + table_points]
    params = os.path.join(work, "params.txt")
    modelfit.write_params(params, scalars, tables, "benches/model.py")

    # the tester sequence on the model, and the calibration over ten seeds
    with ThreadPoolExecutor(4) as pool:
        full_job = pool.submit(tester, work, params, f"+cal_k={CAL_K}")
        inl_runs = list(pool.map(lambda k: tester(work, params, "+mode=inl", f"+seed={k}",
                                                  f"+cal_k={CAL_K}"), TESTER_SEEDS))
        figures = full_job.result()
    need(figures, TESTER_FIGURES, "tester")
    for k, result in zip(TESTER_SEEDS, inl_runs):
        need(result, INL_FIGURES, f"tester's inl mode at seed {k}")
    code, ocode = int(figures["trim_code"]), int(figures["otrim_code"])
    residual_code = min(codes, key=lambda c: abs(c - code))
    residual_mv, residual_pct = modelfit.tac_linearity(tables["tac"], residual_code)
    model_read = tester(work, params, "+mode=read", f"+trim={code}", f"+otrim={ocode}",
                        f"+nread={len(intervals)}")
    need(model_read, [f"read_taut_{i}" for i in range(len(intervals))], "model read")

    # the same codes on the chain, one conversion an interval
    agree_requests = [Request(code, dt, (ocode,), OSC_CODE if dt == OSC_DT else None)
                      for dt in intervals]
    chain_reads = chain.readings(header, netlist, vdd, work, "agree", agree_requests,
                                 jobs=CHAIN_JOBS)
    duty, osc_shift = {}, None
    for request, conversion in zip(agree_requests, chain_reads):
        for reading in conversion:
            if not reading.clean:
                raise MeasureError(f"cktau wrapped or lost edges at {request.dt} ns "
                                   f"(gain {code}, otrim {ocode}): {reading.taut}")
            if reading.osc:
                osc_shift = reading.taut - conversion[0].taut
        duty[request.dt] = conversion[0].taut
    if osc_shift is None:
        raise MeasureError("no reading with the oscillator running")
    diffs = [model_read[f"read_taut_{i}"] - duty[dt] for i, dt in enumerate(intervals)]

    # block figures: line gain and curvature (R1, R5)
    v_lo, v_hi = line[0][0], line[-1][0]
    k_dl = (line[-1][1] - line[0][1]) / (v_hi - v_lo)
    v_top = min(0.7, v_hi)
    curvature = (d_b + interp_line(line, v_top)) / (d_b + interp_line(line, 0.2))
    inl_worst = max(inl_runs, key=lambda r: r["inl_pct"])
    distance_to_t = modelfit.period_mod_t(periods, T_CK * 1e9)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, value in tac.items():
        print(f"{name} = {value:.5g}")
    print(f"tac_residual_mv = {residual_mv:.3f}")
    print(f"tac_residual_pct = {residual_pct:.4f}")
    print(f"tac_residual_code = {residual_code}")
    print(f"buf_settle_ns = {buf_tau:.3g}")
    for i, (v, rate) in enumerate(droop):
        print(f"droop{i}_vtac_v = {v:.4f}")
        print(f"droop{i}_uv_per_us = {rate * 1e6:.4g}")
    for i, (v, d) in enumerate(line):
        print(f"line{i}_vb_v = {v:.4f}")
        print(f"line{i}_dab_ns = {d:.4f}")
    for c, shift in otrim:
        print(f"otrim{c}_shift_ns = {shift:.4f}")
    print(f"line_fit_residual_ns = {line_residual:.4f}")
    print(f"comb_offset_ns = {comb:.4f}")
    print(f"line_d_b_ns = {d_b:.3f}")
    print(f"k_dl_ns_per_v = {k_dl:.3f}")
    print(f"curvature_ratio = {curvature:.4f}")
    print(f"curvature_vb_v = {v_top:.3f}")
    for k, (p, m) in enumerate(zip(periods, distance_to_t)):
        print(f"dco{k}_ns = {p:.3f}")
        print(f"dco{k}_mod_t = {m:.3f}")
    print(f"dco_jitter_ns = {jitter:.3g}")
    print(f"dco_start_ns = {start:.2f}")
    print(f"first_trim_code = {int(first['trim_code'])}")
    for name in TESTER_FIGURES:
        print(f"tester_{name} = {figures[name]:.6g}")
    for name in ("sigma_ratio",):
        if name in figures:
            print(f"{name} = {figures[name]:.4f}")
    print(f"sigma_t = {figures['sigma_t']:.6f}")
    for k, result in zip(TESTER_SEEDS, inl_runs):
        print(f"inl_seed{k}_pct = {result['inl_pct']:.4f}")
    print(f"inl_pct = {inl_worst['inl_pct']:.5f}")
    print(f"inl_signed_worst_pct = {inl_worst['inl_signed_worst_pct']:.5f}")
    print(f"inl_between_pct = {max(r['inl_between_pct'] for r in inl_runs):.5f}")
    print(f"cal_k = {inl_worst['cal_k']:.0f}")
    print(f"test_ms = {max(r['test_ms'] for r in inl_runs):.3f}")
    print(f"trim_code = {code}")
    print(f"otrim_code = {ocode}")
    for i, dt in enumerate(intervals):
        print(f"agree_model_{dt:g}ns = {model_read[f'read_taut_{i}']:.4f}")
        print(f"agree_chain_{dt:g}ns = {duty[dt]:.4f}")
    print(f"agree = {max(abs(d) for d in diffs):.4f}")
    print(f"agree_signed_worst = {max(diffs, key=abs):.4f}")
    print(f"agree_intervals = {len(intervals)}")
    print(f"osc_shift_t = {osc_shift:.4f}")
    if len(intervals) == len(INL_DT):
        worst, signed, _ = chain_inl(intervals, [duty[dt] for dt in intervals])
        print(f"inl_chain_pct = {worst:.4f}")
        print(f"inl_chain_signed_pct = {signed:.4f}")
    print(f"held_levels = {len(levels)}")
    print(f"chain_conversions = {len(agree_requests)}")
    print(f"wall_s = {time.time() - t_wall:.0f}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, FitError) as exc:
        raise SystemExit(f"model: {exc}")
