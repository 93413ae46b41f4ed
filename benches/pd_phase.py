#!/usr/bin/env python3
# ============================================================================
# pd_phase.py   wake time against the phase of PD's fall
# ============================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from lepfold import measure  # noqa: E402
import wake_post  # noqa: E402
from staircase_post import process_limit  # noqa: E402
from wake_post import PERIOD, Case, NoWake, code_centre  # noqa: E402

PHASES = 8
PROCESSES = 4
SWEEP_EDGE = wake_post.CLOCK_EDGE + PERIOD
SWEEP_CODE = 59
SHORT_POWER_DOWN = 10e-9

# Inputs of the second pass at the worst phase
INPUTS = [("code0", code_centre(0)), ("code31", code_centre(31)), ("code63", code_centre(63)),
          ("over", 0.45)]


class NoResult(NoWake):
    """A case whose run failed or whose output can not be read."""


def phase_ns(case):
    """Time from the last rising CLK edge to PD's fall."""
    step = round((case.fall - wake_post.CLOCK_EDGE) * 1e12) % round(PERIOD * 1e12)
    return step / 1e3


def phase_count():
    text = os.environ.get("PD_PHASES", "").strip() or str(PHASES)
    if not text.isdigit() or int(text) < 1:
        raise SystemExit(f"PD_PHASES must be a whole number of 1 or more, not {text!r}")
    return int(text)


def sweep_cases(count):
    """PD falling at count equal steps over one cycle from a rising CLK edge."""
    return [Case(f"phase{step}", code_centre(SWEEP_CODE), SWEEP_EDGE + step * PERIOD / count)
            for step in range(count)]


def worst_phase_cases(fall):
    cases = [Case(f"{label}_worst", vin, fall) for label, vin in INPUTS]
    return cases + [Case("pd10_worst", code_centre(SWEEP_CODE), fall, SHORT_POWER_DOWN)]


def results(folder, cases, vdd, processes):
    """Wake time or NoWake of every wake, by name, with its case."""
    found = {}
    for case, place in zip(cases, wake_post.run_cases(folder, cases, processes)):
        if isinstance(place, SystemExit):
            wakes = {name: NoResult(f"run failed, {place}") for name in wake_post.wake_names(case)}
        else:
            try:
                wakes = wake_post.case_wakes(place, case, vdd)[0]
            except (SystemExit, OSError, ValueError) as error:
                wakes = {name: NoResult(f"output unreadable, {error}") for name in wake_post.wake_names(case)}
        for name, result in wakes.items():
            found[name] = (case, result)
    return found


def describe(name, case, result):
    wake = f"none ({result})" if isinstance(result, NoWake) else f"{result[0]:.2f}"
    return f"{name}: phase {phase_ns(case):.3f} ns, input {case.vin:+.5f} V, wake_ns {wake}"


def figures_of(found):
    """Wake figures by name, None where a wake has none. They are rounded to
    the picosecond, so equal wakes stay equal and the first of them is worst."""
    return {name: None if isinstance(result, NoWake) else round(float(result[0]), 3)
            for name, (_, result) in found.items()}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    processes = process_limit(PROCESSES)

    sweep = results(folder, sweep_cases(phase_count()), vdd, processes)
    name, _ = measure.worst_or_missing(figures_of(sweep))
    found = {**sweep, **results(folder, worst_phase_cases(sweep[name][0].fall), vdd, processes)}
    for name, (case, result) in found.items():
        print(describe(name, case, result))

    name, worst = measure.worst_or_missing(figures_of(found))
    print("worst: " + describe(name, *found[name]))
    if worst is not None:
        print(f"wake_ns = {worst:.2f}")

    failed = [name for name, (_, result) in found.items() if isinstance(result, NoResult)]
    if failed:
        raise SystemExit(f"pd_phase: no result from {', '.join(failed)}")


if __name__ == "__main__":
    main()
