#!/usr/bin/env python3
"""sampling: the model's oscillator and sampler at this corner's oscillator periods."""

import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import modelfit  # noqa: E402
from model import (TAC_C_H_PF, TAC_TIMEOUT_NS, deck_noise, deck_osc, log_of, need,  # noqa: E402
                   read_noise, read_osc, tester)
from modelfit import FitError  # noqa: E402
from chain import env, run  # noqa: E402
from waveform import MeasureError  # noqa: E402

# A straight-line front end, so that only this corner's oscillator and the
# sampler set the figures: 20 ns/V of line gain and 6.6 mV/ns of TAC gain at
# gain code 16, so 25 ns reads tau/T of about 0.43.
FRONT = {"tac_v0_v": 0.2, "tac_unit_v_per_ns": 1.6e-4, "tac_k0": 25.0, "tac_t_ped_ns": 8.0,
         "tac_c_h_pf": TAC_C_H_PF, "tac_timeout_ns": TAC_TIMEOUT_NS, "buf_offset_v": 0.0,
         "buf_settle_ns": 20.0, "line_d_b_ns": 28.0, "comb_offset_ns": 0.0}
FRONT_TABLES = {"droop": [(0.2, 0.0), (0.7, 0.0)],
                "line": [(0.2, 0.0), (0.4, 4.0), (0.6, 8.0), (0.8, 12.0)],
                "otrim": [(0, -2.2), (16, 0.0), (31, 2.2)]}
CODE = 16


def main():
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    work = env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")

    with ThreadPoolExecutor(2) as pool:
        jobs = [pool.submit(run, deck_osc(header, netlist, vdd), os.path.join(work, "osc"), "osc"),
                pool.submit(run, deck_noise(header, netlist, vdd), os.path.join(work, "noise"), "noise")]
        for job in jobs:
            job.result()
    periods, start = read_osc(log_of(work, "osc"))
    current, noise = read_noise(log_of(work, "noise"))
    jitter = modelfit.period_jitter(float(np.mean(periods)), noise, current)

    scalars = dict(FRONT)
    scalars.update({"corner": corner, "vdd_v": vdd, "t_ck_ns": 10.0,
                    "dco_jitter_ns": jitter, "dco_start_ns": start})
    tables = dict(FRONT_TABLES)
    tables["dco"] = periods
    params = os.path.join(work, "params.txt")
    modelfit.write_params(params, scalars, tables, "benches/sampling.py")

    figures = tester(work, params, "+mode=sigma", f"+trim={CODE}", f"+otrim={CODE}")
    need(figures, ("sigma_t", "mean_t", "expected_t", "sigma_bernoulli_t", "conv_us"),
         "tester's sigma mode")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    for k, p in enumerate(periods):
        print(f"dco{k}_ns = {p:.3f}")
    print(f"dco_mean_ns = {np.mean(periods):.3f}")
    print(f"dco_jitter_ns = {jitter:.3g}")
    print(f"conv_us = {figures['conv_us']:.2f}")
    print(f"sigma_t = {figures['sigma_t']:.6f}")
    print(f"sigma_bernoulli_t = {figures['sigma_bernoulli_t']:.6f}")
    print(f"sigma_ratio = {figures['sigma_t'] / figures['sigma_bernoulli_t']:.3f}")
    print(f"mean_t = {figures['mean_t']:.6f}")
    print(f"expected_t = {figures['expected_t']:.6f}")
    print(f"bias_t = {figures['mean_t'] - figures['expected_t']:.6f}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, FitError) as exc:
        raise SystemExit(f"sampling: {exc}")
