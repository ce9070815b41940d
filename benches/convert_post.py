"""convert, after the deck: tau/T, the counts and the error, from its wave and echoes."""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from waveform import MeasureError, crossings, duty_whole_periods, read_wrdata  # noqa: E402

T_CK = 10e-9
NEEDED = ("cnt_ny", "cnt_ndco", "nsamp", "t_launch", "t_hold", "t_en", "t_cnt", "vsup")

# The sampler and the synchroniser flop delay N_Y's enable by two edges, so
# done rises just after the second edge past the last sample.
DRAIN_EDGES = 2


def read_echoes(path):
    try:
        text = open(path).read()
    except OSError as exc:
        raise MeasureError(f"can't read {path}: {exc}") from exc
    vals = {}
    for name in NEEDED:
        m = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(m) != 1:
            raise MeasureError(f"{path}: {len(m)} values of {name}, expected one")
        try:
            vals[name] = float(m[0])
        except ValueError as exc:
            raise MeasureError(f"{path}: unparsed {name} = {m[0]!r}") from exc
    return vals


def sample_edges(t, ckdco, thr, t_cnt, t_done):
    """ckdco's rising edges that the counters took as samples.

    en_cnt rises while the oscillator is stopped, so the first rising edge
    after t_cnt is the first sample. N_DCO counts edges 1 to nsamp and N_Y
    adds the same samples two edges later, so done rises just after edge
    nsamp + 2. The samples are the edges in (t_cnt, t_done] less the last two.
    """
    rise = crossings(t, ckdco, thr, rising=True)
    window = rise[(rise > t_cnt) & (rise <= t_done)]
    if window.size <= DRAIN_EDGES:
        raise MeasureError(f"{window.size} rising edges of ckdco between en_cnt and done")
    return window[:-DRAIN_EDGES]


def largest_phase_gap(edges, t_ref, period):
    """Largest gap between the edges' phases to a clock, sorted mod period, in periods."""
    phase = np.sort(np.mod(np.asarray(edges, float) - t_ref, period) / period)
    gaps = np.diff(np.append(phase, phase[0] + 1.0))
    return float(gaps.max())


def figures(folder):
    e = read_echoes(os.path.join(folder, "run.log"))
    t, (cktau, done, ckdco) = read_wrdata(os.path.join(folder, "convert_wave.txt"), 3)
    thr = e["vsup"] / 2
    t_done = crossings(t, done, thr, rising=True)
    if t_done.size != 1:
        raise MeasureError(f"done rose {t_done.size} times, expected once")
    ny, ndco = e["cnt_ny"], e["cnt_ndco"]
    if ndco <= 0 or ny < 0 or ny > ndco or ny != int(ny) or ndco != int(ndco):
        raise MeasureError(f"counts ny={ny} ndco={ndco} make no ratio")
    if ndco != e["nsamp"]:
        raise MeasureError(f"N_DCO = {ndco:g} at done, nsamp = {e['nsamp']:g}")

    # every count must be one edge of the waveform
    edges = sample_edges(t, ckdco, thr, e["t_cnt"], float(t_done[0]))
    if edges.size != ndco:
        raise MeasureError(f"ckdco shows {edges.size} samples, N_DCO counted {ndco:g}")
    gap = largest_phase_gap(edges, e["t_launch"], T_CK)

    taut, nper, miss = duty_whole_periods(t, cktau, thr, e["t_en"], float(t_done[0]),
                                          period=T_CK)
    if miss:
        raise MeasureError(f"cktau missed {miss} periods in the counting window")
    # cktau in the hold before the oscillator starts: what the oscillator's
    # kick on the shared bias moves
    if not e["t_hold"] < e["t_en"]:
        raise MeasureError("the hold window ends before it starts")
    hold, _, miss = duty_whole_periods(t, cktau, thr, e["t_hold"], e["t_en"], period=T_CK)
    if miss:
        raise MeasureError(f"cktau missed {miss} periods in the hold window")
    ratio = ny / ndco
    return {"taut": taut, "ny": int(ny), "ndco": int(ndco), "ratio": ratio,
            "err": abs(ratio - taut), "taut_periods": nper, "taut_hold": hold,
            "osc_kick_t": taut - hold, "ndco_edges": int(edges.size), "phase_gap_t": gap}


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("convert_post: no run folder (SIGNOFF_DIR unset)")
    try:
        f = figures(folder)
    except MeasureError as exc:
        raise SystemExit(f"convert_post: {exc}")
    print(f"taut = {f['taut']:.4f}")
    print(f"ny = {f['ny']}")
    print(f"ndco = {f['ndco']}")
    print(f"ndco_edges = {f['ndco_edges']}")
    print(f"phase_gap_t = {f['phase_gap_t']:.4f}")
    print(f"ratio = {f['ratio']:.4f}")
    print(f"err = {f['err']:.4f}")
    print(f"taut_periods = {f['taut_periods']}")
    print(f"taut_hold = {f['taut_hold']:.4f}")
    print(f"osc_kick_t = {f['osc_kick_t']:.4f}")


if __name__ == "__main__":
    main(sys.argv)
