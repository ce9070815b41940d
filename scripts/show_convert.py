#!/usr/bin/env python3
"""Print a conversion's result from `signoff sim ... convert` (or convert_long)."""
import math
import re
import sys

text = open(sys.argv[1]).read()
label = sys.argv[2] if len(sys.argv) > 2 else "convert tt"
m = re.search(rf"^{re.escape(label)}: (.*)$", text, re.M)
if not m:
    raise SystemExit(f"the {label} run printed no figures")
figs = dict(kv.split("=", 1) for kv in m.group(1).replace(" ", "").split(","))
need = ("ny", "ndco", "ndco_edges", "ratio", "taut", "err", "phase_gap_t")
missing = [k for k in need if k not in figs]
if missing:
    raise SystemExit(f"no {', '.join(missing)} in the {label} output")
print(f"N_Y/N_DCO = {figs['ny']}/{figs['ndco']} = {float(figs['ratio']):.4f}"
      f" ({figs['ndco_edges']} samples on ckdco)")
print(f"tau/T from cktau = {float(figs['taut']):.4f}")
print(f"|error| = {float(figs['err']):.4f} T (row: at most 0.2 T)")
p, n = float(figs["taut"]), int(figs["ndco"])
sigma = math.sqrt(p * (1 - p) / n)
print(f"Bernoulli sigma sqrt(p(1-p)/N_DCO) = {sigma:.4f} T, so the error is"
      f" {float(figs['err']) / sigma:.2f} sigma")
print(f"largest gap between the samples' phases to CK_IN = {float(figs['phase_gap_t']):.4f} T")
