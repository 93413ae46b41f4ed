# ============================================================================
# staircase_steps.py   staircase steps and the input of each run
# ============================================================================
import numpy as np

PERIOD = 5e-9
CLOCK_DELAY = 2.5e-9
WARMUP_CYCLES = 8
LATENCY_CYCLES = 3
EDGE = 100e-12
COMMON_MODE = 0.9
SEED = 2026
LSB = 0.0125

# The steps are split over runs that go side by side, each with its own
# warm-up, so one corner takes about a quarter of the wall time.
PARTS = 4

BEYOND = [0.45, -0.45, 0.52, -0.52, 0.6, -0.6]

# Levels near a code's edges, each reached by a jump of more than half the range
FRACTIONS = (0.15, 0.85)
EDGE_LEVELS = 12
JUMP = 0.4
SPACING = 5

# The input changes 1.4 ns before a clock edge, after the track pulse of the
# slow corner (about 2.9 ns after the edge) has ended, so no sample sees two levels.
CHANGE_AFTER_EDGE = 3.6e-9


def steps():
    """Input steps as (differential volts or 'rail+'/'rail-', expected code)."""
    generator = np.random.default_rng(SEED)
    order = generator.permutation(64)
    table = [(-0.4 + (code + 0.5) * LSB, int(code)) for code in order]

    # codes 31 and 32 lie less than half the range from every centre
    candidates = [code for code in range(64) if code not in (31, 32)]
    position = 0
    inserted = set()
    for index, code in enumerate(generator.choice(candidates, EDGE_LEVELS, replace=False)):
        level = -0.4 + (code + FRACTIONS[index % 2]) * LSB
        free = [row for row in range(len(table)) if row not in inserted and row + 1 not in inserted]
        far = [row for row in free if abs(table[row][0] - level) > JUMP]
        after = [row for row in far if row >= position] or far
        row = after[0] + 1
        inserted = {other + (other >= row) for other in inserted} | {row}
        table.insert(row, (level, int(code)))
        position = row + SPACING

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


def parts():
    """Scored steps of each run as (first, last) index ranges."""
    count = len(steps())
    bounds = np.linspace(0, count, PARTS + 1).round().astype(int)
    return [(int(first), int(last)) for first, last in zip(bounds[:-1], bounds[1:])]


def stimulus(first, last):
    """Input of one run, with the step before the first one as its last warm-up cycle.

    Each level is applied in the hold of the cycle before the one that tracks
    it, so step first is tracked in cycle WARMUP_CYCLES of every run.
    """
    table = steps()
    levels = [level for level, _ in table[max(first - 1, 0):last]]
    start = WARMUP_CYCLES - (1 if first > 0 else 0)
    plus = [(0.0, f"{COMMON_MODE}")]
    minus = [(0.0, f"{COMMON_MODE}")]
    for index, level in enumerate(levels):
        change = CLOCK_DELAY + (start + index - 1) * PERIOD + CHANGE_AFTER_EDGE
        last_plus, last_minus = plus[-1][1], minus[-1][1]
        high, low = side_levels(level)
        plus += [(change, last_plus), (change + EDGE, high)]
        minus += [(change, last_minus), (change + EDGE, low)]
    return pwl(plus), pwl(minus)


def stop_time(first, last):
    return CLOCK_DELAY + (WARMUP_CYCLES + last - first + LATENCY_CYCLES + 1) * PERIOD
