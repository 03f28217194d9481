from pathlib import Path

import pytest

from addqfe import MeasurementError
from addqfe import flowreport

# sta_slow.log and sta_fast.log are flow/sta.tcl's output on a routed run of the sequencer;
# route_drc_17.rpt is the detailed router's report after a single iteration on the same design
CASES = Path(__file__).parent / "cases"
ROUTER_DONE = "[INFO DRT-0198] Complete detail routing.\n"


def router_log(count):
    return f"    Completing 100% with {count} violations.\n[INFO DRT-0199]   Number of violations = {count}.\n"


def test_slacks_of_known_logs():
    slow = flowreport.worst_slacks((CASES / "sta_slow.log").read_text())
    fast = flowreport.worst_slacks((CASES / "sta_fast.log").read_text())
    assert slow == {"setup": pytest.approx(13.7343), "hold": pytest.approx(0.1568)}
    assert fast == {"setup": pytest.approx(14.4215), "hold": pytest.approx(0.0983)}


def test_worst_of_both_orders():
    slow = {"setup": 13.7343, "hold": 0.1568}
    fast = {"setup": 14.4215, "hold": 0.0983}
    expected = {"setup": 13.7343, "hold": 0.0983}
    assert flowreport.worst_over_corners([slow, fast]) == expected
    assert flowreport.worst_over_corners([fast, slow]) == expected


def test_negative_slack_is_kept():
    corners = [{"setup": 1.0, "hold": -0.02}, {"setup": -0.5, "hold": 0.3}]
    assert flowreport.worst_over_corners(corners) == {"setup": -0.5, "hold": -0.02}


@pytest.mark.parametrize(
    "text",
    [
        "",
        "worst slack max 13.7\n",
        "worst slack max INF\nworst slack min 0.1\n",
        "worst slack max 13.7\nworst slack min abc\n",
        "worst slack max 13.7\nworst slack max 12.0\nworst slack min 0.1\n",
    ],
    ids=["empty", "no hold", "unconstrained", "garbled", "twice"],
)
def test_bad_sta_log_fails(text):
    with pytest.raises(MeasurementError):
        flowreport.worst_slacks(text)


def test_no_corner_fails():
    with pytest.raises(MeasurementError):
        flowreport.worst_over_corners([])


def test_violations_of_known_report():
    report = (CASES / "route_drc_17.rpt").read_text()
    assert flowreport.route_violations(report, router_log(17)) == 17


def test_clean_route_is_an_empty_report():
    assert flowreport.route_violations("", ROUTER_DONE + router_log(0)) == 0


def test_report_against_router_count():
    report = (CASES / "route_drc_17.rpt").read_text()
    with pytest.raises(MeasurementError):
        flowreport.route_violations(report, router_log(0))
    with pytest.raises(MeasurementError):
        flowreport.route_violations("", router_log(17))
    with pytest.raises(MeasurementError):
        flowreport.route_violations("", ROUTER_DONE)


def test_garbled_report_fails():
    report = (CASES / "route_drc_17.rpt").read_text()
    lines = report.splitlines()
    with pytest.raises(MeasurementError):
        flowreport.route_violations("\n".join(lines[:-1]), router_log(17))
    with pytest.raises(MeasurementError):
        flowreport.route_violations(report.replace("bbox = ", "box at ", 1), router_log(17))


def test_command_line(tmp_path, capsys):
    drc = tmp_path / "5_route_drc.rpt"
    drc.write_text("")
    log = tmp_path / "5_2_route.log"
    log.write_text(router_log(0))
    status = flowreport.main(["--drc", str(drc), "--route-log", str(log), str(CASES / "sta_slow.log"), str(CASES / "sta_fast.log")])
    assert status == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 13.7343",
        "hold_slack_ns = 0.0983",
        "route_violations = 0",
    ]


def test_command_line_with_missing_report(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text(router_log(0))
    status = flowreport.main(["--drc", str(tmp_path / "none.rpt"), "--route-log", str(log), str(CASES / "sta_slow.log")])
    assert status == 1
