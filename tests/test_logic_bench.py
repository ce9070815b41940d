"""Parsing of the logic bench's and the reset test's figures."""
import pytest

import logic
from logic import LogicError, bench_failures, figure

BENCH_TAIL = """25 ns: N_Y/N_DCO = 0.4375, tau/T = 0.4386, sigma 0.0155
FAIL: 55 ns: flags under 0 over 0, expect under 0 over 1
listed_misses = 2
failures = 3
- tests/logic/tb_logic.sv:451: Verilog $finish
"""


def test_failures_from_last_line():
    assert bench_failures(BENCH_TAIL) == 3
    assert bench_failures("failures = 0\n") == 0


def test_failures_not_last_fails():
    with pytest.raises(LogicError):
        bench_failures("failures = 0\nFAIL: a late failure\n")


@pytest.mark.parametrize("text", ["", "- V e r i l a t i o n\n", "failures = \n", "failures = -1\n",
                                  "failures = 2.5\n", "failure = 0\n", "failures: 0\n"])
def test_failures_missing_or_garbled(text):
    with pytest.raises(LogicError):
        bench_failures(text)


def test_figure_known_answer():
    text = "reset_unknown = 20\ntests/logic/tb_reset.sv:56: $finish called at 161000 (1ps)\n"
    assert figure(text, "reset_unknown") == 20
    assert figure(BENCH_TAIL, "listed_misses") == 2


@pytest.mark.parametrize("text", ["", "reset_unknown = x\n", "reset_unknown = 0\nreset_unknown = 0\n",
                                  "unknown output bits: 0101\n"])
def test_figure_missing_garbled_or_twice(text):
    with pytest.raises(LogicError):
        figure(text, "reset_unknown")


def test_failed_command(tmp_path):
    with pytest.raises(LogicError):
        logic.run(["false"], str(tmp_path / "false.log"))
    with pytest.raises(OSError):
        logic.run([str(tmp_path / "no_such_tool")], str(tmp_path / "none.log"))
