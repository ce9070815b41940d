"""Known answers for the chain decks and their readers (benches/chain.py)."""
import os

import numpy as np
import pytest

import chain
from chain import Level, Request
from waveform import MeasureError

T = chain.T_CK


def instances(text):
    return [line for line in text.splitlines() if line[:1].lower() == "x" or line.startswith("+")]


def test_every_deck_draws_the_same_die():
    conversion = chain.deck("h.spice", "n.spice", 1.8, Request(12, 50.0))
    level = chain.level_deck("h.spice", "n.spice", 1.8, Level(0.45, 20, 12))
    tac, _ = chain.tac_deck("h.spice", "n.spice", 1.8, [(0, 5.0), (31, 30.0)])
    assert instances(level) == instances(conversion)
    assert instances(tac) == instances(conversion)
    assert "vforce vb 0 0.450000" in level and "vforce" not in conversion
    assert "vck_s ck_s 0 1.8\n" in tac and "vck_s ck_s 0 pulse(" in conversion


def test_unknown_input_fails():
    with pytest.raises(ValueError):
        chain.stimulus(1.8, {"stpo": [(0.0, 1)]})


def test_level_deck_holds_reset_and_codes():
    text = chain.level_deck("h.spice", "n.spice", 1.8, Level(0.3, 5, 12))
    # arm high through the inverting driver: its source sits at 0 V
    assert "varm_s arm_s 0 pwl(0 0)" in text
    # otrim 5 = 00101: bit 0 high (source 0), bit 1 low (source 1.8)
    assert "votrim0_s otrim0_s 0 pwl(0 0)" in text
    assert "votrim1_s otrim1_s 0 pwl(0 1.8)" in text
    # gain 12 = 01100
    assert "vtrim2_s trim2_s 0 pwl(0 0)" in text and "vtrim0_s trim0_s 0 pwl(0 1.8)" in text


def square(t, duty, phase=0.3e-9):
    return np.where(np.mod(t - phase, T) / T < duty, 1.8, 0.0)


def write(path, t, columns):
    with open(path, "w") as f:
        for k in range(len(t)):
            f.write(" ".join(f"{t[k]:.6e} {c[k]:.5f}" for c in columns) + "\n")


def test_read_level_reads_only_its_window(tmp_path):
    t = np.arange(0, chain.LEVEL_SETTLE + chain.READ + 1e-9, 20e-12)
    early = t < chain.LEVEL_SETTLE - 5e-9
    ck = np.where(early, square(t, 0.81), square(t, 0.37))
    vb = np.where(early, 0.2, 0.45)
    path = tmp_path / "chain_wave.txt"
    write(path, t, [ck, vb])
    reading = chain.read_level(str(path), Level(0.45), 1.8)
    assert reading.taut == pytest.approx(0.37, abs=2e-3)
    assert reading.vb == pytest.approx(0.45)
    assert reading.clean


def test_read_level_short_wave_fails(tmp_path):
    t = np.arange(0, 100e-9, 20e-12)
    path = tmp_path / "chain_wave.txt"
    write(path, t, [square(t, 0.4), np.full_like(t, 0.3)])
    with pytest.raises(MeasureError):
        chain.read_level(str(path), Level(0.3), 1.8)


@pytest.mark.parametrize("points", [[(0, 5.0), (31, 30.0)], [(31, 30.0), (0, 5.0)]])
def test_read_tac_in_order(tmp_path, points):
    values = {(0, 5.0): (0.25, 0.251), (31, 30.0): (0.61, 0.612)}
    marks = chain.tac_marks(points)
    t = np.arange(0, marks[-1][3] + 1e-9, 1e-9)
    vtac, vb = np.zeros_like(t), np.zeros_like(t)
    for point, (_, t_stop, _, t_to) in zip(points, marks):
        window = (t > t_stop + 20e-9) & (t <= t_to + 5e-9)
        vtac = np.where(window, values[point][0], vtac)
        vb = np.where(window, values[point][1], vb)
    path = tmp_path / "tac_wave.txt"
    write(path, t, [vtac, vb])
    out = chain.read_tac(str(path), points, marks)
    assert [(c, d) for c, d, _, _ in out] == points
    for (c, d, a, b) in out:
        assert (a, b) == pytest.approx(values[(c, d)], abs=1e-4)


def test_tac_marks_follow_the_interval():
    marks = chain.tac_marks([(0, 5.0), (0, 45.0)])
    assert marks[0][1] - marks[0][0] == pytest.approx(chain.TAC_ARM + 5e-9 + 5e-9)
    assert marks[1][1] - marks[1][0] == pytest.approx(chain.TAC_ARM + 5e-9 + 45e-9)
    assert marks[1][0] == pytest.approx(marks[0][3])


def test_garbled_level_wave_fails(tmp_path):
    path = tmp_path / "chain_wave.txt"
    path.write_text("0.0 0.0 0.0\n")
    with pytest.raises(MeasureError):
        chain.read_level(str(path), Level(0.3), 1.8)
    with pytest.raises(MeasureError):
        chain.read_level(os.path.join(str(tmp_path), "absent.txt"), Level(0.3), 1.8)
