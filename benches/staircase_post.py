#!/usr/bin/env python3
# ============================================================================
# staircase_post.py   staircase runs side by side, and their code error
# ============================================================================
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from lepfold import measure  # noqa: E402
import cosim  # noqa: E402
import staircase_steps  # noqa: E402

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


def run_part(folder, number, first, last):
    plus, minus = staircase_steps.stimulus(first, last)
    replacements = {
        "$INPUT_PLUS": plus,
        "$INPUT_MINUS": minus,
        "$STOP": f"{staircase_steps.stop_time(first, last) * 1e9:.2f}n",
    }
    name = f"part{number}"
    text = cosim.corner_deck(cosim.ROOT / "benches" / "staircase.sp", replacements, name)
    return cosim.simulate(folder / name, text, "staircase_post")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    period = staircase_steps.PERIOD
    table = staircase_steps.steps()

    parts = staircase_steps.parts()
    with ThreadPoolExecutor(len(parts)) as pool:
        places = list(pool.map(lambda item: run_part(folder, item[0], *item[1]), enumerate(parts)))

    inside, outside, near_edge = [], [], []
    for place, (first, last) in zip(places, parts):
        time, codes, valid, defined = read_codes(place / "staircase_codes.txt", vdd)
        for index in range(first, last):
            level, expected = table[index]
            cycle = staircase_steps.WARMUP_CYCLES + index - first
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
