"""convert, after the deck: tau/T, the counts and the error, from its wave and echoes."""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from waveform import MeasureError, crossings, duty_whole_periods, read_wrdata  # noqa: E402

T_CK = 10e-9
NEEDED = ("cnt_ny", "cnt_ndco", "t_hold", "t_en", "vsup")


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


def figures(folder):
    e = read_echoes(os.path.join(folder, "run.log"))
    t, (cktau, done) = read_wrdata(os.path.join(folder, "convert_wave.txt"), 2)
    thr = e["vsup"] / 2
    t_done = crossings(t, done, thr, rising=True)
    if t_done.size != 1:
        raise MeasureError(f"done rose {t_done.size} times, expected once")
    ny, ndco = e["cnt_ny"], e["cnt_ndco"]
    if ndco <= 0 or ny < 0 or ny > ndco or ny != int(ny) or ndco != int(ndco):
        raise MeasureError(f"counts ny={ny} ndco={ndco} make no ratio")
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
            "osc_kick_t": taut - hold}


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
    print(f"ratio = {f['ratio']:.4f}")
    print(f"err = {f['err']:.4f}")
    print(f"taut_periods = {f['taut_periods']}")
    print(f"taut_hold = {f['taut_hold']:.4f}")
    print(f"osc_kick_t = {f['osc_kick_t']:.4f}")


if __name__ == "__main__":
    main(sys.argv)
