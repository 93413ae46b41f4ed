#!/usr/bin/env python3
# ============================================================================
# dnl_post.py   transitions, DNL and missing codes from the dnl bench
# ============================================================================
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lepfold import measure  # noqa: E402


def read_offsets(log):
    """The latch offsets that the deck echoes, in volts, in latch order."""
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"latch_offset_(\d+) = (\S+)", line.strip())
        if match:
            found[int(match.group(1))] = float(match.group(2))
    if sorted(found) != list(range(16)):
        raise SystemExit(f"dnl_post: latch offsets missing from {log}: found {sorted(found)}")
    return np.array([found[k] for k in range(16)])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    sweep = np.loadtxt(folder / "dnl_sweep.txt", ndmin=2)
    offsets = read_offsets(folder / "run.log")
    if sweep.shape[1] != 32 or offsets.shape != (16,):
        raise SystemExit(f"dnl_post: expected 16 signals and 16 offsets, got {sweep.shape} and {offsets.shape}")

    # wrdata repeats the sweep column before every signal
    vin = sweep[:, 0]
    signals = sweep[:, 1::2].T - offsets[:, None]

    transitions = measure.fine_transitions(vin, signals)
    result = measure.dnl(transitions)
    print(f"inl_max_lsb = {np.nanmax(np.abs(transitions - measure.ideal_level(np.arange(1, 64)))) / measure.LSB:.3f}")
    print(f"dnl_max_lsb = {result.max_abs_dnl:.4f}")
    print(f"missing_codes = {len(result.missing_codes)}")


if __name__ == "__main__":
    main()
