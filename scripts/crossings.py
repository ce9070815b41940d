#!/usr/bin/env python3
"""Write doc/crossings.md from the runs of `make crossings` in build/crossings."""
import datetime
import re
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = Path("benches/crossings.toml")
RUNS = Path("build/crossings")
OUT = Path("doc/crossings.md")

FIGURE = re.compile(r"^([A-Za-z]\w*) = (\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
# flags that every bench prints as 1 when it found its edges or stayed ordered
FLAGS = ("found", "monotonic")


def git(*args):
    result = subprocess.run(["git", *args], capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else ""


def figures(log):
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        m = FIGURE.match(line.strip())
        if m and NUMBER.match(m.group(2)):
            found[m.group(1)] = float(m.group(2))
    return found


def main():
    config = tomllib.loads(CONFIG.read_text())
    corners = [c["name"] for c in config["corner"]]
    benches = [b["name"] for b in config["bench"]]
    rows = config.get("spec", [])

    results = {}
    when = {}
    failures = []
    not_run = []
    for bench in benches:
        folder = RUNS / bench / "spec" / bench
        if not folder.is_dir():
            not_run.append(bench)
            continue
        code = RUNS / f"{bench}.rc"
        log = RUNS / f"{bench}.log"
        if code.exists() and code.read_text().strip() not in ("", "0"):
            said = [line.strip() for line in log.read_text(errors="replace").splitlines()
                    if re.search(r"missed|fail|not measured|error", line, re.I)] if log.exists() else []
            failures.append(f"`signoff sim` ended with exit code {code.read_text().strip()} on {bench}"
                            + (": " + " ".join(said) if said else "."))
        when[bench] = datetime.datetime.fromtimestamp(
            (log if log.exists() else folder).stat().st_mtime, datetime.timezone.utc)
        results[bench] = {}
        for corner in corners:
            log = folder / corner / "run.log"
            if not log.exists():
                failures.append(f"{bench} did not run at {corner}.")
                continue
            found = figures(log)
            if not found:
                failures.append(f"{bench} printed no figures at {corner} (the simulation failed).")
            for flag in FLAGS:
                if flag in found and found[flag] != 1:
                    failures.append(f"{bench} at {corner}: {flag} = {found[flag]:g}.")
            results[bench][corner] = found

    for row in rows:
        bench, name = row["figure"].split(".", 1)
        if bench not in results:
            continue
        for corner in row.get("corners", corners):
            value = results[bench].get(corner, {}).get(name)
            unit = row.get("unit", "")
            if value is None:
                failures.append(f"Row {row['name']} has no figure {row['figure']} at {corner}.")
            elif "min" in row and value < row["min"]:
                failures.append(f"Row {row['name']} fails at {corner}: {value:.4g} {unit}, at least {row['min']} wanted.")
            elif "max" in row and value > row["max"]:
                failures.append(f"Row {row['name']} fails at {corner}: {value:.4g} {unit}, at most {row['max']} wanted.")

    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    dirty = git("status", "--porcelain", "--untracked-files=no", "cells", "benches")
    source = f"commit {commit}" + (" with uncommitted changes in cells/ or benches/" if dirty else "")
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")

    text = ["# Corner crossings", ""]
    text.append(
        "Each block's shortest bench is run at the corners that the sign-off set does not cross. "
        "The figures are schematic figures. Nothing here is signed off; the rows are judged again "
        "by `signoff run` at the sign-off corners."
    )
    text += ["", f"This file was written by `make crossings` (scripts/crossings.py) on {date}, from {source}. Each bench below gives the time of its own run.", ""]
    text += ["| Corner | Process | Supply (V) | Temperature (C) | Resistors, capacitors |", "|---|---|---|---|---|"]
    for c in config["corner"]:
        rc = f"{c['res']}, {c['cap']}" if "res" in c else "typical"
        text.append(f"| {c['name']} | {c['process']} | {c['vdd']} | {c['temp']} | {rc} |")

    text += ["", "## Failures", ""]
    if failures:
        text += [f"- {f}" for f in failures]
    else:
        text.append("None among the benches that ran.")
    if not_run:
        text += ["", "Not run: " + ", ".join(not_run) + "."]

    for bench in benches:
        if bench not in results:
            continue
        text += ["", f"## {bench}", "", f"Run on {when[bench]:%Y-%m-%d %H:%M} UTC.", "",
                 "| Figure | " + " | ".join(corners) + " |",
                 "|---|" + "---|" * len(corners)]
        names = []
        for corner in corners:
            for name in results[bench].get(corner, {}):
                if name not in names:
                    names.append(name)
        for name in names:
            cells = []
            for corner in corners:
                value = results[bench].get(corner, {}).get(name)
                cells.append("" if value is None else f"{value:.4g}")
            text.append(f"| {name} | " + " | ".join(cells) + " |")

    OUT.write_text("\n".join(text) + "\n")
    print(f"{OUT}: {len(failures)} failures, not run: {', '.join(not_run) or 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
