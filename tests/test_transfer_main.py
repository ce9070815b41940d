"""The transfer bench's flow on synthetic chain runs with a known answer."""
import os

import numpy as np
import pytest

import chain
import transfer

T = 10e-9
STEP = 0.0148          # tau/T per offset code


def vb_true(code, dt, gain=1.0):
    return 0.2 + gain * 0.34e-6 * (25 + code) * (dt + 10.0) * 1e-9 / 1.76e-12


def line_true(v):
    """tau/T against vb at mid offset code, convex."""
    x = v - 0.2
    return 0.02 + 1.6 * x + 0.9 * x * x


def wave(path, columns, t):
    with open(path, "w") as f:
        for k in range(len(t)):
            f.write(" ".join(f"{t[k]:.6e} {c[k]:.5f}" for c in columns) + "\n")


def fake(monkeypatch, tmp_path, gain=1.0, offset=0.0, verify_shift=0.0):
    """ngspice replaced: a held level's or a conversion's cktau has the
    model's duty, and the TAC deck's vb follows vb_true."""
    captured = {}

    def keep(real):
        def wrapped(header, netlist, vdd, what, *args, **kw):
            out = real(header, netlist, vdd, what, *args, **kw)
            captured[out if isinstance(out, str) else out[0]] = what
            return out
        return wrapped

    def duty_of(v, otrim, shift):
        return (line_true(v) + (otrim - 16) * STEP + offset + shift) % 1.0

    def run(deck, workdir, name):
        os.makedirs(workdir, exist_ok=True)
        what = captured[deck]
        if name == "tac":
            marks = chain.tac_marks(what)
            t = np.arange(0.5e-9, marks[-1][3] + 1e-9, 1e-9)
            vb = np.zeros_like(t)
            for (code, dt), (t0, _, _, t_to) in zip(what, marks):
                vb = np.where((t > t0) & (t <= t_to), vb_true(code, dt, gain), vb)
            wave(os.path.join(workdir, "tac_wave.txt"), [vb, vb], t)
            return
        if isinstance(what, chain.Level):
            t_end = what.settle + what.read + 1e-9
            v, d = what.vb, duty_of(what.vb, what.otrim, 0.0)
        else:
            t_end = chain.windows(what)[2]
            v = vb_true(what.code, what.dt, gain)
            d = duty_of(v, what.otrims[0], verify_shift)
        t = np.arange(0, t_end, 25e-12)
        ph = np.mod(t - 0.3e-9, T) / T
        ck = np.where(ph < d, 1.8, 0.0)
        wave(os.path.join(workdir, "chain_wave.txt"), [ck, np.full_like(t, v)], t)

    monkeypatch.setattr(chain, "deck", keep(chain.deck))
    monkeypatch.setattr(chain, "level_deck", keep(chain.level_deck))
    monkeypatch.setattr(chain, "tac_deck", keep(chain.tac_deck))
    monkeypatch.setattr(chain, "run", run)
    monkeypatch.setattr(transfer, "run", run)
    for k, val in {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice",
                   "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}.items():
        monkeypatch.setenv(k, val)


def figures(capsys):
    out = capsys.readouterr().out
    return {l.split(" = ")[0]: float(l.split(" = ")[1]) for l in out.splitlines() if " = " in l}


def expected(gain=1.0, offset=0.0):
    """The codes the rule gives on the noiseless model."""
    read = line_true(vb_true(0, 25.0, gain)) + offset
    otrim = min(max(16 + int(round((0.30 - read) / STEP)), 0), 31)
    tau = lambda c, dt: line_true(vb_true(c, dt, gain)) + (otrim - 16) * STEP + offset
    code = min(range(32), key=lambda c: abs(tau(c, 50.0) - 0.85))
    return otrim, code, tau


def test_known_answer(monkeypatch, tmp_path, capsys):
    fake(monkeypatch, tmp_path)
    transfer.main()
    f = figures(capsys)
    otrim, code, tau = expected()
    assert f["otrim_code"] == otrim
    assert abs(f["trim_code"] - code) <= 1
    assert f["taut_50ns"] == pytest.approx(tau(f["trim_code"], 50.0), abs=4e-3)
    assert f["taut_2ns"] == pytest.approx(tau(f["trim_code"], 2.0), abs=4e-3)
    assert f["offset_step_t"] == pytest.approx(STEP, abs=5e-4)
    # a straight line through two points of a strongly convex line: the
    # prediction's error, which the gap figures report
    assert 0 < f["gap_50ns"] < 0.02 and 0 < f["gap_2ns"] < 0.06
    assert f["chain_rounds"] == 1


@pytest.mark.parametrize("offset", [-0.21, 0.21])
def test_offsets_at_both_ends(monkeypatch, tmp_path, capsys, offset):
    fake(monkeypatch, tmp_path, offset=offset)
    transfer.main()
    f = figures(capsys)
    otrim, _, _ = expected(offset=offset)
    assert f["otrim_code"] == otrim
    assert (f["otrim_code"] < 6) if offset > 0 else (f["otrim_code"] > 26)
    assert 0.80 <= f["taut_50ns"] <= 0.90
    assert f["taut_2ns"] >= 0.05


def test_negative_offset_that_wraps_at_5ns(monkeypatch, tmp_path, capsys):
    # at mid offset and gain code 0 this die reads 5 ns below zero, so a
    # reading there would wrap to about 1; the search reads at 25 ns
    assert line_true(vb_true(0, 5.0)) - 0.16 < 0
    fake(monkeypatch, tmp_path, offset=-0.16)
    transfer.main()
    f = figures(capsys)
    assert f["otrim_code"] > 16
    assert 0.80 <= f["taut_50ns"] <= 0.90 and f["taut_2ns"] >= 0.05


def test_more_gain_lowers_the_code(monkeypatch, tmp_path, capsys):
    fake(monkeypatch, tmp_path, gain=1.3)
    transfer.main()
    high = figures(capsys)
    fake(monkeypatch, tmp_path, gain=1.0)
    transfer.main()
    nominal = figures(capsys)
    assert high["trim_code"] < nominal["trim_code"] - 4
    assert abs(high["trim_code"] - expected(gain=1.3)[1]) <= 1


def test_chain_above_the_prediction_takes_a_second_round(monkeypatch, tmp_path, capsys):
    fake(monkeypatch, tmp_path, verify_shift=0.08)
    transfer.main()
    f = figures(capsys)
    assert f["chain_rounds"] == 2
    assert 0.80 <= f["taut_50ns"] <= 0.90
    assert f["gap_50ns"] == pytest.approx(0.08, abs=0.01)


def test_offset_past_the_trim_range_fails(monkeypatch, tmp_path):
    # 0.5 T of offset: the step reading wraps, so no prediction stands
    fake(monkeypatch, tmp_path, offset=0.5)
    with pytest.raises((SystemExit, transfer.SearchError)):
        transfer.main()


def test_garbled_wave_fails(monkeypatch, tmp_path):
    fake(monkeypatch, tmp_path)
    real_run = chain.run

    def garble(deck, workdir, name):
        real_run(deck, workdir, name)
        with open(os.path.join(workdir, "chain_wave.txt"), "a") as f:
            f.write("1.0e-6 x 2 3\n")

    monkeypatch.setattr(chain, "run", garble)
    with pytest.raises(Exception) as exc:
        transfer.main()
    assert "unparsed" in str(exc.value) or "columns" in str(exc.value)


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit) as exc:
        transfer.main()
    assert "SIGNOFF_HEADER" in str(exc.value)
