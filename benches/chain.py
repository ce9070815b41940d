"""Whole-chain readings: one conversion a deck, cktau's duty once the hold has settled."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from waveform import MeasureError, duty_whole_periods, read_wrdata

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
TOP = os.path.join(ROOT, "cells", "daprsa.spice")

T_CK = 10e-9
OTRIM_MID = 16

VREF = 0.2

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{os.path.basename(sys.argv[0])}: {name} is not set (run under signoff)")
    return value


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


def supplies(vdd):
    """vdda for the blocks alone, the drivers' own supply, iref and vref."""
    return (f"vdd vdda 0 {vdd}\nvdd_d vccd 0 {vdd}\nvdd_i vddi 0 {vdd}\n"
            f"iref vddi iref 10u\nvref_s vref_s 0 {VREF}\nrref vref_s vref 1k\n")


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
        raise SystemExit(f"ngspice failed in {name} (see {workdir}/{name}.log): "
                         f"{bad.group(0) if bad else p.returncode}")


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


def stimulus(vdd, events):
    """Every input driver, always the same kit cells in the same order, so
    that a fixed-seed mismatch sample draws the same die in every deck.
    events maps each input to its [(time_s, 0/1)]; a missing one stays low."""
    names = ["arm", "start", "stop"]
    for b in range(5):
        names += [f"trim{b}", f"otrim{b}"]
    names += ["en"] + [f"c{b}" for b in range(4)]
    unknown = set(events) - set(names)
    if unknown:
        raise ValueError(f"no input named {sorted(unknown)}")
    return "".join(driver(name, events.get(name, [(0.0, 0)]), vdd) for name in names)


def code_events(name, bits, codes):
    """{name0: events, ...} of a code that changes at the given times [(t, code)]."""
    return {f"{name}{b}": [(t, (c >> b) & 1) for t, c in codes] for b in range(bits)}


def netlist_text(header, netlist, vdd, events, t_end, probes, step, reltol, trtol, title,
                 clock=True, force_vb=None, wave="chain_wave.txt"):
    """The whole analog macro with its drivers, the clock running or held,
    and vb driven from an ideal source where force_vb is given."""
    saved = " ".join(f"v({p})" for p in probes)
    ck = (f"pulse({vdd} 0 0 100p 100p {T_CK / 2 - 100e-12:.4e} {T_CK:.4e})" if clock
          else f"{vdd}")
    force = f"vforce vb 0 {force_vb:.6f}\n" if force_vb is not None else ""
    return f"""{title}
.include {header}
.include {netlist}
.include {TOP}
.option klu reltol={reltol} trtol={trtol}
{supplies(vdd)}{stimulus(vdd, events)}{force}vck_s ck_s 0 {ck}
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
rusage time
wrdata {wave} {saved}
.endc
.end
"""


def deck(header, netlist, vdd, request, probes=("cktau", "vb"), step=MAX_STEP,
         reltol=RELTOL, trtol=TRTOL, title="whole analog chain, one conversion"):
    """One conversion with CK_IN running; the sampler's input is cktau's
    load and its clock is ckdco."""
    t_stop, reads, t_end = windows(request)
    events = {"arm": [(0.0, 0), (T_ARM[0], 1), (T_ARM[1], 0)],
              "start": [(0.0, 0), (T_START, 1), (T_START + 10e-9, 0)],
              "stop": [(0.0, 0), (t_stop, 1), (t_stop + 10e-9, 0)]}
    events.update(code_events("trim", 5, [(0.0, request.code)]))
    switches = [(0.0, request.otrims[0])]
    switches += [(t_switch, o) for o, (t_switch, _, _, _) in zip(request.otrims[1:], reads[1:])]
    events.update(code_events("otrim", 5, switches))
    osc = [r for r in reads if r[3]]
    events["en"] = [(0.0, 0)] + ([(osc[0][0], 1)] if osc else [])
    events.update(code_events("c", 4, [(0.0, request.osc_code or 0)]))
    return netlist_text(header, netlist, vdd, events, t_end, probes, step, reltol, trtol, title)


# ---------------------------------------------------------- held levels ---

# vb driven from a source, the TAC held in reset and CK_IN running from
# t = 0: the operating point already has the lines' bias at this vb, and
# only the clock's start moves it. At tt tau/T is then within 0.001 T of
# its reading 200 ns later by 120 ns (vb 0.3 and 0.5 V), against 140-180 ns
# after STOP for a conversion; at ss_cold a mid level needs 160 ns.
LEVEL_SETTLE = 120e-9


