"""Control flow report tests"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
DESIGN = Path("ihp-sg13g2/helda_ctrl/base")


def work_folder(tmp_path, route="route.json", slack="slack_setup_first.rpt"):
    for kind, name, target in (("logs", route, "5_2_route.json"), ("reports", slack, "corner_slack.rpt")):
        if name is None:
            continue
        folder = tmp_path / kind / DESIGN
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / name, folder / target)
    return tmp_path


def run_report(work):
    print(f"running flow_report on {work}")
    command = [sys.executable, "-m", "helda.flow_report", str(work)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            assert name not in values, f"{name} printed twice"
            values[name] = float(value)
    return values


@pytest.mark.parametrize("slack", ["slack_setup_first.rpt", "slack_hold_first.rpt"])
def test_known_report(tmp_path, slack):
    result = run_report(work_folder(tmp_path, slack=slack))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"route_violations": 4, "slack_slow_ns": 0.0701, "slack_fast_ns": -0.0125}


@pytest.mark.parametrize("route, slack, message", [
    (None, "slack_setup_first.rpt", "cannot read route metrics"),
    ("route.json", None, "cannot read slack report"),
    ("route_truncated.json", "slack_setup_first.rpt", "not valid JSON"),
    ("route_no_antenna.json", "slack_setup_first.rpt", "detailedroute__antenna__violating__nets"),
    ("route.json", "slack_garbled.rpt", "cannot read: fast hold"),
    ("route.json", "slack_not_number.rpt", "not a number"),
    ("route.json", "slack_no_hold.rpt", "no slow hold"),
])
def test_bad_report_fails(tmp_path, route, slack, message):
    result = run_report(work_folder(tmp_path, route=route, slack=slack))
    assert result.returncode != 0
    assert message in result.stderr
    assert " = " not in result.stdout
