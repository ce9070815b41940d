import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

from cpu_table import TableError, collect, deck_cpu, markdown, run_cpu  # noqa: E402

# ngspice's /proc/PID/stat line as a deck prints it: minflt 60975, majflt 0,
# utime 657 and stime 28 ticks, then its children's 5 and 3
STAT = ("23348 (ngspice) S 23325 23348 17646 0 -1 4194304 60975 0 0 0 657 28 5 3 20 0 1 0 "
        "4834799 261394432 62183\n")
HZ = os.sysconf("SC_CLK_TCK")


def make(root, path, name, text):
    folder = root / path
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    return folder


def test_deck_reads_ngspice_stat_and_command_reads_cpu_s(tmp_path):
    assert deck_cpu(STAT, "log", hz=100) == pytest.approx(6.85)
    assert deck_cpu(STAT, "log", hz=50) == pytest.approx(13.7)
    # the analysis time is wall time and is not read
    deck = make(tmp_path, "d", "run.log", "x\nTotal analysis time (seconds) = 30.5\n" + STAT)
    command = make(tmp_path, "c", "command.log", "a = 1\ncpu_s = 600\n")
    assert run_cpu(deck) == pytest.approx(685 / HZ)
    assert run_cpu(command) == pytest.approx(600)
    assert run_cpu(tmp_path) is None


def test_table_by_bench_and_corner(tmp_path):
    root = tmp_path / "signoff"
    make(root, "daprsa/spec/transfer/tt", "command.log", "cpu_s = 1200\n")
    make(root, "daprsa/spec/transfer/tt/sample3", "command.log", "cpu_s = 600\n")
    make(root, "daprsa/spec/osc/ff_hot", "run.log", STAT)
    table = collect(root)
    assert table[("daprsa", "transfer", "tt")] == [1800.0, 2]
    assert table[("daprsa", "osc", "ff_hot")] == [pytest.approx(685 / HZ), 1]
    text, total = markdown(table, "# CPU")
    assert total == pytest.approx(1800 + 685 / HZ)
    assert "| daprsa | transfer |  | 30.0 (2 runs) | 30.0 |" in text
    assert "| daprsa | osc | %.1f |  | %.1f |" % (685 / HZ / 60, 685 / HZ / 60) in text
    assert "Sum over the benches: 30 CPU minutes." in text


def test_missing_or_garbled_figures_fail(tmp_path):
    with pytest.raises(TableError):
        run_cpu(make(tmp_path, "a", "run.log", "ngspice ran\n"))
    with pytest.raises(TableError):
        run_cpu(make(tmp_path, "s", "run.log", "Total analysis time (seconds) = 90\n"))
    with pytest.raises(TableError):
        run_cpu(make(tmp_path, "t", "run.log", STAT + STAT))
    with pytest.raises(TableError):
        run_cpu(make(tmp_path, "u", "run.log", "23348 (ngspice) S 23325 23348 17646\n"))
    with pytest.raises(ValueError):
        run_cpu(make(tmp_path, "v", "run.log", STAT.replace(" 657 ", " x ")))
    with pytest.raises(TableError):
        run_cpu(make(tmp_path, "b", "command.log", "cpu_s = 1\ncpu_s = 2\n"))
    with pytest.raises(ValueError):
        run_cpu(make(tmp_path, "c", "command.log", "cpu_s = lots\n"))
    with pytest.raises(TableError):
        collect(tmp_path / "empty")
