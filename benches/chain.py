"""Whole-chain readings: one conversion a deck, cktau's duty once the hold has settled."""

import math
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from transfer import driver, env, run, supplies  # noqa: F401  (the benches' shared drivers)
from waveform import MeasureError, duty_whole_periods, read_wrdata

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
TOP = os.path.join(ROOT, "cells", "daprsa.spice")

T_CK = 10e-9
OTRIM_MID = 16

# Edge numerics of doc/convergence.md: halving any one of the three moves
# a reading by < 0.002 T.
MAX_STEP = 50e-12
RELTOL = 5e-4
TRTOL = 1

# CK_IN runs from t = 0 and the lines' bias settles with the hold: vp's
# pole (about 20 ns) over the step in tau/T, and the clock start's kick on
# it. At gain code 12 a 50 ns reading comes within 0.002 T of its final
# value 180 ns after STOP and a 2 ns one after 140 ns, so the read starts
# at settle(), scaled by the charge that the code puts on C_H.
#
# A further offset code can be read in the same conversion, but the trim
# units' gate node is slow (16 diode units at 40 nA, about 50 ns): after a
# step from code 0 to 31 cktau's high time overshoots by 3 ns and is still
# 0.002 T off 260 ns later, so the wait shrinks only with the log of the
# step. A conversion of its own costs about as much.
T_ARM = (2e-9, 12e-9)
T_START = 15e-9
READ = 40e-9
RETRIM_FULL = 260e-9
RETRIM_TAU = 50e-9


def settle(dt_ns, code=12):
    charge = dt_ns * (25 + code) / (25 + 12)
    return 140e-9 + 0.8e-9 * min(max(charge, 0.0), 50.0)


def retrim_wait(old, new):
    return RETRIM_FULL - RETRIM_TAU * math.log(31 / max(1, abs(new - old)))


# Oscillator reading: en rises once the first read is over, and the second
# read starts after the ring's start-up and the bias's answer to it.
OSC_WAIT = 120e-9

@dataclass(frozen=True)
class Request:
    """One conversion: gain code, interval, the offset codes read in turn;
    osc_code reads once more with the oscillator running at that code."""

    code: int
    dt: float
    otrims: tuple = (OTRIM_MID,)
    osc_code: int = None


@dataclass
class Reading:
    """tau/T and vb of one read window, over whole clock periods."""

    code: int
    dt: float
    otrim: int
    taut: float
    vb: float
    missing: int
    osc: bool = False
    window: tuple = field(default=(0.0, 0.0), repr=False)

    @property
    def key(self):
        return (self.code, self.dt, self.otrim)

    @property
    def clean(self):
        return self.taut is not None and self.missing == 0 and 0.02 < self.taut < 0.98


def windows(request):
    """(t_stop, [(t_switch, t_from, t_to, osc)], t_end) of one conversion."""
    t_stop = T_START + request.dt * 1e-9
    reads, t_switch, wait = [], None, settle(request.dt, request.code)
    t = t_stop
    for k, otrim in enumerate(request.otrims):
        if k:
            wait = retrim_wait(request.otrims[k - 1], otrim)
        reads.append((t_switch, t + wait, t + wait + READ, False))
        t = t_switch = t + wait + READ
    if request.osc_code is not None:
        reads.append((t, t + OSC_WAIT, t + OSC_WAIT + READ, True))
        t = t + OSC_WAIT + READ
    return t_stop, reads, t + 1e-9


