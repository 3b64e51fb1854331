import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from letra import flow  # noqa: E402

CASES = ROOT / "tests" / "cases"
ROUTE = (CASES / "flow_route.log").read_text()
SLOW = (CASES / "flow_timing_slow.log").read_text()
FAST = (CASES / "flow_timing_fast.log").read_text()


def with_slacks(text, setup, hold):
    text = text.replace("worst slack max 3.613", f"worst slack max {setup}")
    text = text.replace("worst slack max 4.288", f"worst slack max {setup}")
    text = text.replace("worst slack min 0.363", f"worst slack min {hold}")
    return text.replace("worst slack min 0.122", f"worst slack min {hold}")


def figures(route, slow, fast):
    return dict(flow.summary(route, {"slow": slow, "fast": fast}))


def run_module(tmp_path, route, slow, fast):
    paths = []
    for name, text in (("route", route), ("slow", slow), ("fast", fast)):
        path = tmp_path / f"{name}.log"
        if text is not None:
            path.write_text(text)
        paths.append(path)
    return subprocess.run([sys.executable, "-m", "letra.flow", str(paths[0]), f"slow={paths[1]}", f"fast={paths[2]}"],
                          cwd=ROOT, capture_output=True, text=True)


# known reports

def test_route_log_gives_the_last_count():
    assert flow.route_violations(ROUTE) == 0
    assert flow.route_violations(ROUTE + "[INFO DRT-0199]   Number of violations = 3.\n") == 3


def test_timing_report_of_the_slow_corner():
    figures = flow.timing(SLOW)
    assert figures["setup_slack_ns"] == pytest.approx(3.613)
    assert figures["hold_slack_ns"] == pytest.approx(0.363)
    assert figures["antenna_violations"] == 0
    assert figures["electrical_violations"] == 0
    assert figures["cells"] == 4304 - 2791
    assert figures["core_area_um2"] == pytest.approx((248.64 - 17.76) * (245.7 - 18.9))


def test_summary_of_the_recorded_run():
    result = figures(ROUTE, SLOW, FAST)
    assert result["violations"] == 0
    assert result["setup_slack_ns"] == pytest.approx(3.613)
    assert result["hold_slack_ns"] == pytest.approx(0.122)
    assert result["setup_slack_fast_ns"] == pytest.approx(4.288)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.363)


def test_negative_slack_keeps_its_sign():
    assert flow.timing(with_slacks(SLOW, -0.25, -0.031))["setup_slack_ns"] == pytest.approx(-0.25)
    assert flow.timing(with_slacks(SLOW, -0.25, -0.031))["hold_slack_ns"] == pytest.approx(-0.031)


def test_counts_add_routing_and_antenna_violations():
    route = ROUTE + "[INFO DRT-0199]   Number of violations = 2.\n"
    slow = SLOW.replace("Found 0 net violations", "Found 1 net violations")
    result = figures(route, slow, FAST)
    assert (result["violations"], result["routing_violations"], result["antenna_violations"]) == (3, 2, 1)


def test_electrical_violations_add_over_limits():
    slow = SLOW.replace("max slew violations 0", "max slew violations 2")
    slow = slow.replace("max fanout violations 0", "max fanout violations 1")
    assert flow.timing(slow)["electrical_violations"] == 3


# worst of the corners

@pytest.mark.parametrize("swap", [False, True])
def test_worst_slack_over_the_corners_in_either_order(swap):
    slow = with_slacks(SLOW, 1.5, 0.9)
    fast = with_slacks(FAST, 2.5, 0.2)
    if swap:
        slow, fast = with_slacks(SLOW, 2.5, 0.2), with_slacks(FAST, 1.5, 0.9)
    result = figures(ROUTE, slow, fast)
    assert result["setup_slack_ns"] == pytest.approx(1.5)
    assert result["hold_slack_ns"] == pytest.approx(0.2)


# missing and garbled reports

@pytest.mark.parametrize("garble", [
    lambda text: text.replace("worst slack min 0.363\n", ""),
    lambda text: text.replace("worst slack max 3.613", "worst slack max INF"),
    lambda text: text.replace("worst slack max 3.613", "worst slack max nan"),
    lambda text: text.replace("worst slack max 3.613", "worst slack max 3.613\nworst slack max 5.0"),
    lambda text: text.replace("[INFO ANT-0002] Found 0 net violations.\n", ""),
    lambda text: text.replace("max capacitance violations 0", "max capacitance violations"),
    lambda text: text.replace("core area 17.76 18.9 248.64 245.7", "core area 17.76 18.9 17.76 245.7"),
    lambda text: text[:len(text) // 2],
])
def test_garbled_timing_report_fails(garble):
    with pytest.raises(ValueError):
        flow.timing(garble(SLOW))


def test_route_log_without_a_count_fails():
    with pytest.raises(ValueError):
        flow.route_violations(ROUTE.replace("DRT-0199", "DRT-0000"))


def test_one_corner_alone_fails():
    with pytest.raises(ValueError):
        flow.summary(ROUTE, {"slow": SLOW})


def test_module_prints_the_figures(tmp_path):
    result = run_module(tmp_path, ROUTE, SLOW, FAST)
    assert result.returncode == 0, result.stderr
    assert "violations = 0\n" in result.stdout
    assert "hold_slack_ns = 0.122\n" in result.stdout


@pytest.mark.parametrize("missing", ["route", "slow", "fast"])
def test_module_fails_on_a_missing_report(tmp_path, missing):
    logs = {"route": ROUTE, "slow": SLOW, "fast": FAST, missing: None}
    result = run_module(tmp_path, logs["route"], logs["slow"], logs["fast"])
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_module_fails_on_an_empty_report(tmp_path):
    result = run_module(tmp_path, ROUTE, "", FAST)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_bench_fails_when_the_flow_cannot_run(tmp_path):
    environment = {"PATH": "/usr/local/bin:/usr/bin:/bin", "HOME": str(tmp_path),
                   "FLOW_HOME": str(tmp_path / "nokit"), "SIGNOFF_DIR": str(tmp_path / "run")}
    result = subprocess.run([sys.executable, "benches/trim_flow.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert " = " not in result.stdout
