#!/usr/bin/env python3
# ============================================================================
# folders_post.py   folder crossings against n = 4f + 16c
# ============================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lepfold import measure  # noqa: E402

# The cells within 16 LSB of either end have a neighbour on one side only.
END_CELLS = 16


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    sweep = np.loadtxt(folder / "folders_sweep.txt", ndmin=2)
    if sweep.shape[1] != 8:
        raise SystemExit(f"folders_post: expected 4 folder signals, got {sweep.shape[1] // 2}")
    vin = sweep[:, 0]
    worst = 0.0
    worst_end = 0.0
    for fold in range(4):
        found = measure.crossings(vin, sweep[:, 2 * fold + 1])[0]
        for cell in range(5 if fold == 0 else 4):
            n = 4 * fold + 16 * cell
            ideal = -0.4 + n * measure.LSB
            near = found[np.argmin(np.abs(found - ideal))] if len(found) else np.nan
            error = (near - ideal) / measure.LSB
            print(f"folder{fold}_n{n}_error_lsb = {error:.3f}")
            worst = max(worst, abs(error))
            if n < END_CELLS or n > 64 - END_CELLS:
                worst_end = max(worst_end, abs(error))
        print(f"folder{fold}_crossings = {len(found)}")
    print(f"folder_error_max_lsb = {worst:.3f}")
    print(f"end_crossing_error_max_lsb = {worst_end:.3f}")


if __name__ == "__main__":
    main()
