"""The transfer bench's flow on a synthetic chain with a known answer."""
import os

import numpy as np
import pytest

import chain
import transfer
from trimsearch import SearchError
from waveform import MeasureError

T = 10e-9
STEP = 0.0148          # tau/T per offset code
K_TAC = 0.21e-3        # V per ns per current unit
T_PED = 6.0            # ns


def vb_true(code, dt, gain=1.0):
    return 0.2 + gain * K_TAC * (25 + code) * (dt + T_PED)


def line_true(v):
    """tau/T against vb at mid offset code, convex."""
    x = v - 0.2
    return 0.02 + 1.6 * x + 0.9 * x * x


def tau_true(code, dt, otrim, gain=1.0, offset=0.0):
    return line_true(vb_true(code, dt, gain)) + (otrim - 16) * STEP + offset


def wave(path, columns, t):
    with open(path, "w") as f:
        for k in range(len(t)):
            f.write(" ".join(f"{t[k]:.7e} {c[k]:.6f}" for c in columns) + "\n")


def cktau(request, duties, v, lose=False):
    """cktau with exact edges: rises at 0.3 ns into each period, high for
    the duty of the read it falls in; lose drops every other pulse."""
    t_stop, reads, t_end = chain.windows(request)
    ends = [t_to for _, _, t_to, _ in reads]
    t, ck, vb = [0.0], [0.0], [0.2]
    for n in range(int(t_end / T)):
        rise = n * T + 0.3e-9
        if lose and n % 2:
            continue
        duty = duties[min(int(np.searchsorted(ends, rise)), len(duties) - 1)] % 1.0
        duty = min(max(duty, 0.002), 0.998)
        fall = rise + duty * T
        level = v if rise > t_stop else 0.2
        for when, value in ((rise - 5e-12, 0.0), (rise + 5e-12, 1.8),
                            (fall - 5e-12, 1.8), (fall + 5e-12, 0.0)):
            t.append(when)
            ck.append(value)
            vb.append(level)
    t.append(t_end)
    ck.append(0.0)
    vb.append(v)
    return np.array(t), [np.array(ck), np.array(vb)]


