#!/usr/bin/env python3
# ============================================================================
# wake_post.py   wake cases from the power-down steady state
# ============================================================================
import os
from concurrent.futures import ThreadPoolExecutor
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from lepfold import measure  # noqa: E402
import cosim  # noqa: E402

PERIOD = 5e-9
CODE_4 = -0.4 + 4.5 * measure.LSB
CODE_59 = -0.4 + 59.5 * measure.LSB
LINES = ["vbs", "vbpt", "vbns", "vcn", "vcp", "vbnh", "vbp", "ibias", "vsp", "vsn", "vrp", "vrn", "t4", "t12"]
TAPS = ["vrp", "vrn", "t4", "t12"]

# Rising clock edges cross half the supply at 2.55 ns + k 5 ns. PD falls
# 150 ps before or after one, and each case runs 75 or 80 ns past it, which
# leaves several codes after the slowest corner's wake-up. The last three
# codes must agree, and the last is taken as settled. The last case powers
# down again for 40 ns and wakes a second time.
BEFORE = 7.4e-9
AFTER = 7.7e-9
AWAKE = {BEFORE: 75e-9, AFTER: 80e-9}
SHORT_POWER_DOWN = 40e-9
SETTLED_CODES = 3
CASES = [
    ("lo_before", CODE_4, [BEFORE]),
    ("lo_after", CODE_4, [AFTER]),
    ("hi_before", CODE_59, [BEFORE]),
    ("hi_after", CODE_59, [AFTER, AFTER + AWAKE[AFTER] + SHORT_POWER_DOWN]),
]

# ----------------------------------------------------------------------------
# Case decks
# ----------------------------------------------------------------------------

def wake_params(vin, falls):
    rise1, fall2 = (falls[0] + AWAKE[falls[0]], falls[1]) if len(falls) > 1 else (1e-6, 1.1e-6)
    params = {"vin": vin, "fall1": falls[0], "rise1": rise1, "fall2": fall2}
    return params, falls[-1] + AWAKE[falls[0]]


def simulate(folder, case, params, stop):
    replacements = {
        "$CASE": " ".join(f"{name}={value:.6g}" for name, value in params.items()),
        "$STOP": f"{stop:.4e}",
    }
    text = cosim.corner_deck(ROOT / "benches" / "wake.sp", replacements, case)
    return cosim.simulate(folder / case, text, "wake_post")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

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


def wake_figures(place, case, vin, falls, vdd):
    grid, codes, valid = codes_on_grid(place / "wake_codes.txt", vdd)
    time, lines = load(place / "wake_lines.txt", len(LINES))
    figures = {}
    ends = [fall + AWAKE[falls[0]] for fall in falls]
    for number, (fall, end) in enumerate(zip(falls, ends)):
        name = case if number == 0 else f"{case}_again"
        span = (grid > fall - PERIOD) & (grid <= end + 1e-12)
        last = codes[span][-SETTLED_CODES:]
        if np.any(last != last[-1]):
            raise SystemExit(f"wake_post: case {name} has not settled, last codes {list(last)}")
        settled = int(last[-1])
        expected = round((vin + 0.4) / measure.LSB - 0.5)
        if abs(settled - expected) > 1:
            raise SystemExit(f"wake_post: case {name} settles at code {settled}, not near {expected}")
        wake = measure.wake_ns(grid[span], codes[span], valid[span], fall, settled)
        figures[name] = wake
        print(f"wake_ns_{name} = {wake:.2f}")
        print(f"last_code_{name} = {settled}")

        # Lines ripple with the clock, so they are read at one phase of it,
        # on the same grid as the codes.
        at_phase = {line: np.interp(grid[span], time, trace) for line, trace in zip(LINES, lines.T)}
        for line, trace in at_phase.items():
            try:
                print(f"settle_ns_{line}_{name} = {measure.settling_ns(grid[span], trace, fall, 1e-3):.2f}")
            except ValueError as error:
                if "never settles" not in str(error):
                    raise
                print(f"settle_{line}_{name}: not within 1 mV before the case ends")

        # tap error when VALID first rises, against the taps' values at the end
        rise = np.argmax(valid[span])
        for line in TAPS:
            print(f"tap_error_mv_{line}_{name} = {(at_phase[line][rise] - at_phase[line][-1]) * 1e3:.3f}")
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    figures = {}

    # The cases are independent processes, so they run side by side.
    with ThreadPoolExecutor(len(CASES)) as pool:
        places = list(pool.map(lambda item: simulate(folder, item[0], *wake_params(item[1], item[2])), CASES))
    for (case, vin, falls), place in zip(CASES, places):
        figures.update(wake_figures(place, case, vin, falls, vdd))
    name, worst = measure.worst_case(figures)
    print(f"wake_worst_case = {list(figures).index(name)}")
    print(f"wake_ns = {worst:.2f}")


if __name__ == "__main__":
    main()
