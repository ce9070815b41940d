import numpy as np
import pytest

from convert_post import figures
from waveform import MeasureError

T = 10e-9


def write_case(folder, duty=0.45, ny=30, ndco=64, done_at=700e-9, echoes=None,
               done_twice=False, hold_duty=None):
    ts = np.arange(0, 800e-9, 25e-12)
    phase = np.mod(ts - 3e-9, T) / T
    before = duty if hold_duty is None else hold_duty
    cktau = np.where(phase < np.where(ts < 100e-9, before, duty), 1.8, 0.0)
    done = np.where(ts >= done_at, 1.8, 0.0)
    if done_twice:
        done = np.where((ts >= 600e-9) & (ts < 650e-9), 1.8, done)
    with open(folder / "convert_wave.txt", "w") as f:
        for a, b, c in zip(ts, cktau, done):
            f.write(f"{a:.6e} {b:.4f} {a:.6e} {c:.4f}\n")
    lines = echoes if echoes is not None else [
        f"cnt_ny = {ny}", f"cnt_ndco = {ndco}", "t_hold = 2.0e-08", "t_en = 1.0e-07",
        "vsup = 1.8"]
    (folder / "run.log").write_text("ngspice says things\n" + "\n".join(lines) + "\n")


def test_known_answer(tmp_path):
    write_case(tmp_path)
    f = figures(tmp_path)
    assert f["taut"] == pytest.approx(0.45, abs=2e-3)   # 0.55 = swapped edges
    assert f["ratio"] == pytest.approx(30 / 64)
    assert f["err"] == pytest.approx(abs(30 / 64 - 0.45), abs=2e-3)
    assert f["taut_periods"] >= 55


def test_error_has_no_sign(tmp_path):
    write_case(tmp_path, duty=0.6, ny=30)
    assert figures(tmp_path)["err"] == pytest.approx(0.6 - 30 / 64, abs=2e-3)


def test_missing_echo_fails(tmp_path):
    write_case(tmp_path, echoes=["cnt_ny = 30", "t_hold = 2e-8", "t_en = 1e-7", "vsup = 1.8"])
    with pytest.raises(MeasureError):
        figures(tmp_path)


def test_garbled_echo_fails(tmp_path):
    write_case(tmp_path, echoes=["cnt_ny = 3x", "cnt_ndco = 64", "t_hold = 2e-8",
                                  "t_en = 1e-7", "vsup = 1.8"])
    with pytest.raises(MeasureError):
        figures(tmp_path)


def test_done_must_rise_once(tmp_path):
    write_case(tmp_path, done_at=1.0)
    with pytest.raises(MeasureError):
        figures(tmp_path)
    write_case(tmp_path, done_twice=True)
    with pytest.raises(MeasureError):
        figures(tmp_path)


def test_impossible_counts_fail(tmp_path):
    write_case(tmp_path, ny=70, ndco=64)
    with pytest.raises(MeasureError):
        figures(tmp_path)
    write_case(tmp_path, ny=0, ndco=0)
    with pytest.raises(MeasureError):
        figures(tmp_path)


def test_oscillator_kick_known_answer_and_sign(tmp_path):
    write_case(tmp_path, duty=0.45, hold_duty=0.40)
    f = figures(tmp_path)
    assert f["taut_hold"] == pytest.approx(0.40, abs=2e-3)
    assert f["osc_kick_t"] == pytest.approx(0.05, abs=2e-3)     # -0.05 = swapped windows
    write_case(tmp_path, duty=0.40, hold_duty=0.45)
    assert figures(tmp_path)["osc_kick_t"] == pytest.approx(-0.05, abs=2e-3)


def test_missing_hold_echo_fails(tmp_path):
    write_case(tmp_path, echoes=["cnt_ny = 30", "cnt_ndco = 64", "t_en = 1e-7", "vsup = 1.8"])
    with pytest.raises(MeasureError):
        figures(tmp_path)
