#!/usr/bin/env python3
"""Take the test-mode logic through the stock OpenROAD flow and print its routing and slack figures."""

import json
import os
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "orfs" / "config.mk"
DESIGN = "sky130hd/tamset_test/base"
CORNERS = {"slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
DERATES = ["set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500"]


def read(path):
    if not path.is_file():
        raise SystemExit(f"missing report {path}")
    return path.read_text()


def section(report, title):
    """Text of the report section whose banner line is `finish TITLE`."""
    parts = re.split(r"\n=+\n", report)
    for part in parts:
        lines = part.strip().splitlines()
        if lines and lines[0].strip() == f"finish {title}":
            return "\n".join(lines[1:])
    raise SystemExit(f"no section '{title}' in the final report")


def number(pattern, text, what):
    match = re.search(pattern, text)
    if not match:
        raise SystemExit(f"no {what} in the final report")
    return float(match.group(1))


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise SystemExit("FLOW_HOME is not set")
    base = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else Path(tempfile.mkdtemp())
    work = base / "orfs"
    work.mkdir(parents=True, exist_ok=True)

    start = time.monotonic()
    with open(work / "flow.log", "w") as log:
        run = subprocess.run(["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
                              "NUM_CORES=2", "finish"], stdout=log, stderr=subprocess.STDOUT)
    elapsed = time.monotonic() - start
    if run.returncode != 0:
        sys.stderr.write("".join(read(work / "flow.log").splitlines(True)[-30:]))
        raise SystemExit(f"the flow stopped with status {run.returncode}")
    sys.stderr.write(f"flow took {elapsed:.0f} s in {work}\n")

    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN
    results = work / "results" / DESIGN

    # the final timing ran with both corners and the derate
    final_log = read(logs / "6_report.log")
    for corner, library in CORNERS.items():
        if not re.search(rf"read_liberty -corner {corner} \S*/{re.escape(library)}", final_log):
            raise SystemExit(f"the final report did not read {library} as corner {corner}")
    final_sdc = read(results / "6_final.sdc")
    for derate in DERATES:
        if derate not in final_sdc:
            raise SystemExit(f"the final constraints lack '{derate}'")
    if "dlclkp" in read(results / "6_final.v"):
        raise SystemExit("the final netlist contains a latch clock gate")

    route = json.loads(read(logs / "5_2_route.json"))
    if "detailedroute__route__drc_errors" not in route:
        raise SystemExit("the route metrics give no DRC count")
    violations = int(route["detailedroute__route__drc_errors"])
    listed = len(re.findall(r"^\s*violation type:", read(reports / "5_route_drc.rpt"), re.MULTILINE))
    if listed != violations:
        raise SystemExit(f"the route report lists {listed} violations and its metrics {violations}")

    final = read(reports / "6_finish.rpt")
    setup = number(r"worst slack max (\S+)", section(final, "report_worst_slack"), "worst setup slack")
    hold = number(r"(\S+)\s+slack \((?:MET|VIOLATED)\)", section(final, "report_checks -path_delay min"),
                  "worst hold slack")

    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:g}")
    print(f"hold_slack_ns = {hold:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
