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
LOW_END = -0.4
CODES = 64

# The steps are split over runs of 25 or 26 that go side by side, each with its
# own warm-up, so one corner takes about a quarter of the wall time.
PARTS = 4

# Overload levels, each placed before an in-range level of the other sign
OVERLOADS = [0.45, -0.52, 0.6, "rail-", -0.45, 0.52, -0.6, "rail+"]

# Code centres of the end table: the codes whose transitions belong to the
# folders' outermost cells
END_TABLE_CODES = list(range(1, 13)) + list(range(51, 63))
END_TABLE_PARTS = 4
END_TABLE_HOLD = 2

# Levels near a code's edges, each reached by a jump of more than half the range
FRACTIONS = (0.15, 0.85)
EDGE_LEVELS = 24
END_CODES = 8
END_LEVELS = 4
JUMP = 0.4

# DC levels inside full scale within a code of each end, +374.0 mV (top of
# code 61) and -374.0 mV (bottom of code 2), where a gain error of the core
# first shows as 2 LSB. Each is held for three samples and follows the edge
# level of the other end, a jump of about 0.76 V.
NEAR_END_LEVELS = ((61, 0.92), (2, 0.08))
NEAR_END_HOLD = 3

# The input changes 1.4 ns before a clock edge, after the track pulse of the
# slow corner (about 2.9 ns after the edge) has ended, so no sample sees two levels.
CHANGE_AFTER_EDGE = 3.6e-9

# A run stops 1 ns after the grid point of its last code.
STOP_MARGIN = 1e-9

# ----------------------------------------------------------------------------
# Step table
# ----------------------------------------------------------------------------

def level_in_code(code, fraction):
    return LOW_END + (code + fraction) * LSB


def far_centres(level):
    """Codes whose centre lies more than JUMP from level."""
    return [code for code in range(CODES) if abs(level_in_code(code, 0.5) - level) > JUMP]


def edge_codes(generator):
    """Edge levels as (code, fraction), the two full-range jumps first."""
    low = generator.choice(np.arange(1, END_CODES), END_LEVELS - 1, replace=False)
    high = generator.choice(np.arange(CODES - END_CODES, CODES - 1), END_LEVELS - 1, replace=False)

    # Codes near mid-scale lie less than half the range from all but a few
    # centres, so a middle code needs four far centres at both fractions.
    middle = [code for code in range(END_CODES, CODES - END_CODES)
              if min(len(far_centres(level_in_code(code, fraction))) for fraction in FRACTIONS) >= 4]
    middle = generator.choice(middle, EDGE_LEVELS - 2 * END_LEVELS, replace=False)

    others = generator.permutation(np.concatenate((low, high, middle)))
    chosen = [(0, FRACTIONS[1]), (CODES - 1, FRACTIONS[0])]
    chosen += [(int(code), FRACTIONS[index % 2]) for index, code in enumerate(others)]
    return chosen


def nearest(places, target):
    return min(places, key=lambda place: (abs(place - target), place))


def steps():
    """Input steps as (differential volts or 'rail+'/'rail-', expected code)."""
    generator = np.random.default_rng(SEED)
    rows = [(level_in_code(code, 0.5), int(code), "centre") for code in generator.permutation(CODES)]
    row_of = {code: row for row, (_, code, _) in enumerate(rows)}

    # Edge levels, each straight after a far centre. Both full-range jumps
    # follow the centre at the other end. The levels with the fewest far
    # centres are placed first, each as near its share of the table as it can.
    edges = edge_codes(generator)
    options = [[row_of[CODES - 1 - code]] if number < 2 else
               [row_of[far] for far in far_centres(level_in_code(code, fraction))]
               for number, (code, fraction) in enumerate(edges)]
    after = {}
    for number in sorted(range(len(edges)), key=lambda number: (len(options[number]), number)):
        free = [row for row in options[number] if row not in after]
        if not free:
            raise ValueError(f"no free centre more than {JUMP} V from edge level {edges[number]}")
        after[nearest(free, (number + 0.5) * len(rows) / len(edges))] = edges[number]
    for row in sorted(after, reverse=True):
        code, fraction = after[row]
        rows.insert(row + 1, (level_in_code(code, fraction), code, "edge"))

    # Near-end holds, each straight after the edge level of the other end
    for code, fraction in NEAR_END_LEVELS:
        other = 0 if code >= CODES // 2 else CODES - 1
        row = next(row for row, (_, got, kind) in enumerate(rows) if kind == "edge" and got == other)
        for _ in range(NEAR_END_HOLD):
            rows.insert(row + 1, (level_in_code(code, fraction), code, "near_end"))

    # Overloads, spread evenly, each before a centre of the other sign
    for number, level in enumerate(OVERLOADS):
        sign = 1 if level == "rail+" or (not isinstance(level, str) and level > 0) else -1
        places = [row for row in range(1, len(rows)) if rows[row][2] == "centre"
                  and np.sign(rows[row][0]) == -sign and rows[row - 1][2] != "overload"]
        row = nearest(places, (number + 0.5) * len(rows) / len(OVERLOADS))
        rows.insert(row, (level, CODES - 1 if sign > 0 else 0, "overload"))

    return [(level, code) for level, code, _ in rows]


def end_steps():
    """Code centres near both ends, high and low alternating, so every level
    follows a jump of at least 0.48 V, and each is held for a second sample.
    The table opens with the outermost codes, a full-range jump down and one
    up."""
    generator = np.random.default_rng(SEED)
    low = [code for code in END_TABLE_CODES if code < CODES // 2]
    high = [code for code in END_TABLE_CODES if code >= CODES // 2]
    low = [low[0]] + list(generator.permutation(low[1:]))
    high = high[:-3:-1] + list(generator.permutation(high[:-2]))
    order = [int(code) for pair in zip(high, low) for code in pair]
    return [(level_in_code(code, 0.5), code) for code in order for _ in range(END_TABLE_HOLD)]


TABLES = {"full": (steps, PARTS), "ends": (end_steps, END_TABLE_PARTS)}


def table_of(name):
    if name not in TABLES:
        raise ValueError(f"unknown step table {name!r}; known: {', '.join(TABLES)}")
    return TABLES[name][0]()


# ----------------------------------------------------------------------------
# Input of one run
# ----------------------------------------------------------------------------

def side_levels(level):
    if level == "rail+":
        return "{vdd}", "0"
    if level == "rail-":
        return "0", "{vdd}"
    return f"{COMMON_MODE + level / 2:.6f}", f"{COMMON_MODE - level / 2:.6f}"


def pwl(points):
    body = " ".join(f"{time * 1e9:.3f}n {value}" for time, value in points)
    return f"PWL({body})"


def parts(name="full"):
    """Scored steps of each run as (first, last) index ranges."""
    count = len(table_of(name))
    runs = TABLES[name][1]
    bounds = np.linspace(0, count, runs + 1).round().astype(int)
    return [(int(first), int(last)) for first, last in zip(bounds[:-1], bounds[1:])]


def stimulus(first, last, name="full"):
    """Input of one run, with the step before the first one as its last warm-up cycle.

    Each level is applied in the hold of the cycle before the one that tracks
    it, so step first is tracked in cycle WARMUP_CYCLES of every run.
    """
    table = table_of(name)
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
    """End of a run, just past the code of its last step on the 5 ns grid."""
    return (WARMUP_CYCLES + last - first + LATENCY_CYCLES) * PERIOD + STOP_MARGIN
