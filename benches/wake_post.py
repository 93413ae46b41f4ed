#!/usr/bin/env python3
# ============================================================================
# wake_post.py   wake cases from the power-down steady state
# ============================================================================
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from lepfold import measure  # noqa: E402
import cosim  # noqa: E402
from staircase_post import process_limit  # noqa: E402

PERIOD = 5e-9
CLOCK_EDGE = 2.55e-9
LINES = ["vbs", "vbpt", "vbns", "vcn", "vcp", "vbnh", "vbp", "ibias", "vsp", "vsn", "vrp", "vrn", "t4", "t12"]
TAPS = ["vrp", "vrn", "t4", "t12"]

# Rising clock edges cross half the supply at CLOCK_EDGE + k PERIOD, and the
# codes are read 2.45 ns after each. A case runs a whole number of cycles
# past PD's fall, to the code read 14 cycles after the first rising edge
# that follows it, which leaves several codes after the slowest corner's
# wake-up. The last three codes must agree, and the last is taken as settled.
LAST_READ = 14 * PERIOD + 2.45e-9
SETTLED_CODES = 3

# A line counts as settled within 1 mV of its last value. One LSB is 10.4 mV
# at the folder gates, so a tap inside the band moves a threshold by about a
# tenth of an LSB, and every bias line is held to the same band.
LINE_BAND = 1e-3


def code_centre(code):
    return measure.LOW_END + (code + 0.5) * measure.LSB


@dataclass(frozen=True)
class Case:
    """One wake case: PD falls at fall with a DC input of vin volts, and a
    case with a power_down wakes again after that much power-down. A wake
    counts only if the settled code lies within code_error LSB of the ideal
    code, so a converter that settles anywhere gives no figure."""
    name: str
    vin: float
    fall: float
    power_down: float = 0.0
    code_error: int = 1

    def __post_init__(self):
        cycles = self.power_down / PERIOD
        if self.power_down < 0 or abs(cycles - round(cycles)) > 1e-6:
            raise ValueError(f"case {self.name}: the power-down must be a whole number of cycles")

    @property
    def awake(self):
        first_edge = CLOCK_EDGE + math.ceil((self.fall - CLOCK_EDGE) / PERIOD - 1e-9) * PERIOD
        return math.ceil((first_edge + LAST_READ - self.fall) / PERIOD - 1e-9) * PERIOD

    @property
    def falls(self):
        if not self.power_down:
            return [self.fall]
        return [self.fall, self.fall + self.awake + self.power_down]

    def params(self):
        """Deck parameters and stop time. A case with one wake raises PD after its stop."""
        if self.power_down:
            rise1, fall2 = self.fall + self.awake, self.falls[1]
        else:
            rise1, fall2 = 1e-6, 1.1e-6
        return {"vin": self.vin, "fall1": self.fall, "rise1": rise1, "fall2": fall2}, self.falls[-1] + self.awake


# PD falls 150 ps before or after the rising edge at 7.55 ns, and at the
# worst phase of the PD-phase sweep at slow, 1.875 ns after that edge at
# code 59. Each case is one line, and the PD time may lie anywhere in a cycle.
BEFORE = 7.4e-9
AFTER = 7.7e-9
WORST_PHASE = 7.55e-9 + 1.875e-9
CASES = [
    Case("lo_before", code_centre(4), BEFORE),
    Case("lo_after", code_centre(4), AFTER),
    Case("hi_before", code_centre(59), BEFORE),
    Case("hi_after", code_centre(59), AFTER, 40e-9),
    Case("hi_phase", code_centre(59), WORST_PHASE),
]

# The end codes of the crossed corner slow_hot: the centres of codes 3 and 4
# with PD 2.1 ns after a rising edge, where the late settling of the bias
# lines moved their codes most, and code 4 with PD 0.35 ns after the edge,
# the latest of five phases over a cycle on the present cells. Their settled
# codes lie 2 LSB low there, the end-code error of the crossed row
# function_ends, so they count as settled within 2 LSB of the ideal code.
ENDS_EDGE = CLOCK_EDGE + PERIOD
CASE_SETS = {
    "full": CASES,
    "ends": [Case("code3_phase", code_centre(3), ENDS_EDGE + 2.1e-9, code_error=2),
             Case("code4_phase", code_centre(4), ENDS_EDGE + 2.1e-9, code_error=2),
             Case("code4_early", code_centre(4), ENDS_EDGE + 0.35e-9, code_error=2)],
}


def cases_of(name):
    if name not in CASE_SETS:
        raise SystemExit(f"wake_post: no case set {name!r}, only {', '.join(CASE_SETS)}")
    return CASE_SETS[name]


