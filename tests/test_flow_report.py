import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import flow_report as fr  # noqa: E402

REPORTS = ("6_corner_slack.rpt", "5_route_drc.rpt")
METRICS = ("6_report.json", "5_2_route.json")


def make_work(folder):
    """A WORK_HOME holding the case reports where the flow puts them."""
    reports = folder / "reports" / fr.STAGE
    logs = folder / "logs" / fr.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for name in REPORTS:
        shutil.copy(CASES / name, reports / name)
    for name in METRICS:
        shutil.copy(CASES / name, logs / name)
    return folder


def where(work, name):
    return work / ("reports" if name in REPORTS else "logs") / fr.STAGE / name


def write_slacks(path, slacks):
    lines = ["corner check slack_ns"] + [f"{corner} {check} {value:.4f}" for (corner, check), value in slacks.items()]
    path.write_text("\n".join(lines) + "\n")


# KNOWN RUN

def test_known_run(tmp_path):
    # The fast corner's hold slack is the least; two DRC markers and one antenna pin.
    found = fr.figures(make_work(tmp_path))
    assert found["slack_ns"] == pytest.approx(0.1006, abs=1e-9)
    assert found["violations"] == 3


def test_command_prints_figures(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "flow" / "flow_report.py"), str(make_work(tmp_path))],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["slack_ns = 0.1006", "violations = 3"]


def test_clean_route_counts_zero(tmp_path):
    work = make_work(tmp_path)
    where(work, "5_route_drc.rpt").write_text("")
    route = json.loads((CASES / "5_2_route.json").read_text())
    route.update({"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__pins": 0})
    where(work, "5_2_route.json").write_text(json.dumps(route))
    assert fr.figures(work)["violations"] == 0


# WORST SLACK

BASE = {("slow", "setup"): 8.0, ("slow", "hold"): 0.5, ("fast", "setup"): 9.0, ("fast", "hold"): 0.3}


@pytest.mark.parametrize("key, value", [
    (("slow", "setup"), -0.25),   # setup worse than hold, slow worse than fast
    (("fast", "hold"), -0.05),    # hold worse than setup, fast worse than slow
    (("slow", "hold"), 0.12),     # hold worse than setup, slow worse than fast
    (("fast", "setup"), 0.07),    # setup worse than hold, fast worse than slow
])
def test_worst_of_four(tmp_path, key, value):
    slacks = {**BASE, key: value}
    for order in (list(slacks.items()), list(reversed(slacks.items()))):
        path = tmp_path / "6_corner_slack.rpt"
        write_slacks(path, dict(order))
        read = fr.read_corner_slack(path)
        assert read == pytest.approx(slacks)
        assert fr.worst_slack(read) == pytest.approx(value)


def test_worst_slack_through_figures(tmp_path):
    # A negative setup slack at the slow corner comes out as the figure.
    work = make_work(tmp_path)
    slacks = {**BASE, ("slow", "setup"): -1.5}
    write_slacks(where(work, "6_corner_slack.rpt"), slacks)
    final = json.loads((CASES / "6_report.json").read_text())
    final.update({"finish__timing__setup__ws": -1.5, "finish__timing__hold__ws": 0.3})
    where(work, "6_report.json").write_text(json.dumps(final))
    assert fr.figures(work)["slack_ns"] == pytest.approx(-1.5)


# MISSING AND GARBLED

@pytest.mark.parametrize("name", REPORTS + METRICS)
def test_missing_report_fails(tmp_path, name):
    work = make_work(tmp_path)
    where(work, name).unlink()
    with pytest.raises(fr.ReportError):
        fr.figures(work)
    done = subprocess.run([sys.executable, str(ROOT / "flow" / "flow_report.py"), str(work)],
                          capture_output=True, text=True)
    assert done.returncode != 0 and done.stdout == ""


@pytest.mark.parametrize("text", [
    "",
    "corner check slack_ns\nslow setup 8.3323\nslow hold 0.4238\nfast setup 9.4895\n",
    "corner check slack_ns\nslow setup 8.3323\nslow hold abc\nfast setup 9.4895\nfast hold 0.1006\n",
    "corner check slack_ns\nslow setup 8.3323\nslow hold 0.4238\nfast setup 9.4895\nfast hold 0.1006\nfast hold 0.2\n",
    "corner check slack_ns\nslow setup 8.3323\nslow hold 0.4238\nfast setup 9.4895\nfast hold 1000000000000000019884624838656.0000\n",
    "corner check slack_ns\nslow setup 8.3323\nslow hold 0.4238\ntypical setup 9.4895\nfast hold 0.1006\n",
    "slow setup 8.3323\nslow hold 0.4238\nfast setup 9.4895\nfast hold 0.1006\n",
])
def test_garbled_corner_report_fails(tmp_path, text):
    path = tmp_path / "6_corner_slack.rpt"
    path.write_text(text)
    with pytest.raises(fr.ReportError):
        fr.read_corner_slack(path)


@pytest.mark.parametrize("name, text", [
    ("6_report.json", '{"finish__timing__setup__ws": 8.33231, "finish__timing__hold__'),
    ("6_report.json", '{"finish__timing__setup__ws": 8.33231}'),
    ("6_report.json", '{"finish__timing__setup__ws": 8.33231, "finish__timing__hold__ws": "N/A"}'),
    ("5_2_route.json", '[230, 35, 2]'),
    ("5_2_route.json", '{"detailedroute__route__drc_errors": 2}'),
])
def test_garbled_metrics_fail(tmp_path, name, text):
    work = make_work(tmp_path)
    where(work, name).write_text(text)
    with pytest.raises(fr.ReportError):
        fr.figures(work)


def test_slack_disagreeing_with_metric_fails(tmp_path):
    # A corner report from another run than the metrics is refused.
    work = make_work(tmp_path)
    path = where(work, "6_corner_slack.rpt")
    path.write_text(path.read_text().replace("fast hold 0.1006", "fast hold 0.2000"))
    with pytest.raises(fr.ReportError, match="hold"):
        fr.figures(work)


def test_drc_report_disagreeing_with_metric_fails(tmp_path):
    work = make_work(tmp_path)
    where(work, "5_route_drc.rpt").write_text("")
    with pytest.raises(fr.ReportError, match="DRC"):
        fr.figures(work)


# RUNNER

def fake_flow(folder, recipe):
    folder.mkdir()
    (folder / "Makefile").write_text(f"finish:\n\t{recipe}\n")
    return folder


def run_flow(flow_home, work):
    env = dict(os.environ, FLOW_HOME=str(flow_home))
    env.pop("SIGNOFF_DIR", None)
    return subprocess.run([sys.executable, str(ROOT / "flow" / "run.py"), str(work)],
                          capture_output=True, text=True, env=env)


def test_runner_fails_with_the_flow(tmp_path):
    done = run_flow(fake_flow(tmp_path / "orfs", "exit 3"), tmp_path / "work")
    assert done.returncode != 0 and done.stdout == ""
    assert "exit 2" in (tmp_path / "work" / "flow.log").read_text()


def test_runner_fails_without_reports(tmp_path):
    done = run_flow(fake_flow(tmp_path / "orfs", "true"), tmp_path / "work")
    assert done.returncode != 0 and done.stdout == ""
    assert "cannot read" in done.stderr


def test_runner_refuses_the_sources(tmp_path):
    flow_home = fake_flow(tmp_path / "orfs", "true")
    for work in (ROOT / "flow" / "work", flow_home / "work"):
        done = run_flow(flow_home, work)
        assert done.returncode == 2 and done.stdout == ""
        assert not work.exists()
