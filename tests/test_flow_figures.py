# =============================================================================
# test_flow_figures.py          figures of the sequencer's OpenROAD flow
# =============================================================================
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
SCRIPT = ROOT / "scripts" / "flow_figures.py"
sys.path.insert(0, str(ROOT / "scripts"))
from flow_figures import figures, route_violations, worst_slacks  # noqa: E402


def run(route, slack):
    return subprocess.run([sys.executable, str(SCRIPT), str(route), str(slack)],
                          capture_output=True, text=True)


def edited(tmp_path, old, new, count=1):
    text = (CASES / "slack_pass.rpt").read_text()
    assert text.count(old) == count
    path = tmp_path / "slack.rpt"
    path.write_text(text.replace(old, new))
    return path


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_passing_run_prints_every_figure():
    result = run(CASES / "route_pass.json", CASES / "slack_pass.rpt")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "route_violations = 0",
        "setup_slack_slow_ns = 19.495",
        "hold_slack_slow_ns = 0.631",
        "setup_slack_fast_ns = 19.858",
        "hold_slack_fast_ns = 0.155",
    ]


def test_worst_path_in_both_orders():
    worst = worst_slacks(CASES / "slack_pass.rpt")
    assert worst[("setup", "slow")] == 19.495
    assert worst[("setup", "fast")] == 19.858
    assert worst[("hold", "fast")] == 0.155


def test_violations_are_negative_and_counted():
    worst = worst_slacks(CASES / "slack_violation.rpt")
    assert worst[("setup", "slow")] == -0.172
    assert worst[("hold", "fast")] == -0.042
    assert worst[("setup", "fast")] == 19.858
    assert route_violations(CASES / "route_violation.json") == 3


def test_violation_rounded_to_zero_stays_below_zero():
    assert worst_slacks(CASES / "slack_violation.rpt")[("hold", "slow")] == -0.001
    text = figures(CASES / "route_violation.json", CASES / "slack_violation.rpt")
    assert "hold_slack_slow_ns = -0.001" in text.splitlines()


# -----------------------------------------------------------------------------
# Missing and garbled reports
# -----------------------------------------------------------------------------

def test_garbled_slack_fails():
    result = run(CASES / "route_pass.json", CASES / "slack_garbled.rpt")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "unparsed line" in result.stderr


def test_garbled_route_metrics_fail():
    result = run(CASES / "route_garbled.json", CASES / "slack_pass.rpt")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "not JSON" in result.stderr


@pytest.mark.parametrize("route, slack", [("absent.json", "slack_pass.rpt"),
                                          ("route_pass.json", "absent.rpt")])
def test_missing_report_fails(route, slack):
    result = run(CASES / route, CASES / slack)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "flow_figures:" in result.stderr


def test_route_metrics_without_count_fail(tmp_path):
    path = tmp_path / "route.json"
    path.write_text('{"detailedroute__route__net": 76}\n')
    with pytest.raises(ValueError, match="no count"):
        route_violations(path)
    path.write_text('{"detailedroute__route__drc_errors": "0"}\n')
    with pytest.raises(ValueError, match="no count"):
        route_violations(path)


def test_missing_section_fails(tmp_path):
    path = edited(tmp_path, "fast hold", "fast hold copy")
    with pytest.raises(ValueError, match="unknown sections"):
        worst_slacks(path)
    path = edited(tmp_path, "\nfast hold\n", "\n")
    with pytest.raises(ValueError, match="no slack for 'fast hold'"):
        worst_slacks(path)


def test_section_twice_fails(tmp_path):
    path = edited(tmp_path, "fast hold", "slow hold")
    with pytest.raises(ValueError, match="twice"):
        worst_slacks(path)


def test_section_without_path_fails(tmp_path):
    text = (CASES / "slack_pass.rpt").read_text()
    path = tmp_path / "slack.rpt"
    path.write_text(text.split("\n" + "=" * 74 + "\nfast hold")[0]
                    + "\n" + "=" * 74 + "\nfast hold\n" + "-" * 74 + "\nNo paths found.\n")
    with pytest.raises(ValueError, match="no path"):
        worst_slacks(path)


def test_other_time_unit_fails(tmp_path):
    path = edited(tmp_path, "time unit ns", "time unit ps")
    with pytest.raises(ValueError, match="time unit ns"):
        worst_slacks(path)


def test_sign_against_verdict_fails(tmp_path):
    path = edited(tmp_path, "0.631   slack (MET)", "0.631   slack (VIOLATED)")
    with pytest.raises(ValueError, match="marked VIOLATED"):
        worst_slacks(path)
