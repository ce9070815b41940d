#!/usr/bin/env python3
"""transfer: the offset and gain trim search and tau/T at 2 and 50 ns, on transistors."""

import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
ROOT = os.path.dirname(HERE)

from trimsearch import (TARGET, SearchError, VbFit, offset_code,  # noqa: E402
                        sar_search)
from waveform import MeasureError, duty_whole_periods, read_wrdata  # noqa: E402

T_CK = 10e-9
VREF = 0.2
OTRIM_MID = 16
TOP = os.path.join(ROOT, "cells", "daprsa.spice")

# Edge numerics of doc/convergence.md: tightening any one of the three by
# 2x moves a reading by < 0.002 T. The line run only predicts the codes, so
# it takes twice the step, which moves it by well under a gain code's 0.02 T.
MAX_STEP = 25e-12
RELTOL = 5e-4
TRTOL = 1
LINE_RUN_STEP = 50e-12

# Arm, START, STOP, then the hold: the buffer settles and line A refills
# with edges delayed at the held control before cktau is read. The lines'
# bias settles to 0.1 % about 160 ns after a control step, so a verified
# reading waits 180 ns; the line run, which only predicts, waits 150 ns.
T_START = 40e-9
T_SETTLE = 180e-9
LINE_RUN_SETTLE = 150e-9
T_RETRIM = 60e-9
T_READ = 40e-9

# The line run, in two chain decks: first the offset read at gain code 0 and
# 25 ns (tau/T near 0.3, clear of both wraps for a die offset of +-0.22 T)
# and the same conversion at offset code 31 for the step; then, at the
# chosen offset code, a high-vb point at gain code 31, its interval chosen
# on the TAC deck's fit for vb 0.22 V above the offset read (tau/T near
# 0.75). The offset trim is not linear (its step shrinks as the code
# rises), so the high point is read at the chosen offset code, not
# corrected from another.
OFFSET_READ = (0, 25.0, OTRIM_MID)
STEP_READ = (0, 25.0, 31)
HIGH_CODE, HIGH_RISE = 31, 0.22
OFFSET_TARGET = 0.30     # tau/T at gain code 0 and 25 ns
WINDOW = (0.80, 0.90)    # taut_50ns
MAX_ROUNDS = 2

# The TAC deck: vb(code, dt) from four conversions, no clocked lines.
TAC_RUN = [(0, 5.0), (0, 45.0), (31, 5.0), (31, 30.0)]
TAC_STEP = 1e-9

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"transfer: {name} is not set (run under signoff)")
    return value


# ---------------------------------------------------------------- decks ---

def driver(name, events, vdd, cell="sky130_fd_sc_hd__inv_2"):
    """A digital input: a PWL with 100 ps edges into a kit inverter whose
    output `name` takes the levels in events [(time_s, 0/1)]."""
    points = []
    previous = None
    for t, level in events:
        source = vdd * (1 - level)
        if previous is None:
            points += ["0", f"{source:.4g}"]
        elif source != previous:
            points += [f"{t:.4e}", f"{previous:.4g}", f"{t + 100e-12:.4e}", f"{source:.4g}"]
        previous = source
    return (f"v{name}_s {name}_s 0 pwl({' '.join(points)})\n"
            f"xd{name} {name}_s 0 0 vccd vccd {name} {cell}\n")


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


def supplies(vdd):
    """vdda for the blocks alone, the drivers' own supply, iref and vref."""
    return (f"vdd vdda 0 {vdd}\nvdd_d vccd 0 {vdd}\nvdd_i vddi 0 {vdd}\n"
            f"iref vddi iref 10u\nvref_s vref_s 0 {VREF}\nrref vref_s vref 1k\n")


