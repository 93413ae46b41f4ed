#!/usr/bin/env python3
# ============================================================================
# make_staircase.py   writes the staircase and wake stimulus decks
# ============================================================================
import numpy as np

PERIOD = 5e-9
CLOCK_DELAY = 2.5e-9
WARMUP_CYCLES = 12
LATENCY_CYCLES = 3
EDGE = 100e-12
COMMON_MODE = 0.9
SEED = 2026

BEYOND = [0.45, -0.45, 0.52, -0.52, 0.6, -0.6]


def steps():
    """Input steps as (differential volts or 'rail+'/'rail-', expected code)."""
    order = np.random.default_rng(SEED).permutation(64)
    table = [(-0.4 + (code + 0.5) * 0.0125, int(code)) for code in order]
    table += [(level, 63 if level > 0 else 0) for level in BEYOND]
    table += [("rail+", 63), ("rail-", 0)]
    return table


def side_levels(level):
    if level == "rail+":
        return "{vdd}", "0"
    if level == "rail-":
        return "0", "{vdd}"
    return f"{COMMON_MODE + level / 2:.6f}", f"{COMMON_MODE - level / 2:.6f}"


def pwl(points):
    body = " ".join(f"{time * 1e9:.3f}n {value}" for time, value in points)
    return f"PWL({body})"


def stimulus():
    """Each level is applied mid-hold of the cycle before the one that tracks it."""
    plus = [(0.0, f"{COMMON_MODE}")]
    minus = [(0.0, f"{COMMON_MODE}")]
    for index, (level, _) in enumerate(steps()):
        change = CLOCK_DELAY + (WARMUP_CYCLES + index - 1) * PERIOD + 2.5e-9
        last_plus, last_minus = plus[-1][1], minus[-1][1]
        high, low = side_levels(level)
        plus += [(change, last_plus), (change + EDGE, high)]
        minus += [(change, last_minus), (change + EDGE, low)]
    return pwl(plus), pwl(minus)


def stop_time():
    return CLOCK_DELAY + (WARMUP_CYCLES + len(steps()) + LATENCY_CYCLES + 1) * PERIOD


if __name__ == "__main__":
    plus, minus = stimulus()
    print("* " + "=" * 76)
    print("* staircase_stimulus.spice   input steps, written by make_staircase.py")
    print("* " + "=" * 76)
    print(f"* Seed {SEED}, {len(steps())} steps after {WARMUP_CYCLES} warm-up cycles, stop at")
    print(f"* {stop_time() * 1e9:.1f} ns. Do not edit: run python3 benches/make_staircase.py.")
    print(f"VSINP sinp 0 {plus}")
    print(f"VSINN sinn 0 {minus}")