class NoWake(Exception):
    """A wake that gives no figure, with the reason."""


# ----------------------------------------------------------------------------
# Case decks
# ----------------------------------------------------------------------------

def simulate(folder, case):
    params, stop = case.params()
    replacements = {
        "$CASE": " ".join(f"{name}={value:.6g}" for name, value in params.items()),
        "$STOP": f"{stop:.4e}",
    }
    text = cosim.corner_deck(ROOT / "benches" / "wake.sp", replacements, case.name)
    return cosim.simulate(folder / case.name, text, "wake_post")


def run_cases(folder, cases, processes):
    """Runs the cases side by side; each result is a folder or the SystemExit of a failed run."""
    def run(case):
        try:
            return simulate(folder, case)
        except SystemExit as failure:
            return failure

    with ThreadPoolExecutor(processes) as pool:
        return list(pool.map(run, cases))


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


def wake_names(case):
    return [case.name] + [f"{case.name}_again"] * (len(case.falls) - 1)


def wake_time(grid, codes, valid, vin, fall, end, code_error=1):
    """Wake time in ns and settled code of one wake, or NoWake with the reason."""
    span = (grid > fall - PERIOD) & (grid <= end + 1e-12)
    if not np.any(valid[span] == 1):
        raise NoWake("VALID never rises")
    last = codes[span][-SETTLED_CODES:]
    if last.size < SETTLED_CODES or np.any(last != last[-1]):
        raise NoWake(f"not settled, last codes {list(last)}")
    settled = int(last[-1])
    expected = measure.ideal_code(vin)
    if abs(settled - expected) > code_error:
        raise NoWake(f"settles at code {settled}, not near {expected}")
    try:
        return measure.wake_ns(grid[span], codes[span], valid[span], fall, settled), settled
    except ValueError as error:
        raise NoWake(str(error)) from None


def case_wakes(place, case, vdd):
    """Wake time or NoWake of each wake of a case, by name, and the code grid."""
    grid, codes, valid = codes_on_grid(place / "wake_codes.txt", vdd)
    wakes = {}
    for name, fall in zip(wake_names(case), case.falls):
        try:
            wakes[name] = wake_time(grid, codes, valid, case.vin, fall, fall + case.awake, case.code_error)
        except NoWake as reason:
            wakes[name] = reason
    return wakes, (grid, valid)


def line_figures(place, case, grid, valid):
    """Settling time of every line and tap error at VALID's rise, for each wake."""
    time, lines = load(place / "wake_lines.txt", len(LINES))
    figures = {}
    for name, fall in zip(wake_names(case), case.falls):
        span = (grid > fall - PERIOD) & (grid <= fall + case.awake + 1e-12)

        # Lines ripple with the clock, so they are read at one phase of it,
        # on the same grid as the codes.
        at_phase = {line: np.interp(grid[span], time, trace) for line, trace in zip(LINES, lines.T)}
        for line, trace in at_phase.items():
            figures[f"line_settle_ns_{line}_{name}"] = measure.last_outside_ns(grid[span], trace, fall, LINE_BAND)

        # tap error when VALID first rises, against the taps' values at the end
        if np.any(valid[span] == 1):
            rise = np.argmax(valid[span])
            for line in TAPS:
                figures[f"tap_error_mv_{line}_{name}"] = (at_phase[line][rise] - at_phase[line][-1]) * 1e3
    return figures


def main(argv=()):
    """Runs the case set named by the first argument, the full set without one."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])

    cases = cases_of(argv[0] if argv else "full")

    places = run_cases(folder, cases, process_limit(len(cases)))
    for place in places:
        if isinstance(place, SystemExit):
            raise place

    figures = {}
    for case, place in zip(cases, places):
        wakes, (grid, valid) = case_wakes(place, case, vdd)
        for name, result in wakes.items():
            if isinstance(result, NoWake):
                raise SystemExit(f"wake_post: case {name} gives no wake time: {result}")
            figures[name] = result[0]
            print(f"wake_ns_{name} = {result[0]:.2f}")
            print(f"last_code_{name} = {result[1]}")
        for name, value in line_figures(place, case, grid, valid).items():
            print(f"{name} = {value:.2f}" if name.startswith("line") else f"{name} = {value:.3f}")

    name, worst = measure.worst_case(figures)
    print(f"wake_worst_case = {list(figures).index(name)}")
    print(f"wake_ns = {worst:.2f}")


if __name__ == "__main__":
    main(sys.argv[1:])
