#!/usr/bin/env python3
# =============================================================================
# encoder_flow.py : encoder through the stock ORFS flow
# =============================================================================

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "lepfold_encoder"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
THREADS = 2


class ReportError(Exception):
    pass


# -----------------------------------------------------------------------------
# Report parsing
# -----------------------------------------------------------------------------

def route_violations(text):
    """Violations left by detailed routing, from the flow's metrics of 5_2_route."""
    try:
        metrics = json.loads(text)
        value = metrics["detailedroute__route__drc_errors"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ReportError(f"no detailedroute__route__drc_errors in the route metrics ({error})")
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise ReportError(f"route violations read as {value!r}")
    return value


def corner_slacks(text):
    """Slack of each corner and check from 6_finish_corners.rpt."""
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s+(setup|hold)\s+(\S+)\s*", line)
        if not match:
            raise ReportError(f"line {number} of the corner report is not 'CORNER CHECK SLACK': {line!r}")
        corner, check, value = match.groups()
        try:
            slack = float(value)
        except ValueError:
            raise ReportError(f"slack {value!r} of {corner} {check} is not a number")

        # OpenSTA gives 1e30 where no path is constrained.
        if not math.isfinite(slack) or abs(slack) >= 1e6:
            raise ReportError(f"{corner} {check} has no constrained path (slack {value})")
        if (corner, check) in slacks:
            raise ReportError(f"{corner} {check} is reported twice")
        slacks[corner, check] = slack
    return slacks


def worst_slack(slacks, check, corners=CORNERS):
    missing = [corner for corner in corners if (corner, check) not in slacks]
    if missing:
        raise ReportError(f"no {check} slack for corner {', '.join(missing)}")
    return min(slacks[corner, check] for corner in corners)


def figures(reports, logs):
    """The three figures of the bench from one run's report and log folders."""
    try:
        violations = route_violations((logs / "5_2_route.json").read_text())
        slacks = corner_slacks((reports / "6_finish_corners.rpt").read_text())
    except OSError as error:
        raise ReportError(f"report missing: {error}")
    return {
        "route_violations": violations,
        "setup_slack_ns":   worst_slack(slacks, "setup"),
        "hold_slack_ns":    worst_slack(slacks, "hold"),
    }


# -----------------------------------------------------------------------------
# Flow run
# -----------------------------------------------------------------------------

def run_flow(folder):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        sys.exit(f"encoder_flow: FLOW_HOME ({flow_home!r}) holds no ORFS Makefile")

    # A run always starts from synthesis, because make would keep the results
    # of an earlier run that predate a change of the configuration.
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)

    command = [
        "make", "-C", flow_home,
        f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={work}",
        f"LEPFOLD_ROOT={ROOT}",
        f"NUM_CORES={THREADS}",
        "finish",
    ]

    start = time.monotonic()
    with open(folder / "flow.log", "w") as log:
        log.write(" ".join(command) + "\n")
        log.flush()
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    minutes = (time.monotonic() - start) / 60
    sys.stderr.write(f"encoder_flow: flow took {minutes:.1f} min\n")

    if result.returncode != 0:
        tail = (folder / "flow.log").read_text().splitlines()[-30:]
        sys.stderr.write("\n".join(tail) + "\n")
        sys.exit(f"encoder_flow: the flow exited with {result.returncode}, log in {folder / 'flow.log'}")

    variant = Path(PLATFORM) / DESIGN / "base"
    return work / "reports" / variant, work / "logs" / variant


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    reports, logs = run_flow(folder)
    try:
        values = figures(reports, logs)
    except ReportError as error:
        sys.exit(f"encoder_flow: {error}")

    for name, value in values.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
