import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

from cpu_table import TableError, collect, markdown, run_cpu  # noqa: E402


def make(root, path, name, text):
    folder = root / path
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    return folder


def test_deck_sums_its_analyses_and_command_reads_cpu_s(tmp_path):
    deck = make(tmp_path, "d", "run.log", "x\nTotal analysis time (seconds) = 30.5\n"
                "Total analysis time (seconds) = 12\n")
    command = make(tmp_path, "c", "command.log", "a = 1\ncpu_s = 600\n")
    assert run_cpu(deck) == pytest.approx(42.5)
    assert run_cpu(command) == pytest.approx(600)
    assert run_cpu(tmp_path) is None


def test_table_by_bench_and_corner(tmp_path):
    root = tmp_path / "signoff"
    make(root, "daprsa/spec/transfer/tt", "command.log", "cpu_s = 1200\n")
    make(root, "daprsa/spec/transfer/tt/sample3", "command.log", "cpu_s = 600\n")
    make(root, "daprsa/spec/osc/ff_hot", "run.log", "Total analysis time (seconds) = 90\n")
    table = collect(root)
    assert table[("daprsa", "transfer", "tt")] == [1800.0, 2]
    assert table[("daprsa", "osc", "ff_hot")] == [90.0, 1]
    text, total = markdown(table, "# CPU")
    assert total == pytest.approx(1890)
    assert "| daprsa | transfer |  | 30.0 (2 runs) | 30.0 |" in text
    assert "Sum over the benches: 32 CPU minutes." in text


def test_missing_or_garbled_figures_fail(tmp_path):
    with pytest.raises(TableError):
        run_cpu(make(tmp_path, "a", "run.log", "ngspice ran\n"))
    with pytest.raises(TableError):
        run_cpu(make(tmp_path, "b", "command.log", "cpu_s = 1\ncpu_s = 2\n"))
    with pytest.raises(ValueError):
        run_cpu(make(tmp_path, "c", "command.log", "cpu_s = lots\n"))
    with pytest.raises(TableError):
        collect(tmp_path / "empty")
