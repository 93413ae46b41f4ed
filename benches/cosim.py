#!/usr/bin/env python3
# ============================================================================
# cosim.py   one ngspice process a deck, with the encoder image
# ============================================================================
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
IMAGE = ROOT / "build" / "encoder" / "encoder_cosim.vvp"
FAILED = re.compile(r"(?im)^\s*error|simulation interrupted|timestep too small|aborted")

# Icarus can not go back when ngspice rejects a step that it has already
# been given, and says so on a line of its own. A step back of up to 20 ps
# (0.4 % of a clock period) only moves the time at which the encoder sees an
# input, and a wrong capture would show in the codes that the benches judge,
# so such lines are counted and printed. Any longer step back fails the run.
REVERSAL = re.compile(r"(?m)^Error: time reversal \(([-+.e\d]+)->([-+.e\d]+)\) in Icarus Shim VPI!$")
REVERSAL_LIMIT = 20e-12


def corner_deck(template, replacements, name):
    """The template with the corner's header and netlist, the image path and the replacements."""
    title, body = template.read_text().split("\n", 1)
    body = body.replace("$ROOT", str(ROOT)).replace("$IMAGE", "./encoder_cosim.vvp")
    for key, value in replacements.items():
        if key not in body:
            raise SystemExit(f"cosim: {template.name} has no {key}")
        body = body.replace(key, value)
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    return f"{title} ({name})\n.include \"{header}\"\n.include \"{netlist}\"\n{body}"


def run_plain(place, text):
    """Runs one deck with no encoder image in its folder; returns the exit code and the log."""
    place.mkdir(parents=True, exist_ok=True)
    (place / "run.sp").write_text(text)
    with open(place / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT)
    return done.returncode, (place / "run.log").read_text(errors="replace")


def simulate(place, text, bench):
    """Runs one deck in its own folder, because a second d_cosim instance in one process loads no image."""
    place.mkdir(parents=True, exist_ok=True)
    image = place / "encoder_cosim.vvp"
    image.unlink(missing_ok=True)
    image.symlink_to(IMAGE)
    (place / "run.sp").write_text(text)
    with open(place / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT)
    steps_back = log_steps_back((place / "run.log").read_text(errors="replace"))
    if done.returncode or steps_back is None:
        raise SystemExit(f"{bench}: run {place.name} failed, see {place / 'run.log'}")
    if steps_back:
        print(f"cosim_reversals_{place.name} = {len(steps_back)}")
        print(f"cosim_reversal_max_ps_{place.name} = {max(steps_back) * 1e12:.2f}")
    return place


def log_steps_back(text):
    """The shim's steps back in seconds, or None for a failed run."""
    steps_back = [float(ahead) - float(back) for ahead, back in REVERSAL.findall(text)]
    if FAILED.search(REVERSAL.sub("", text)) or any(step > REVERSAL_LIMIT for step in steps_back):
        return None
    return steps_back
