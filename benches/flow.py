#!/usr/bin/env python3
"""flow: the conversion logic through ORFS, then its routed timing at the
slow and the fast corner (flow/run.sh, flow/sta.tcl)."""

import argparse
import os
import re
import resource
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
FLOW = os.path.join(ROOT, "flow")
CORNERS = ("slow", "fast")
SAMPLER_MASTER = "sky130_fd_sc_hd__dfxtp_1"
SYNCHRONISER = "sync_q"

# every section of a corner's report, in the order sta.tcl writes them
SECTIONS = ("corner", "setup", "hold", "sampler", "electrical", "constraints",
            "antennas", "area", "end")


class ReportError(Exception):
    pass


# ---------------------------------------------------------------- parsing ---

def split_sections(text, source="report"):
    """Lines of each '== name' section; every section must be there, once."""
    found = {}
    name = None
    for line in text.splitlines():
        match = re.match(r"^== (\w+)(?: (.*))?$", line)
        if match:
            name = match.group(1)
            if name in found:
                raise ReportError(f"{source}: section '{name}' twice")
            found[name] = [match.group(2)] if match.group(2) else []
        elif name is not None:
            found[name].append(line)
    missing = [s for s in SECTIONS if s not in found]
    if missing:
        raise ReportError(f"{source}: no section {', '.join(missing)} "
                          "(the timing run stopped early)")
    return found


ROW = re.compile(r"^(\S+)(?: \(\S+\))?\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+"
                 r"(-?\d+\.\d+) \((MET|VIOLATED)\)$")
GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group \S.*$")
HEADERS = (re.compile(r"^\s*Required\s+Actual$"),
           re.compile(r"^Endpoint\s+Delay\s+Delay\s+Slack$"),
           re.compile(r"^-+$"))


def endpoint_rows(lines, kind):
    """(endpoint, slack) of every row of OpenSTA's end-format tables.
    kind is 'max' or 'min'; a row must agree with its own slack's sign."""
    want = "max_delay/setup" if kind == "max" else "min_delay/hold"
    rows = []
    for line in lines:
        text = line.strip()
        if not text or any(h.match(text) for h in HEADERS):
            continue
        group = GROUP.match(text)
        if group:
            if group.group(1) != want:
                raise ReportError(f"a {group.group(1)} table where {kind} "
                                  f"paths were asked for: {text}")
            continue
        row = ROW.match(text)
        if not row:
            raise ReportError(f"unparsed line: {line!r}")
        required, actual, slack = (float(row.group(i)) for i in (2, 3, 4))
        expected = required - actual if kind == "max" else actual - required
        if abs(expected - slack) > 2e-3:
            raise ReportError(f"slack does not match its row: {line!r}")
        if (slack < 0) != (row.group(5) == "VIOLATED"):
            raise ReportError(f"slack and verdict disagree: {line!r}")
        rows.append((row.group(1), slack))
    if not rows:
        raise ReportError(f"no {kind} paths reported")
    return rows


def worst_slack(lines, kind):
    return min(slack for _, slack in endpoint_rows(lines, kind))


def sampler_hold(lines):
    """The sampler's master and its worst hold slack into the synchroniser."""
    if not lines or not lines[0].startswith("master "):
        raise ReportError("sampler: no master line")
    master = lines[0].split()[1]
    if master != SAMPLER_MASTER:
        raise ReportError(f"sampler: u_sampler is {master}, not {SAMPLER_MASTER}")
    rows = endpoint_rows(lines[1:], "min")
    for endpoint, _ in rows:
        if SYNCHRONISER not in endpoint:
            raise ReportError(f"sampler: a hold path to {endpoint}, "
                              "not the synchroniser")
    return min(slack for _, slack in rows)


def electrical_violations(lines):
    """max_slew and max_capacitance counts, plus the rows that
    report_check_types marks VIOLATED (max fanout)."""
    counts = {}
    violated = 0
    for line in lines:
        text = line.strip()
        count = re.match(r"^(max_slew|max_capacitance) (\d+)$", text)
        if count:
            counts[count.group(1)] = int(count.group(2))
        elif text.endswith("(VIOLATED)"):
            violated += 1
        elif text and not (text == "max fanout" or text.startswith("Pin ")
                           or re.match(r"^-+$", text)):
            raise ReportError(f"electrical: unparsed line: {line!r}")
    for name in ("max_slew", "max_capacitance"):
        if name not in counts:
            raise ReportError(f"electrical: no {name} count")
    return counts["max_slew"] + counts["max_capacitance"] + violated


def check_setup_warnings(lines):
    """Sum of the counts in check_setup's warnings (unconstrained endpoints,
    unclocked registers, missing input delays, loops and so on)."""
    total = 0
    for line in lines:
        if not line.strip() or line.startswith(" "):
            continue
        match = re.match(r"^Warning: There (?:is|are) (\d+) .+\.$", line)
        if not match:
            raise ReportError(f"constraints: unparsed line: {line!r}")
        total += int(match.group(1))
    return total


