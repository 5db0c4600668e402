# tests of scripts/flow.py
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "flow.py"
CASES = ROOT / "tests" / "cases"

# worst slack in the slow corner's timing log, cut from a routed run
SETUP_SLOW = 9.0725
HOLD_SLOW = 0.2900

sys.path.insert(0, str(SCRIPT.parent))
import flow  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# route log: the last iteration's count, not an earlier one
def test_route_log_takes_the_last_iteration_and_the_final_antenna_check():
    text = case("flow_route.log")
    assert "Number of violations = 32." in text
    assert flow.parse_route_log(text) == (0, 0)


def test_route_log_of_an_unfinished_router_fails():
    with pytest.raises(flow.FlowError, match="completed detailed route"):
        flow.parse_route_log(case("flow_route_unfinished.log"))


def test_drc_report_counts_its_entries():
    assert flow.count_drc_report(case("flow_route_drc.rpt")) == 3
    assert flow.count_drc_report("") == 0


def test_drc_report_that_disagrees_with_the_log_fails(tmp_path):
    (tmp_path / "5_2_route.log").write_text(case("flow_route.log"))
    (tmp_path / "5_route_drc.rpt").write_text(case("flow_route_drc.rpt"))
    with pytest.raises(flow.FlowError, match="counts 0 DRC violations, its report lists 3"):
        flow.count_violations(tmp_path, tmp_path)


def test_missing_drc_report_fails(tmp_path):
    (tmp_path / "5_2_route.log").write_text(case("flow_route.log"))
    with pytest.raises(flow.FlowError, match="missing report"):
        flow.count_violations(tmp_path, tmp_path)


# timing logs
def test_slack_of_the_slow_corner():
    assert flow.parse_slack(case("flow_sta_slow.log")) == (SETUP_SLOW, HOLD_SLOW)


def test_truncated_timing_log_fails():
    with pytest.raises(flow.FlowError, match="lacks the setup or the hold"):
        flow.parse_slack(case("flow_sta_truncated.log"))


def test_unconstrained_timing_fails():
    with pytest.raises(flow.FlowError, match="not finite"):
        flow.parse_slack(case("flow_sta_unconstrained.log"))


def test_garbled_slack_fails():
    text = case("flow_sta_slow.log").replace(f"worst slack min {HOLD_SLOW:.4f}", "worst slack min 0.2-6")
    with pytest.raises(flow.FlowError, match="unparsed slack"):
        flow.parse_slack(text)


# the script as signoff runs it, on a run folder without reports
def test_script_without_reports_exits_non_zero(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT), "--reports-only"], env=env,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "missing report" in result.stderr
