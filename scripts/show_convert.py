#!/usr/bin/env python3
"""Print the typical conversion's result from `signoff sim ... convert`."""
import re
import sys

text = open(sys.argv[1]).read()
m = re.search(r"^convert tt: (.*)$", text, re.M)
if not m:
    raise SystemExit("make convert: the convert bench printed no figures")
figs = dict(kv.split("=", 1) for kv in m.group(1).replace(" ", "").split(","))
need = ("ny", "ndco", "ratio", "taut", "err")
missing = [k for k in need if k not in figs]
if missing:
    raise SystemExit(f"make convert: no {', '.join(missing)} in the convert output")
print(f"N_Y/N_DCO = {figs['ny']}/{figs['ndco']} = {float(figs['ratio']):.4f}")
print(f"tau/T from cktau = {float(figs['taut']):.4f}")
print(f"|error| = {float(figs['err']):.4f} T (row: at most 0.2 T)")
