#!/usr/bin/env python3
"""transfer: the two-pass offset and gain trim and tau/T at 2 and 50 ns, on the whole chain."""

import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import chain  # noqa: E402
from chain import OTRIM_MID, RELTOL, Request, driver, env, run, supplies  # noqa: E402
from trimsearch import (NCODES, TARGET, SearchError, VbFit, offset_code,  # noqa: E402
                        sar_search)
from waveform import MeasureError, read_wrdata  # noqa: E402

# First pass: the offset read at gain code 0 and 25 ns (tau/T near 0.3,
# clear of both wraps for a die offset of +-0.22 T), with the same
# conversion at offset code 31 beside it for the step. A retrim of 15 codes
# inside one conversion would wait longer than a new conversion settles.
# Then a high point at gain code 31, its interval chosen on the TAC deck's
# fit for vb 0.22 V above the offset read (about vb at 50 ns after trim),
# read at the first offset code because the offset trim's step is not
# constant over its range. One mismatch sample lost cktau's edges there
# (tau/T crept past 0.87 and stuck high), so a high point that is not clean
# is read again 0.18 V above.
OFFSET_DT = 25.0
OFFSET_TARGET = 0.30
STEP_CODE = 31
HIGH_CODE, HIGH_RISES = 31, (0.22, 0.18)

# Second pass: the 25 ns read at gain code 0 also holds the TAC gain's
# share of tau/T, so a die with a strong TAC trims to a low gain code and
# loses its low end. The offset is set again on the prediction so that the
# gain code found reads 0.30 at 14 ns: a straight transfer through that
# point and 0.85 at 50 ns reads 0.117 at 2 ns, a convex one more. Then the
# gain code is moved within GAIN_WALK codes on the corrected prediction.
# The prediction carries this die's own TAC gain from the TAC deck, so the
# pass needs no chain conversion of its own; each one costs about four CPU
# minutes, and so does a reading of the neighbouring gain code, which is
# left out for the same reason.
RETRIM_DT = 14.0
GAIN_WALK = 4

# Conversions side by side in each round. Signoff already runs eight
# transfer runs at once, and more ngspice runs than about twelve on eight
# cores slow each other down more than they gain, so CI runs them in turn.
JOBS = int(os.environ.get("TRANSFER_JOBS", "1"))

# The TAC deck: vb(code, dt) from four conversions, no clocked lines.
TAC_RUN = [(0, 5.0), (0, 45.0), (31, 5.0), (31, 30.0)]
TAC_STEP = 1e-9
TAC_START = 40e-9
TAC_SETTLE = 180e-9
TAC_READ = 40e-9


# ------------------------------------------------------------- TAC deck ---

def schedule(conversions):
    """(t0, t_stop, [(t_switch, t_read_from, t_read_to)]) of successive
    conversions [(gain, dt_ns, (otrim,))], and the end time."""
    marks, t0 = [], 0.0
    for _, dt, _ in conversions:
        t_stop = t0 + TAC_START + dt * 1e-9
        t_from = t_stop + TAC_SETTLE
        reads = [(t0 + 2e-9, t_from, t_from + TAC_READ)]
        marks.append((t0, t_stop, reads))
        t0 = t_from + TAC_READ
    return marks, t0


def stimulus(conversions, vdd):
    """arm, START, STOP, gain and offset trim drivers for the conversions."""
    marks, t_end = schedule(conversions)
    arm, start, stop = [(0.0, 0)], [(0.0, 0)], [(0.0, 0)]
    gain = [[(0.0, (conversions[0][0] >> b) & 1)] for b in range(5)]
    offset = [[(0.0, (conversions[0][2][0] >> b) & 1)] for b in range(5)]
    for (code, dt, (otrim,)), (t0, t_stop, reads) in zip(conversions, marks):
        for b in range(5):
            gain[b].append((t0 + 2e-9, (code >> b) & 1))
            offset[b].append((reads[0][0], (otrim >> b) & 1))
        arm += [(t0 + 8e-9, 1), (t0 + 28e-9, 0)]
        start += [(t0 + TAC_START, 1), (t0 + TAC_START + 10e-9, 0)]
        stop += [(t_stop, 1), (t_stop + 10e-9, 0)]
    text = driver("arm", arm, vdd) + driver("start", start, vdd) + driver("stop", stop, vdd)
    for b in range(5):
        text += driver(f"trim{b}", gain[b], vdd) + driver(f"otrim{b}", offset[b], vdd)
    return text, marks, t_end