def deck_chain(header, netlist, vdd, conversions, step=MAX_STEP, reltol=RELTOL, trtol=TRTOL,
               settle=None, probes=("cktau", "vb")):
    """The whole analog macro with CK_IN running, one conversion after the
    other; the oscillator is off, the sampler's input is cktau's load."""
    stim, marks, t_end = stimulus(conversions, vdd, settle)
    saved = " ".join(f"v({p})" for p in probes)
    return f"""transfer: whole analog chain
.include {header}
.include {netlist}
.include {TOP}
.option klu reltol={reltol} trtol={trtol}
{supplies(vdd)}{stim}
vck_s ck_s 0 pulse({vdd} 0 0 100p 100p {T_CK / 2 - 100e-12:.4e} {T_CK:.4e})
xdck_a ck_s 0 0 vccd vccd ck_a sky130_fd_sc_hd__inv_2
xdck_b ck_s 0 0 vccd vccd ck_b sky130_fd_sc_hd__inv_2
ven en 0 0
vc0 c0 0 0
xdut start stop arm trim0 trim1 trim2 trim3 trim4 otrim0 otrim1 otrim2 otrim3 otrim4
+ ck_a ck_b en c0 c0 c0 c0 iref vref cktau ckdco cka ckb vtac vb vdda 0 daprsa
xfa cka 0 0 vccd vccd fa sky130_fd_sc_hd__inv_1
xfb ckb 0 0 vccd vccd fb sky130_fd_sc_hd__inv_1
xsmp 0 cktau 0 0 vccd vccd q sky130_fd_sc_hd__dfxtp_1
.tran {step:.4e} {t_end:.4e} 0 {step:.4e}
.control
set num_threads=1
save {saved}
run
wrdata chain_wave.txt {saved}
.endc
.end
""", marks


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


# ---------------------------------------------------------------- runs ----

