# -----------------------------------------------------------------------------
# test_flow.py: flow report parsers of cds_sequencer
# -----------------------------------------------------------------------------

import shutil

import pytest

from tsuru import flow
from tsuru.waves import MeasureError

from tests.conftest import CASES


def case(name):
    return (CASES / name).read_text()


# Slack

def test_negative_setup_and_positive_hold_are_kept_apart():
    slow = case("flow_slack_slow.rpt")
    assert flow.worst_slack(slow, "max") == pytest.approx(-0.2315)
    assert flow.worst_slack(slow, "min") == pytest.approx(1.4020)


def test_positive_slacks_of_the_fast_corner():
    fast = case("flow_slack_fast.rpt")
    assert flow.worst_slack(fast, "min") == pytest.approx(0.1784)
    assert flow.worst_slack(fast, "max") == pytest.approx(39.6311)


@pytest.mark.parametrize("text", [
    "worst slack max 39.12x\n",
    "worst slack max INF\nworst slack min 0.1\n",
    "worst slack max 1.0\nError: no paths\n",
    "worst slack max 1.0\nworst slack max 2.0\n",
    "",
])
def test_garbled_or_absent_slack_fails(text):
    with pytest.raises(MeasureError):
        flow.worst_slack(text, "max")


def test_missing_report_fails(tmp_path):
    with pytest.raises(MeasureError):
        flow.read_report(tmp_path / "figures_slow.rpt")


# Route and antennas

def test_listed_violations_agree_with_the_router():
    assert flow.route_violations(case("flow_route_drc.rpt"), case("flow_route.log")) == 2


def test_clean_route_needs_the_router_count():
    assert flow.route_violations("", "[INFO DRT-0199]   Number of violations = 0.\n") == 0
    with pytest.raises(MeasureError):
        flow.route_violations("", "")


def test_report_and_router_disagree():
    log = case("flow_route.log").replace("violations = 2.", "violations = 12.")
    with pytest.raises(MeasureError):
        flow.route_violations(case("flow_route_drc.rpt"), log)
    with pytest.raises(MeasureError):
        flow.route_violations("", case("flow_route.log"))


def test_garbled_drc_report_fails():
    text = case("flow_route_drc.rpt").replace("violation type:", "violation typ:", 1)
    with pytest.raises(MeasureError):
        flow.route_violations(text, case("flow_route.log"))


def test_antenna_count_and_its_absence():
    assert flow.antenna_violations(case("flow_route.log")) == 3
    with pytest.raises(MeasureError):
        flow.antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")


# Figures of a run folder

def run_folder(tmp_path):
    reports = tmp_path / "reports" / flow.DESIGN
    logs = tmp_path / "logs" / flow.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "flow_slack_slow.rpt", tmp_path / "figures_slow.rpt")
    shutil.copy(CASES / "flow_slack_fast.rpt", tmp_path / "figures_fast.rpt")
    shutil.copy(CASES / "flow_route.log", tmp_path / "figures_slow.log")
    shutil.copy(CASES / "flow_route_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_route.log", logs / "5_2_route.log")
    return tmp_path


def figure_lines(out):
    return [line for line in out.splitlines() if " = " in line]


def test_figures_of_a_run(tmp_path, capsys):
    work = run_folder(tmp_path)
    assert flow.main(["--work", str(work), "--reports-only"]) == 0
    out = capsys.readouterr().out
    assert figure_lines(out) == ["setup_slack_ns = -0.2315", "hold_slack_ns = 0.1784", "violations = 5"]
    assert "* max slack at the fast corner: 39.6311 ns" in out
    assert "* min slack at the slow corner: 1.4020 ns" in out


def test_each_slack_is_the_worst_of_both_corners(tmp_path, capsys):
    # the corners' reports swapped: the worst setup now comes from the fast
    # report and the worst hold from the slow one
    work = run_folder(tmp_path)
    shutil.copy(CASES / "flow_slack_fast.rpt", work / "figures_slow.rpt")
    shutil.copy(CASES / "flow_slack_slow.rpt", work / "figures_fast.rpt")
    assert flow.main(["--work", str(work), "--reports-only"]) == 0
    out = capsys.readouterr().out
    assert figure_lines(out)[:2] == ["setup_slack_ns = -0.2315", "hold_slack_ns = 0.1784"]
    assert "* max slack at the fast corner: -0.2315 ns" in out


def test_missing_report_prints_no_figure(tmp_path, capsys):
    work = run_folder(tmp_path)
    (work / "figures_fast.rpt").unlink()
    assert flow.main(["--work", str(work), "--reports-only"]) == 1
    printed = capsys.readouterr().out
    assert "hold_slack_ns" not in printed
    assert "setup_slack_ns" not in printed
    assert "violations = 5" in printed