@dataclass(frozen=True)
class Level:
    """The line pair at a held vb: offset code, the gain code on the TAC's
    trim inputs (which only steer I_T into the source), and the read window."""

    vb: float
    otrim: int = OTRIM_MID
    code: int = 0
    settle: float = LEVEL_SETTLE
    read: float = READ


def level_deck(header, netlist, vdd, level, probes=("cktau", "vb"), step=MAX_STEP,
               title="whole analog chain, vb held by a source"):
    events = {"arm": [(0.0, 1)]}
    events.update(code_events("trim", 5, [(0.0, level.code)]))
    events.update(code_events("otrim", 5, [(0.0, level.otrim)]))
    return netlist_text(header, netlist, vdd, events, level.settle + level.read + 1e-9, probes,
                        step, RELTOL, TRTOL, title, force_vb=level.vb)


def read_level(path, level, vdd, probes=("cktau", "vb")):
    """The one read window of a held level."""
    request = Request(level.code, 0.0, (level.otrim,))
    window = (None, level.settle, level.settle + level.read, False)
    return read_window(path, request, vdd, probes, [window])[0]


def levels(header, netlist, vdd, work, name, wanted, probes=("cktau", "vb"), jobs=4):
    """Each held level in a deck of its own, side by side; a reading each."""

    def one(index, level):
        folder = os.path.join(work, f"{name}{index}")
        run(level_deck(header, netlist, vdd, level, probes), folder, f"{name}{index}")
        return read_level(os.path.join(folder, "chain_wave.txt"), level, vdd, probes)

    with ThreadPoolExecutor(max(1, jobs)) as pool:
        return list(pool.map(lambda a: one(*a), enumerate(wanted)))


# ------------------------------------------------------------ TAC runs ---

# Conversions with CK_IN held, so the lines sit still and a 1 ns step
# follows the TAC and the buffer; the same decks as the chain's otherwise.
# vb is read from 120 ns after STOP, when the buffer has slewed to within
# 0.4 mV after the largest step (gain code 31, 30 ns at tt).
TAC_STEP = 1e-9
TAC_ARM = 20e-9
TAC_READ = (120e-9, 150e-9)


def tac_marks(points):
    """(t0, t_stop, t_from, t_to) of each conversion (code, dt_ns) in turn."""
    marks, t0 = [], 0.0
    for _, dt in points:
        t_stop = t0 + TAC_ARM + 5e-9 + dt * 1e-9
        marks.append((t0, t_stop, t_stop + TAC_READ[0], t_stop + TAC_READ[1]))
        t0 = t_stop + TAC_READ[1]
    return marks


def tac_deck(header, netlist, vdd, points, probes=("vtac", "vb"),
             title="whole analog chain, TAC and buffer with CK_IN held"):
    marks = tac_marks(points)
    events = {"arm": [(0.0, 0)], "start": [(0.0, 0)], "stop": [(0.0, 0)]}
    codes = []
    for (code, _), (t0, t_stop, _, _) in zip(points, marks):
        events["arm"] += [(t0 + 1e-9, 1), (t0 + TAC_ARM, 0)]
        events["start"] += [(t0 + TAC_ARM + 5e-9, 1), (t0 + TAC_ARM + 15e-9, 0)]
        events["stop"] += [(t_stop, 1), (t_stop + 10e-9, 0)]
        codes.append((t0 + 1e-9 if codes else 0.0, code))
    events.update(code_events("trim", 5, codes))
    events.update(code_events("otrim", 5, [(0.0, OTRIM_MID)]))
    return netlist_text(header, netlist, vdd, events, marks[-1][3] + 1e-9, probes, TAC_STEP,
                        RELTOL, TRTOL, title, clock=False, wave="tac_wave.txt"), marks


def read_tac(path, points, marks, probes=("vtac", "vb")):
    """[(code, dt, mean of each probe over its read window)] in order."""
    t, columns = read_wrdata(path, len(probes))
    out = []
    for (code, dt), (_, _, t_from, t_to) in zip(points, marks):
        window = (t >= t_from) & (t <= t_to)
        if not window.any():
            raise MeasureError(f"no TAC samples at gain {code}, {dt} ns")
        out.append((code, dt) + tuple(float(c[window].mean()) for c in columns))
    return out


def read(path, request, vdd, probes=("cktau", "vb")):
    """Every read window of one conversion's wave, in order."""
    _, reads, _ = windows(request)
    return read_window(path, request, vdd, probes, reads)


def read_window(path, request, vdd, probes, reads):
    if probes[:2] != ("cktau", "vb"):
        raise MeasureError("the first two probes must be cktau and vb")
    t, columns = read_wrdata(path, len(probes))
    cktau, vb = columns[0], columns[1]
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
