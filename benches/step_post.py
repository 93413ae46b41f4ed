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


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    wave = np.loadtxt(folder / "step_wave.txt", ndmin=2)
    if wave.shape[1] != 36:
        raise SystemExit(f"step_post: expected 18 traces, got {wave.shape[1] // 2}")
    time = wave[:, 0]
    level = wave[:, 1]
    strobe = wave[:, 3]
    outputs = wave[:, 5::2].T

    times, samples = measure.strobe_samples(time, strobe, outputs, 0.5 * np.max(strobe))
    decided = np.interp(times[:-1] + TRACKED_AFTER, time, level)
    steps, residuals = measure.step_residuals(decided, samples[1:], min_step=0.4)
    residuals = residuals / measure.LSB

    worst = 0.0
    for direction, name in ((1, "up"), (-1, "down")):
        chosen = residuals[np.sign(steps) == direction]
        if chosen.size == 0:
            raise SystemExit(f"step_post: no {name} step found")
        for output in range(measure.FINE_SIGNALS):
            try:
                value = measure.worst_signed(chosen[:, output])
            except ValueError:
                raise SystemExit(f"step_post: output {output} is clipped at every {name} target") from None
            print(f"step_residual_{name}_lsb_{output} = {value:.4f}")
            worst = max(worst, abs(value))
    print(f"steps = {steps.size}")
    print(f"step_residual_max_lsb = {worst:.4f}")


if __name__ == "__main__":
    main()
