import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "convergence_table.py")


def output(moves):
    """A signoff sim line as `make convergence` tees it."""
    base2, base50 = 0.1200, 0.8500
    figures = {"worst_move": max(abs(m) for m in moves.values()), "budget": 0.002}
    for name, (step, rel, tr) in {"base": (50, 5e-4, 1), "step": (25, 5e-4, 1),
                                  "reltol": (50, 2.5e-4, 1), "trtol": (50, 5e-4, 0.5)}.items():
        figures[f"taut_2ns_{name}"] = base2 + moves.get(name, 0.0)
        figures[f"taut_50ns_{name}"] = base50
        figures[f"step_ps_{name}"], figures[f"reltol_{name}"] = step, rel
        figures[f"trtol_{name}"], figures[f"wall_{name}_s"] = tr, 100
    return "convergence tt: " + " ".join(f"{k}={v:g}" for k, v in figures.items()) + "\n"


def table(tmp_path, text):
    path = tmp_path / "out.txt"
    path.write_text(text)
    return subprocess.run([sys.executable, SCRIPT, str(path), "abc1234"],
                          capture_output=True, text=True)


def test_converged_setting(tmp_path):
    p = table(tmp_path, output({"step": 0.0011, "reltol": -0.0004}))
    assert p.returncode == 0
    assert "0.0011 T, within" in p.stdout
    assert ("| largest step / 2 (the former setting) | 25.0 | 0.0005 | 1 | 0.1211 | +0.0011 |"
            in p.stdout)
    assert "| reltol / 2 | 50.0 | 0.00025 | 1 | 0.1196 | -0.0004 |" in p.stdout


def test_setting_outside_the_budget(tmp_path):
    p = table(tmp_path, output({"trtol": -0.0033}))
    assert "0.0033 T, OUTSIDE" in p.stdout


def test_missing_figure_fails(tmp_path):
    text = output({"step": 0.001}).replace("taut_50ns_trtol=", "taut_50ns_trtl=")
    p = table(tmp_path, text)
    assert p.returncode != 0 and "taut_50ns_trtol" in p.stderr
