#!/usr/bin/env python3
# ============================================================================
# model_post.py   block simulations at the corner, then the model
# ============================================================================
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from lepfold import measure, model  # noqa: E402
import cosim  # noqa: E402

LSB = measure.LSB
PERIOD = model.CLOCK_PERIOD
OPERATING_POINT_FAILED = "The operating point could not be simulated successfully"

# Step schedule: each target follows a settled end of the range. The targets
# put every fine output within a few LSB of one of its crossings in each
# direction.
WARMUP_CYCLES = 6
TARGET_CYCLES = 3
END_CYCLES = 2
TARGETS = (50.3, 2.6, 55.8, 7.4, 60.6, 12.7)
CHANGE_AFTER_EDGE = 0.05e-9
EDGE = 0.1e-9
TRACKED_AFTER = 1e-9
MIN_SLOPE_SHARE = 0.5

# Sine test
RATE = 1 / PERIOD
SINE_FREQUENCY = 95e6
SINE_SAMPLES = 1024
SINE_AMPLITUDE = 0.4 - LSB / 2
DRAWS = 10
MISMATCH_SEED = 1000
NOISE_SEED = 2000

# Fine grid for the model's transition levels
GRID = np.arange(-0.46, 0.46 + 1e-9, 0.2e-3)

# The DC deck runs .noise on fine path 4 with the input at its transition 4
NOISE_LEVEL = measure.ideal_level(4)


# ----------------------------------------------------------------------------
# Simulations
# ----------------------------------------------------------------------------

def run_deck(place, text, name):
    code, log = cosim.run_plain(place, text)
    if code or cosim.FAILED.search(log):
        if name == "step" and OPERATING_POINT_FAILED in log:
            return run_step_from_transient(place, text)
        raise SystemExit(f"model_post: the {name} deck failed, see {place / 'run.log'}")
    return place


def run_step_from_transient(place, text):
    """Reruns the step deck with its operating point from a transient from zero.

    The whole converter's operating point fails every stepping method with
    some netlists, as the DC fixture's does at the input's midpoint. A 2 us
    transient from zero with the sources held then converges, but it leaves
    the hold nodes near 0 V instead of their initial levels, and the
    warm-up cycles charge them. The first log is kept as first_run.log.
    """
    (place / "run.log").rename(place / "first_run.log")
    control = "set num_threads=1\n"
    if text.count(control) != 1:
        raise SystemExit("model_post: the step deck has no single set num_threads line")
    print("step_operating_point_from_transient = 1")
    return run_deck(place, text.replace(control, control + "optran 0 0 0 1n 2u 0\n"), "step from transient")


def step_schedule():
    """Differential levels and the times at which each starts."""
    levels = [-0.4]
    starts = [0.0]
    cycle = WARMUP_CYCLES
    for index, code in enumerate(TARGETS):
        rising = index % 2 == 0
        end = -0.4 if rising else 0.4
        if levels[-1] != end:
            levels.append(end)
            starts.append(cycle)
            cycle += END_CYCLES
        levels.append(measure.ideal_level(code))
        starts.append(cycle)
        cycle += TARGET_CYCLES
    times = [0.0] + [0.5 * PERIOD + start * PERIOD + CHANGE_AFTER_EDGE for start in starts[1:]]
    return np.array(levels), np.array(times), 0.5 * PERIOD + cycle * PERIOD + 0.5e-9


def step_sources(levels, times):
    points = [(0.0, levels[0])]
    for level, time in zip(levels[1:], times[1:]):
        points.append((time - EDGE, points[-1][1]))
        points.append((time, level))
    plus = " ".join(f"{t * 1e9:.2f}n {0.9 + v / 2:.6f}" for t, v in points)
    minus = " ".join(f"{t * 1e9:.2f}n {0.9 - v / 2:.6f}" for t, v in points)
    return f"VSINP sinp 0 PWL({plus})\nVSINN sinn 0 PWL({minus})"


