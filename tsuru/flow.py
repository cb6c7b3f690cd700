# -----------------------------------------------------------------------------
# flow.py: stock OpenROAD flow run of cds_sequencer
# -----------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from tsuru.cpu import print_own_cpu
from tsuru.waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "ihp-sg13g2/cds_sequencer/base"
STDCELL_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

SLACK_LINE = re.compile(r"worst slack (max|min) (\S+)")
DRC_LINE = re.compile(r"(violation type:|srcs:|bbox\s*=)")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    return path.read_text()


# -----------------------------------------------------------------------------
# Report parsers
# -----------------------------------------------------------------------------

def worst_slack(text, check):
    """Worst slack (ns) of `check` ("max" or "min") in a report_worst_slack report."""
    found = []
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = SLACK_LINE.fullmatch(line)
        if not match:
            raise MeasureError(f"unparsed slack line: {line[:60]!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"slack is not a number: {line[:60]!r}")
        if not math.isfinite(value):
            raise MeasureError(f"no constrained path: {line[:60]!r}")
        if match.group(1) == check:
            found.append(value)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} worst {check} slack lines, expected one")
    return found[0]


def route_violations(drc_text, route_log):
    """Violations of the final detailed route.

    The final DRC report is empty when the route is clean, so its count
    must agree with the router's last count in its log.
    """
    listed = 0
    for line in drc_text.splitlines():
        line = line.strip()
        if not line:
            continue
        if not DRC_LINE.match(line):
            raise MeasureError(f"unparsed DRC report line: {line[:60]!r}")
        if line.startswith("violation type:"):
            listed += 1
    counts = ROUTE_COUNT.findall(route_log)
    if not counts:
        raise MeasureError("route log holds no violation count")
    if int(counts[-1]) != listed:
        raise MeasureError(f"router counts {counts[-1]} violations, its report lists {listed}")
    return listed


def antenna_violations(log):
    """Nets that break the antenna rule, from the last check_antennas."""
    counts = ANTENNA_COUNT.findall(log)
    if not counts:
        raise MeasureError("no antenna check in the log")
    return int(counts[-1])


# -----------------------------------------------------------------------------
# Flow run
# -----------------------------------------------------------------------------

def run_logged(command, log_path, env=None):
    with open(log_path, "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env).returncode
    if status:
        raise MeasureError(f"{command[0]} exited {status}, see {log_path}")


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise MeasureError("FLOW_HOME is not set")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    run_logged(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}",
                f"WORK_HOME={work}", "NUM_CORES=1"], work / "make.log")


def time_corners(work):
    """Worst slacks at each corner, one OpenROAD session a corner."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MeasureError("PDK_ROOT is not set")
    for corner, liberty in CORNER_LIBS.items():
        env = dict(os.environ,
                   FLOW_RESULTS=str(work / "results" / DESIGN),
                   FLOW_LIBERTY=str(Path(pdk_root) / STDCELL_LIB / liberty),
                   FLOW_SDC=str(FLOW / "constraint.sdc"),
                   FLOW_REPORT=str(work / f"figures_{corner}.rpt"))
        run_logged(["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW / "figures.tcl")],
                   work / f"figures_{corner}.log", env=env)


def figures(work):
    """Each figure from its report, or the error that stopped it."""
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN

    def worst_of_corners(check):
        slacks = {corner: worst_slack(read_report(work / f"figures_{corner}.rpt"), check)
                  for corner in CORNER_LIBS}
        for corner, slack in slacks.items():
            print(f"* {check} slack at the {corner} corner: {slack:.4f} ns")
        return min(slacks.values())

    def setup():
        return worst_of_corners("max")

    def hold():
        return worst_of_corners("min")

    def violations():
        route = route_violations(read_report(reports / "5_route_drc.rpt"),
                                 read_report(logs / "5_2_route.log"))
        return route + antenna_violations(read_report(work / "figures_slow.log"))

    results = {}
    for name, measure in (("setup_slack_ns", setup), ("hold_slack_ns", hold),
                          ("violations", violations)):
        try:
            results[name] = measure()
        except MeasureError as error:
            results[name] = error
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="cds_sequencer through the stock OpenROAD flow")
    default = Path(os.environ["SIGNOFF_DIR"]) / "orfs" if "SIGNOFF_DIR" in os.environ \
        else ROOT / "build" / "flow"
    parser.add_argument("--work", type=Path, default=default, help="flow's WORK_HOME")
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of an earlier run")
    args = parser.parse_args(argv)
    work = args.work.resolve()

    try:
        if not args.reports_only:
            run_flow(work)
            time_corners(work)
    except (MeasureError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    status = 0
    for name, value in figures(work).items():
        if isinstance(value, MeasureError):
            print(f"flow: {name}: {value}", file=sys.stderr)
            status = 1
        elif isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")
    return status


if __name__ == "__main__":
    status = main()
    print_own_cpu()
    sys.exit(status)
