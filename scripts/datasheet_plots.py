#!/usr/bin/env python3
# ============================================================================
# datasheet_plots.py   datasheet curves from a sign-off run folder
# ============================================================================
import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from lepfold import measure  # noqa: E402
import staircase_steps  # noqa: E402

DEFAULT_RUN = ROOT / "build" / "signoff" / "lepfold" / "spec"
PLOTS = ["dnl", "transfer", "wake", "enob"]
WAKE_LINES = ["vbs", "vbpt", "vbns", "vcn", "vcp", "vbnh", "vbp", "ibias", "vsp", "vsn", "vrp", "vrn", "t4", "t12"]
SHOWN_LINES = ["vbpt", "vbns", "vcp", "vbs"]

# A step tracked in cycle c is read half a cycle after the rising edge of
# cycle c + 4, as the staircase bench reads it.
SAMPLE_OFFSET = 4


class PlotInputError(Exception):
    pass


# ----------------------------------------------------------------------------
# Run folder inputs
# ----------------------------------------------------------------------------

def need(path):
    if not path.is_file():
        raise PlotInputError(f"{path} is missing")
    return path


def table(path, columns):
    try:
        data = np.loadtxt(need(path), ndmin=2)
    except ValueError as error:
        raise PlotInputError(f"{path} does not parse: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != columns:
        raise PlotInputError(f"{path} has shape {data.shape}, expected {columns} columns")
    if not np.all(np.isfinite(data)):
        raise PlotInputError(f"{path} holds non-finite values")
    return data


def corner_vdd(folder):
    """VDDA of a run, from the corner header that signoff writes beside it."""
    text = need(folder / "header.spice").read_text()
    match = re.search(r"(?m)^\.param vdd=([-+.eE\d]+)\s*$", text)
    if not match:
        raise PlotInputError(f"{folder / 'header.spice'} sets no vdd")
    return float(match.group(1))


def latch_offsets(log):
    found = {}
    for line in need(log).read_text(errors="replace").splitlines():
        match = re.fullmatch(r"latch_offset_(\d+) = (\S+)", line.strip())
        if match:
            found[int(match.group(1))] = float(match.group(2))
    if sorted(found) != list(range(measure.FINE_SIGNALS)):
        raise PlotInputError(f"{log} holds latch offsets {sorted(found)}, expected 0 to 15")
    return np.array([found[k] for k in range(measure.FINE_SIGNALS)])


# ----------------------------------------------------------------------------
# DNL and INL
# ----------------------------------------------------------------------------

def linearity(folder):
    """DNL of codes 1 to 62 and INL of transitions 1 to 63, in LSB."""
    sweep = table(folder / "dnl_sweep.txt", 2 * measure.FINE_SIGNALS)
    offsets = latch_offsets(folder / "run.log")

    # wrdata repeats the sweep column before every signal
    vin = sweep[:, 0]
    signals = sweep[:, 1::2].T - offsets[:, None]
    transitions = measure.fine_transitions(vin, signals)
    if np.any(np.isnan(transitions)):
        missing = [n + 1 for n in np.flatnonzero(np.isnan(transitions))]
        raise PlotInputError(f"{folder}: no level found for transitions {missing}")

    inl = (transitions - measure.ideal_level(np.arange(1, measure.CODES))) / measure.LSB
    return measure.dnl(transitions).dnl, inl


def plot_dnl(pyplot, folder, out):
    dnl, inl = linearity(folder)
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(5.0, 3.6), sharex=True)
    upper.bar(np.arange(1, measure.CODES - 1), dnl, width=0.8, color="tab:blue")
    upper.set_ylabel("DNL (LSB)")
    lower.plot(np.arange(1, measure.CODES), inl, ".-", color="tab:red", markersize=3, linewidth=0.8)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    for axes in (upper, lower):
        axes.axhline(0, color="0.5", linewidth=0.5)
        axes.grid(alpha=0.3)
    lower.set_xlim(0, measure.CODES - 1)
    return save(pyplot, figure, out)


# ----------------------------------------------------------------------------
# Staircase transfer
# ----------------------------------------------------------------------------