def deck_tac(header, netlist, vdd, points=TAC_RUN, probes=("vb",),
             title="transfer: TAC and buffer, vb against code and interval"):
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


def read_tac(workdir, conversions, marks):
    t, (vb,) = read_wrdata(os.path.join(workdir, "tac_wave.txt"), 1)
    points = []
    for (code, dt, _), (_, _, reads) in zip(conversions, marks):
        _, t_from, t_to = reads[0]
        window = (t >= t_from) & (t <= t_to)
        if not window.any():
            raise MeasureError(f"no vb samples at gain {code}, {dt} ns")
        points.append((code, dt, float(vb[window].mean())))
    return points


# --------------------------------------------------------------- search ---

def check(readings, what):
    for r in readings:
        if not r.clean:
            raise SearchError(f"{what}: cktau wrapped or lost edges at gain {r.code}, {r.dt} ns, "
                              f"otrim {r.otrim} (tau/T {r.taut}, {r.missing} missing edges)")


def choose_offset(base, top):
    """First-pass offset code and tau/T's rise per offset code from the
    offset read at mid-code and the step read at STEP_CODE."""
    check([base, top], "offset read")
    step = (top.taut - base.taut) / (top.otrim - base.otrim)
    if step <= 0:
        raise SearchError(f"tau/T does not rise with the offset code (step {step:.4f} T)")
    return offset_code(base.taut, step, OFFSET_TARGET, OTRIM_MID), step


def slope(low, high):
    """tau/T's rise per volt of vb between two (vb, tau/T) readings."""
    if not high[0] > low[0] + 0.05:
        raise SearchError(f"the high point's vb {high[0]:.3f} V is not above the low "
                          f"point's {low[0]:.3f} V")
    rise = (high[1] - low[1]) / (high[0] - low[0])
    if rise <= 0:
        raise SearchError("tau/T does not rise with vb")
    return rise


class Prediction:
    """tau/T straight in vb from a (vb, tau/T) reading at the given slope,
    moved by shift to another offset code; vb(code, dt) from the TAC
    deck's fit."""

    def __init__(self, vbfit, low, rise, shift=0.0):
        self.vbfit, self.low, self.rise, self.shift = vbfit, low, rise, shift

    def __call__(self, code, dt):
        return self.low[1] + self.shift + self.rise * (self.vbfit(code, dt) - self.low[0])


def neighbour_code(predict, code):
    """The next code on the other side of TARGET by the prediction."""
    other = code + 1 if predict(code, 50.0) <= TARGET else code - 1
    return other if 0 <= other < NCODES else 2 * code - other


def walk(predict, first):
    """The code nearest TARGET at 50 ns within GAIN_WALK codes of first."""
    codes = range(max(first - GAIN_WALK, 0), min(first + GAIN_WALK, NCODES - 1) + 1)
    return min(codes, key=lambda c: abs(predict(c, 50.0) - TARGET))


# ----------------------------------------------------------------- main ---

