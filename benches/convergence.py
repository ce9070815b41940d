#!/usr/bin/env python3
"""convergence: chain readings at 2 and 50 ns at the edge setting and at each of its 2x tightenings."""

import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import chain  # noqa: E402
from chain import Request  # noqa: E402
from waveform import MeasureError  # noqa: E402

GAIN = 12
REQUESTS = {"2ns": Request(GAIN, 2.0), "50ns": Request(GAIN, 50.0)}
BUDGET = 0.002      # T, the largest move a 2x tightening may make

# The step halved is 25 ps, the setting the benches used before this one.
BASE = (chain.MAX_STEP, chain.RELTOL, chain.TRTOL)
SETTINGS = {
    "base": BASE,
    "step": (BASE[0] / 2, BASE[1], BASE[2]),
    "reltol": (BASE[0], BASE[1] / 2, BASE[2]),
    "trtol": (BASE[0], BASE[1], BASE[2] / 2),
}


def decks(header, netlist, vdd):
    """{(setting, interval): deck text}, one conversion a deck."""
    out = {}
    for name, (step, reltol, trtol) in SETTINGS.items():
        for label, request in REQUESTS.items():
            out[name, label] = chain.deck(header, netlist, vdd, request, step=step,
                                          reltol=reltol, trtol=trtol,
                                          title=f"convergence: {name}, {label}")
    return out


def main():
    header = chain.env("SIGNOFF_HEADER")
    netlist = chain.env("SIGNOFF_NETLIST")
    work = chain.env("SIGNOFF_DIR")
    vdd = float(chain.env("SIGNOFF_VDD"))
    texts = decks(header, netlist, vdd)

    def simulate(key):
        folder = os.path.join(work, f"{key[0]}_{key[1]}")
        start = time.time()
        chain.run(texts[key], folder, f"{key[0]}_{key[1]}")
        wall = time.time() - start
        reading, = chain.read(os.path.join(folder, "chain_wave.txt"), REQUESTS[key[1]], vdd)
        if not reading.clean:
            raise SystemExit(f"convergence: {key[0]}: no clean reading at {key[1]} "
                             f"({reading.taut}, {reading.missing} missing edges)")
        return key, reading.taut, wall

    with ThreadPoolExecutor(len(texts)) as pool:
        done = list(pool.map(simulate, texts))
    taut = {key: value for key, value, _ in done}
    wall = {name: sum(w for (n, _), _, w in done if n == name) for name in SETTINGS}

    for name, (step, reltol, trtol) in SETTINGS.items():
        print(f"step_ps_{name} = {step * 1e12:.1f}")
        print(f"reltol_{name} = {reltol:g}")
        print(f"trtol_{name} = {trtol:g}")
        for label in REQUESTS:
            print(f"taut_{label}_{name} = {taut[name, label]:.5f}")
        print(f"wall_{name}_s = {wall[name]:.0f}")

    worst = 0.0
    for name in ("step", "reltol", "trtol"):
        for label in REQUESTS:
            move = abs(taut[name, label] - taut["base", label])
            worst = max(worst, move)
            print(f"move_{name}_{label} = {move:.5f}")
    print(f"worst_move = {worst:.5f}")
    print(f"budget = {BUDGET}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as exc:
        raise SystemExit(f"convergence: {exc}")
