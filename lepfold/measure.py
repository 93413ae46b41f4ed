# =============================================================================
# measure.py : transfer, linearity and wake figures of lepfold
# =============================================================================

from dataclasses import dataclass

import numpy as np

LSB = 0.0125
LOW_END = -0.4
CODES = 64
FINE_SIGNALS = 16
TRANSITIONS = CODES - 1
SEARCH_LSB = 8.0


# -----------------------------------------------------------------------------
# Input checks
# -----------------------------------------------------------------------------

def _vector(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array, got shape {array.shape}")
    return array


def _finite(values, name):
    array = _vector(values, name)
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _codes(values, name):
    array = _finite(values, name)
    if not np.all(array == np.round(array)):
        raise ValueError(f"{name} holds non-integer codes")
    return array.astype(int)


# -----------------------------------------------------------------------------
# Ideal transfer
# -----------------------------------------------------------------------------

def ideal_code(vdiff):
    """Code of an ideal converter for a differential input in volts."""
    volts = np.asarray(vdiff, dtype=float)
    if not np.all(np.isfinite(volts)):
        raise ValueError("vdiff holds NaN or infinite values")
    code = np.clip(np.floor((volts - LOW_END) / LSB), 0, CODES - 1).astype(int)
    return int(code) if code.ndim == 0 else code


def ideal_level(n):
    """Input level of transition n, from code n - 1 to code n."""
    return LOW_END + n * LSB


# -----------------------------------------------------------------------------
# Crossings and transition levels
# -----------------------------------------------------------------------------

def crossings(x, y):
    """Levels of x where y changes sign, and their directions (+1 rising)."""
    x = _finite(x, "x")
    y = _finite(y, "y")
    if x.shape != y.shape:
        raise ValueError(f"x and y differ in length ({x.size} and {y.size})")
    if x.size < 2:
        raise ValueError("a crossing needs at least two samples")

    positive = y > 0
    index = np.flatnonzero(positive[1:] != positive[:-1])
    x0, x1 = x[index], x[index + 1]
    y0, y1 = y[index], y[index + 1]

    levels = x0 - y0 * (x1 - x0) / (y1 - y0)
    directions = np.where(positive[index + 1], 1, -1)
    return levels, directions


def fine_transitions(x, signals):
    """The 63 transition levels in volts from the 16 fine signals.

    Transition n comes from signal n mod 16. It rises for an even n // 16 and
    falls for an odd one, and must lie within 8 LSB of its ideal level, else it
    is NaN.
    """
    x = _finite(x, "x")
    signals = np.asarray(signals, dtype=float)
    if signals.shape != (FINE_SIGNALS, x.size):
        raise ValueError(f"signals must have shape ({FINE_SIGNALS}, {x.size}), got {signals.shape}")

    found = [crossings(x, signal) for signal in signals]
    levels = np.full(TRANSITIONS, np.nan)

    for n in range(1, CODES):
        candidates, directions = found[n % FINE_SIGNALS]
        wanted = 1 if (n // FINE_SIGNALS) % 2 == 0 else -1
        distance = np.abs(candidates - ideal_level(n))
        fits = (directions == wanted) & (distance <= SEARCH_LSB * LSB)
        if np.any(fits):
            levels[n - 1] = candidates[fits][np.argmin(distance[fits])]

    return levels


# -----------------------------------------------------------------------------
# Linearity
# -----------------------------------------------------------------------------

@dataclass
class Linearity:
    widths: np.ndarray          # codes 1 to 62, volts
    dnl: np.ndarray             # codes 1 to 62, LSB
    max_abs_dnl: float
    missing_codes: list


def dnl(transitions, lsb=LSB):
    """Code widths, DNL and missing codes of codes 1 to 62."""
    levels = _vector(transitions, "transitions")
    if levels.size != TRANSITIONS:
        raise ValueError(f"expected {TRANSITIONS} transition levels, got {levels.size}")
    if not lsb > 0:
        raise ValueError("lsb must be positive")

    widths = np.diff(levels)
    dnl_lsb = widths / lsb - 1.0
    missing = [code for code, width in enumerate(widths, start=1)
               if not np.isfinite(width) or width <= 0]

    finite = dnl_lsb[np.isfinite(dnl_lsb)]
    max_abs = float(np.max(np.abs(finite))) if finite.size else float("nan")
    return Linearity(widths, dnl_lsb, max_abs, missing)


def code_error(expected, measured):
    """Largest absolute difference between two code sequences."""
    expected = _codes(expected, "expected")
    measured = _codes(measured, "measured")
    if expected.size != measured.size:
        raise ValueError(f"expected and measured differ in length ({expected.size} and {measured.size})")
    return int(np.max(np.abs(measured - expected)))


def worst_step(expected, measured):
    """Index of the largest absolute difference between two code sequences,
    the first of equal ones."""
    expected = _codes(expected, "expected")
    measured = _codes(measured, "measured")
    if expected.size != measured.size:
        raise ValueError(f"expected and measured differ in length ({expected.size} and {measured.size})")
    return int(np.argmax(np.abs(measured - expected)))


# -----------------------------------------------------------------------------
# Wake from power-down
# -----------------------------------------------------------------------------

def wake_ns(time, codes, valid, t_pd_fall, settled):
    """Time in ns from PD falling until the codes are valid.

    That is VALID rising, or later, the sample after the last code taken
    with VALID high that lies more than 1 LSB from the settled code.
    """
    time = _finite(time, "time")
    codes = _codes(codes, "codes")
    valid = _finite(valid, "valid")
    if not (time.size == codes.size == valid.size):
        raise ValueError("time, codes and valid differ in length")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    if not np.all((valid == 0) | (valid == 1)):
        raise ValueError("valid must hold 0 or 1 only")
    if not np.isfinite(t_pd_fall):
        raise ValueError("t_pd_fall is not a number")

    after = time >= t_pd_fall
    if not np.any(after):
        raise ValueError("no sample after PD falls")
    if valid[after][0] == 1:
        raise ValueError("VALID is already high when PD falls")

    high = after & (valid == 1)
    if not np.any(high):
        raise ValueError("VALID never rises after PD falls")
    first = np.flatnonzero(high)[0]
    if np.any(valid[first:] == 0):
        raise ValueError("VALID falls again after rising")

    wake_index = first
    wrong = np.flatnonzero(np.abs(codes[first:] - settled) > 1)
    if wrong.size:
        wake_index = first + wrong[-1] + 1
        if wake_index >= time.size:
            raise ValueError("the codes never settle within 1 LSB")

    return (time[wake_index] - t_pd_fall) * 1e9


# -----------------------------------------------------------------------------
# Settling of a bias line or tap
# -----------------------------------------------------------------------------

def _outside(time, trace, t_start, band, name):
    """Samples from t_start on that lie more than band from the trace's last value."""
    time = _finite(time, "time")
    trace = _finite(trace, "trace")
    if time.size != trace.size:
        raise ValueError("time and trace differ in length")
    if time.size < 2:
        raise ValueError("a trace needs at least two samples")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    if not band > 0:
        raise ValueError(f"{name} must be positive")
    if not time[0] <= t_start < time[-1]:
        raise ValueError("t_start lies outside the trace")
    return time, np.flatnonzero((time >= t_start) & (np.abs(trace - trace[-1]) > band))


def settling_ns(time, trace, t_start, tolerance):
    """Time in ns from t_start until trace stays within tolerance of its last value."""
    time, outside = _outside(time, trace, t_start, tolerance, "tolerance")
    if outside.size == 0:
        return 0.0
    # settled only at the last sample is no proof of settling
    if outside[-1] >= time.size - 2:
        raise ValueError("the trace never settles")
    return (time[outside[-1] + 1] - t_start) * 1e9


def last_outside_ns(time, trace, t_start, band):
    """Time in ns from t_start to the last sample more than band from the
    trace's last value, or 0 when none lies outside."""
    time, outside = _outside(time, trace, t_start, band, "band")
    if outside.size == 0:
        return 0.0
    return (time[outside[-1]] - t_start) * 1e9


# -----------------------------------------------------------------------------
# Worst of several cases
# -----------------------------------------------------------------------------

def _pick_case(figures, pick):
    if not isinstance(figures, dict) or not figures:
        raise ValueError("figures must be a non-empty mapping of case names to values")
    names = list(figures)
    values = _finite([figures[name] for name in names], "figures")
    index = int(pick(values))
    return names[index], float(values[index])


def worst_case(figures):
    """Name and value of the largest figure among named cases."""
    return _pick_case(figures, np.argmax)


def worst_or_missing(figures):
    """Name and value of the worst of named cases, where a case without a
    figure (None) is worse than any figure and gives a value of None."""
    if not isinstance(figures, dict) or not figures:
        raise ValueError("figures must be a non-empty mapping of case names to values")
    missing = [name for name, value in figures.items() if value is None]
    if missing:
        return missing[0], None
    return worst_case(figures)


# -----------------------------------------------------------------------------
# Step residual at the strobe
# -----------------------------------------------------------------------------

def strobe_samples(time, strobe, signals, threshold):
    """Times of the rising crossings of strobe through threshold, and each
    signal interpolated at those times, one row per crossing."""
    time = _finite(time, "time")
    strobe = _finite(strobe, "strobe")
    signals = np.asarray(signals, dtype=float)
    if signals.ndim != 2 or signals.shape[1] != time.size or strobe.size != time.size:
        raise ValueError("time, strobe and signals (one row per signal) differ in length")
    if not np.all(np.isfinite(signals)):
        raise ValueError("signals hold NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")

    above = strobe >= threshold
    rising = np.flatnonzero(~above[:-1] & above[1:])
    if rising.size == 0:
        raise ValueError("the strobe never rises through the threshold")
    fraction = (threshold - strobe[rising]) / (strobe[rising + 1] - strobe[rising])
    times = time[rising] + fraction * (time[rising + 1] - time[rising])
    samples = np.array([np.interp(times, time, row) for row in signals]).T
    return times, samples


def step_residuals(levels, samples, min_step, min_slope_fraction=0.5):
    """Residual at the first strobe after every large step, in units of level.

    levels holds the input level that each strobe decides and samples the
    signals at those strobes, one row a strobe. A step is a run of equal
    levels at least min_step from the run before. Its first strobe is the
    step response and its last the settled value. The next run must hold
    the level raised by a small amount, whose settled value gives each
    signal's slope. Signals whose slope is below min_slope_fraction of the
    steepest are left NaN, because they are clipped at that level. Returns
    the step sizes (signed) and the residuals, one row a step.
    """
    levels = _finite(levels, "levels")
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 2 or samples.shape[0] != levels.size:
        raise ValueError("samples need one row for every level")
    if not np.all(np.isfinite(samples)):
        raise ValueError("samples hold NaN or infinite values")

    starts = np.concatenate(([0], np.flatnonzero(np.diff(levels) != 0) + 1))
    ends = np.concatenate((starts[1:], [levels.size])) - 1

    steps, residuals = [], []
    for run in range(1, starts.size):
        jump = levels[starts[run]] - levels[starts[run - 1]]
        if abs(jump) < min_step:
            continue
        if ends[run] == starts[run]:
            raise ValueError(f"the step at strobe {starts[run]} is held for one strobe only")
        if run + 1 >= starts.size:
            raise ValueError(f"the step at strobe {starts[run]} has no slope run after it")
        delta = levels[starts[run + 1]] - levels[starts[run]]
        if abs(delta) >= min_step:
            raise ValueError(f"the run after the step at strobe {starts[run]} is not a small step")

        settled = samples[ends[run]]
        slope = (samples[ends[run + 1]] - settled) / delta
        residual = (samples[starts[run]] - settled) / np.where(slope == 0, np.nan, slope)
        residual[np.abs(slope) < min_slope_fraction * np.max(np.abs(slope))] = np.nan
        steps.append(jump)
        residuals.append(residual)

    if not steps:
        raise ValueError("no step of min_step or more")
    return np.array(steps), np.array(residuals)


def worst_signed(values):
    """The value of largest magnitude, NaN ignored, with its sign."""
    values = _vector(values, "values")
    finite = values[np.isfinite(values)]
    if finite.size == 0:
        raise ValueError("no finite value")
    return float(finite[np.argmax(np.abs(finite))])


# -----------------------------------------------------------------------------
# Lowest of several cases
# -----------------------------------------------------------------------------

def lowest_case(figures):
    """Name and value of the smallest figure among named cases."""
    return _pick_case(figures, np.argmin)


# -----------------------------------------------------------------------------
# Effective number of bits
# -----------------------------------------------------------------------------

def sine_enob(samples, cycles):
    """ENOB of a coherently sampled sine of the given whole number of cycles,
    from a three-parameter fit at its known frequency."""
    samples = _finite(samples, "samples")
    count = samples.size
    if count < 16:
        raise ValueError("a sine fit needs at least 16 samples")
    if cycles != int(cycles) or not 0 < cycles < count / 2:
        raise ValueError(f"cycles must be a whole number between 0 and {count / 2}")

    phase = 2 * np.pi * cycles * np.arange(count) / count
    basis = np.column_stack((np.sin(phase), np.cos(phase), np.ones(count)))
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    error = samples - basis @ coefficients
    noise = np.sqrt(np.mean(error ** 2))
    amplitude = np.hypot(coefficients[0], coefficients[1])
    if noise <= 1e-12 * amplitude:
        raise ValueError("the samples are an exact sine, so no noise can be measured")
    sinad = 20 * np.log10(amplitude / np.sqrt(2) / noise)
    return float((sinad - 1.76) / 6.02)


# -----------------------------------------------------------------------------
# Agreement of two sets of transition levels
# -----------------------------------------------------------------------------

def transition_error_lsb(model, circuit, lsb=LSB):
    """Largest difference in LSB between two sets of the 63 transition levels."""
    model = _vector(model, "model")
    circuit = _vector(circuit, "circuit")
    for levels, name in ((model, "model"), (circuit, "circuit")):
        if levels.size != TRANSITIONS:
            raise ValueError(f"{name} must hold {TRANSITIONS} transition levels, got {levels.size}")
        missing = np.flatnonzero(~np.isfinite(levels)) + 1
        if missing.size:
            raise ValueError(f"{name} has no level for transitions {list(missing)}")
    return float(np.max(np.abs(model - circuit)) / lsb)


# -----------------------------------------------------------------------------
# Input-referred level through a DC transfer
# -----------------------------------------------------------------------------

def input_referred(x, transfer, near, values):
    """Inputs at which transfer takes values, on its monotonic stretch that
    holds near. Values outside that stretch give NaN."""
    x = _finite(x, "x")
    transfer = _finite(transfer, "transfer")
    values = np.asarray(values, dtype=float)
    if x.shape != transfer.shape or x.size < 3:
        raise ValueError("x and transfer differ in length or are too short")
    if np.any(np.diff(x) <= 0):
        raise ValueError("x must increase")
    if not x[0] <= near <= x[-1]:
        raise ValueError("near lies outside the transfer")

    slope = np.sign(np.diff(transfer))
    start = min(int(np.searchsorted(x, near, side="right")) - 1, slope.size - 1)
    if slope[start] == 0:
        raise ValueError("the transfer is flat at near")
    low = start
    while low > 0 and slope[low - 1] == slope[start]:
        low -= 1
    high = start
    while high < slope.size - 1 and slope[high + 1] == slope[start]:
        high += 1
    stretch_x = x[low:high + 2]
    stretch = transfer[low:high + 2]
    if slope[start] < 0:
        stretch_x, stretch = stretch_x[::-1], stretch[::-1]
    inside = (values >= stretch[0]) & (values <= stretch[-1])
    return np.where(inside, np.interp(values, stretch, stretch_x), np.nan)


# -----------------------------------------------------------------------------
# Share of a step left at the strobe
# -----------------------------------------------------------------------------

def step_fractions(steps, residuals):
    """Share of each step still present at the first strobe, the mean over
    steps for each signal, as (rising, falling) columns. residuals holds the
    first strobe minus the settled value, input-referred, one row a step."""
    steps = _finite(steps, "steps")
    residuals = np.asarray(residuals, dtype=float)
    if residuals.ndim != 2 or residuals.shape[0] != steps.size:
        raise ValueError("residuals need one row for every step")
    if np.any(steps == 0):
        raise ValueError("a step of zero has no fraction")

    shares = -residuals / steps[:, None]
    columns = []
    for direction, name in ((1, "rising"), (-1, "falling")):
        chosen = shares[np.sign(steps) == direction]
        if chosen.shape[0] == 0:
            raise ValueError(f"no {name} step")
        found = np.isfinite(chosen)
        empty = np.flatnonzero(~np.any(found, axis=0))
        if empty.size:
            raise ValueError(f"signals {list(empty)} have no {name} step to measure")
        columns.append(np.nanmean(chosen, axis=0))
    return np.column_stack(columns)
