#!/usr/bin/env python3
# =============================================================================
# encoder_bench.py : Icarus testbench and reset test of the encoder
# =============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "lepfold_encoder.sv"

# bench source, figure it must print
RUNS = [
    (ROOT / "tests" / "encoder_tb.sv",       "failures"),
    (ROOT / "tests" / "encoder_reset_tb.sv", "unknown_outputs"),
]


def build_dir():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "encoder_bench")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(command, log):
    result = subprocess.run(command, capture_output=True, text=True)
    log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        sys.exit(f"encoder_bench: {' '.join(map(str, command))} exited with {result.returncode}")
    return result.stdout


def main():
    folder = build_dir()
    figures = {}

    with open(folder / "encoder_bench.log", "w") as log:
        for source, figure in RUNS:
            image = folder / (source.stem + ".vvp")
            run(["iverilog", "-g2012", "-o", str(image), str(RTL), str(source)], log)
            output = run(["vvp", "-n", str(image)], log)

            # The figure is taken from the last line that prints it, and a
            # run that prints none fails rather than reading as zero.
            values = re.findall(rf"^{figure} = (\d+)\s*$", output, re.MULTILINE)
            if not values:
                sys.stderr.write(output)
                sys.exit(f"encoder_bench: {source.name} printed no '{figure} = N'")
            figures[figure] = int(values[-1])

    for figure, value in figures.items():
        print(f"{figure} = {value}")


if __name__ == "__main__":
    main()
