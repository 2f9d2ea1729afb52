from pathlib import Path

import pytest

from flow import run

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def report():
    return run.sections((CASES / "flow_slow.rpt").read_text())


def test_slack_and_arrival_of_routed_report(report):
    assert run.worst_slack(report["setup"]) == pytest.approx(0.2676)
    assert run.worst_slack(report["hold"]) == pytest.approx(0.1451)
    assert run.arrivals(report["d_max"]) == [pytest.approx(1.1871)]
    assert run.arrivals(report["d_min"]) == [pytest.approx(1.033)]


def test_worst_slack_in_both_orders(report):
    # the setup section holds the asynchronous group (1.2335 ns) ahead of ck312 (0.2676 ns)
    first, second = report["setup"].split("\n\nStartpoint:", 1)
    swapped = "Startpoint:" + second + "\n\n" + first
    assert run.worst_slack(report["setup"]) == run.worst_slack(swapped) == pytest.approx(0.2676)
    violated = report["setup"].replace("1.2335   slack (MET)", "-0.0312   slack (VIOLATED)")
    assert run.worst_slack(violated) == pytest.approx(-0.0312)


def test_parasitics_missing_only_on_dummy_loads(report):
    assert run.unannotated(report["annotation"]) == []
    extra = report["annotation"].replace("Found 31 unannotated drivers.", "Found 32 unannotated drivers.\n _1607_/Y")
    assert run.unannotated(extra) == ["_1607_/Y"]


def test_truncated_report_fails():
    text = (CASES / "flow_slow.rpt").read_text()
    with pytest.raises(run.ReportError):
        run.sections(text[: text.index("== d_max")])


def test_garbled_or_empty_section_fails(report):
    with pytest.raises(run.ReportError):
        run.worst_slack(report["hold"].replace("0.1451   slack (MET)", "0.1451   slack"))
    with pytest.raises(run.ReportError):
        run.worst_slack("No paths found.")
    with pytest.raises(run.ReportError):
        run.arrivals(report["d_max"].replace("data arrival time", "arrival"))
    with pytest.raises(run.ReportError):
        run.unannotated("")


def test_derate_read_back():
    sdc = (CASES / "flow_applied.sdc").read_text()
    assert run.derate_pct(sdc) == 5
    assert run.derate_pct(sdc.replace("-late 1.0500", "-late 1.0300")) == pytest.approx(3)
    with pytest.raises(run.ReportError):
        run.derate_pct(sdc.replace("set_timing_derate -late 1.0500\n", ""))
    with pytest.raises(run.ReportError):
        run.derate_pct(sdc + "set_timing_derate -cell_delay -early 0.9000 [get_cells x]\n")


def test_route_violations():
    drc = "violation type: Short\n  srcs: net1 net2\n  bbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"
    assert run.route_violations({"detailedroute__route__drc_errors": 0}, "") == 0
    assert run.route_violations({"detailedroute__route__drc_errors": 1}, drc) == 1
    with pytest.raises(run.ReportError):
        run.route_violations({"detailedroute__route__drc_errors": 0}, drc)
    with pytest.raises(run.ReportError):
        run.route_violations({}, "")


def test_stage_elapsed_time():
    line = "Elapsed time: {}[h:]min:sec. CPU time: user 4.50 sys 0.79 (95%). Peak memory: 399212KB.\n"
    assert run.elapsed_seconds(line.format("0:05.54")) == pytest.approx(5.54)
    assert run.elapsed_seconds(line.format("1:02:03.50")) == pytest.approx(3723.5)
    with pytest.raises(run.ReportError):
        run.elapsed_seconds("Command exited with non-zero status 1\n")
