import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "flow_report.py"
CASES = ROOT / "tests" / "cases" / "flow"


def run(slow=CASES / "slow.rpt", fast=CASES / "fast.rpt",
        log=CASES / "route_clean.log", drc=CASES / "route_clean.rpt"):
    command = [sys.executable, str(SCRIPT), "--route-log", str(log), "--route-drc", str(drc)]
    if slow is not None:
        command.append(f"slow={slow}")
    if fast is not None:
        command.append(f"fast={fast}")
    return subprocess.run(command, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = value
    return values


def report(folder, corner, setup, hold):
    path = folder / f"{corner}.rpt"
    path.write_text(f"corner {corner}\nworst slack max {setup}\nworst slack min {hold}\n")
    return path


# KNOWN ANSWER
def test_routed_sequencer_reports():
    assert figures(run()) == {
        "setup_slack_ns": "77.3275",
        "hold_slack_ns": "0.2067",
        "violations": "0",
    }


# BOTH SIGNS
def test_negative_slack_is_kept(tmp_path):
    slow = report(tmp_path, "slow", "-1.2500", "0.6911")
    fast = report(tmp_path, "fast", "79.2297", "-0.0450")
    values = figures(run(slow, fast))
    assert values["setup_slack_ns"] == "-1.25"
    assert values["hold_slack_ns"] == "-0.045"


# WORST OF TWO, BOTH ORDERS
@pytest.mark.parametrize("slow_setup, fast_setup, worst", [
    ("3.5", "7.25", "3.5"),
    ("7.25", "3.5", "3.5"),
])
def test_worst_setup_either_corner(tmp_path, slow_setup, fast_setup, worst):
    slow = report(tmp_path, "slow", slow_setup, "1.0")
    fast = report(tmp_path, "fast", fast_setup, "1.0")
    assert figures(run(slow, fast))["setup_slack_ns"] == worst


@pytest.mark.parametrize("slow_hold, fast_hold, worst", [
    ("0.125", "0.5", "0.125"),
    ("0.5", "0.125", "0.125"),
])
def test_worst_hold_either_corner(tmp_path, slow_hold, fast_hold, worst):
    slow = report(tmp_path, "slow", "50", slow_hold)
    fast = report(tmp_path, "fast", "50", fast_hold)
    assert figures(run(slow, fast))["hold_slack_ns"] == worst


def test_router_count_after_its_last_pass():
    # 1 then 0 in one pass; 0 then 3 after a second routing pass
    assert figures(run())["violations"] == "0"
    left = run(log=CASES / "route_left.log", drc=CASES / "route_left.rpt")
    assert figures(left)["violations"] == "3"


# MISSING OR GARBLED REPORTS
def failure(result, words):
    assert result.returncode != 0
    assert "setup_slack_ns" not in result.stdout
    assert words in result.stderr


def test_missing_timing_report_fails(tmp_path):
    failure(run(slow=tmp_path / "slow.rpt"), "cannot read")


def test_missing_corner_fails():
    failure(run(fast=None), "timing reports for ['slow']")


def test_missing_route_log_fails(tmp_path):
    failure(run(log=tmp_path / "5_2_route.log"), "cannot read")


def test_missing_drc_report_fails(tmp_path):
    failure(run(drc=tmp_path / "5_route_drc.rpt"), "cannot read")


@pytest.mark.parametrize("text, words", [
    ("corner slow\nworst slack max 77.3275\n", "no worst min slack"),
    ("corner slow\nworst slack min 0.6911\n", "no worst max slack"),
    ("worst slack max 77.3275\nworst slack min 0.6911\n", "does not begin with"),
    ("corner fast\nworst slack max 77.3275\nworst slack min 0.6911\n", "does not begin with"),
    ("corner slow\nworst slack max 77.3275\nworst slack min 0.6911\nworst slack min 0.5\n", "given twice"),
    ("corner slow\nworst slack max 7x.3\nworst slack min 0.6911\n", "not a number"),
    ("corner slow\nworst slack max INF\nworst slack min 0.6911\n", "no constrained path"),
    ("corner slow\nworst slack max 1e+30\nworst slack min 0.6911\n", "no constrained path"),
    ("corner slow\nworst slack max 77.3275\nWarning: no paths\nworst slack min 0.6911\n", "unexpected line"),
    ("", "does not begin with"),
])
def test_garbled_timing_report_fails(tmp_path, text, words):
    slow = tmp_path / "slow.rpt"
    slow.write_text(text)
    failure(run(slow=slow), words)


@pytest.mark.parametrize("text, words", [
    ("[INFO DRT-0194] Start detail routing.\n", "no violation count"),
    ("[INFO DRT-0199]   Number of violations = 0.\n", "did not complete"),
    ("[INFO DRT-0199]   Number of violations = 0.\n[INFO DRT-0198] Complete detail routing.\n"
     "[INFO DRT-0199]   Number of violations = 2.\n", "did not complete"),
    ("[INFO DRT-0199]   Number of violations = many.\n[INFO DRT-0198] Complete detail routing.\n",
     "cannot read"),
])
def test_garbled_route_log_fails(tmp_path, text, words):
    log = tmp_path / "5_2_route.log"
    log.write_text(text)
    failure(run(log=log), words)


def test_violations_in_drc_report_but_not_in_log_fail():
    failure(run(drc=CASES / "route_left.rpt"), "DRC report lists some")
