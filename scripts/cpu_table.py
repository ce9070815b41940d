#!/usr/bin/env python3
"""CPU minutes by bench and corner from the run folders of `signoff run`."""

import os
import re
import sys
from collections import defaultdict

# A deck prints ngspice's own line of /proc/PID/stat at its end: after the
# name and state come ppid and nine more fields, then utime and stime in
# clock ticks. ngspice's "Total analysis time" is the run's wall time, which
# reads high on a loaded machine, so it is not used.
DECK_STAT = re.compile(r"^\d+ \(ngspice\) \S (.*)$", re.M)
UTIME, STIME = 10, 11
COMMAND_CPU = re.compile(r"^cpu_s = (\S+)\s*$", re.M)


class TableError(Exception):
    """A run folder without its CPU figure, or none at all."""


def deck_cpu(text, path, hz=None):
    """CPU seconds (user and system) of the one ngspice process of a deck's log."""
    found = DECK_STAT.findall(text)
    if len(found) != 1:
        raise TableError(f"{path}: {len(found)} lines of ngspice's /proc stat, expected one "
                         "(the deck needs 'shell cat /proc/$$/stat')")
    fields = found[0].split()
    if len(fields) <= STIME:
        raise TableError(f"{path}: ngspice's /proc stat line is cut short")
    hz = hz or os.sysconf("SC_CLK_TCK")
    return (int(fields[UTIME]) + int(fields[STIME])) / hz


def run_cpu(folder):
    """CPU seconds of one run folder: ngspice's own CPU time from its /proc
    stat line in run.log for a deck, the bench's own cpu_s in command.log for
    a command."""
    command = os.path.join(folder, "command.log")
    deck = os.path.join(folder, "run.log")
    if os.path.exists(command):
        found = COMMAND_CPU.findall(open(command, errors="replace").read())
        if len(found) != 1:
            raise TableError(f"{command}: {len(found)} lines of cpu_s, expected one")
        return float(found[0])
    if os.path.exists(deck):
        return deck_cpu(open(deck, errors="replace").read(), deck)
    return None


def collect(root):
    """{(config, bench, corner): [seconds, runs]} for every run folder under
    root (build/signoff), corner being the first folder below the bench's."""
    table = defaultdict(lambda: [0.0, 0])
    if not os.path.isdir(root):
        raise TableError(f"{root} is not a folder")
    for config in sorted(os.listdir(root)):
        spec = os.path.join(root, config, "spec")
        if not os.path.isdir(spec):
            continue
        for dirpath, _, _ in os.walk(spec):
            seconds = run_cpu(dirpath)
            if seconds is None:
                continue
            parts = os.path.relpath(dirpath, spec).split(os.sep)
            bench = parts[0]
            corner = parts[1] if len(parts) > 1 else "-"
            entry = table[(config, bench, corner)]
            entry[0] += seconds
            entry[1] += 1
    if not table:
        raise TableError(f"no run folder with a CPU figure under {root}")
    return table


def markdown(table, title):
    corners = sorted({c for _, _, c in table})
    lines = [title, "", "| configuration | bench | " + " | ".join(corners) + " | all |",
             "|---|---|" + "---|" * (len(corners) + 1)]
    total = 0.0
    for config, bench in sorted({(a, b) for a, b, _ in table}):
        cells, row = [], 0.0
        for corner in corners:
            entry = table.get((config, bench, corner))
            if entry is None:
                cells.append("")
                continue
            row += entry[0]
            runs = f" ({entry[1]} runs)" if entry[1] > 1 else ""
            cells.append(f"{entry[0] / 60:.1f}{runs}")
        total += row
        lines.append(f"| {config} | {bench} | " + " | ".join(cells) + f" | {row / 60:.1f} |")
    lines += ["", f"Sum over the benches: {total / 60:.0f} CPU minutes."]
    return "\n".join(lines) + "\n", total


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: cpu_table.py RUN_ROOT TITLE")
    try:
        text, _ = markdown(collect(argv[1]), argv[2])
    except (TableError, OSError, ValueError) as exc:
        raise SystemExit(f"cpu_table: {exc}")
    sys.stdout.write(text)


if __name__ == "__main__":
    main(sys.argv)
