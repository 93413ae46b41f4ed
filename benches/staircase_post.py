#!/usr/bin/env python3
# ============================================================================
# staircase_post.py   code error of the staircase bench
# ============================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from lepfold import measure  # noqa: E402
import make_staircase  # noqa: E402

# A sample tracked in cycle c is strobed at the next rising edge, taken by the
# encoder on the falling edge and registered two rising edges later. The
# codes are read on a 5 ns grid half a cycle after each rising edge.
SAMPLE_OFFSET = 4


def read_codes(path, vdd):
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 14:
        raise SystemExit(f"staircase_post: {path} has {table.shape[1]} columns, expected 14")
    levels = table[:, 1::2]
    if np.any(~np.isfinite(levels)):
        raise SystemExit("staircase_post: non-finite output level")
    bits = levels > vdd / 2
    # a bridge left undefined sits at half the supply
    defined = np.all((levels < 0.25 * vdd) | (levels > 0.75 * vdd), axis=1)
    codes = bits[:, :6] @ (1 << np.arange(6))
    return table[:, 0], codes, bits[:, 6], defined


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, codes, valid, defined = read_codes(folder / "staircase_codes.txt", vdd)
    period = make_staircase.PERIOD

    inside, outside, near_edge = [], [], []
    for index, (level, expected) in enumerate(make_staircase.steps()):
        cycle = make_staircase.WARMUP_CYCLES + index
        sample = np.flatnonzero(np.isclose(time, (cycle + SAMPLE_OFFSET) * period, atol=period / 100))
        if sample.size != 1:
            raise SystemExit(f"staircase_post: no sample for step {index}")
        if not defined[sample[0]]:
            raise SystemExit(f"staircase_post: an output is undefined at step {index}")
        got = int(codes[sample[0]])
        if not valid[sample[0]]:
            raise SystemExit(f"staircase_post: VALID low at step {index}")
        in_range = not isinstance(level, str) and abs(level) < 0.4
        (inside if in_range else outside).append((expected, got))
        if in_range and abs((level + 0.4) / measure.LSB - expected - 0.5) > 0.25:
            near_edge.append((expected, got))

    expected, got = zip(*inside)
    error = measure.code_error(list(expected), list(got))
    wrong = sum(1 for want, have in outside if want != have)
    print(f"code_error_max_lsb = {error}")
    if near_edge:
        print(f"edge_code_error_max_lsb = {measure.code_error(*map(list, zip(*near_edge)))}")
    print(f"beyond_full_scale_wrong = {wrong}")
    print("codes: " + " ".join(str(have) for _, have in inside + outside))


if __name__ == "__main__":
    main()
