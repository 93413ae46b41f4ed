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


def process_limit(default):
    """Simulations at once, from LEPFOLD_PROCESSES or the default."""
    text = os.environ.get("LEPFOLD_PROCESSES", "").strip() or str(default)
    if not text.isdigit() or int(text) < 1:
        raise SystemExit(f"LEPFOLD_PROCESSES must be a whole number of 1 or more, not {text!r}")
    return int(text)


def run_part(folder, number, first, last, table_name):
    plus, minus = staircase_steps.stimulus(first, last, table_name)
    replacements = {
        "$INPUT_PLUS": plus,
        "$INPUT_MINUS": minus,
        "$STOP": f"{staircase_steps.stop_time(first, last) * 1e9:.2f}n",
    }
    name = f"part{number}"
    text = cosim.corner_deck(cosim.ROOT / "benches" / "staircase.sp", replacements, name)
    return cosim.simulate(folder / name, text, "staircase_post")


def read_steps(places, parts, vdd, table=None):
    """Code read for every step, from the runs' code files in step order."""
    table = staircase_steps.steps() if table is None else table
    period = staircase_steps.PERIOD
    got = []
    for place, (first, last) in zip(places, parts):
        time, codes, valid, defined = read_codes(place / "staircase_codes.txt", vdd)
        for index in range(first, last):
            cycle = staircase_steps.WARMUP_CYCLES + index - first
            sample = np.flatnonzero(np.isclose(time, (cycle + SAMPLE_OFFSET) * period, atol=period / 100))
            if sample.size != 1:
                raise SystemExit(f"staircase_post: no sample for step {index}")
            if not defined[sample[0]]:
                raise SystemExit(f"staircase_post: an output is undefined at step {index}")
            if not valid[sample[0]]:
                raise SystemExit(f"staircase_post: VALID low at step {index}")
            got.append(int(codes[sample[0]]))
    if len(got) != len(table):
        raise SystemExit(f"staircase_post: {len(got)} steps read of {len(table)}")
    return got


def differential(level, vdd):
    if level == "rail+":
        return vdd
    if level == "rail-":
        return -vdd
    return level


def figures(table, got, vdd):
    """Code error over every step, and the error of each kind of step."""
    expected = [code for _, code in table]
    inputs = [differential(level, vdd) for level, _ in table]
    low = staircase_steps.LOW_END
    beyond = [index for index, volts in enumerate(inputs) if abs(volts) >= -low]
    recovery = [index + 1 for index in beyond if index + 1 < len(inputs) and index + 1 not in beyond]
    near_edge = [index for index, volts in enumerate(inputs) if index not in beyond
                 and abs((volts - low) / measure.LSB - expected[index] - 0.5) > 0.25]

    worst = measure.worst_step(expected, got)
    result = {
        "code_error_max_lsb": measure.code_error(expected, got),
        "code_levels_scored": len(expected),
        "code_error_worst_step": worst,
        "code_error_worst_input_v": round(inputs[worst], 6),
        "code_error_worst_expected": expected[worst],
        "code_error_worst_code": got[worst],
    }
    # a level that repeats the one before shows the settled code
    held = [index for index in range(1, len(inputs)) if inputs[index] == inputs[index - 1]]
    jumped = [index for index in range(len(inputs)) if index not in held]
    chosen_sets = [("edge_code_error_max_lsb", near_edge), ("overload_recovery_error_max_lsb", recovery)]
    if held:
        chosen_sets += [("held_code_error_max_lsb", held), ("jump_code_error_max_lsb", jumped)]
    for name, chosen in chosen_sets:
        if chosen:
            result[name] = measure.code_error([expected[index] for index in chosen], [got[index] for index in chosen])
    result["beyond_full_scale_wrong"] = sum(1 for index in beyond if got[index] != expected[index])
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    table_name = sys.argv[1] if len(sys.argv) > 1 else "full"
    table = staircase_steps.table_of(table_name)
    parts = staircase_steps.parts(table_name)

    with ThreadPoolExecutor(process_limit(len(parts))) as pool:
        places = list(pool.map(lambda item: run_part(folder, item[0], *item[1], table_name), enumerate(parts)))

    got = read_steps(places, parts, vdd, table)
    for name, value in figures(table, got, vdd).items():
        print(f"{name} = {value}")
    print("codes: " + " ".join(str(code) for code in got))


if __name__ == "__main__":
    main()
