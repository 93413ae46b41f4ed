#!/usr/bin/env python3
# ============================================================================
# bench_times.py   run time of every bench run of a sign-off folder
# ============================================================================
# Each ngspice run is single-threaded, so the time from its command file to
# the last write of its log is taken as its CPU time. A command bench's log
# spans all its runs, which may overlap, so its time is wall time. Runs of
# planted faults lie in other folders and are not counted here.
import sys
from pathlib import Path


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: bench_times.py build/signoff/NAME/report.json")
    report = Path(sys.argv[1])
    if not report.is_file():
        raise SystemExit(f"bench_times: {report} is missing")
    spec = report.parent / "spec"
    runs = sorted([*spec.glob("*/*/run.log.cmd"), *spec.glob("*/*/command.log.cmd")])
    if not runs:
        raise SystemExit(f"bench_times: no bench runs under {spec}")

    print(f"{'bench':<12} {'run':<16} {'seconds':>8}")
    total = 0.0
    for command in runs:
        log = command.with_suffix("")
        if not log.is_file():
            raise SystemExit(f"bench_times: {log} is missing")
        seconds = log.stat().st_mtime - command.stat().st_mtime
        total += seconds
        print(f"{command.parent.parent.name:<12} {command.parent.name:<16} {seconds:8.0f}")
    print(f"{'total':<29} {total:8.0f}")


if __name__ == "__main__":
    main()