def antenna_violations(lines):
    nets = [int(m.group(1)) for line in lines
            for m in [re.search(r"ANT-0002\] Found (\d+) net violations", line)] if m]
    if len(nets) != 1:
        raise ReportError("antennas: no net count from check_antennas")
    return nets[0]


def area_and_cells(lines):
    """Standard-cell area (report_design_area) and the cell count without
    fill and tap cells (report_cell_usage)."""
    area = total = None
    physical = 0
    for line in lines:
        match = re.match(r"^Design area (\d+(?:\.\d+)?) um\^2", line)
        if match:
            area = float(match.group(1))
        match = re.match(r"^\s+(Fill cell|Tap cell|Total)\s+(\d+)\s+\d", line)
        if match:
            if match.group(1) == "Total":
                total = int(match.group(2))
            else:
                physical += int(match.group(2))
    if area is None or total is None:
        raise ReportError("area: no design area or cell total")
    return area, total - physical


def route_drc_count(text):
    """Violations in the detailed router's DRC report, one 'violation type'
    line each; an empty report is a clean route."""
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line.startswith((" ", "\t")):
            raise ReportError(f"route DRC: unparsed line: {line!r}")
    return count


def corner_figures(text, corner):
    parts = split_sections(text, f"sta_{corner}.rpt")
    if parts["corner"] != [corner]:
        raise ReportError(f"sta_{corner}.rpt is the report of corner "
                          f"{parts['corner']}")
    area, cells = area_and_cells(parts["area"])
    return {
        "setup": worst_slack(parts["setup"], "max"),
        "hold": worst_slack(parts["hold"], "min"),
        "sampler_hold": sampler_hold(parts["sampler"]),
        "electrical": electrical_violations(parts["electrical"]),
        "constraints": check_setup_warnings(parts["constraints"]),
        "antennas": antenna_violations(parts["antennas"]),
        "area": area,
        "cells": cells,
    }


def figures(reports, drc_text):
    """All printed figures from the two corners' reports and the DRC report."""
    by_corner = {c: corner_figures(reports[c], c) for c in CORNERS}
    drc = route_drc_count(drc_text)
    slow, fast = by_corner["slow"], by_corner["fast"]
    violations = (drc + slow["antennas"]
                  + sum(f["electrical"] + f["constraints"] for f in by_corner.values()))
    return [
        ("violations", violations),
        ("setup_slack_slow_ns", slow["setup"]),
        ("hold_slack_slow_ns", slow["hold"]),
        ("setup_slack_fast_ns", fast["setup"]),
        ("hold_slack_fast_ns", fast["hold"]),
        ("sampler_hold_slack_fast_ns", fast["sampler_hold"]),
        ("cells", slow["cells"]),
        ("area_um2", slow["area"]),
        ("route_drc", drc),
        ("antenna_nets", slow["antennas"]),
        ("electrical_slow", slow["electrical"]),
        ("electrical_fast", fast["electrical"]),
        ("constraint_warnings_slow", slow["constraints"]),
        ("constraint_warnings_fast", fast["constraints"]),
    ]


# ------------------------------------------------------------------- run ---

def design_name():
    with open(os.path.join(FLOW, "config.mk")) as handle:
        for line in handle:
            match = re.match(r"^export DESIGN_NAME\s*=\s*(\S+)", line)
            if match:
                return match.group(1)
    raise ReportError("flow/config.mk names no DESIGN_NAME")


def read(path):
    if not os.path.isfile(path):
        raise ReportError(f"missing {path}")
    with open(path) as handle:
        return handle.read()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reports-only", action="store_true",
                        help="read the last run's reports, run nothing")
    args = parser.parse_args()

    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow")
    if not args.reports_only:
        run = subprocess.run(["bash", os.path.join(FLOW, "run.sh")], cwd=ROOT,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                             text=True)
        os.makedirs(work, exist_ok=True)
        with open(os.path.join(work, "run.log"), "w") as log:
            log.write(run.stdout)
        if run.returncode != 0:
            sys.stdout.write(run.stdout[-3000:])
            print(f"flow: flow/run.sh failed (exit {run.returncode})")
            return 1

    try:
        reports = {c: read(os.path.join(work, f"sta_{c}.rpt")) for c in CORNERS}
        drc = read(os.path.join(work, "reports", "sky130hd", design_name(),
                                "base", "5_route_drc.rpt"))
        for name, value in figures(reports, drc):
            print(f"{name} = {value:.4f}" if isinstance(value, float)
                  else f"{name} = {value}")
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.0f}")
    except ReportError as error:
        print(f"flow: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