def staircase_codes(path, vdd):
    data = table(path, 14)
    levels = data[:, 1::2]
    defined = np.all((levels < 0.25 * vdd) | (levels > 0.75 * vdd), axis=1)
    bits = levels > vdd / 2
    return data[:, 0], bits[:, :6] @ (1 << np.arange(6)), bits[:, 6], defined


def transfer(folder):
    """Input level, expected and read code of every staircase step with a level in volts."""
    vdd = corner_vdd(folder)
    steps = staircase_steps.steps()
    points = []
    for number, (first, last) in enumerate(staircase_steps.parts()):
        time, codes, valid, defined = staircase_codes(folder / f"part{number}" / "staircase_codes.txt", vdd)
        for index in range(first, last):
            level, expected = steps[index]
            if isinstance(level, str):
                continue

            cycle = staircase_steps.WARMUP_CYCLES + index - first + SAMPLE_OFFSET
            sample = np.flatnonzero(np.isclose(time, cycle * staircase_steps.PERIOD,
                                               atol=staircase_steps.PERIOD / 100))
            if sample.size != 1 or not defined[sample[0]] or not valid[sample[0]]:
                raise PlotInputError(f"{folder}: no valid code for step {index} in part {number}")
            points.append((level, expected, int(codes[sample[0]])))
    if not points:
        raise PlotInputError(f"{folder}: no staircase step")
    return np.array(sorted(points))


def plot_transfer(pyplot, folder, out):
    points = transfer(folder)
    level, expected, got = points.T
    ramp = np.linspace(-0.65, 0.65, 2601)

    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(5.0, 3.6), sharex=True,
                                             gridspec_kw={"height_ratios": [3, 1]})
    upper.step(ramp, measure.ideal_code(ramp), where="post", color="0.6", linewidth=0.8, label="ideal")
    upper.plot(level, got, ".", color="tab:blue", markersize=4, label="DOUT")
    upper.set_ylabel("code")
    upper.legend(loc="upper left", fontsize=8)
    lower.plot(level, got - expected, ".", color="tab:red", markersize=4)
    lower.set_ylabel("error (LSB)")
    lower.set_xlabel("VINP - VINN (V)")
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    lower.set_xlim(-0.65, 0.65)
    return save(pyplot, figure, out)


# ----------------------------------------------------------------------------
# Wake-up
# ----------------------------------------------------------------------------

def wake_case(folder, vdd):
    """Codes and VALID on a 5 ns grid, and the bias lines, of one wake case."""
    codes_table = table(folder / "wake_codes.txt", 14)
    lines_table = table(folder / "wake_lines.txt", 2 * len(WAKE_LINES))
    time = codes_table[:, 0]
    grid = np.arange(staircase_steps.PERIOD, time[-1], staircase_steps.PERIOD)
    levels = np.array([np.interp(grid, time, codes_table[:, 2 * bit + 1]) for bit in range(7)]).T
    bits = levels > vdd / 2
    lines = {name: lines_table[:, 2 * k + 1] for k, name in enumerate(WAKE_LINES)}
    return grid, bits[:, :6] @ (1 << np.arange(6)), bits[:, 6], lines_table[:, 0], lines


def pd_edges(folder):
    """Times at which PD falls, rises and falls again, from the case's deck."""
    text = need(folder / "run.sp").read_text()
    match = re.search(r"(?m)^\.param (.*\bfall1=.*)$", text)
    if not match:
        raise PlotInputError(f"{folder / 'run.sp'} has no wake case parameters")
    params = dict(re.findall(r"(\w+)=([-+.eE\d]+)", match.group(1)))
    try:
        return [float(params[name]) for name in ("fall1", "rise1", "fall2")]
    except KeyError as error:
        raise PlotInputError(f"{folder / 'run.sp'} lacks the case parameter {error}") from None


