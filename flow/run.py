#!/usr/bin/env python3
"""wake_seq through the stock ORFS flow on ihp-sg13g2, printing its slack, derate and router figures."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
STAGE = Path("ihp-sg13g2") / "wake_seq" / "base"


class FlowError(Exception):
    pass


def read_metric(path, key):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    metrics = json.loads(path.read_text())
    value = metrics.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise FlowError(f"{path.name} has no number for {key} (found {value!r})")
    return float(value)


def applied_derate(report_log):
    """Derate in percent from the SDC that the final report read, the smaller of early and late."""
    if not report_log.is_file():
        raise FlowError(f"missing {report_log}")
    sdc_files = re.findall(r"^read_sdc (\S+)$", report_log.read_text(), re.M)
    if len(sdc_files) != 1:
        raise FlowError(f"{report_log.name} reads {len(sdc_files)} SDC files, expected one")
    sdc = Path(sdc_files[0])
    if not sdc.is_file():
        raise FlowError(f"missing {sdc}")

    factors = {}
    for line in sdc.read_text().splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        match = re.fullmatch(r"set_timing_derate -(early|late) ([0-9.]+)", line.strip())
        if not match:
            raise FlowError(f"unparsed derate in {sdc.name}: {line.strip()}")
        factors[match.group(1)] = float(match.group(2))
    if set(factors) != {"early", "late"}:
        raise FlowError(f"{sdc.name} derates {sorted(factors) or 'nothing'}, expected early and late")
    return round(100 * min(1 - factors["early"], factors["late"] - 1), 2)


def route_violations(route_json, drc_report):
    count = read_metric(route_json, "detailedroute__route__drc_errors")
    if not drc_report.is_file():
        raise FlowError(f"missing {drc_report}")
    listed = sum(1 for line in drc_report.read_text().splitlines()
                 if line.strip().startswith("violation type:"))
    if listed != count:
        raise FlowError(f"router metric says {count:g} violations, {drc_report.name} lists {listed}")
    return int(count)


def check_clock_gate(netlist, report_log):
    if not netlist.is_file():
        raise FlowError(f"missing {netlist}")
    if not re.search(r"^\s*sg13g2_lgcp_1 clock_gate\b", netlist.read_text(), re.M):
        raise FlowError(f"{netlist.name} has no sg13g2_lgcp_1 clock_gate")
    corners = re.findall(r"^read_liberty -corner (\w+) ", report_log.read_text(), re.M)
    if sorted(set(corners)) != ["fast", "slow"]:
        raise FlowError(f"final timing read corners {sorted(set(corners))}, expected slow and fast")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at ORFS's flow folder")

    # Fresh run folder
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    log = WORK / "flow.log"

    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={WORK}", "finish"]
    with log.open("w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-40:]
        raise FlowError("flow failed (exit %d), last lines of %s:\n%s"
                        % (result.returncode, log, "\n".join(tail)))

    # Figures
    logs = WORK / "logs" / STAGE
    reports = WORK / "reports" / STAGE
    results = WORK / "results" / STAGE
    report_json = logs / "6_report.json"
    report_log = logs / "6_report.log"

    check_clock_gate(results / "6_final.v", report_log)
    figures = {
        "setup_slack_ns": read_metric(report_json, "finish__timing__setup__ws"),
        "hold_slack_ns": read_metric(report_json, "finish__timing__hold__ws"),
        "derate_pct": applied_derate(report_log),
        "route_violations": route_violations(logs / "5_2_route.json",
                                             reports / "5_route_drc.rpt"),
    }
    for name, value in figures.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
