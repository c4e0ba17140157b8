"""flow command bench: slack and routing violations of the routed test_ctrl from flow/run.sh."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from ravagc.post import report
from ravagc.waves import MeasureError

FLOW = Path("build/flow")
STAGES = "ihp-sg13g2/test_ctrl/base"
CORNERS = ("slow", "fast")
CHECKS = ("max", "min")

HEADING = re.compile(r"^corner (\w+) check (\w+)$")
GROUP = re.compile(r"^tester\s+(\S+)$")
ROUTE_COUNT = re.compile(r"Number of violations = (\d+)\.")


def parse_timing(text):
    """Worst slack (ns) for each corner and check, as flow/timing.tcl prints them."""
    slacks = {}
    heading = None
    for line in text.splitlines():
        line = line.strip()
        if "unconstrained" in line.lower():
            raise MeasureError(f"unconstrained endpoint: {line}")
        match = HEADING.match(line)
        if match:
            heading = match.groups()
            if heading in slacks:
                raise MeasureError(f"corner {heading[0]} check {heading[1]} is reported twice")
            slacks[heading] = None
            continue
        match = GROUP.match(line)
        if match and heading is not None:
            if slacks[heading] is not None:
                raise MeasureError(f"two slacks under corner {heading[0]} check {heading[1]}")
            try:
                value = float(match.group(1))
            except ValueError:
                raise MeasureError(f"slack {match.group(1)!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"slack {match.group(1)!r}: no path is timed")
            slacks[heading] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if slacks.get((corner, check)) is None]
    if missing:
        raise MeasureError(f"no slack for {', '.join(missing)}")
    return {corner: {check: slacks[(corner, check)] for check in CHECKS} for corner in CORNERS}


def worst(slacks):
    """Worst of setup and hold at each corner."""
    return {corner: min(slacks[corner].values()) for corner in CORNERS}


def parse_violations(drc_report, route_log):
    """Routing DRC violations: the entries of the router's report, checked against its log."""
    entries = sum(1 for line in drc_report.splitlines() if line.startswith("violation type:"))
    counts = ROUTE_COUNT.findall(route_log)
    if not counts:
        raise MeasureError("the detailed route log gives no violation count")
    final = int(counts[-1])
    if final != entries:
        raise MeasureError(f"the route log counts {final} violations, its report lists {entries}")
    return entries


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None


def measure():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise MeasureError("SIGNOFF_DIR is not set: run under a signoff command bench") from None
    root = Path.cwd()
    results = root / FLOW / "results" / STAGES
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (results / name).is_file():
            raise MeasureError(f"{results / name} is missing: run make flow")

    log = folder / "timing.log"
    environment = dict(os.environ, FLOW_RESULTS=str(results))
    environment.setdefault("FLOW_HOME", "/opt/orfs/flow")
    with open(log, "w") as stream:
        try:
            result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash",
                                     str(root / "flow" / "timing.tcl")], cwd=folder, env=environment,
                                    stdout=stream, stderr=subprocess.STDOUT, timeout=600)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise MeasureError(f"openroad: {error}") from None
    text = read(log)
    if result.returncode != 0 or "[ERROR" in text:
        raise MeasureError(f"openroad exit status {result.returncode}, see {log}")
    slacks = parse_timing(text)
    worst_slack = worst(slacks)

    violations = parse_violations(read(root / FLOW / "reports" / STAGES / "5_route_drc.rpt"),
                                  read(root / FLOW / "logs" / STAGES / "5_2_route.log"))
    return {"slack_slow_ns": worst_slack["slow"], "slack_fast_ns": worst_slack["fast"],
            "violations": violations,
            "setup_slow_ns": slacks["slow"]["max"], "hold_slow_ns": slacks["slow"]["min"],
            "setup_fast_ns": slacks["fast"]["max"], "hold_fast_ns": slacks["fast"]["min"]}


if __name__ == "__main__":
    sys.exit(report(measure))
