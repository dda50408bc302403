#----------------------------------------------------------------------
# flow_report.py  Violations and corner slack of the twr_wake flow
#----------------------------------------------------------------------
"""Read the reports of a flow/run.sh run and print the flow bench's figures.

Run from the project root:

    python3 -m towerwordram.flow_report build/flow
"""

import argparse
import contextlib
import io
import json
import math
import re
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from towerwordram import wake_netlist

ROOT    = Path(__file__).resolve().parents[1]
STAGE   = Path("ihp-sg13g2/twr_wake/base")
CORNERS = ("slow", "fast")
CHECKS  = ("setup", "hold")

ROUTE_METRICS = ("detailedroute__route__drc_errors",
                 "detailedroute__antenna__violating__nets")


class ReportError(Exception):
    """A report that is missing or can't be read."""


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"report not found: {path}")
    return path.read_text()


# ----------------------------------------------------------------------
# KLayout DRC
# ----------------------------------------------------------------------

def drc_items(lyrdb, log):
    """Markers in the KLayout report, which must agree with the deck's own count."""
    try:
        root = ElementTree.fromstring(read_text(lyrdb))
    except ElementTree.ParseError as error:
        raise ReportError(f"{lyrdb} is not a KLayout report: {error}") from None
    items = root.find("items")
    if root.find("categories") is None or items is None:
        raise ReportError(f"{lyrdb} has no categories or no items section")
    count = len(items.findall("item"))

    totals = re.findall(r"^Number of DRC errors: (\d+)\s*$", read_text(log), re.MULTILINE)
    if len(totals) != 1:
        raise ReportError(f"{log} does not end with one DRC error count")
    if int(totals[0]) != count:
        raise ReportError(f"{log} counts {totals[0]} DRC errors, {lyrdb} holds {count}")
    return count


# ----------------------------------------------------------------------
# Detailed routing
# ----------------------------------------------------------------------

def route_violations(metrics, report):
    """Router markers and antenna nets after detailed routing."""
    try:
        values = json.loads(read_text(metrics))
    except json.JSONDecodeError as error:
        raise ReportError(f"{metrics} is not JSON: {error}") from None

    counts = {}
    for key in ROUTE_METRICS:
        value = values.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"{metrics} has no count {key}")
        counts[key] = value

    # The router's report is empty when it is clean, and must match its metric.
    markers = sum(line.startswith("violation type") for line in read_text(report).splitlines())
    if markers != counts[ROUTE_METRICS[0]]:
        raise ReportError(f"{report} lists {markers} violations, {metrics} counts "
                          f"{counts[ROUTE_METRICS[0]]}")
    return counts


# ----------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------

def corner_slack(report):
    """Worst setup and hold slack at each corner, from corner_slack.tcl."""
    slack = {}
    for number, line in enumerate(read_text(report).splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            corner, check, value = words
            value = float(value)
        except ValueError:
            raise ReportError(f"{report}:{number}: can't read {line.strip()!r}") from None
        if corner not in CORNERS or check not in CHECKS or not math.isfinite(value):
            raise ReportError(f"{report}:{number}: can't read {line.strip()!r}")
        if (corner, check) in slack:
            raise ReportError(f"{report}:{number}: {corner} {check} given twice")
        slack[(corner, check)] = value

    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slack]
    if missing:
        raise ReportError(f"{report} has no line for {', '.join(missing)}")
    return slack


# ----------------------------------------------------------------------
# Netlist in use
# ----------------------------------------------------------------------

def check_netlist_in_use(netlist, spice):
    """The macro's SPICE netlist must be the one made from this run's netlist."""
    spice = Path(spice)
    if not spice.is_file():
        raise ReportError(f"SPICE netlist not found: {spice}")
    with tempfile.TemporaryDirectory() as workdir:
        fresh = Path(workdir) / spice.name
        with contextlib.redirect_stderr(io.StringIO()) as errors:
            status = wake_netlist.main(["--verilog", str(netlist), "--out", str(fresh)])
        if status != 0:
            raise ReportError(f"can't netlist {netlist}: {errors.getvalue().strip()}")
        if fresh.read_text() != spice.read_text():
            raise ReportError(f"{spice} is not the netlist of {netlist}: run make all")


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m towerwordram.flow_report",
                                     description="Figures of the twr_wake flow run.")
    parser.add_argument("work", type=Path, help="folder of the flow run (build/flow)")
    parser.add_argument("--spice", type=Path, default=ROOT / "build/spice/twr_wake.sp",
                        help="SPICE netlist that the benches simulate")
    args = parser.parse_args(argv)

    reports = args.work / "reports" / STAGE
    logs = args.work / "logs" / STAGE
    results = args.work / "results" / STAGE

    try:
        check_netlist_in_use(results / "6_final.v", args.spice)
        drc = drc_items(reports / "7_drc.lyrdb", logs / "7_drc.log")
        route = route_violations(logs / "5_2_route.json", reports / "5_route_drc.rpt")
        slack = corner_slack(reports / "7_corner_slack.rpt")
    except ReportError as error:
        print(f"flow_report: error: {error}", file=sys.stderr)
        return 1

    print(f"KLayout DRC markers:    {drc}")
    print(f"router markers:         {route[ROUTE_METRICS[0]]}")
    print(f"antenna nets:           {route[ROUTE_METRICS[1]]}")
    for corner in CORNERS:
        print(f"{corner} slack, ns:        setup {slack[(corner, 'setup')]:.4f}"
              f"  hold {slack[(corner, 'hold')]:.4f}")

    print(f"violations = {drc + sum(route.values())}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {min(slack[(corner, check)] for check in CHECKS):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
