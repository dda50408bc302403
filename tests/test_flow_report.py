#----------------------------------------------------------------------
# test_flow_report.py  Tests of the flow bench's report reader
#----------------------------------------------------------------------

import json

import pytest

from towerwordram import flow_report

DRC_CLEAN = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category><name>M1.a</name></category>
 </categories>
 <cells><cell><name>twr_wake</name></cell></cells>
 <items>
 </items>
</report-database>
"""

DRC_TWO = DRC_CLEAN.replace(" <items>\n </items>", """ <items>
  <item><category>'M1.a'</category><values><value>box</value></values></item>
  <item><category>'M1.a'</category><values><value>box</value></values></item>
 </items>""")

SLACK = """# worst slack of 6_final.odb with 6_final.spef, ns
slow   setup 1.6461
slow   hold  0.2807
fast   setup 2.1691
fast   hold  0.1179
"""

ROUTE_MARKER = """violation type: Short
\tsrcs: net1 net2
\tbbox = ( 1.0, 2.0 ) - ( 1.2, 2.1 ) on Layer Metal2
"""


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# ----------------------------------------------------------------------
# KLayout DRC
# ----------------------------------------------------------------------

def test_clean_drc_counts_zero(tmp_path):
    lyrdb = write(tmp_path / "drc.lyrdb", DRC_CLEAN)
    log = write(tmp_path / "drc.log", "M1.a: 0\nNumber of DRC errors: 0\n")
    assert flow_report.drc_items(lyrdb, log) == 0


def test_drc_items_are_counted(tmp_path):
    lyrdb = write(tmp_path / "drc.lyrdb", DRC_TWO)
    log = write(tmp_path / "drc.log", "M1.a: 2\nNumber of DRC errors: 2\n")
    assert flow_report.drc_items(lyrdb, log) == 2


@pytest.mark.parametrize("lyrdb, log, says", [
    (None, "Number of DRC errors: 0\n", "report not found"),
    (DRC_CLEAN[:120], "Number of DRC errors: 0\n", "is not a KLayout report"),
    (DRC_CLEAN.replace(" <items>\n </items>\n", ""), "Number of DRC errors: 0\n", "no items section"),
    (DRC_CLEAN, "M1.a: 0\n", "one DRC error count"),
    (DRC_TWO, "Number of DRC errors: 0\n", "counts 0 DRC errors"),
])
def test_bad_drc_reports_fail(tmp_path, lyrdb, log, says):
    lyrdb_path = tmp_path / "drc.lyrdb"
    if lyrdb is not None:
        write(lyrdb_path, lyrdb)
    log_path = write(tmp_path / "drc.log", log)
    with pytest.raises(flow_report.ReportError, match=says):
        flow_report.drc_items(lyrdb_path, log_path)


# ----------------------------------------------------------------------
# Detailed routing
# ----------------------------------------------------------------------

def metrics(tmp_path, **values):
    base = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}
    base.update(values)
    return write(tmp_path / "route.json", json.dumps(base))


def test_clean_route(tmp_path):
    counts = flow_report.route_violations(metrics(tmp_path), write(tmp_path / "drc.rpt", ""))
    assert sum(counts.values()) == 0


def test_route_markers_and_antennas_count(tmp_path):
    json_path = metrics(tmp_path, detailedroute__route__drc_errors=1,
                        detailedroute__antenna__violating__nets=2)
    counts = flow_report.route_violations(json_path, write(tmp_path / "drc.rpt", ROUTE_MARKER))
    assert sum(counts.values()) == 3


def test_route_metric_missing_fails(tmp_path):
    json_path = write(tmp_path / "route.json", json.dumps({"detailedroute__route__drc_errors": 0}))
    with pytest.raises(flow_report.ReportError, match="antenna__violating__nets"):
        flow_report.route_violations(json_path, write(tmp_path / "drc.rpt", ""))


def test_route_report_disagreeing_with_metric_fails(tmp_path):
    with pytest.raises(flow_report.ReportError, match="lists 1 violations"):
        flow_report.route_violations(metrics(tmp_path), write(tmp_path / "drc.rpt", ROUTE_MARKER))


def test_missing_route_report_fails(tmp_path):
    with pytest.raises(flow_report.ReportError, match="report not found"):
        flow_report.route_violations(metrics(tmp_path), tmp_path / "absent.rpt")


# ----------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------

def test_slack_is_read(tmp_path):
    slack = flow_report.corner_slack(write(tmp_path / "slack.rpt", SLACK))
    assert slack[("slow", "hold")] == pytest.approx(0.2807)
    assert slack[("fast", "setup")] == pytest.approx(2.1691)


@pytest.mark.parametrize("text, says", [
    (SLACK.replace("0.1179", "none"), "can't read"),
    (SLACK.replace("0.1179", "inf"), "can't read"),
    (SLACK.replace("fast   hold  0.1179\n", ""), "no line for fast hold"),
    (SLACK + "fast   hold  0.2\n", "given twice"),
    (SLACK.replace("slow   setup", "typ    setup"), "can't read"),
    (SLACK + "slow setup hold 1.0\n", "can't read"),
])
def test_bad_slack_reports_fail(tmp_path, text, says):
    with pytest.raises(flow_report.ReportError, match=says):
        flow_report.corner_slack(write(tmp_path / "slack.rpt", text))


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def test_missing_run_fails(tmp_path, capsys):
    spice = write(tmp_path / "twr_wake.sp", "")
    assert flow_report.main([str(tmp_path / "absent"), "--spice", str(spice)]) != 0
    assert "flow_report: error" in capsys.readouterr().err
