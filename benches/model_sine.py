#!/usr/bin/env python3
# ============================================================================
# model_sine.py   transistor codes of a 95 MHz sine against the model
# ============================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from lepfold import measure  # noqa: E402
import cosim  # noqa: E402
import model_post  # noqa: E402
import staircase_post  # noqa: E402

PERIOD = model_post.PERIOD
CLOCK_DELAY = 2.5e-9
WARMUP_CYCLES = 8
CONVERSIONS = 32
SAMPLE_OFFSET = staircase_post.SAMPLE_OFFSET
FREQUENCY = 487 / 1024 / PERIOD
AMPLITUDE = model_post.SINE_AMPLITUDE
PHASE_DEGREES = 17.0
HELD_AFTER = 1e-9
STEEP_SHARE = 0.7


def sine(time):
    return AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * time + np.radians(PHASE_DEGREES))


def track_ends(path, vdd, cycles):
    """Time at which the track pulse of each cycle falls through half the
    supply, and the held differential level 1 ns later."""
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 4:
        raise SystemExit(f"model_sine: {path} has {table.shape[1]} columns, expected 4")
    time, pulse, held = table[:, 0], table[:, 1], table[:, 3]
    high = pulse > vdd / 2
    falling = np.flatnonzero(high[:-1] & ~high[1:])
    share = (pulse[falling] - vdd / 2) / (pulse[falling] - pulse[falling + 1])
    edges = time[falling] + share * (time[falling + 1] - time[falling])
    ends = []
    for cycle in cycles:
        start = CLOCK_DELAY + cycle * PERIOD
        found = edges[(edges > start) & (edges < start + PERIOD)]
        if found.size != 1:
            raise SystemExit(f"model_sine: {found.size} track pulses end in cycle {cycle}")
        ends.append(found[0])
    ends = np.array(ends)
    return ends, np.interp(ends + HELD_AFTER, time, held)


def aperture_delay(ends, held):
    """Mean time from the sample that each hold capacitor pair holds to the
    end of its track pulse, over samples on the steep part of the sine."""
    delays = []
    for end, level in zip(ends, held):
        times = end - np.linspace(0.0, 1e-9, 10001)
        error = np.abs(sine(times) - level)
        steep = abs(level) < STEEP_SHARE * AMPLITUDE
        if steep and np.min(error) < 5e-3:
            delays.append(end - times[np.argmin(error)])
    if len(delays) < CONVERSIONS // 4:
        raise SystemExit(f"model_sine: only {len(delays)} samples give an aperture delay")
    return float(np.mean(delays))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15

    # the model at this corner, from its own block simulations
    converter = model_post.evaluate(*model_post.simulate(folder), temperature)

    cycles = np.arange(WARMUP_CYCLES - 1, WARMUP_CYCLES + CONVERSIONS)
    stop = CLOCK_DELAY + (cycles[-1] + SAMPLE_OFFSET + 1) * PERIOD
    replacements = {
        "$HALF_AMPLITUDE": f"{AMPLITUDE / 2:.6f}",
        "$FREQUENCY": f"{FREQUENCY:.6e}",
        "$PHASE": f"{PHASE_DEGREES:.3f}",
        "$STOP": f"{stop * 1e9:.2f}n",
    }
    text = cosim.corner_deck(cosim.ROOT / "benches" / "model_sine.sp", replacements, "sine")
    place = cosim.simulate(folder / "sine", text, "model_sine")

    # The switch opens before its track pulse falls through half the supply,
    # and the hold capacitors lag the input while they track. The sample
    # time is therefore the end of the track pulse less the mean delay that
    # the held levels show, since a uniform delay costs no SNDR and the
    # model carries only the share of the previous step.
    ends, held = track_ends(place / "model_sine_track.txt", vdd, cycles)
    delay = aperture_delay(ends[1:], held[1:])
    samples = sine(ends - delay)
    at_track_end = converter.convert(sine(ends[1:]), sine(ends[0]))
    time, codes, valid, defined = staircase_post.read_codes(place / "staircase_codes.txt", vdd)
    circuit = []
    for cycle in cycles[1:]:
        index = np.flatnonzero(np.isclose(time, (cycle + SAMPLE_OFFSET) * PERIOD, atol=PERIOD / 100))
        if index.size != 1 or not valid[index[0]] or not defined[index[0]]:
            raise SystemExit(f"model_sine: no valid code for cycle {cycle}")
        circuit.append(int(codes[index[0]]))

    predicted = converter.convert(samples[1:], samples[0])
    difference = np.array(circuit) - predicted
    print(f"aperture_delay_ps = {delay * 1e12:.1f}")
    print(f"sine_code_difference_at_track_end_max_lsb = {measure.code_error(at_track_end, circuit)}")
    print(f"sine_conversions = {len(circuit)}")
    print(f"sine_code_difference_max_lsb = {measure.code_error(predicted, circuit)}")
    print(f"sine_codes_differing = {np.count_nonzero(difference)}")
    print("transistor codes: " + " ".join(str(code) for code in circuit))
    print("model codes:      " + " ".join(str(code) for code in predicted))


if __name__ == "__main__":
    main()