def plot_wake(pyplot, folder, out):
    vdd = corner_vdd(folder.parent)
    grid, codes, valid, time, lines = wake_case(folder, vdd)
    stop = time[-1]
    fall1, rise1, fall2 = pd_edges(folder)
    awake = grid < min(rise1, stop)
    wake = measure.wake_ns(grid[awake], codes[awake], valid[awake].astype(float), fall1, int(codes[awake][-1]))

    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(5.0, 3.8), sharex=True)
    upper.step(grid * 1e9, codes, where="post", color="tab:blue", linewidth=0.9, label="DOUT")
    upper.fill_between(grid * 1e9, 0, 63, where=valid, step="post", color="tab:green", alpha=0.15,
                       label="VALID high")
    upper.set_ylabel("code")
    upper.set_ylim(-2, 65)
    upper.legend(loc="center right", fontsize=7)
    for name in SHOWN_LINES:
        lower.plot(time * 1e9, lines[name], linewidth=0.8, label=name.upper())
    lower.set_ylabel("line (V)")
    lower.set_xlabel("time (ns)")
    lower.legend(loc="center right", fontsize=7, ncol=2)
    upper.annotate(f"{wake:.1f} ns", xy=(fall1 * 1e9 + wake, 2), xytext=(4, 0), textcoords="offset points",
                   fontsize=8)
    for axes in (upper, lower):
        axes.axvline(fall1 * 1e9 + wake, color="tab:red", linestyle=":", linewidth=0.9)
        axes.axvspan(0, fall1 * 1e9, color="0.85")
        if rise1 < stop:
            axes.axvspan(rise1 * 1e9, min(fall2, stop) * 1e9, color="0.85")
        axes.grid(alpha=0.3)
    lower.set_xlim(0, stop * 1e9)
    return save(pyplot, figure, out)


# ----------------------------------------------------------------------------
# ENOB against input frequency (model)
# ----------------------------------------------------------------------------

def enob_sweep(path):
    """Input frequency in Hz and ENOB in bits, one row each, from the model bench."""
    data = table(path, 2)
    if np.any(data[:, 0] <= 0) or np.any(np.diff(data[:, 0]) <= 0):
        raise PlotInputError(f"{path}: frequencies must be positive and rising")
    if np.any((data[:, 1] < 0) | (data[:, 1] > 6.5)):
        raise PlotInputError(f"{path}: ENOB outside 0 to 6.5 bits")
    return data[:, 0], data[:, 1]


def plot_enob(pyplot, path, out):
    frequency, enob = enob_sweep(path)
    figure, axes = pyplot.subplots(figsize=(5.0, 2.8))
    axes.plot(frequency / 1e6, enob, "o-", color="tab:blue", markersize=3, linewidth=0.9)
    axes.axhline(5.2, color="tab:red", linestyle="--", linewidth=0.7, label="5.2 bits")
    axes.set_xlabel("input frequency (MHz)")
    axes.set_ylabel("ENOB (bits)")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    return save(pyplot, figure, out)


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def save(pyplot, figure, out):
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    pyplot.close(figure)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from a signoff run folder")
    parser.add_argument("run", nargs="?", type=Path, default=DEFAULT_RUN,
                        help="the spec folder of a signoff run of signoff/lepfold.toml")
    parser.add_argument("--only", default=",".join(PLOTS),
                        help=f"comma-separated subset of {','.join(PLOTS)}")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--wake-corner", default="slow")
    parser.add_argument("--wake-case", default="hi_before")
    parser.add_argument("--enob", type=Path,
                        help="the model bench's ENOB sweep, default RUN/model/slow/enob_sweep.txt")
    args = parser.parse_args(argv)

    chosen = [name for name in args.only.split(",") if name]
    unknown = sorted(set(chosen) - set(PLOTS))
    if unknown or not chosen:
        parser.error(f"unknown plots {unknown}, choose from {PLOTS}")

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    makers = {
        "dnl": lambda: plot_dnl(pyplot, args.run / "dnl" / "tt", args.out / "dnl_inl.png"),
        "transfer": lambda: plot_transfer(pyplot, args.run / "staircase" / "tt", args.out / "transfer.png"),
        "wake": lambda: plot_wake(pyplot, args.run / "wake" / args.wake_corner / args.wake_case,
                                  args.out / "wake.png"),
        "enob": lambda: plot_enob(pyplot, args.enob or args.run / "model" / "slow" / "enob_sweep.txt",
                                  args.out / "enob.png"),
    }
    args.out.mkdir(parents=True, exist_ok=True)
    failed = []
    for name in chosen:
        try:
            print(f"{name}: wrote {makers[name]()}")
        except (PlotInputError, ValueError) as error:
            print(f"{name}: FAILED, {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"plots not made: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
