#!/usr/bin/env python3
"""transfer: the offset and gain trim search and tau/T at 2 and 50 ns, on transistors."""

import os
import resource
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import chain  # noqa: E402
from chain import OTRIM_MID, Level, Request, env, run  # noqa: E402
from trimsearch import (TARGET, SearchError, VbFit, offset_code,  # noqa: E402
                        sar_search)
from waveform import MeasureError  # noqa: E402

# vb against code and interval, from four conversions with CK_IN held
TAC_RUN = [(0, 5.0), (0, 45.0), (31, 5.0), (31, 30.0)]

# The line run holds vb from a source in the same chain decks: first at
# the vb of gain code 0 and 25 ns (tau/T near 0.3, clear of both wraps for
# a die offset of +-0.22 T) at mid offset code and at code 31 for the
# step; then, at the chosen offset code, 0.22 V higher (tau/T near 0.75).
# The offset trim is not linear (its step shrinks as the code rises), so
# the high point is read at the chosen offset code, not corrected from
# another.
OFFSET_READ = (0, 25.0)
# A search reading only predicts: 100 ns after the clock's start it is
# within 0.0025 T of its settled value, and it is read over two periods.
SEARCH_SETTLE = 100e-9
SEARCH_READ = 20e-9
STEP_OTRIM = 31
HIGH_RISE = 0.22
OFFSET_TARGET = 0.30     # tau/T at gain code 0 and 25 ns
WINDOW = (0.80, 0.90)    # taut_50ns
MAX_ROUNDS = 2

# One deck at a time: signoff already runs eight benches side by side, and
# past about twelve ngspice runs on eight cores each run slows down more
# than the number of runs grows.
JOBS = 1


class Reading:
    """What the search needs of a chain reading."""

    def __init__(self, taut, vb, missing=0, key=None):
        self.taut, self.vb, self.missing, self.key = taut, vb, missing, key

    @property
    def clean(self):
        return self.taut is not None and self.missing == 0 and 0.02 < self.taut < 0.98


def tac_fit(header, netlist, vdd, work):
    """vb(code, dt) on this die's TAC and buffer."""
    text, marks = chain.tac_deck(header, netlist, vdd, TAC_RUN)
    run(text, os.path.join(work, "tac"), "tac")
    points = chain.read_tac(os.path.join(work, "tac", "tac_wave.txt"), TAC_RUN, marks)
    return VbFit([(code, dt, vb) for code, dt, _, vb in points]), points


def held(header, netlist, vdd, work, name, wanted):
    """Held levels on the chain, side by side, as search readings."""
    out = chain.levels(header, netlist, vdd, work, name, wanted, jobs=JOBS)
    return [Reading(r.taut, r.vb, r.missing, (level.vb, level.otrim))
            for r, level in zip(out, wanted)]


def search(vb, otrim):
    return Level(round(vb, 4), otrim, settle=SEARCH_SETTLE, read=SEARCH_READ)


def check(readings, what):
    for r in readings:
        if not r.clean:
            raise SearchError(f"{what}: no clean reading at vb {r.key[0]:.3f} V, "
                              f"otrim {r.key[1]} (tau/T {r.taut}, {r.missing} missing edges)")


def choose_offset(base, high):
    """Offset code and the step per code from mid-code and code 31 at one vb."""
    check([base, high], "line run")
    step = (high.taut - base.taut) / (STEP_OTRIM - OTRIM_MID)
    if step <= 0:
        raise SearchError(f"tau/T does not rise with the offset code (step {step:.4f} T)")
    return offset_code(base.taut, step, OFFSET_TARGET, OTRIM_MID), step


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


def verify(header, netlist, vdd, work, name, code, otrim):
    """2 and 50 ns conversions on the chain at the chosen codes, side by side."""
    requests = [Request(code, 2.0, (otrim,)), Request(code, 50.0, (otrim,))]
    (r2,), (r50,) = chain.readings(header, netlist, vdd, work, name, requests, jobs=JOBS)
    return r2, r50


def main():
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    work = env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))

    # this die's vb, then the offset reads at the vb of the offset conversion
    vbfit, _ = tac_fit(header, netlist, vdd, work)
    vb0 = vbfit(*OFFSET_READ)
    base, stepped = held(header, netlist, vdd, work, "offset",
                         [search(vb0, OTRIM_MID), search(vb0, STEP_OTRIM)])
    otrim, step = choose_offset(base, stepped)

    high, = held(header, netlist, vdd, work, "high", [search(base.vb + HIGH_RISE, otrim)])
    code, predict = choose_gain(vbfit, base, high, otrim, step)

    # verification on the chain; one more round only when 50 ns misses the
    # window, on the prediction moved by the gap just read
    for rounds in range(1, MAX_ROUNDS + 1):
        r2, r50 = verify(header, netlist, vdd, work, f"verify{rounds}_", code, otrim)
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

    vb_err = max(abs(r.vb - vbfit(r.code, r.dt)) for r in (r2, r50))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"trim_code = {code}")
    print(f"otrim_code = {otrim}")
    print(f"taut_50ns = {r50.taut:.4f}")
    print(f"taut_2ns = {r2.taut:.4f}")
    print(f"tau0_t = {predict(code, 0.0):.4f}")
    print(f"gap_50ns = {r50.taut - predict(code, 50.0):.4f}")
    print(f"gap_2ns = {r2.taut - predict(code, 2.0):.4f}")
    print(f"offset_read_t = {base.taut:.4f}")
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