def run(deck, workdir, name):
    os.makedirs(workdir, exist_ok=True)
    with open(os.path.join(workdir, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    path = os.path.join(workdir, f"{name}.sp")
    with open(path, "w") as f:
        f.write(deck)
    p = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True)
    with open(os.path.join(workdir, f"{name}.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    bad = re.search(r"^\s*(Error|error):.*$", p.stdout + p.stderr, re.M)
    if p.returncode != 0 or bad or "simulation(s) aborted" in p.stdout:
        raise SystemExit(f"transfer: ngspice failed in {name} (see {workdir}/{name}.log): "
                         f"{bad.group(0) if bad else p.returncode}")


class Reading:
    """tau/T and vb of one conversion at one offset code, over whole clock periods."""

    def __init__(self, key, taut, vb, missing):
        self.code, self.dt, self.otrim = key
        self.taut, self.vb, self.missing = taut, vb, missing

    @property
    def key(self):
        return (self.code, self.dt, self.otrim)

    @property
    def clean(self):
        return self.taut is not None and self.missing == 0 and 0.02 < self.taut < 0.98


def read_chain(workdir, conversions, marks, vdd):
    """Every reading of one chain run, in order."""
    t, (cktau, vb) = read_wrdata(os.path.join(workdir, "chain_wave.txt"), 2)
    readings = []
    for (code, dt, otrims), (_, _, reads) in zip(conversions, marks):
        for otrim, (_, t_from, t_to) in zip(otrims, reads):
            try:
                duty, _, missing = duty_whole_periods(t, cktau, vdd / 2, t_from, t_to,
                                                      period=T_CK)
            except MeasureError:
                duty, missing = None, 99
            window = (t >= t_from) & (t <= t_to)
            if not window.any():
                raise MeasureError(f"no samples in the read window at {t_from:.4g} s")
            readings.append(Reading((code, dt, otrim), duty, float(vb[window].mean()), missing))
    return readings


def chain(header, netlist, vdd, conversions, work, name, step=MAX_STEP, settle=None):
    """Run one chain deck and read every conversion in it."""
    deck, marks = deck_chain(header, netlist, vdd, conversions, step=step, settle=settle)
    run(deck, os.path.join(work, name), name)
    return read_chain(os.path.join(work, name), conversions, marks, vdd)


def check(readings, what):
    for r in readings:
        if not r.clean:
            raise SearchError(f"{what}: no clean reading at gain {r.code}, {r.dt} ns, "
                              f"otrim {r.otrim} (tau/T {r.taut}, {r.missing} missing edges)")


def choose_offset(first):
    """Offset code and the step per code from the first line-run deck."""
    check(first, "line run")
    by_key = {r.key: r for r in first}
    base, high = by_key[OFFSET_READ], by_key[STEP_READ]
    step = (high.taut - base.taut) / (STEP_READ[2] - OFFSET_READ[2])
    if step <= 0:
        raise SearchError(f"tau/T does not rise with the offset code (step {step:.4f} T)")
    return offset_code(base.taut, step, OFFSET_TARGET, OTRIM_MID), step, base


def choose_gain(vbfit, base, high, otrim, step):
    """Gain code and the predictor at offset code otrim: tau/T is taken as
    straight in vb between the offset read, moved to otrim by the step,
    and the high point read at otrim."""
    check([high], "line run")
    low = (base.vb, base.taut + (otrim - OTRIM_MID) * step)
    if not high.vb > low[0] + 0.05:
        raise SearchError(f"the high point's vb {high.vb:.3f} V is not above the offset "
                          f"read's {low[0]:.3f} V")
    slope = (high.taut - low[1]) / (high.vb - low[0])
    if slope <= 0:
        raise SearchError("tau/T does not rise with vb")

    def predict(code, dt):
        return low[1] + slope * (vbfit(code, dt) - low[0])

    return sar_search(lambda c: predict(c, 50.0), TARGET), predict


def main():
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    work = env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))

    # vb against code and interval, beside the first line-run deck
    tac_deck, tac_conversions, tac_marks = deck_tac(header, netlist, vdd)
    first_run = [(OFFSET_READ[0], OFFSET_READ[1], (OFFSET_READ[2],)),
                 (STEP_READ[0], STEP_READ[1], (STEP_READ[2],))]
    with ThreadPoolExecutor(2) as pool:
        tac_job = pool.submit(run, tac_deck, os.path.join(work, "tac"), "tac")
        first = chain(header, netlist, vdd, first_run, work, "line_run1",
                      step=LINE_RUN_STEP, settle=LINE_RUN_SETTLE)
        tac_job.result()
    vbfit = VbFit(read_tac(os.path.join(work, "tac"), tac_conversions, tac_marks))
    otrim, step, base = choose_offset(first)

    dt_high = (base.vb + HIGH_RISE - vbfit(HIGH_CODE, 0.0)) / vbfit.gain(HIGH_CODE)
    dt_high = round(min(max(dt_high, 2.0), 50.0), 1)
    high, = chain(header, netlist, vdd, [(HIGH_CODE, dt_high, (otrim,))], work,
                  "line_run2", step=LINE_RUN_STEP, settle=LINE_RUN_SETTLE)
    code, predict = choose_gain(vbfit, base, high, otrim, step)
    offset_read = base.taut
    vb_err = max(abs(r.vb - vbfit(r.code, r.dt)) for r in first + [high])

    # verification on the chain: the chosen codes at 50 and 2 ns; one more
    # round only when 50 ns misses the window, on the prediction moved by
    # the gap just read
    gap = 0.0
    for rounds in range(1, MAX_ROUNDS + 1):
        # 2 ns first: vb then steps up from vref only a little
        r2, r50 = chain(header, netlist, vdd, [(code, 2.0, (otrim,)), (code, 50.0, (otrim,))],
                        work, f"verify{rounds}")
        if not (r50.clean and r2.clean):
            raise SystemExit(f"transfer: gain code {code}, otrim {otrim}: cktau wrapped or "
                             f"lost edges (50 ns: {r50.taut}, 2 ns: {r2.taut})")
        gap = r50.taut - predict(code, 50.0)
        if WINDOW[0] <= r50.taut <= WINDOW[1] or rounds == MAX_ROUNDS:
            break
        moved = sar_search(lambda c: predict(c, 50.0) + gap, TARGET)
        if moved == code:
            break
        code = moved

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"trim_code = {code}")
    print(f"otrim_code = {otrim}")
    print(f"taut_50ns = {r50.taut:.4f}")
    print(f"taut_2ns = {r2.taut:.4f}")
    print(f"tau0_t = {predict(code, 0.0):.4f}")
    print(f"gap_50ns = {r50.taut - predict(code, 50.0):.4f}")
    print(f"gap_2ns = {r2.taut - predict(code, 2.0):.4f}")
    print(f"offset_read_t = {offset_read:.4f}")
    print(f"offset_step_t = {step:.5f}")
    print(f"vb_50ns_v = {r50.vb:.4f}")
    print(f"vb_fit_err_mv = {vb_err * 1e3:.2f}")
    print(f"chain_rounds = {rounds}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SearchError) as exc:
        raise SystemExit(f"transfer: {exc}")
