import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name: str) -> str:
    return (CASES / name).read_text()


def assemble_run(work: Path, slack: str = "slack_hold_worst.rpt", finish: str = "finish_clean.rpt") -> Path:
    reports, logs = work / "reports" / flow.STAGE, work / "logs" / flow.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "route.log", logs / "5_2_route.log")
    shutil.copy(CASES / "route_drc.rpt", reports / "5_route_drc.rpt")
    (reports / "drt_antennas.log").write_text("")
    shutil.copy(CASES / finish, reports / "6_finish.rpt")
    shutil.copy(CASES / "drc.lyrdb", reports / "6_drc.lyrdb")
    shutil.copy(CASES / slack, reports / "6_corner_slack.rpt")
    return work


# ---- DETAILED ROUTING ----

def test_route_drc_counts_the_report_against_the_last_log_count():
    assert flow.route_drc(case("route_drc.rpt"), case("route.log")) == 3


def test_route_drc_fails_when_report_and_log_disagree():
    log = case("route.log").replace("Number of violations = 3.", "Number of violations = 6.")
    with pytest.raises(flow.FlowError, match="holds 3 violations, the log 6"):
        flow.route_drc(case("route_drc.rpt"), log)


def test_route_drc_fails_without_a_log_count():
    log = "\n".join(line for line in case("route.log").splitlines() if "DRT-0199" not in line)
    with pytest.raises(flow.FlowError, match="DRT-0199"):
        flow.route_drc(case("route_drc.rpt"), log)


def test_route_drc_fails_on_a_garbled_line():
    with pytest.raises(flow.FlowError, match="unparsed"):
        flow.route_drc(case("route_drc.rpt") + "Metal Spacing 4\n", case("route.log"))


def test_antenna_takes_the_final_check():
    assert flow.antenna_nets(case("route.log")) == 2


def test_antenna_fails_without_a_check():
    with pytest.raises(flow.FlowError, match="ANT-0002"):
        flow.antenna_nets(case("route.log").replace("ANT-0002", "ANT-9999"))


# ---- FINAL REPORT ----

def test_drv_counts_the_fanout_violator():
    assert flow.final_drv(case("finish_drv.rpt")) == 1


def test_drv_clean_section_is_zero():
    assert flow.final_drv(case("finish_clean.rpt")) == 0


def test_drv_fails_without_its_section():
    with pytest.raises(flow.FlowError, match="no max slew"):
        flow.final_drv(case("finish_clean.rpt").replace("report_check_types", "report_checks"))


def test_drv_fails_on_a_garbled_line():
    with pytest.raises(flow.FlowError, match="unparsed"):
        flow.final_drv(case("finish_drv.rpt").replace("-8 (VIOLATED)", "-8 (VIOL"))


def test_slack_hold_worst_at_fast():
    worst = flow.corner_slack(case("slack_hold_worst.rpt"))
    assert worst["slow", "setup"] == pytest.approx(199.054)
    assert worst["slow", "hold"] == pytest.approx(0.288)
    assert worst["fast", "hold"] == pytest.approx(0.122)


def test_slack_setup_worst_on_the_second_group():
    worst = flow.corner_slack(case("slack_setup_worst.rpt"))
    assert worst["slow", "setup"] == pytest.approx(-0.412)
    assert worst["fast", "hold"] == pytest.approx(0.122)


def test_slack_fails_with_a_corner_missing():
    text = case("slack_hold_worst.rpt").split("corner fast hold")[0]
    with pytest.raises(flow.FlowError, match="no hold slack at the fast corner"):
        flow.corner_slack(text)


def test_slack_fails_on_a_garbled_number():
    with pytest.raises(flow.FlowError, match="unparsed"):
        flow.corner_slack(case("slack_hold_worst.rpt").replace("0.122", "INF"))


def test_slack_fails_on_a_repeated_section():
    with pytest.raises(flow.FlowError, match="twice"):
        flow.corner_slack(case("slack_hold_worst.rpt") * 2)


# ---- KLAYOUT DRC ----

def test_klayout_drc_sets_density_rules_apart():
    assert flow.klayout_drc(CASES / "drc.lyrdb") == (2, 2)


def test_klayout_drc_fails_on_a_garbled_database(tmp_path):
    broken = tmp_path / "6_drc.lyrdb"
    broken.write_text(case("drc.lyrdb")[:400])
    with pytest.raises(flow.FlowError):
        flow.klayout_drc(broken)


# ---- ONE RUN ----

def test_run_with_hold_worst(tmp_path):
    figures = dict(flow.read_run(assemble_run(tmp_path)))
    assert figures["violations"] == 3 + 2 + 0 + 2
    assert figures["drc_density"] == 2
    assert figures["setup_ns"] == pytest.approx(199.054)
    assert figures["slack_ns"] == pytest.approx(0.122)


def test_run_with_setup_worst(tmp_path):
    figures = dict(flow.read_run(assemble_run(tmp_path, "slack_setup_worst.rpt", "finish_drv.rpt")))
    assert figures["violations"] == 3 + 2 + 1 + 2
    assert figures["hold_ns"] == pytest.approx(0.122)
    assert figures["slack_ns"] == pytest.approx(-0.412)


@pytest.mark.parametrize("report", ["5_route_drc.rpt", "6_finish.rpt", "6_drc.lyrdb", "6_corner_slack.rpt",
                                    "drt_antennas.log"])
def test_run_fails_with_a_report_missing(tmp_path, report):
    work = assemble_run(tmp_path)
    (work / "reports" / flow.STAGE / report).unlink()
    with pytest.raises(flow.FlowError):
        flow.read_run(work)


def test_run_fails_without_the_routing_log(tmp_path):
    work = assemble_run(tmp_path)
    (work / "logs" / flow.STAGE / "5_2_route.log").unlink()
    with pytest.raises(flow.FlowError, match="no such report"):
        flow.read_run(work)
