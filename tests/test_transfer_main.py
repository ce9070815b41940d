"""The transfer bench's whole flow on synthetic runs: block runs, search,
whole-chain verification, printed figures. ngspice is replaced by a model
with a known answer."""
import os

import numpy as np
import pytest

import transfer

T = 10e-9


def vb_true(code, dt, gain):
    return 0.2 + gain * 0.34e-6 * (25 + code) * (dt + 8.0) * 1e-9 / 2e-12


def tau_true(v):
    """Line pair: tau(vctrl) in s, convex."""
    x = v - 0.2
    return (20e-9 * x + 10e-9 * x * x)


def wave(path, columns, t):
    with open(path, "w") as f:
        for k in range(len(t)):
            f.write(" ".join(f"{t[k]:.6e} {c[k]:.4f}" for c in columns) + "\n")


def square(t, edges):
    v = np.zeros_like(t)
    level = 0.0
    for e in edges:
        level = 1.8 - level
        v = np.where(t >= e, level, v)
    return v


def fake(monkeypatch, tmp_path, gain=1.0, wrap_at=None, chain_shift=0.0):
    captured = {}
    real_chain = transfer.deck_chain

    def deck_chain(header, netlist, vdd, cycles):
        deck, marks = real_chain(header, netlist, vdd, cycles)
        captured["cycles"], captured["marks"] = list(cycles), marks
        return deck, marks

    def run(deck, workdir, name):
        os.makedirs(workdir, exist_ok=True)
        if name == "tac":
            keys = [(c, d) for c in transfer.TAC_CODES for d in transfer.TAC_DTS]
            return {f"vb{k}": vb_true(c, d, gain) for k, (c, d) in enumerate(keys)}
        if name == "lines":
            step = 240e-9
            t = np.arange(0, len(transfer.STEP_V) * step, 50e-12)
            ins, a, b = [], [], []
            for i, v in enumerate(transfer.STEP_V):
                t0 = i * step
                for e in (t0 + 90e-9, t0 + 150e-9):
                    ins.append(e)
                    b.append(e + 30e-9)
                    a.append(e + 30e-9 + tau_true(v))
            wave(os.path.join(workdir, "lines_wave.txt"),
                 [square(t, ins), square(t, a), square(t, b)], t)
            return {}
        # a chain run: cktau with the duty the chosen code gives
        cyc = transfer.CHAIN_CYCLE
        cycles, marks = captured["cycles"], captured["marks"]
        t = np.arange(0, len(cycles) * cyc, 50e-12)
        v = np.zeros_like(t)
        for (c, dt), (tp, t0) in zip(cycles, marks):
            d = (tau_true(vb_true(c, dt, gain)) / T + chain_shift) % 1.0
            if wrap_at is not None and c >= wrap_at and dt == 50.0:
                d = 0.05
            m = (t >= t0) & (t < t0 + cyc)
            ph = np.mod(t - 0.3e-9, T) / T
            v = np.where(m & (ph < d), 1.8, v)
        wave(os.path.join(workdir, "chain_wave.txt"), [v], t)
        return {}

    monkeypatch.setattr(transfer, "run", run)
    monkeypatch.setattr(transfer, "deck_chain", deck_chain)
    for k, val in {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice",
                   "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}.items():
        monkeypatch.setenv(k, val)
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)


def figures(capsys):
    out = capsys.readouterr().out
    return {l.split(" = ")[0]: float(l.split(" = ")[1]) for l in out.splitlines() if " = " in l}


def best_code(gain):
    return min(range(32), key=lambda c: abs(tau_true(vb_true(c, 50.0, gain)) / T - 0.85))


def test_known_answer(monkeypatch, tmp_path, capsys):
    fake(monkeypatch, tmp_path)
    transfer.main()
    f = figures(capsys)
    code = int(f["trim_code"])
    err = lambda c: abs(tau_true(vb_true(c, 50.0, 1.0)) / T - 0.85)
    # the best code, or one whose reading ties it within the duty's 50 ps grid
    assert err(code) <= err(best_code(1.0)) + 0.005
    # the synthetic waves sit on a 50 ps grid: 0.005 T
    assert f["taut_50ns"] == pytest.approx(tau_true(vb_true(code, 50.0, 1.0)) / T, abs=6e-3)
    assert f["taut_2ns"] == pytest.approx(tau_true(vb_true(code, 2.0, 1.0)) / T, abs=6e-3)
    assert f["curv_ratio"] == pytest.approx((30 + tau_true(0.7) * 1e9) / 30, abs=1e-3)


def test_twice_the_gain_lowers_the_code(monkeypatch, tmp_path, capsys):
    fake(monkeypatch, tmp_path, gain=1.6)
    transfer.main()
    f = figures(capsys)
    assert abs(f["trim_code"] - best_code(1.6)) <= 1
    assert f["trim_code"] < best_code(1.0) - 5


def test_wrapped_neighbour_is_refused(monkeypatch, tmp_path, capsys):
    want = best_code(1.0)
    fake(monkeypatch, tmp_path, wrap_at=want)
    transfer.main()
    f = figures(capsys)
    assert f["trim_code"] < want


def test_mismatch_sample_is_refused_plainly(monkeypatch, tmp_path):
    fake(monkeypatch, tmp_path)
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    with pytest.raises(SystemExit) as exc:
        transfer.main()
    assert "not run" in str(exc.value)


def test_chain_reading_above_the_prediction(monkeypatch, tmp_path, capsys):
    # the combiner and the running clock add 0.9 ns: the verification must
    # move the code down by about four steps, and still read 2 ns there
    fake(monkeypatch, tmp_path, chain_shift=0.09)
    transfer.main()
    f = figures(capsys)
    code = int(f["trim_code"])
    err = lambda c: abs(tau_true(vb_true(c, 50.0, 1.0)) / T + 0.09 - 0.85)
    assert err(code) <= min(err(c) for c in range(32)) + 0.005
    assert f["taut_50ns"] == pytest.approx(0.85, abs=0.02)
    assert f["taut_2ns"] == pytest.approx(tau_true(vb_true(code, 2.0, 1.0)) / T + 0.09, abs=6e-3)
    assert f["chain_rounds"] <= 3
