import numpy as np
import pytest

from convert_post import figures, largest_phase_gap
from waveform import MeasureError

T = 10e-9
STEP = 50e-12
T_LAUNCH = 3e-9
T_CNT = 90e-9
T_EN = 100e-9


def clock_edges(ndco=64, period=9.1e-9, done_at=700e-9):
    """ndco samples and the two drain edges, the last one 0.5 ns before done."""
    last = done_at - 0.5e-9
    return [last - k * period for k in range(ndco + 1, -1, -1)]


def ckdco_wave(ts, edges, high=0.4e-9, runts=()):
    """ckdco rising at each of `edges`, and runts up to 0.6 V at `runts`."""
    v = np.zeros_like(ts)
    for r in edges:
        v[(ts >= r) & (ts < r + high)] = 1.8
    for r in runts:
        v[(ts >= r) & (ts < r + high)] = 0.6
    return v


def write_case(folder, duty=0.45, ny=30, ndco=64, nsamp=None, done_at=700e-9, echoes=None,
               done_twice=False, hold_duty=None, edges=None, runts=(), columns=3):
    if edges is None:
        edges = clock_edges(ndco, done_at=done_at)
    t_end = max(800e-9, max(edges) + 50e-9)
    ts = np.arange(0, t_end, STEP)
    # edges between grid points, so a crossing is always interpolated
    ts = ts + STEP / 2
    phase = np.mod(ts - 3e-9, T) / T
    before = duty if hold_duty is None else hold_duty
    cktau = np.where(phase < np.where(ts < T_EN, before, duty), 1.8, 0.0)
    done = np.where(ts >= done_at, 1.8, 0.0)
    if done_twice:
        done = np.where((ts >= 600e-9) & (ts < 650e-9), 1.8, done)
    ckdco = ckdco_wave(ts, edges, runts=runts)
    signals = [cktau, done, ckdco][:columns]
    table = np.column_stack([c for v in signals for c in (ts, v)])
    np.savetxt(folder / "convert_wave.txt", table, fmt="%.6e")
    lines = echoes if echoes is not None else [
        f"cnt_ny = {ny}", f"cnt_ndco = {ndco}", f"nsamp = {ndco if nsamp is None else nsamp}",
        f"t_launch = {T_LAUNCH}", "t_hold = 2.0e-08", f"t_en = {T_EN}", f"t_cnt = {T_CNT}",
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
    write_case(tmp_path, echoes=["cnt_ny = 30", "nsamp = 64", "t_launch = 3e-9", "t_hold = 2e-8",
                                  "t_en = 1e-7", "t_cnt = 9e-8", "vsup = 1.8"])
    with pytest.raises(MeasureError):
        figures(tmp_path)


def test_garbled_echo_fails(tmp_path):
    write_case(tmp_path, echoes=["cnt_ny = 3x", "cnt_ndco = 64", "nsamp = 64", "t_launch = 3e-9",
                                  "t_hold = 2e-8", "t_en = 1e-7", "t_cnt = 9e-8", "vsup = 1.8"])
    with pytest.raises(MeasureError):
        figures(tmp_path)


def test_done_must_rise_once(tmp_path):
    write_case(tmp_path, done_at=1.0, edges=clock_edges())
    with pytest.raises(MeasureError):
        figures(tmp_path)
    write_case(tmp_path, done_twice=True)
    with pytest.raises(MeasureError):
        figures(tmp_path)


def test_impossible_counts_fail(tmp_path):
    write_case(tmp_path, ny=70, ndco=64)
    with pytest.raises(MeasureError):
        figures(tmp_path)
    write_case(tmp_path, ny=0, ndco=0, edges=clock_edges())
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
    write_case(tmp_path, echoes=["cnt_ny = 30", "cnt_ndco = 64", "nsamp = 64", "t_launch = 3e-9",
                                  "t_en = 1e-7", "t_cnt = 9e-8", "vsup = 1.8"])
    with pytest.raises(MeasureError):
        figures(tmp_path)


# ---- ckdco's edges against N_DCO

def test_every_count_is_one_edge(tmp_path):
    write_case(tmp_path)
    f = figures(tmp_path)
    assert f["ndco_edges"] == 64
    assert f["ndco"] == 64


def test_one_edge_more_or_less_fails(tmp_path):
    for n in (63, 65):
        write_case(tmp_path, ndco=64, edges=clock_edges(n))
        with pytest.raises(MeasureError, match="samples"):
            figures(tmp_path)


def test_edge_before_en_cnt_not_counted(tmp_path):
    write_case(tmp_path, edges=[T_CNT - 0.5e-9] + clock_edges())
    assert figures(tmp_path)["ndco_edges"] == 64


def test_edge_after_done_not_counted(tmp_path):
    write_case(tmp_path, edges=clock_edges() + [700e-9 + 0.5e-9])
    assert figures(tmp_path)["ndco_edges"] == 64


def test_runt_not_counted(tmp_path):
    edges = clock_edges()
    write_case(tmp_path, edges=edges, runts=[(edges[10] + edges[11]) / 2])
    assert figures(tmp_path)["ndco_edges"] == 64


def test_counts_must_match_nsamp(tmp_path):
    write_case(tmp_path, ndco=64, nsamp=256)
    with pytest.raises(MeasureError, match="nsamp"):
        figures(tmp_path)


def test_phase_gap_known_answer(tmp_path):
    # 64 samples at phases k/128 of T (k = 0..63), so the sorted phases leave a
    # gap of 65/128 T; the two drain edges sit at 0.75 T and must not close it
    edges = [T_LAUNCH + 200e-9 + k * 2 * T + k / 128 * T for k in range(64)]
    edges += [edges[-1] + 2 * T + 0.75 * T - 63 / 128 * T, edges[-1] + 4 * T + 0.75 * T - 63 / 128 * T]
    done_at = edges[-1] + 0.5e-9
    write_case(tmp_path, edges=edges, done_at=done_at)
    assert figures(tmp_path)["phase_gap_t"] == pytest.approx(65 / 128, abs=0.005)


def test_phase_gap_wraps_and_spreads():
    # phases spread evenly over T leave gaps of 1/N, including the wrap
    edges = [k * 10.4e-9 for k in range(25)]
    assert largest_phase_gap(edges, 0.0, T) == pytest.approx(1 / 25, abs=1e-6)
    # phases clustered across the wrap: 0.9 to 0.1 T, gap 0.8 T either side of 0
    edges = [0.9 * T, 1.95 * T, 3.0 * T, 4.05 * T, 5.1 * T]
    assert largest_phase_gap(edges, 0.0, T) == pytest.approx(0.8, abs=1e-6)
    assert largest_phase_gap(edges, 0.5 * T, T) == pytest.approx(0.8, abs=1e-6)


def test_missing_ckdco_column_fails(tmp_path):
    write_case(tmp_path, columns=2)
    with pytest.raises(MeasureError):
        figures(tmp_path)


def test_garbled_wave_fails(tmp_path):
    write_case(tmp_path)
    path = tmp_path / "convert_wave.txt"
    lines = path.read_text().split("\n")
    lines[500] = lines[500].rsplit(" ", 1)[0] + " 1.8x"
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError):
        figures(tmp_path)
