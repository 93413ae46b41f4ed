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
PD_FALL = 12.4e-9
LINES = ["vbs", "vbpt", "vbns", "vcn", "vcp", "vsp", "vrp", "vrn", "t4", "t12"]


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
    return grid, sampled[:, :6] @ (1 << np.arange(6)), sampled[:, 6]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])

    worst = 0.0
    for side in ("lo", "hi"):
        grid, codes, valid = codes_on_grid(folder / f"wake_{side}.txt", vdd)
        settled = int(codes[-1])
        wake = measure.wake_ns(grid, codes, valid, PD_FALL, settled)
        print(f"wake_{side}_ns = {wake:.2f}")
        print(f"settled_code_{side} = {settled}")
        worst = max(worst, wake)

    time, lines = load(folder / "wake_lines.txt", len(LINES))
    for name, trace in zip(LINES, lines.T):
        print(f"settle_{name}_ns = {measure.settling_ns(time, trace, PD_FALL, 1e-3):.2f}")

    # tap error when VALID first rises, against the taps' final values
    grid, _, valid = codes_on_grid(folder / "wake_lo.txt", vdd)
    rise = grid[np.argmax(valid)]
    for name in ("vrp", "vrn", "t4", "t12"):
        trace = lines[:, LINES.index(name)]
        error = np.interp(rise, time, trace) - trace[-1]
        print(f"tap_error_{name}_mv = {error * 1e3:.3f}")
    print(f"wake_ns = {worst:.2f}")


if __name__ == "__main__":
    main()