def simulate(folder):
    dc_text = cosim.corner_deck(cosim.ROOT / "benches" / "model_dc.sp", {"$NOISE_LEVEL": f"{NOISE_LEVEL:.6f}"}, "dc")
    levels, times, stop = step_schedule()
    step_text = cosim.corner_deck(cosim.ROOT / "benches" / "model_step.sp",
                                  {"$INPUT": step_sources(levels, times), "$STOP": f"{stop * 1e9:.2f}n"}, "step")
    jobs = ((folder / "dc", dc_text, "dc"), (folder / "step", step_text, "step"))
    with ThreadPoolExecutor(2) as pool:
        return list(pool.map(lambda job: run_deck(*job), jobs))


# ----------------------------------------------------------------------------
# Reading the runs
# ----------------------------------------------------------------------------

def read_echoes(log, names):
    text = log.read_text(errors="replace")
    found = {}
    for name in names:
        match = re.search(rf"(?m)^{name} = (\S+)\s*$", text)
        if not match:
            raise SystemExit(f"model_post: {name} missing from {log}")
        found[name] = float(match.group(1))
        if not np.isfinite(found[name]):
            raise SystemExit(f"model_post: {name} is not a number in {log}")
    return found


def read_sweep(path):
    table = np.loadtxt(path, ndmin=2)
    signals = 1 + 4 * measure.FINE_SIGNALS
    if table.shape[1] != 2 * signals or table.shape[0] < 400:
        raise SystemExit(f"model_post: {path} has shape {table.shape}, expected 2 x {signals} columns")
    if not np.all(np.isfinite(table)):
        raise SystemExit(f"model_post: {path} holds non-finite values")
    vin = table[:, 0]
    columns = table[:, 1::2].T
    held = columns[0]
    latch = columns[1:17]
    plus, minus, front = columns[17:33], columns[33:49], columns[49:65]
    return vin, held, latch, plus - minus, (plus + minus) / 2, front


def gains_at_crossings(vin, signal, current, transitions):
    """Median slope of signal against current within 1 LSB of each crossing, per output."""
    gains = np.empty(measure.FINE_SIGNALS)
    for k in range(measure.FINE_SIGNALS):
        slopes = []
        for n in range(1, measure.CODES):
            if n % measure.FINE_SIGNALS != k or not np.isfinite(transitions[n - 1]):
                continue
            near = np.abs(vin - transitions[n - 1]) <= LSB
            if np.count_nonzero(near) >= 3:
                slopes.append(np.polyfit(current[k, near], signal[k, near], 1)[0])
        if not slopes:
            raise SystemExit(f"model_post: no crossing of fine output {k} to take its gain from")
        gains[k] = np.median(slopes)
    return gains


def step_fractions(place, vin, latch, circuit):
    wave = np.loadtxt(place / "step_wave.txt", ndmin=2)
    if wave.shape[1] != 36:
        raise SystemExit(f"model_post: expected 18 traces in the step wave, got {wave.shape[1] // 2}")
    time, level, strobe, outputs = wave[:, 0], wave[:, 1], wave[:, 3], wave[:, 5::2].T
    times, samples = measure.strobe_samples(time, strobe, outputs, 0.5 * np.max(strobe))
    decided = np.interp(times[:-1] + TRACKED_AFTER, time, level)
    samples = samples[1:]

    slopes = np.gradient(latch, vin, axis=1)
    starts = np.concatenate(([0], np.flatnonzero(np.abs(np.diff(decided)) > 1e-6) + 1))
    ends = np.concatenate((starts[1:], [decided.size])) - 1
    steps, residuals, targets = [], [], []
    for run in range(1, starts.size):
        jump = decided[starts[run]] - decided[starts[run - 1]]
        if abs(jump) < 0.4:
            continue
        if ends[run] - starts[run] < TARGET_CYCLES - 1:
            raise SystemExit(f"model_post: the step at strobe {starts[run]} is held for too few strobes")
        target = decided[starts[run]]
        residual = np.full(measure.FINE_SIGNALS, np.nan)
        for k in range(measure.FINE_SIGNALS):
            # only outputs near a crossing, where the decision is taken
            if abs(np.interp(target, vin, slopes[k])) < MIN_SLOPE_SHARE * np.max(np.abs(slopes[k])):
                continue
            first, settled = measure.input_referred(vin, latch[k], target, samples[[starts[run], ends[run]], k])
            residual[k] = first - settled
        steps.append(jump)
        targets.append(target)
        residuals.append(residual)
    if len(steps) != len(TARGETS):
        raise SystemExit(f"model_post: found {len(steps)} steps in the step wave, expected {len(TARGETS)}")

    # The share of the step left at the strobe grows with the distance of
    # the target from a crossing, so each output keeps, in each direction,
    # the step whose target lies nearest to one of its own crossings.
    steps, residuals = np.array(steps), np.array(residuals)
    for k in range(measure.FINE_SIGNALS):
        own = circuit[(k - 1) % measure.FINE_SIGNALS::measure.FINE_SIGNALS]
        distance = np.array([np.nanmin(np.abs(own - target)) for target in targets])
        distance[~np.isfinite(residuals[:, k])] = np.inf
        for direction in (1, -1):
            chosen = np.flatnonzero(np.sign(steps) == direction)
            keep = chosen[np.argmin(distance[chosen])]
            residuals[np.setdiff1d(chosen, [keep]), k] = np.nan
    try:
        return measure.step_fractions(steps, residuals)
    except ValueError as error:
        raise SystemExit(f"model_post: {error}") from None


