import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "report.py"

spec = importlib.util.spec_from_file_location("flow_report", SCRIPT)
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)


def run_reader(cases, flow, drc):
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(cases / flow), str(cases / drc)],
        capture_output=True, text=True,
    )


def figures(stdout):
    return dict(line.split(" = ") for line in stdout.splitlines())


def test_clean_report(cases):
    result = run_reader(cases, "flow_clean.rpt", "flow_drc_clean.rpt")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert result.stdout.splitlines()[0] == "slack_ns = 0.1234"
    assert found["violations"] == "0"
    assert found["hold_slack_fast_ns"] == "0.2031"
    assert found["drc_violations"] == "0"


def test_negative_slack_and_violations(cases):
    result = run_reader(cases, "flow_negative.rpt", "flow_drc_two.rpt")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert float(found["slack_ns"]) == pytest.approx(-0.087)
    assert found["drc_violations"] == "2"
    assert found["antenna_nets"] == "1"
    assert found["violations"] == "3"


@pytest.mark.parametrize("name, message", [
    ("flow_no_hold_fast.rpt", "no hold slack at fast"),
    ("flow_stopped.rpt", "no end line"),
])
def test_missing_section_fails(cases, name, message):
    result = run_reader(cases, name, "flow_drc_clean.rpt")
    assert result.returncode != 0
    assert message in result.stderr
    assert "slack_ns" not in result.stdout


def test_missing_drc_report_fails(cases):
    result = run_reader(cases, "flow_clean.rpt", "no_such_drc.rpt")
    assert result.returncode != 0
    assert "missing report" in result.stderr


def test_unreadable_lines_fail():
    with pytest.raises(report.ReportError, match="can't be read"):
        report.read_figures("slack setup slow n/a\nend\n")
    with pytest.raises(report.ReportError, match="no setup path"):
        report.read_figures(
            "slack setup slow 1e+30\nslack hold slow 0.1\nslack setup fast 1.0\n"
            "slack hold fast 0.1\ncheck_setup_warnings 0\nunrouted_nets 0\n"
            "antenna_nets 0\nend\n"
        )
    with pytest.raises(report.ReportError, match="can't be read"):
        report.count_drc("[ERROR DRT-0001] report cut short\n")
