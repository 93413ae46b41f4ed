#!/usr/bin/env python3
# ============================================================================
# step_post.py   residual at every latch input after full-scale steps
# ============================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lepfold import measure  # noqa: E402

# The level a strobe decides is the one tracked after the strobe before.
TRACKED_AFTER = 1e-9
MIN_STEP = 0.4
TRACES = 2 + measure.FINE_SIGNALS


def figures(wave):
    """Worst residual of every fine path in LSB for rising and falling
    steps, from the columns that step.sp writes."""
    wave = np.asarray(wave, dtype=float)
    if wave.ndim != 2 or wave.shape[1] != 2 * TRACES:
        raise ValueError(f"expected {TRACES} traces, got shape {wave.shape}")
    time = wave[:, 0]
    level = wave[:, 1]
    strobe = wave[:, 3]
    outputs = wave[:, 5::2].T

    times, samples = measure.strobe_samples(time, strobe, outputs, 0.5 * np.max(strobe))
    decided = np.interp(times[:-1] + TRACKED_AFTER, time, level)
    steps, residuals = measure.step_residuals(decided, samples[1:], min_step=MIN_STEP)
    residuals = residuals / measure.LSB

    result = {}
    for direction, name in ((1, "rise"), (-1, "fall")):
        chosen = residuals[np.sign(steps) == direction]
        if chosen.shape[0] == 0:
            raise ValueError(f"no {name} step found")
        for path in range(measure.FINE_SIGNALS):
            try:
                result[f"step_residual_lsb_{path}_{name}"] = measure.worst_signed(chosen[:, path])
            except ValueError:
                raise ValueError(f"path {path} is clipped at every {name} target") from None
    result["steps"] = steps.size
    result["step_residual_max_lsb"] = max(abs(value) for key, value in result.items() if key != "steps")
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = figures(np.loadtxt(folder / "step_wave.txt", ndmin=2))
    except (OSError, ValueError) as error:
        raise SystemExit(f"step_post: {error}") from None
    for name, value in result.items():
        print(f"{name} = {value}" if name == "steps" else f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
