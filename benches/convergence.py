#!/usr/bin/env python3
"""convergence: one pair of chain readings at the edge setting and at each of its 2x tightenings."""

import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import transfer  # noqa: E402
from waveform import MeasureError  # noqa: E402

GAIN, OTRIM = 12, 16
CYCLES = [(GAIN, 2.0, (OTRIM,)), (GAIN, 50.0, (OTRIM,))]
BUDGET = 0.002      # T, the largest move a 2x tightening may make
LINE_RUN_BUDGET = 0.007   # T, a third of a gain code at 50 ns

BASE = (transfer.MAX_STEP, transfer.RELTOL, transfer.TRTOL)
SETTINGS = {
    "base": BASE,
    "step": (BASE[0] / 2, BASE[1], BASE[2]),
    "reltol": (BASE[0], BASE[1] / 2, BASE[2]),
    "trtol": (BASE[0], BASE[1], BASE[2] / 2),
    # the line run's setting, whose 2x tightening is the base
    "line_run": (transfer.LINE_RUN_STEP, BASE[1], BASE[2]),
    # the first cut's setting, for comparison
    "first_cut": (0.1e-9, 3e-3, 7),
}


def main():
    header = transfer.env("SIGNOFF_HEADER")
    netlist = transfer.env("SIGNOFF_NETLIST")
    work = transfer.env("SIGNOFF_DIR")
    vdd = float(transfer.env("SIGNOFF_VDD"))

    # decks are built one after the other (deck_chain is swapped per run),
    # then simulated side by side
    decks = {}
    for name, setting in SETTINGS.items():
        step, reltol, trtol = setting
        decks[name] = transfer.deck_chain(header, netlist, vdd, CYCLES,
                                          step=step, reltol=reltol, trtol=trtol)

    def simulate(name):
        start = time.time()
        deck, marks = decks[name]
        transfer.run(deck, os.path.join(work, name), name)
        return name, marks, time.time() - start

    with ThreadPoolExecutor(len(SETTINGS)) as pool:
        done = list(pool.map(simulate, SETTINGS))

    results = {}
    for name, marks, wall in done:
        readings = transfer.read_chain(os.path.join(work, name), CYCLES, marks, vdd)
        for r in readings:
            if not r.clean:
                raise SystemExit(f"convergence: {name}: no clean reading at {r.dt} ns ({r.taut})")
        results[name] = readings
        step, reltol, trtol = SETTINGS[name]
        print(f"step_ps_{name} = {step * 1e12:.1f}")
        print(f"reltol_{name} = {reltol:g}")
        print(f"trtol_{name} = {trtol:g}")
        print(f"taut_2ns_{name} = {readings[0].taut:.5f}")
        print(f"taut_50ns_{name} = {readings[1].taut:.5f}")
        print(f"wall_{name}_s = {wall:.0f}")

    worst = 0.0
    for name in ("step", "reltol", "trtol"):
        for k, label in ((0, "2ns"), (1, "50ns")):
            move = abs(results[name][k].taut - results["base"][k].taut)
            worst = max(worst, move)
            print(f"move_{name}_{label} = {move:.5f}")
    print(f"worst_move = {worst:.5f}")
    for k, label in ((0, "2ns"), (1, "50ns")):
        print(f"move_line_run_{label} = {abs(results['line_run'][k].taut - results['base'][k].taut):.5f}")
    print(f"budget = {BUDGET}")
    print(f"line_run_budget = {LINE_RUN_BUDGET}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as exc:
        raise SystemExit(f"convergence: {exc}")
