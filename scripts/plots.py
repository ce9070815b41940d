#!/usr/bin/env python3
"""Generates the datasheet's plots, doc/plot_*.png, from a sign-off run's bench folders.

Usage: python3 scripts/plots.py RUNS, where RUNS is a folder holding
model/CORNER/, sampling/CORNER/ and buffer_ac/CORNER/ as `signoff run` or
`signoff sim --out` leave them (build/signoff/daprsa/spec after `make test`).
"""

import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
DOC = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc")


def figures(path):
    text = open(path).read()
    return {k: float(v) for k, v in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, re.M)}


def curve_blocks(path):
    """model_curves.txt: blocks of numeric rows, each headed by a '#' line."""
    blocks, name = {}, None
    for line in open(path):
        line = line.strip()
        if line.startswith("#"):
            name = line[1:].strip()
            blocks.setdefault(name, [])
        elif line and name is not None:
            blocks[name].append([float(x) for x in line.split()])
    return blocks


def block(blocks, prefix):
    for name, rows in blocks.items():
        if name.startswith(prefix):
            return np.array(rows)
    raise SystemExit(f"plots: no block '{prefix}' in model_curves.txt")


def save(fig, name):
    fig.tight_layout()
    path = os.path.join(DOC, name)
    fig.savefig(path, dpi=90)
    plt.close(fig)
    print(f"wrote {path}")


def main(runs):
    model = {c: os.path.join(runs, "model", c) for c in CORNERS}
    for c, folder in model.items():
        if not os.path.exists(os.path.join(folder, "model_curves.txt")):
            raise SystemExit(f"plots: {folder}/model_curves.txt is missing")

    # transfer before and after calibration
    fig, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    for c in CORNERS:
        inl = block(curve_blocks(os.path.join(model[c], "model_curves.txt")), "inl")
        left.plot(inl[:, 0], inl[:, 1], "o-", ms=3, color=COLOURS[c], label=c)
        right.plot(inl[:, 0], inl[:, 2], "o-", ms=3, color=COLOURS[c], label=c)
    left.set(xlabel="interval dt (ns)", ylabel="tau/T (expected count)", title="before calibration")
    right.set(xlabel="interval dt (ns)", ylabel="dt estimate (ns)", title="after calibration")
    left.legend()
    for ax in (left, right):
        ax.grid(alpha=0.3)
    save(fig, "plot_transfer.png")

    # INL at each corner
    fig, ax = plt.subplots(figsize=(5, 3.2))
    for c in CORNERS:
        inl = block(curve_blocks(os.path.join(model[c], "model_curves.txt")), "inl")
        ax.plot(inl[:, 0], inl[:, 3], "o-", ms=3, color=COLOURS[c], label=c)
    ax.axhline(0.5, color="k", lw=0.8, ls="--")
    ax.axhline(-0.5, color="k", lw=0.8, ls="--")
    ax.set(xlabel="interval dt (ns)", ylabel="INL (% of 48 ns)", title="INL after calibration")
    ax.legend()
    ax.grid(alpha=0.3)
    save(fig, "plot_inl.png")

    # sigma against N_DCO
    fig, ax = plt.subplots(figsize=(5, 3.2))
    for c in CORNERS:
        s = block(curve_blocks(os.path.join(model[c], "model_curves.txt")), "sigma")
        ax.loglog(s[:, 0], s[:, 3], "o", color=COLOURS[c], label=f"{c} model")
        ax.loglog(s[:, 0], s[:, 4], "-", color=COLOURS[c], lw=0.8)
    ax.axhline(0.0045, color="k", lw=0.8, ls="--")
    ax.set(xlabel="N_DCO", ylabel="sigma of N_Y/N_DCO (T)",
           title="sigma at 25 ns (lines: Bernoulli limit)")
    ax.legend()
    ax.grid(alpha=0.3, which="both")
    save(fig, "plot_sigma.png")

    # oscillator periods by code
    fig, ax = plt.subplots(figsize=(5, 3.2))
    for c in CORNERS:
        f = figures(os.path.join(model[c], "command.log"))
        p = [f[f"dco{k}_ns"] for k in range(16)]
        ax.plot(range(16), p, "o-", ms=3, color=COLOURS[c], label=c)
    ax.set(xlabel="code", ylabel="period (ns)", title="oscillator period by code")
    ax.legend()
    ax.grid(alpha=0.3)
    save(fig, "plot_osc.png")

    # buffer loop gain at 0.45 V
    fig, (mag, phase) = plt.subplots(2, 1, figsize=(5, 4.2), sharex=True)
    for c in CORNERS:
        path = os.path.join(runs, "buffer_ac", c, "loop_gain.txt")
        a = np.loadtxt(path)
        mag.semilogx(a[:, 0], a[:, 1], color=COLOURS[c], label=c)
        phase.semilogx(a[:, 2], a[:, 3], color=COLOURS[c])
    mag.axhline(0, color="k", lw=0.8)
    mag.set(ylabel="|T| (dB)", title="buffer loop gain at 0.45 V")
    phase.set(xlabel="frequency (Hz)", ylabel="phase (deg)")
    mag.legend()
    for ax in (mag, phase):
        ax.grid(alpha=0.3, which="both")
    save(fig, "plot_buffer_loop.png")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    main(sys.argv[1])