def main():
    began = time.time()
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    work = env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))
    rounds, conversions, every = 0, 0, []

    def readings(name, requests, jobs=JOBS):
        nonlocal rounds, conversions
        out = chain.readings(header, netlist, vdd, work, name, requests, jobs=jobs)
        rounds, conversions = rounds + 1, conversions + len(requests)
        every.extend(r for group in out for r in group)
        return out

    # vb against code and interval, beside the offset and step reads when
    # there is room for more than one deck
    tac_deck, tac_conversions, tac_marks = deck_tac(header, netlist, vdd)
    with ThreadPoolExecutor(1) as pool:
        tac_job = pool.submit(run, tac_deck, os.path.join(work, "tac"), "tac")
        if JOBS == 1:
            tac_job.result()
        (base,), (step_read,) = readings("offset", [Request(0, OFFSET_DT, (OTRIM_MID,)),
                                                    Request(0, OFFSET_DT, (STEP_CODE,))],
                                         jobs=max(1, JOBS - 1))
        tac_job.result()
    vbfit = VbFit(read_tac(os.path.join(work, "tac"), tac_conversions, tac_marks))
    otrim_first, step = choose_offset(base, step_read)

    # high point at the first offset code, then the first gain code
    for rise_v in HIGH_RISES:
        dt_high = (base.vb + rise_v - vbfit(HIGH_CODE, 0.0)) / vbfit.gain(HIGH_CODE)
        dt_high = round(min(max(dt_high, 2.0), 50.0), 1)
        (high,), = readings("high", [Request(HIGH_CODE, dt_high, (otrim_first,))])
        if high.clean:
            break
    check([high], "high point")
    low = (base.vb, base.taut + (otrim_first - OTRIM_MID) * step)
    first = Prediction(vbfit, low, slope(low, (high.vb, high.taut)))
    code_first = sar_search(lambda c: first(c, 50.0), TARGET)

    # second pass on the prediction: the offset at 14 ns and the first
    # gain code, then the gain within GAIN_WALK codes
    otrim = offset_code(first(code_first, RETRIM_DT), step, OFFSET_TARGET, otrim_first)
    predict = Prediction(vbfit, low, first.rise, (otrim - otrim_first) * step)
    code = walk(predict, code_first)

    # verification: 50 and 2 ns at the codes found. The second pass can
    # lower the offset code and so ask for more gain: on one mismatch sample
    # line A then dropped CK_IN at the 50 ns level (the lines' top-of-range
    # margin), so readings that lose their edges or wrap are read again at
    # the first pass's codes.
    second_pass = 1
    (r50,), (r2,) = readings("verify", [Request(code, 50.0, (otrim,)),
                                        Request(code, 2.0, (otrim,))])
    usable = r50.clean and r2.clean and r2.taut < r50.taut
    if not usable and (code, otrim) != (code_first, otrim_first):
        second_pass = 0
        code, otrim, predict = code_first, otrim_first, first
        (r50,), (r2,) = readings("first", [Request(code, 50.0, (otrim,)),
                                           Request(code, 2.0, (otrim,))])
    if not r50.clean:
        raise SearchError(f"gain code {code}, offset code {otrim}: no clean 50 ns reading "
                          f"(tau/T {r50.taut}, {r50.missing} missing edges)")
    check([r2], "2 ns at the codes found")
    if not r2.taut < r50.taut:
        raise SearchError(f"gain code {code}: 2 ns reads {r2.taut:.4f}, not below 50 ns "
                          f"({r50.taut:.4f}), so it has wrapped")

    vb_err = max(abs(r.vb - vbfit(r.code, r.dt)) for r in every)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"trim_code = {code}")
    print(f"otrim_code = {otrim}")
    print(f"trim_first = {code_first}")
    print(f"otrim_first = {otrim_first}")
    print(f"second_pass_kept = {second_pass}")
    print(f"taut_50ns = {r50.taut:.4f}")
    print(f"taut_50ns_neighbour_predicted = {predict(neighbour_code(predict, code), 50.0):.4f}")
    print(f"taut_2ns = {r2.taut:.4f}")
    print(f"tau0_t = {predict(code, 0.0):.4f}")
    print(f"gap_50ns = {r50.taut - predict(code, 50.0):.4f}")
    print(f"gap_2ns = {r2.taut - predict(code, 2.0):.4f}")
    print(f"offset_read_t = {base.taut:.4f}")
    print(f"offset_step_t = {step:.5f}")
    print(f"vb_50ns_v = {r50.vb:.4f}")
    print(f"vb_fit_err_mv = {vb_err * 1e3:.2f}")
    print(f"chain_rounds = {rounds}")
    print(f"readings = {conversions}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.0f}")
    print(f"wall_s = {time.time() - began:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SearchError) as exc:
        raise SystemExit(f"transfer: {exc}")
