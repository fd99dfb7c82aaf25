import json
import os

import pytest

from measure import flow

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def metrics(count):
    return json.dumps({"detailedroute__route__drc_errors__iter:0": 16, "detailedroute__route__drc_errors": count})


def test_slacks_of_a_routed_corner():
    log = case("flow_timing.log")
    assert flow.worst_slacks(log) == (24.0683, 0.4639)
    assert flow.check_timing_log(log) == 20


def test_negative_slack_keeps_its_sign():
    log = "worst slack max -0.3120\nworst slack min -0.0150\n"
    assert flow.worst_slacks(log) == (-0.312, -0.015)


@pytest.mark.parametrize(
    "corners",
    [
        {"slow": (24.0683, 0.4639), "fast": (24.6135, 0.1945)},
        {"fast": (24.6135, 0.1945), "slow": (24.0683, 0.4639)},
    ],
)
def test_worst_of_two_corners_in_either_order(corners):
    assert flow.worst(corners) == (24.0683, 0.1945)


@pytest.mark.parametrize(
    "corners",
    [{"slow": (-0.2, 0.3), "fast": (1.0, -0.05)}, {"fast": (1.0, -0.05), "slow": (-0.2, 0.3)}],
)
def test_worst_takes_the_negative_slack(corners):
    assert flow.worst(corners) == (-0.2, -0.05)


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst({})


@pytest.mark.parametrize(
    "log",
    [
        "worst slack max 24.0683\n",
        "worst slack min 0.4639\n",
        "worst slack max abc\nworst slack min 0.4639\n",
        "worst slack max 24.0683\nworst slack min INF\n",
        "worst slack max 24.0683\nworst slack max 20.0\nworst slack min 0.4639\n",
        "",
    ],
)
def test_missing_or_garbled_slack_fails(log):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(log)


@pytest.mark.parametrize(
    "change",
    [
        lambda log: "Warning: There is 1 unconstrained endpoint.\n" + log,
        lambda log: log.replace("unloaded clkload0/Y\n", ""),
        lambda log: log.replace("Found 0 partially", "Found 2 partially"),
        lambda log: log.replace("Found 1 unannotated", "Found 2 unannotated"),
        lambda log: log.replace("registers 20\n", ""),
        lambda log: log.replace("Found 1 unannotated drivers.", "annotation"),
    ],
)
def test_timing_log_faults_fail(change):
    with pytest.raises(flow.FlowError):
        flow.check_timing_log(change(case("flow_timing.log")))


def test_violations_counted_in_the_report():
    assert flow.drc_violations(case("flow_route_drc.rpt"), metrics(2)) == 2


def test_clean_route_has_an_empty_report():
    assert flow.drc_violations("", metrics(0)) == 0


@pytest.mark.parametrize(
    "report,text",
    [
        ("", metrics(3)),
        ("flow_route_drc.rpt", metrics(0)),
        ("", json.dumps({"detailedroute__route__drc_errors__iter:0": 0})),
        ("", "{not json"),
        ("", json.dumps({"detailedroute__route__drc_errors": "0"})),
        ("", json.dumps({"detailedroute__route__drc_errors": -1})),
    ],
)
def test_route_count_that_disagrees_or_is_missing_fails(report, text):
    with pytest.raises(flow.FlowError):
        flow.drc_violations(case(report) if report else "", text)


def test_missing_signoff_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main() == 1


def write_flow_script(root, body):
    os.makedirs(root / "flow")
    (root / "flow" / "run.sh").write_text("#!/usr/bin/env bash\n" + body)


def test_failed_flow_fails_the_bench(tmp_path, monkeypatch):
    write_flow_script(tmp_path, "exit 1\n")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert flow.main() == 1


def test_flow_without_reports_fails_the_bench(tmp_path, monkeypatch, capsys):
    write_flow_script(tmp_path, "mkdir -p \"$1\"\nexit 0\n")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert flow.main() == 1
    assert "violations =" not in capsys.readouterr().out