def fake(monkeypatch, tmp_path, gain=1.0, offset=0.0, shift=None, lose=(), missing=()):
    """ngspice replaced: each conversion's cktau has the synthetic chain's
    duty. shift adds to the duty of the decks of the named rounds (a dict of
    name prefix to tau/T, or to a function of the request); lose and missing
    name rounds whose decks lose edges or write no wave."""
    shift = shift or {}
    requests, tac = {}, {}
    real_deck, real_tac = chain.deck, transfer.deck_tac

    def deck(header, netlist, vdd, request, *args, **kw):
        text = real_deck(header, netlist, vdd, request, *args, **kw)
        requests[text] = request
        return text

    def deck_tac(header, netlist, vdd):
        text, conversions, marks = real_tac(header, netlist, vdd)
        tac[text] = (conversions, marks)
        return text, conversions, marks

    def run(text, workdir, name):
        os.makedirs(workdir, exist_ok=True)
        if text in tac:
            conversions, marks = tac[text]
            t = np.arange(0, marks[-1][2][-1][2] + 1e-9, 1e-9)
            vb = np.full_like(t, 0.2)
            for (code, dt, _), (t0, _, reads) in zip(conversions, marks):
                vb = np.where((t > t0) & (t <= reads[-1][2]), vb_true(code, dt, gain), vb)
            wave(os.path.join(workdir, "tac_wave.txt"), [vb], t)
            return
        if any(name.startswith(m) for m in missing):
            return
        request = requests[text]
        extra = sum(s(request) if callable(s) else s
                    for prefix, s in shift.items() if name.startswith(prefix))
        duties = [tau_true(request.code, request.dt, o, gain, offset) + extra
                  for o in request.otrims]
        t, columns = cktau(request, duties, vb_true(request.code, request.dt, gain),
                           any(name.startswith(m) for m in lose))
        wave(os.path.join(workdir, "chain_wave.txt"), columns, t)

    monkeypatch.setattr(chain, "deck", deck)
    monkeypatch.setattr(chain, "run", run)
    monkeypatch.setattr(transfer, "run", run)
    monkeypatch.setattr(transfer, "deck_tac", deck_tac)
    for k, val in {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice",
                   "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}.items():
        monkeypatch.setenv(k, val)


def figures(capsys):
    out = capsys.readouterr().out
    return {l.split(" = ")[0]: float(l.split(" = ")[1]) for l in out.splitlines() if " = " in l}


def test_known_answer(monkeypatch, tmp_path, capsys):
    fake(monkeypatch, tmp_path)
    transfer.main()
    f = figures(capsys)
    # The first pass reads 0.3042 at mid-code and keeps it. At gain code 11
    # 14 ns holds 12 mV less than 25 ns at code 0; the chord through the
    # offset read and the high point puts it at 0.2800 (the line reads
    # 0.2825), so the second pass moves one offset code up and walks the gain
    # one code down.
    assert tau_true(0, 25.0, 16) == pytest.approx(0.3042, abs=1e-4)
    assert (f["otrim_first"], f["trim_first"]) == (16, 11)
    assert (f["otrim_code"], f["trim_code"]) == (17, 10)
    assert tau_true(11, 14.0, 16) == pytest.approx(0.2825, abs=1e-4)
    assert f["offset_read_t"] == pytest.approx(0.3042, abs=1e-3)
    assert f["offset_step_t"] == pytest.approx(STEP, abs=1e-4)
    assert f["taut_50ns"] == pytest.approx(tau_true(10, 50.0, 17), abs=1e-3)
    assert f["taut_2ns"] == pytest.approx(tau_true(10, 2.0, 17), abs=1e-3)
    assert f["vb_50ns_v"] == pytest.approx(vb_true(10, 50.0), abs=1e-4)
    assert f["vb_fit_err_mv"] < 0.01
    # the prediction is straight in vb through the offset read and the high
    # point, so it under-reads the convex line above the high point
    low = vb_true(0, 25.0)
    rise = ((line_true(vb_true(31, f_high())) - line_true(low)) / (vb_true(31, f_high()) - low))
    predict = tau_true(0, 25.0, 17) + rise * (vb_true(10, 50.0) - low)
    assert f["gap_50ns"] == pytest.approx(tau_true(10, 50.0, 17) - predict, abs=1e-3)
    assert f["gap_50ns"] > 0
    assert (f["chain_rounds"], f["readings"]) == (3, 5)


def f_high(gain=1.0):
    """The high point's interval as the bench picks it: vb 0.22 V above
    the offset read, at gain code 31, to 0.1 ns."""
    rise = vb_true(0, 25.0, gain) + 0.22 - vb_true(31, 0.0, gain)
    return round(rise / (gain * K_TAC * 56), 1)


def test_second_pass_moves_the_offset_of_a_strong_tac(monkeypatch, tmp_path, capsys):
    fake(monkeypatch, tmp_path, gain=1.3)
    transfer.main()
    f = figures(capsys)
    # at the first pass's codes this die loses its low end
    first = (int(f["trim_first"]), int(f["otrim_first"]))
    assert tau_true(first[0], 2.0, first[1], gain=1.3) < 0.05
    assert f["otrim_code"] >= f["otrim_first"] + 5
    assert f["trim_code"] < f["trim_first"]
    assert f["taut_2ns"] >= 0.05
    assert 0.80 <= f["taut_50ns"] <= 0.90


def test_edge_loss_at_50ns_fails(monkeypatch, tmp_path):
    fake(monkeypatch, tmp_path, lose=("verify", "first"))
    with pytest.raises(SearchError) as exc:
        transfer.main()
    assert "no clean 50 ns reading" in str(exc.value)


def test_wrapped_2ns_fails(monkeypatch, tmp_path):
    # 0.2 T down at 2 ns only: 0.13 wraps to about 0.93, which looks clean
    wrap = lambda r: -0.2 if r.dt == 2.0 else 0.0  # noqa: E731
    fake(monkeypatch, tmp_path, shift={"verify": wrap, "first": wrap})
    with pytest.raises(SearchError) as exc:
        transfer.main()
    assert "wrapped" in str(exc.value)


def test_missing_wave_fails(monkeypatch, tmp_path):
    fake(monkeypatch, tmp_path, missing=("high",))
    with pytest.raises(MeasureError) as exc:
        transfer.main()
    assert "chain_wave.txt" in str(exc.value)


@pytest.mark.parametrize("offset", [-0.21, 0.21])
def test_offsets_at_both_ends(monkeypatch, tmp_path, capsys, offset):
    fake(monkeypatch, tmp_path, offset=offset)
    transfer.main()
    f = figures(capsys)
    assert (f["otrim_first"] < 6) if offset > 0 else (f["otrim_first"] > 26)
    assert 0.80 <= f["taut_50ns"] <= 0.90
    assert f["taut_2ns"] >= 0.05


def test_negative_offset_that_wraps_at_5ns(monkeypatch, tmp_path, capsys):
    # at mid offset and gain code 0 this die reads 5 ns below zero, so a
    # reading there would wrap to about 1; the search reads at 25 ns
    assert tau_true(0, 5.0, 16, offset=-0.16) < 0
    fake(monkeypatch, tmp_path, offset=-0.16)
    transfer.main()
    f = figures(capsys)
    assert f["otrim_first"] > 16
    assert 0.80 <= f["taut_50ns"] <= 0.90 and f["taut_2ns"] >= 0.05


def test_more_gain_lowers_the_code(monkeypatch, tmp_path, capsys):
    fake(monkeypatch, tmp_path, gain=1.3)
    transfer.main()
    high = figures(capsys)
    fake(monkeypatch, tmp_path, gain=1.0)
    transfer.main()
    nominal = figures(capsys)
    assert high["trim_code"] < nominal["trim_code"] - 4


def test_offset_past_the_trim_range_fails(monkeypatch, tmp_path):
    # 0.5 T of offset: the step reading wraps, so no prediction stands
    fake(monkeypatch, tmp_path, offset=0.5)
    with pytest.raises(SearchError):
        transfer.main()


def test_garbled_wave_fails(monkeypatch, tmp_path):
    fake(monkeypatch, tmp_path)
    real_run = chain.run

    def garble(deck, workdir, name):
        real_run(deck, workdir, name)
        if name.startswith("high"):
            with open(os.path.join(workdir, "chain_wave.txt"), "a") as f:
                f.write("1.0e-6 x 2 3\n")

    monkeypatch.setattr(chain, "run", garble)
    with pytest.raises(MeasureError) as exc:
        transfer.main()
    assert "unparsed" in str(exc.value)


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit) as exc:
        transfer.main()
    assert "SIGNOFF_HEADER" in str(exc.value)