def deck(header, netlist, vdd, request, probes=("cktau", "vb"), step=MAX_STEP,
         reltol=RELTOL, trtol=TRTOL, title="whole analog chain, one conversion"):
    """The whole analog macro with CK_IN running; the sampler's input is
    cktau's load and its clock is ckdco."""
    t_stop, reads, t_end = windows(request)
    stim = driver("arm", [(0.0, 0), (T_ARM[0], 1), (T_ARM[1], 0)], vdd)
    stim += driver("start", [(0.0, 0), (T_START, 1), (T_START + 10e-9, 0)], vdd)
    stim += driver("stop", [(0.0, 0), (t_stop, 1), (t_stop + 10e-9, 0)], vdd)
    for b in range(5):
        stim += driver(f"trim{b}", [(0.0, (request.code >> b) & 1)], vdd)
        offset = [(0.0, (request.otrims[0] >> b) & 1)]
        offset += [(t_switch, (o >> b) & 1)
                   for o, (t_switch, _, _, _) in zip(request.otrims[1:], reads[1:])]
        stim += driver(f"otrim{b}", offset, vdd)
    osc = [r for r in reads if r[3]]
    code = request.osc_code or 0
    t_en = osc[0][0] if osc else None
    stim += driver("en", [(0.0, 0)] + ([(t_en, 1)] if osc else []), vdd)
    for b in range(4):
        stim += driver(f"c{b}", [(0.0, (code >> b) & 1)], vdd)
    saved = " ".join(f"v({p})" for p in probes)
    return f"""{title}
.include {header}
.include {netlist}
.include {TOP}
.option klu reltol={reltol} trtol={trtol}
{supplies(vdd)}{stim}
vck_s ck_s 0 pulse({vdd} 0 0 100p 100p {T_CK / 2 - 100e-12:.4e} {T_CK:.4e})
xdck_a ck_s 0 0 vccd vccd ck_a sky130_fd_sc_hd__inv_2
xdck_b ck_s 0 0 vccd vccd ck_b sky130_fd_sc_hd__inv_2
xdut start stop arm trim0 trim1 trim2 trim3 trim4 otrim0 otrim1 otrim2 otrim3 otrim4
+ ck_a ck_b en c0 c1 c2 c3 iref vref cktau ckdco cka ckb vtac vb vdda 0 daprsa
xfa cka 0 0 vccd vccd fa sky130_fd_sc_hd__inv_1
xfb ckb 0 0 vccd vccd fb sky130_fd_sc_hd__inv_1
xsmp ckdco cktau 0 0 vccd vccd q sky130_fd_sc_hd__dfxtp_1
.tran {step:.4e} {t_end:.4e} 0 {step:.4e}
.control
set num_threads=1
save {saved}
run
wrdata chain_wave.txt {saved}
.endc
.end
"""


def read(path, request, vdd, probes=("cktau", "vb")):
    """Every read window of one conversion's wave, in order."""
    if probes[:2] != ("cktau", "vb"):
        raise MeasureError("the first two probes must be cktau and vb")
    t, columns = read_wrdata(path, len(probes))
    cktau, vb = columns[0], columns[1]
    _, reads, _ = windows(request)
    otrims = list(request.otrims) + ([request.otrims[-1]] if request.osc_code is not None else [])
    out = []
    for otrim, (_, t_from, t_to, osc) in zip(otrims, reads):
        window = (t >= t_from) & (t <= t_to)
        if not window.any():
            raise MeasureError(f"no samples in the read window at {t_from:.4g} s")
        try:
            duty, _, missing = duty_whole_periods(t, cktau, vdd / 2, t_from, t_to, period=T_CK)
        except MeasureError:
            duty, missing = None, 99
        out.append(Reading(request.code, request.dt, otrim, duty, float(vb[window].mean()),
                           missing, osc, (t_from, t_to)))
    return out


def readings(header, netlist, vdd, work, name, requests, probes=("cktau", "vb"), jobs=4,
             step=MAX_STEP):
    """Each request in a deck of its own, side by side; a list of readings
    a request, in the order of the requests."""

    def one(index, request):
        folder = os.path.join(work, f"{name}{index}")
        run(deck(header, netlist, vdd, request, probes, step), folder, f"{name}{index}")
        return read(os.path.join(folder, "chain_wave.txt"), request, vdd, probes)

    with ThreadPoolExecutor(max(1, jobs)) as pool:
        return list(pool.map(lambda a: one(*a), enumerate(requests)))
