#!/usr/bin/env python3
# ============================================================================
# pd_split.py   power-down current of each block
# ============================================================================
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cosim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

CELLS = {"XBIAS": "bias_gen", "XCLK": "clock_gen", "XSH": "sample_hold", "XLAD": "ref_ladder",
         "XCORE": "fi_core", "XF": "fine_comparator", "XC": "coarse_comparator",
         "XR": "coarse_comparator", "XL": "latch", "XENC": "encoder"}


def cell(instance):
    """Blocks with several instances are summed under the name of their cell."""
    for prefix in sorted(CELLS, key=len, reverse=True):
        if instance.startswith(prefix):
            return CELLS[prefix]
    raise SystemExit(f"pd_split: no cell for {instance}")


# ----------------------------------------------------------------------------
# Top with a meter in each block's supply
# ----------------------------------------------------------------------------

def metered_top():
    lines, meters, inside, instance = [], [], False, None
    for line in (ROOT / "cells" / "lepfold.spice").read_text().splitlines():
        if line.startswith(".subckt lepfold "):
            inside = True
        elif inside and line.startswith(".ends"):
            lines += [f"VM_{name}_{supply} {supply} {supply}_{name} 0" for name, supply in meters]
            inside = False
        elif inside and (line.startswith("X") or (line.startswith("+") and instance)):
            words = line.split()
            instance = words[0] if line.startswith("X") else instance
            for index, word in enumerate(words):
                if word in ("VDDA", "VDDD"):
                    meters.append((instance, word))
                    words[index] = f"{word}_{instance}"
            line = " ".join(words)
        else:
            instance = None
        lines.append(line)
    return "\n".join(lines) + "\n", meters


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck(top, meters):
    text = (ROOT / "benches" / "pd.sp").read_text()
    title, body = text.split("\n", 1)
    body = body.replace(".include $ROOT/cells/lepfold.spice", f".include {top}")
    body = body.replace("$ROOT", str(ROOT))
    names = [f"v.xadc.vm_{instance.lower()}_{supply.lower()}" for instance, supply in meters]
    measures = "\n".join(f"meas tran m{index} avg i({name}) from=52.5n to=102.5n\n"
                         f"echo \"{instance} {supply} $&m{index}\""
                         for index, (name, (instance, supply)) in enumerate(zip(names, meters)))
    body = body.replace("save i(vdda)", "save " + " ".join(f"i({name})" for name in names) + "\nsave i(vdda)")
    body = body.replace(".endc", measures + "\n.endc")
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    return f"{title} (split)\n.include \"{header}\"\n.include \"{netlist}\"\n{body}"


def main():
    place = Path(os.environ.get("SIGNOFF_DIR", "."))
    place.mkdir(parents=True, exist_ok=True)
    top, meters = metered_top()
    (place / "top.spice").write_text(top)
    code, text = cosim.run_plain(place, deck(place / "top.spice", meters))
    if code or cosim.FAILED.search(text):
        raise SystemExit(f"pd_split: failed, see {place / 'run.log'}")

    totals = {}
    for instance, supply, value in re.findall(r"(?m)^(X\w+) (VDD[AD]) (\S+)$", text):
        totals[cell(instance)] = totals.get(cell(instance), 0.0) + float(value) * 1e6
    if len(totals) != len({cell(instance) for instance, _ in meters}):
        raise SystemExit("pd_split: a block meter printed no figure")
    for name, value in totals.items():
        print(f"{name}_ua = {value:.4f}")
    for name in ("vdda_ua", "vddd_ua", "reference_ua", "ibias_ua", "idd_pd_ua"):
        found = re.search(rf"(?m)^{name} = (\S+)$", text)
        if not found:
            sys.exit(f"pd_split: no {name} in the log")
        print(f"{name} = {float(found.group(1)):.4f}")


if __name__ == "__main__":
    main()