def test_high_point_read_again_lower_when_it_wraps(monkeypatch, tmp_path, capsys):
    # the first high point reads 0.984, past the clean range; the bench reads
    # it again 0.18 V above the offset read, one conversion more
    first_dt = f_high()
    fake(monkeypatch, tmp_path,
         shift={"high": lambda r: 0.225 if abs(r.dt - first_dt) < 0.05 else 0.0})
    transfer.main()
    f = figures(capsys)
    assert (f["chain_rounds"], f["readings"]) == (4, 6)
    assert 0.80 <= f["taut_50ns"] <= 0.90
    assert f["taut_2ns"] >= 0.05


def test_first_pass_codes_read_when_the_second_pass_loses_edges(monkeypatch, tmp_path, capsys):
    # the second pass's codes (17 / 10) lose cktau's edges at 50 ns; the
    # bench reads 50 and 2 ns again at the first pass's codes (16 / 11)
    fake(monkeypatch, tmp_path, lose=("verify",))
    transfer.main()
    f = figures(capsys)
    assert f["second_pass_kept"] == 0
    assert (f["otrim_code"], f["trim_code"]) == (16, 11)
    assert f["taut_50ns"] == pytest.approx(tau_true(11, 50.0, 16), abs=1e-3)
    assert f["taut_2ns"] == pytest.approx(tau_true(11, 2.0, 16), abs=1e-3)
    assert (f["chain_rounds"], f["readings"]) == (4, 7)


def test_first_pass_codes_read_when_the_second_pass_wraps_at_2ns(monkeypatch, tmp_path, capsys):
    fake(monkeypatch, tmp_path, shift={"verify": lambda r: -0.2 if r.dt == 2.0 else 0.0})
    transfer.main()
    f = figures(capsys)
    assert f["second_pass_kept"] == 0
    assert (f["otrim_code"], f["trim_code"]) == (16, 11)
    assert f["taut_2ns"] == pytest.approx(tau_true(11, 2.0, 16), abs=1e-3)
