#!/usr/bin/env python3
# ============================================================================
# wake_post.py   wake time, bias-line settling and tap error
# ============================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lepfold import measure  # noqa: E402

PERIOD = 5e-9
# PD falls, and the end of each awake stretch
WAKES = [("lo", 42.4e-9, 132.4e-9), ("hi", 172.4e-9, 262.5e-9)]
LINES = ["vbs", "vbpt", "vbns", "vcn", "vcp", "vbn", "vsp", "vrp", "vrn", "t4", "t12"]
TAPS = ["vrp", "vrn", "t4", "t12"]


def load(path, columns):
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 2 * columns:
        raise SystemExit(f"wake_post: {path} has {table.shape[1]} columns, expected {2 * columns}")
    return table[:, 0], table[:, 1::2]


def codes_on_grid(path, vdd):
    """Codes and VALID half a cycle after each rising clock edge."""
    time, levels = load(path, 7)
    grid = np.arange(PERIOD, time[-1], PERIOD)
    sampled = np.array([np.interp(grid, time, levels[:, bit]) for bit in range(7)]).T > vdd / 2
    return grid, sampled[:, :6] @ (1 << np.arange(6)), sampled[:, 6].astype(float)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    grid, codes, valid = codes_on_grid(folder / "wake_codes.txt", vdd)
    time, lines = load(folder / "wake_lines.txt", len(LINES))

    worst = 0.0
    for side, fall, end in WAKES:
        span = (grid > fall - PERIOD) & (grid < end)
        settled = int(codes[span][-1])
        wake = measure.wake_ns(grid[span], codes[span], valid[span], fall, settled)
        print(f"wake_{side}_ns = {wake:.2f}")
        print(f"settled_code_{side} = {settled}")
        worst = max(worst, wake)

        # Lines ripple with the clock, so they are read at one phase of it,
        # on the same grid as the codes.
        at_phase = {name: np.interp(grid[span], time, trace) for name, trace in zip(LINES, lines.T)}
        for name, trace in at_phase.items():
            try:
                print(f"settle_{name}_{side}_ns = {measure.settling_ns(grid[span], trace, fall, 1e-3):.2f}")
            except ValueError as error:
                if "never settles" not in str(error):
                    raise
                print(f"settle_{name}_{side}: not within 1 mV before the stretch ends")

        # tap error when VALID first rises, against the taps' values at the end
        rise = np.argmax(valid[span])
        for name in TAPS:
            error = at_phase[name][rise] - at_phase[name][-1]
            print(f"tap_error_{name}_{side}_mv = {error * 1e3:.3f}")

    print(f"wake_ns = {worst:.2f}")


if __name__ == "__main__":
    main()