# ----------------------------------------------------------------------------
# Mismatch sigmas from the kit
# ----------------------------------------------------------------------------

def mismatch_sigmas(devices, gain, common, load, latch_gains):
    kit = model.kit_coefficients(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models")
    drop = 4 * LSB * gain

    # two pairs in parallel, so a cell has the offset of one pair device
    pair = np.hypot(model.threshold_sigma(kit, "pmos", 40, 0.13),
                    model.factor_sigma(kit, "pmos", 40, 0.13) / devices["pair_gm_id"])
    tail = model.source_sigma(kit, "pmos", 80, 0.5, devices["tail_gm_id"]) / np.sqrt(2)
    sink = np.sqrt(2) * 320e-6 * model.source_sigma(kit, "nmos", 160, 1, devices["sink_gm_id"],
                                                    devices["sink_gm_r"], (8, 4.4))
    mirror_input = model.source_sigma(kit, "pmos", 32, 0.13, devices["unit_gm_id"], devices["unit_gm_r"], (2, 5.5))
    mirror_unit = model.source_sigma(kit, "pmos", 8, 0.13, devices["unit_gm_id"], devices["unit_gm_r"], (0.5, 5.5))
    string_unit = model.resistor_sigma(kit, 4, 2.6)
    string_source = model.source_sigma(kit, "pmos", 64, 1, devices["source_gm_id"], devices["source_gm_r"], (4, 6))

    # front end: the load resistors carry the side current, the preamplifier
    # pair adds its offset at the loads
    loads = np.sqrt(2) * common * model.resistor_sigma(kit, 2, 20.5)
    preamp = np.sqrt(2) * model.threshold_sigma(kit, "pmos", 20, 0.25) / load
    front_end = np.hypot(loads, preamp)

    # The regenerating pairs are referred to the input pair by the square root
    # of their W/L ratio, which reads high against the 4.85 mV that the dnl
    # bench's bisection measured, so the latch share errs high.
    ratio = np.sqrt((2 / 0.13) / (12 / 0.3))
    latch = np.sqrt(2) * np.sqrt(model.threshold_sigma(kit, "pmos", 12, 0.3) ** 2
                                 + (ratio * model.threshold_sigma(kit, "pmos", 2, 0.13)) ** 2
                                 + (ratio * model.threshold_sigma(kit, "nmos", 2, 0.13)) ** 2)
    return model.Sigmas(pair, drop, string_unit, string_source, tail, sink, mirror_input, mirror_unit, front_end, latch)


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def evaluate(dc, step, temperature):
    names = ["pair_gm_id", "tail_gm_id", "sink_gm_id", "sink_gm_r", "unit_gm_id", "unit_gm_r",
             "source_gm_id", "source_gm_r", "noise_total_v"]
    devices = read_echoes(dc / "run.log", names)
    vin, held, latch, current, common, front = read_sweep(dc / "model_sweep.txt")

    # sample-and-hold and folders
    gain = np.polyfit(vin, held, 1)[0]
    sample_hold = model.SampleHold(gain, temperature)
    level = sample_hold.hold(vin)
    folders = []
    for f in range(model.FOLDERS):
        fitted, misfit = model.fit_folder(level, current[model.PHASES * f], f, gain)
        folders.append(fitted)
        print(f"folder_{f}_fit_rms_ua = {misfit * 1e6:.3f}")

    # gains and noise at the latch inputs
    circuit = measure.fine_transitions(vin, latch)
    latch_gains = gains_at_crossings(vin, latch, current, circuit)
    load = np.median(gains_at_crossings(vin, front, current, circuit))
    print(f"sample_hold_gain = {gain:.4f}")
    print(f"latch_gain_kohm = {np.median(latch_gains) / 1e3:.2f}")
    print(f"comparator_noise_mv = {devices['noise_total_v'] * 1e3:.3f}")
    print("estimate: the comparator noise is the .noise of fine path 4 at its balance point, integrated "
          "from 100 kHz to 20 GHz at the latch input, since ngspice has no periodic noise analysis")

    fractions = step_fractions(step, vin, latch, circuit)
    converter = model.Converter(sample_hold, folders, float(np.mean(common)), latch_gains,
                                devices["noise_total_v"], fractions)
    for column, name in ((0, "rising"), (1, "falling")):
        print(f"step_fraction_{name}_mean = {np.mean(fractions[:, column]):.4f}")
        print(f"step_fraction_{name}_spread = {np.std(fractions[:, column]):.4f}")
    spread = fractions - np.mean(fractions, axis=0)
    print(f"delay_spread_ps = {np.sqrt(np.mean(spread ** 2)) * PERIOD * 1e12:.1f}")

    # agreement with the transistors
    nominal = converter.transitions(GRID)
    try:
        error = measure.transition_error_lsb(nominal, circuit)
    except ValueError as failure:
        raise SystemExit(f"model_post: {failure}") from None
    print(f"transition_error_lsb = {error:.4f}")

    # mismatch, one source at a time
    sigmas = mismatch_sigmas(devices, gain, float(np.mean(common)), load, latch_gains)
    for source in model.SOURCES:
        shifts = []
        for draw in range(DRAWS):
            mismatch = sigmas.draw(np.random.default_rng(MISMATCH_SEED + draw), latch_gains, only=source)
            shifts.append(converter.transitions(GRID, mismatch) - nominal)
        print(f"mismatch_{source}_lsb = {np.nanstd(shifts) / LSB:.4f}")

    # sine at 95 MHz
    wave, cycles, previous = model.coherent_sine(SINE_FREQUENCY, RATE, SINE_SAMPLES, SINE_AMPLITUDE)
    ideal = measure.sine_enob(measure.ideal_code(wave), cycles)
    quiet = model.Converter(sample_hold, folders, converter.common, latch_gains, 0.0,
                            np.zeros_like(fractions))
    static = measure.sine_enob(quiet.convert(wave, previous), cycles)
    nominal_enob = measure.sine_enob(converter.convert(wave, previous, None, np.random.default_rng(NOISE_SEED)), cycles)
    print(f"sine_frequency_mhz = {cycles / SINE_SAMPLES * RATE / 1e6:.3f}")
    print(f"enob_ideal_bits = {ideal:.3f}")
    print(f"enob_static_bits = {static:.3f}")
    print(f"enob_nominal_bits = {nominal_enob:.3f}")
    figures = {}
    for draw in range(DRAWS):
        mismatch = sigmas.draw(np.random.default_rng(MISMATCH_SEED + draw), latch_gains)
        codes = converter.convert(wave, previous, mismatch, np.random.default_rng(NOISE_SEED + draw))
        figures[draw] = measure.sine_enob(codes, cycles)
        print(f"enob_draw_{draw} = {figures[draw]:.3f}")
    worst, value = measure.lowest_case(figures)
    print(f"enob_worst_draw = {worst}")
    print(f"enob_95mhz_bits = {value:.3f}")
    print("left out: clock jitter beyond the bench's ideal clock, substrate and supply coupling, the "
          "StrongARM's own noise, coarse and range comparator errors, noise shared by neighbouring "
          "fine paths, and settling memory beyond the previous sample")
    return converter


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    evaluate(*simulate(folder), temperature)


if __name__ == "__main__":
    main()
