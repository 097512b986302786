#!/usr/bin/env python3
# ==============================================================================
# controller_flow.py: controller through ORFS, slack and routing figures
# ==============================================================================

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_SCRIPT = ROOT / "flow" / "run.sh"
DESIGN = "telcyc_ctrl"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
TIMEOUT_S = 3600

# the stock report prints two decimals
STOCK_ROUNDING_NS = 0.006


class ReportError(ValueError):
    """A flow report that is missing or can't be read."""


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

def read_corner_paths(text):
    """{(corner, check): (slack_ns, startpoint, endpoint)} from 6_corner_slack.rpt, every
    corner and check once."""
    slacks = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 5 or words[0] not in CORNERS or words[1] not in CHECKS:
            raise ReportError(f"slack report line {number} is not 'corner check slack start end': {line!r}")
        corner, check, value, start, end = words
        try:
            slack = float(value)
        except ValueError:
            raise ReportError(f"slack report line {number}: {value!r} is not a number") from None
        if not math.isfinite(slack):
            raise ReportError(f"slack report line {number}: {value!r} is not a finite slack")
        if (corner, check) in slacks:
            raise ReportError(f"slack report gives {corner} {check} twice")
        slacks[(corner, check)] = (slack, start, end)

    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise ReportError(f"slack report has no {', '.join(missing)}")
    return slacks


def read_corner_slack(text):
    """{(corner, check): slack_ns} from 6_corner_slack.rpt."""
    return {key: row[0] for key, row in read_corner_paths(text).items()}


def worst_slack(slacks, check):
    return min(slacks[(corner, check)] for corner in CORNERS)


def read_stock_setup(text):
    """The 'worst slack max' of the flow's own final report (6_finish.rpt)."""
    found = re.findall(r"(?m)^worst slack max (\S+)\s*$", text)
    if len(found) != 1:
        raise ReportError(f"final report holds {len(found)} 'worst slack max' lines, expected one")
    try:
        slack = float(found[0])
    except ValueError:
        raise ReportError(f"final report: worst slack {found[0]!r} is not a number") from None
    if not math.isfinite(slack):
        raise ReportError(f"final report: worst slack {found[0]!r} is not finite")
    return slack


DRC_LINES = (re.compile(r"violation type: .+"),
             re.compile(r"srcs:.*"),
             re.compile(r"bbox = \( \S+, \S+ \) - \( \S+, \S+ \) on Layer \S+"))


def read_drc_report(text):
    """Number of violations in the detailed router's report (5_route_drc.rpt)."""
    count = 0
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped:
            continue
        if not any(pattern.fullmatch(stripped) for pattern in DRC_LINES):
            raise ReportError(f"DRC report line {number} is not a violation entry: {line!r}")
        count += stripped.startswith("violation type:")
    return count


def read_route_log(text):
    """The router's last count of violations in its log (5_2_route.log)."""
    found = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not found:
        raise ReportError("route log has no 'Number of violations' line")
    return int(found[-1])


def read_flow(workdir):
    """setup_slack_ns, hold_slack_ns and drc_violations of a finished run in workdir."""
    workdir = Path(workdir)
    reports = workdir / "reports" / PLATFORM / DESIGN / "base"
    logs = workdir / "logs" / PLATFORM / DESIGN / "base"
    paths = {
        "slack": reports / "6_corner_slack.rpt",
        "final": reports / "6_finish.rpt",
        "drc": reports / "5_route_drc.rpt",
        "route": logs / "5_2_route.log",
    }
    for path in paths.values():
        if not path.is_file():
            raise ReportError(f"the flow wrote no {path}")

    rows = read_corner_paths(paths["slack"].read_text())
    slacks = {key: row[0] for key, row in rows.items()}
    setup = worst_slack(slacks, "setup")
    hold = worst_slack(slacks, "hold")

    # the own report and the flow's must name the same worst setup slack
    stock = read_stock_setup(paths["final"].read_text())
    if abs(stock - setup) > STOCK_ROUNDING_NS:
        raise ReportError(f"worst setup slack {setup} ns disagrees with the final report's {stock} ns")

    violations = read_drc_report(paths["drc"].read_text())
    logged = read_route_log(paths["route"].read_text())
    if violations != logged:
        raise ReportError(f"the DRC report lists {violations} violations and the route log {logged}")
    return setup, hold, violations, rows


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run_flow(workdir):
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    log_path = Path(workdir) / "flow.log"
    Path(workdir).mkdir(parents=True, exist_ok=True)
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(["bash", str(FLOW_SCRIPT), str(workdir)], stdout=log,
                                    stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise ReportError(f"the flow ran past {TIMEOUT_S} s; see {log_path}") from None
    ended = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        raise ReportError(f"the flow exited with {result.returncode}; see {log_path}")
    return ((ended.ru_utime + ended.ru_stime) - (started.ru_utime + started.ru_stime)) / 60


def main(argv):
    parser = argparse.ArgumentParser(description="Controller through the stock ORFS flow.")
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "build/flow"))
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of an earlier run in workdir")
    options = parser.parse_args(argv)
    workdir = Path(options.workdir).resolve()

    try:
        cpu = None if options.reports_only else run_flow(workdir)
        setup, hold, violations, rows = read_flow(workdir)
    except ReportError as error:
        print(f"controller_flow failed: {error}", file=sys.stderr)
        return 1

    for (corner, check), (slack, start, end) in sorted(rows.items()):
        print(f"{corner} {check} slack {slack:.4f} ns, from {start} to {end}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"drc_violations = {violations}")
    if cpu is not None:
        print(f"cpu_min = {cpu:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
