"""Report parsing of the flow bench (benches/flow.py)."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import flow  # noqa: E402
from flow import ReportError  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def reports():
    return {c: case(f"flow_sta_{c}.rpt") for c in flow.CORNERS}


def section(text, name):
    return flow.split_sections(text)[name]


def test_known_answer():
    got = dict(flow.figures(reports(), case("flow_route_drc.rpt")))
    # DRC 2, antenna nets 1, slow: slew 2 + fanout 1 + 1 unconstrained,
    # fast: capacitance 3 + 2 missing input delays
    assert got["violations"] == 12
    assert got["route_drc"] == 2
    assert got["setup_slack_slow_ns"] == pytest.approx(-0.12)
    assert got["hold_slack_slow_ns"] == pytest.approx(0.6028)
    assert got["setup_slack_fast_ns"] == pytest.approx(2.9627)
    assert got["hold_slack_fast_ns"] == pytest.approx(-0.02)
    assert got["sampler_hold_slack_fast_ns"] == pytest.approx(0.1481)
    assert got["cells"] == 1126 - 721 - 102
    assert got["area_um2"] == pytest.approx(3536)


def test_worst_in_both_orders():
    lines = section(case("flow_sta_fast.rpt"), "hold")
    rows = [i for i, line in enumerate(lines) if line.endswith(")")]
    assert len(rows) == 2
    swapped = list(lines)
    swapped[rows[0]], swapped[rows[1]] = lines[rows[1]], lines[rows[0]]
    assert flow.worst_slack(lines, "min") == pytest.approx(-0.02)
    assert flow.worst_slack(swapped, "min") == pytest.approx(-0.02)

    # the worst group may come first or last
    setup = section(case("flow_sta_slow.rpt"), "setup")
    split = setup.index("max_delay/setup group ckdco")
    assert flow.worst_slack(setup, "max") == pytest.approx(-0.12)
    assert flow.worst_slack(setup[split:] + setup[:split], "max") == pytest.approx(-0.12)


def test_setup_and_hold_tables_not_swapped():
    text = case("flow_sta_slow.rpt")
    with pytest.raises(ReportError):
        flow.worst_slack(section(text, "setup"), "min")
    with pytest.raises(ReportError):
        flow.worst_slack(section(text, "hold"), "max")


def test_corner_not_swapped():
    with pytest.raises(ReportError):
        flow.corner_figures(case("flow_sta_slow.rpt"), "fast")


def test_missing_reports_fail():
    with pytest.raises(ReportError):
        flow.split_sections("")
    truncated = case("flow_sta_slow.rpt").split("== antennas")[0]
    with pytest.raises(ReportError):
        flow.corner_figures(truncated, "slow")
    with pytest.raises(ReportError):
        flow.worst_slack(["No paths found."], "max")
    with pytest.raises(ReportError):
        flow.worst_slack([], "min")
    with pytest.raises(ReportError):
        flow.antenna_violations(["[INFO ANT-0001] Found 0 pin violations."])
    with pytest.raises(ReportError):
        flow.electrical_violations(["max_slew 0"])
    with pytest.raises(ReportError):
        flow.area_and_cells(["Design area 3536 um^2 46% utilization."])


def test_garbled_reports_fail():
    text = case("flow_sta_slow.rpt")
    with pytest.raises(ReportError):      # a slack that is not a number
        flow.corner_figures(text.replace("0.6028 (MET)", "0.60x8 (MET)", 1), "slow")
    with pytest.raises(ReportError):      # slack and verdict disagree
        flow.corner_figures(text.replace("-0.1200 (VIOLATED)", "-0.1200 (MET)"), "slow")
    with pytest.raises(ReportError):      # slack is not required - actual
        flow.corner_figures(text.replace("0.2950 (MET)", "0.5950 (MET)"), "slow")
    with pytest.raises(ReportError):      # a section twice
        flow.corner_figures(text + "== end\n", "slow")
    with pytest.raises(ReportError):
        flow.check_setup_warnings(["Warning: some endpoints are unconstrained"])
    with pytest.raises(ReportError):
        flow.route_drc_count("violation count 3\n")


def test_sampler_checks():
    lines = section(case("flow_sta_fast.rpt"), "sampler")
    assert flow.sampler_hold(lines) == pytest.approx(0.1481)
    with pytest.raises(ReportError):      # resized by the flow
        flow.sampler_hold([lines[0].replace("dfxtp_1", "dfxtp_2")] + lines[1:])
    with pytest.raises(ReportError):      # a path to another flop
        flow.sampler_hold([line.replace("sync_q", "d2") for line in lines])
    with pytest.raises(ReportError):
        flow.sampler_hold(lines[1:])


def test_clean_route_and_empty_check_setup():
    assert flow.route_drc_count("") == 0
    assert flow.check_setup_warnings([]) == 0


def test_bench_fails_without_reports(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "flow.py"),
                          "--reports-only"], env=env, capture_output=True, text=True)
    assert run.returncode != 0
    assert "violations =" not in run.stdout
    assert "missing" in run.stdout
