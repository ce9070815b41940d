#!/usr/bin/env python3
"""logic: the conversion logic's self-checking bench around the model, and its Icarus reset test."""

import os
import re
import resource
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
RTL = os.path.join(ROOT, "rtl")
PARAMS = os.path.join("tests", "cases", "model_params_tt.txt")

FIGURE = re.compile(r"^(\w+) = (\d+)$")

# Verilator's own closing lines, printed after the bench's last line
RUNTIME_LINE = re.compile(r"^- ")


class LogicError(Exception):
    pass


def bench_failures(text):
    """The bench's count from its last line, 'failures = N'."""
    lines = [line.strip() for line in text.splitlines()
             if line.strip() and not RUNTIME_LINE.match(line)]
    if not lines:
        raise LogicError("the logic bench printed nothing")
    match = FIGURE.match(lines[-1])
    if not match or match[1] != "failures":
        raise LogicError(f"the logic bench's last line is not 'failures = N': {lines[-1]!r}")
    return int(match[2])


def figure(text, name):
    """The one line 'name = N' of a log."""
    found = [int(m[2]) for m in map(FIGURE.match, map(str.strip, text.splitlines()))
             if m and m[1] == name]
    if len(found) != 1:
        raise LogicError(f"expected one line '{name} = N', found {len(found)}")
    return found[0]


def run(command, log, cwd=ROOT):
    """Run a command into a log file; a non-zero exit raises with the log's tail."""
    done = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, check=False)
    with open(log, "w") as out:
        out.write(done.stdout)
    if done.returncode != 0:
        tail = "\n".join(done.stdout.splitlines()[-15:])
        raise LogicError(f"{' '.join(command[:2])} exited with {done.returncode}; see {log}\n{tail}")
    return done.stdout


def main():
    work = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic"))
    os.makedirs(work, exist_ok=True)
    bench = os.path.join(work, "logic", "Vtb_logic")
    reset = os.path.join(work, "tb_reset.vvp")
    try:
        run(["make", "-C", RTL, f"BUILD={work}", bench, reset], os.path.join(work, "build.log"))
        text = run([bench, f"+params={PARAMS}", "+seed=1", "+verilator+quiet"],
                   os.path.join(work, "logic_bench.log"))
        failures = bench_failures(text)
        misses = figure(text, "listed_misses")
        reset_text = run(["vvp", "-n", reset], os.path.join(work, "reset_test.log"))
        unknown = figure(reset_text, "reset_unknown")
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for line in text.splitlines():
        if line.startswith(("FAIL:", "LISTED MISS:")):
            print(line)
    print(f"listed_misses = {misses}")
    print(f"failures = {failures}")
    print(f"reset_unknown = {unknown}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
