# =============================================================================
# model.py : error-and-noise model of the converter
# =============================================================================

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from lepfold import measure

BOLTZMANN = 1.380649e-23
HOLD_CAPACITANCE = 0.4e-12
FOLDERS = 4
PHASES = 4
CLOCK_PERIOD = 5e-9
COARSE_LEVELS = (-0.2, 0.0, 0.2)
RANGE_END = 0.4

# own group and group of the next folder, in units of four
WEIGHTS = np.array([[4, 0], [3, 1], [2, 2], [1, 3]])


def folder_cells(folder):
    """Cell numbers n of the active quad cells of a folder."""
    cells = [4 * folder + 16 * c for c in range(4)]
    return cells + [64] if folder == 0 else cells


# -----------------------------------------------------------------------------
# Sample-and-hold
# -----------------------------------------------------------------------------

@dataclass
class SampleHold:
    gain: float          # follower gain, V/V
    temperature: float   # kelvin

    def noise_sigma(self):
        """kT/C of both hold capacitors, differential, in volts at the input."""
        return np.sqrt(2 * BOLTZMANN * self.temperature / HOLD_CAPACITANCE)

    def hold(self, vin, rng=None):
        """Held differential level at the folder gates."""
        vin = np.asarray(vin, dtype=float)
        if rng is not None:
            vin = vin + rng.normal(0.0, self.noise_sigma(), vin.shape)
        return self.gain * vin


# -----------------------------------------------------------------------------
# Folders
# -----------------------------------------------------------------------------

@dataclass
class Folder:
    offset: float             # A, held cell and sinks
    tail: float               # A, differential current of a cell at full switch
    slope: float              # 1/V at the gates
    thresholds: np.ndarray    # V at the gates, one a cell

    def current(self, level, tail_errors=None, threshold_shifts=None):
        """Differential current at the fine output of this folder.

        Each cell is a pair, tail * tanh(slope * (v - threshold)), with the
        sign alternating because alternate cells are cross-coupled.
        """
        level = np.asarray(level, dtype=float)
        cells = len(self.thresholds)
        tails = self.tail * (1 + (np.zeros(cells) if tail_errors is None else tail_errors))
        thresholds = self.thresholds + (0 if threshold_shifts is None else threshold_shifts)
        signs = (-1.0) ** np.arange(cells)
        total = np.full(level.shape, self.offset)
        for sign, tail, threshold in zip(signs, tails, thresholds):
            total = total + sign * tail * np.tanh(self.slope * (level - threshold))
        return total


def fit_folder(level, current, folder, gain):
    """Folder curve fitted to the simulated fine output 4 * folder.

    Returns the folder and the rms misfit in amperes.
    """
    level = measure._finite(level, "level")
    current = measure._finite(current, "current")
    if level.shape != current.shape:
        raise ValueError("level and current differ in length")
    cells = np.array(folder_cells(folder))
    start = gain * measure.ideal_level(cells)

    def misfit(p):
        return (Folder(p[0], p[1], p[2], p[3:]).current(level) - current) * 1e6

    best = None
    for sign in (1.0, -1.0):
        guess = np.concatenate(([0.0, sign * 50e-6, 12.0], start))
        result = least_squares(misfit, guess)
        if best is None or result.cost < best.cost:
            best = result
    if not best.success:
        raise RuntimeError(f"the fit of folder {folder} did not converge: {best.message}")
    p = best.x
    return Folder(p[0], p[1], p[2], p[3:]), float(np.sqrt(np.mean(best.fun ** 2))) * 1e-6


# -----------------------------------------------------------------------------
# Mismatch
# -----------------------------------------------------------------------------

@dataclass
class Mismatch:
    """One draw of every mismatch source, zero for the nominal circuit."""
    threshold_shifts: list      # V at the gates, one array a folder (pairs and strings)
    tail_errors: list           # relative, one array a folder
    held_error: np.ndarray      # relative, tail of the held cell of folders 1 to 3
    sink_error: np.ndarray      # A, difference of one folder's two sinks
    mirror_input: np.ndarray    # relative, [folder, side]
    mirror_units: np.ndarray    # relative, [fine output, side, own or next group]
    comparator: np.ndarray      # A, front end and latch referred to the fine current

    @classmethod
    def none(cls):
        return cls([np.zeros(len(folder_cells(f))) for f in range(FOLDERS)],
                   [np.zeros(len(folder_cells(f))) for f in range(FOLDERS)],
                   np.zeros(FOLDERS), np.zeros(FOLDERS), np.zeros((FOLDERS, 2)),
                   np.zeros((measure.FINE_SIGNALS, 2, 2)), np.zeros(measure.FINE_SIGNALS))


SOURCES = ("pairs", "strings", "tails", "sinks", "mirror_inputs", "mirror_units", "front_end", "latch")


@dataclass
class Sigmas:
    """One-sigma of each source, in the units that Mismatch holds."""
    pair: float             # V, offset of a quad cell
    string_drop: float      # V, drop of one level-shift resistor
    string_unit: float      # relative, one level-shift resistor
    string_source: float    # relative, current of one string
    tail: float             # relative, one cell (two tails)
    sink: float             # A, difference of a folder's two sinks
    mirror_input: float     # relative, one mirror input of four units
    mirror_unit: float      # relative, one unit
    front_end: float        # A, loads and preamplifier referred to the fine current
    latch: float            # V at the latch input

    def draw(self, rng, gains, only=None):
        """A mismatch draw. gains holds each path's V/A at the latch input.
        With only, every other source is left at zero."""
        def scale(name):
            return 1.0 if only is None or only == name else 0.0

        # string taps, cell n at tap |n - 32| / 4 of the string on its side
        units = rng.normal(0.0, self.string_unit, (2, 8))
        sources = rng.normal(0.0, self.string_source, 2)
        taps = self.string_drop * (np.cumsum(units, axis=1) + np.outer(sources, np.arange(1, 9)))
        taps = np.concatenate((np.zeros((2, 1)), taps), axis=1) * scale("strings")

        shifts, tails = [], []
        held = np.zeros(FOLDERS)
        for f in range(FOLDERS):
            cells = np.array(folder_cells(f))
            tap = np.abs(cells - 32) // 4
            side = np.where(cells < 32, taps[0, tap], -taps[1, tap])
            pairs = rng.normal(0.0, self.pair, cells.size) * scale("pairs")
            shifts.append(pairs + side)
            tails.append(rng.normal(0.0, self.tail, cells.size) * scale("tails"))
            held[f] = 0.0 if f == 0 else rng.normal(0.0, self.tail) * scale("tails")
        sink = rng.normal(0.0, self.sink, FOLDERS) * scale("sinks")
        inputs = rng.normal(0.0, self.mirror_input, (FOLDERS, 2)) * scale("mirror_inputs")
        groups = np.zeros((measure.FINE_SIGNALS, 2, 2))
        for k in range(measure.FINE_SIGNALS):
            for group, weight in enumerate(WEIGHTS[k % PHASES]):
                if weight:
                    groups[k, :, group] = rng.normal(0.0, self.mirror_unit / np.sqrt(weight), 2)
        groups *= scale("mirror_units")
        front = rng.normal(0.0, self.front_end, measure.FINE_SIGNALS) * scale("front_end")
        latch = rng.normal(0.0, self.latch, measure.FINE_SIGNALS) / gains * scale("latch")
        return Mismatch(shifts, tails, held, sink, inputs, groups, front + latch)


# -----------------------------------------------------------------------------
# Kit mismatch coefficients
# -----------------------------------------------------------------------------

def kit_coefficients(models):
    """Threshold (V um) and current-factor (um) coefficients of sg13_lv devices and
    the relative sheet-resistance coefficient (um) of rppd, from the kit's model files."""
    models = Path(models)
    mos = (models / "sg13g2_moslv_mismatch.lib").read_text()
    found = {}
    for kind in ("nmos", "pmos"):
        for name in ("delvto", "factuo"):
            match = re.search(rf"sg13g2_lv_{kind}_{name}_mm\s*=\s*([-+.eE\d]+)", mos)
            if not match:
                raise ValueError(f"no sg13g2_lv_{kind}_{name}_mm in the kit's mismatch file")
            found[f"{kind}_{name}"] = float(match.group(1))
    resistors = (models / "resistors_mod_mismatch.lib").read_text()
    match = re.search(r"\.subckt rppd .*?smm_rsh=([-+.eE\d]+)", resistors, re.S)
    if not match:
        raise ValueError("no smm_rsh of rppd in the kit's resistor mismatch file")
    found["rppd"] = float(match.group(1)) / 100
    return found


def threshold_sigma(coefficients, kind, width, length):
    """Threshold sigma in volts of one device of the given size in um."""
    return coefficients[f"{kind}_delvto"] / np.sqrt(width * length)


def factor_sigma(coefficients, kind, width, length):
    """Relative current-factor sigma of one device."""
    return coefficients[f"{kind}_factuo"] / np.sqrt(width * length)


def resistor_sigma(coefficients, width, length):
    """Relative sigma of one rppd resistor."""
    return coefficients["rppd"] / np.sqrt(width * length)


def source_sigma(coefficients, kind, width, length, gm_id, gm_r=0.0, resistor=None):
    """Relative current sigma of a current source, with degeneration gm_r and its
    resistor's (width, length)."""
    degeneration = 1 + gm_r
    parts = [gm_id * threshold_sigma(coefficients, kind, width, length) / degeneration,
             factor_sigma(coefficients, kind, width, length) / degeneration]
    if resistor is not None:
        parts.append(resistor_sigma(coefficients, *resistor) * gm_r / degeneration)
    return float(np.sqrt(np.sum(np.square(parts))))


# -----------------------------------------------------------------------------
# Converter
# -----------------------------------------------------------------------------

@dataclass
class Converter:
    sample_hold: SampleHold
    folders: list             # four Folder
    common: float             # A, common-mode current of a fine output side
    gains: np.ndarray         # V/A at each latch input
    noise: float              # V rms at a latch input
    fractions: np.ndarray     # [fine output, rising or falling] share of the last step left at the strobe

    def fine_currents(self, level, mismatch=None):
        """Differential currents of the sixteen fine outputs at held levels,
        one row an output. level may hold one row an output."""
        mismatch = Mismatch.none() if mismatch is None else mismatch
        level = np.asarray(level, dtype=float)
        rows = level if level.ndim == 2 else np.broadcast_to(level, (measure.FINE_SIGNALS,) + level.shape)
        currents = np.empty(rows.shape)
        for k in range(measure.FINE_SIGNALS):
            folder, phase = divmod(k, PHASES)
            sides = []
            for f in (folder, folder + 1):
                source = f % FOLDERS
                difference = self.folders[source].current(
                    rows[k], mismatch.tail_errors[source], mismatch.threshold_shifts[source])
                held_cell = mismatch.held_error[source] * self.folders[source].tail
                difference = difference + held_cell + mismatch.sink_error[source]
                # folder 4 is folder 0 with its sides swapped
                if f == FOLDERS:
                    difference = -difference
                    gains = mismatch.mirror_input[source, ::-1]
                else:
                    gains = mismatch.mirror_input[source]
                sides.append((self.common + difference / 2, self.common - difference / 2, gains))
            plus = minus = 0.0
            for group, (weight, (p, n, gains)) in enumerate(zip(WEIGHTS[phase], sides)):
                if weight:
                    units = mismatch.mirror_units[k, :, group]
                    plus = plus + weight / 4 * (1 + gains[0] + units[0]) * p
                    minus = minus + weight / 4 * (1 + gains[1] + units[1]) * n
            currents[k] = plus - minus + mismatch.comparator[k]
        return currents

    def transitions(self, vin, mismatch=None):
        """The 63 DC transition levels in volts, from a fine grid of inputs."""
        return measure.fine_transitions(vin, self.fine_currents(self.sample_hold.hold(vin), mismatch))

    def convert(self, vin, previous, mismatch=None, rng=None):
        """Codes of a sequence of samples. previous is the input of the sample
        before the first. With rng, kT/C and comparator noise are drawn."""
        vin = measure._finite(vin, "vin")
        before = np.concatenate(([previous], vin[:-1]))
        step = vin - before
        rising = (step >= 0).astype(int)

        # each fine path sees its own share of the previous sample
        seen = vin[None, :] - self.fractions[np.arange(measure.FINE_SIGNALS)[:, None], 1 - rising[None, :]] * step[None, :]
        noise = None if rng is None else rng.normal(0.0, self.sample_hold.noise_sigma(), vin.size)
        held = self.sample_hold.gain * (seen + (0 if noise is None else noise[None, :]))
        currents = self.fine_currents(held, mismatch)
        if rng is not None:
            currents = currents + rng.normal(0.0, 1.0, currents.shape) * (self.noise / self.gains)[:, None]
        fine = currents.T > 0

        # coarse and range comparators are taken as ideal, since the fine code
        # corrects a coarse error of up to 8 LSB
        coarse = vin[:, None] > np.array(COARSE_LEVELS)[None, :]
        return encode(fine, coarse, vin < -RANGE_END, vin > RANGE_END)


# -----------------------------------------------------------------------------
# Encoder
# -----------------------------------------------------------------------------

def encode(fine, coarse, below, above):
    """Codes from fine bits (one row a sample), coarse bits and the range
    comparators, by the encoder's rules."""
    fine = np.asarray(fine, dtype=bool)
    coarse = np.asarray(coarse, dtype=bool)
    if fine.ndim != 2 or fine.shape[1] != measure.FINE_SIGNALS:
        raise ValueError(f"fine must have {measure.FINE_SIGNALS} columns, got shape {fine.shape}")
    if coarse.shape != (fine.shape[0], 3):
        raise ValueError(f"coarse must have shape ({fine.shape[0]}, 3), got {coarse.shape}")

    # bubble correction, the neighbours across the wrap inverted
    lower = np.concatenate((~fine[:, 15:16], fine[:, :15]), axis=1)
    upper = np.concatenate((fine[:, 1:], ~fine[:, 0:1]), axis=1)
    fixed = (lower & fine) | (fine & upper) | (lower & upper)

    # cyclic code to Gray, Gray to binary
    gray = np.stack([
        np.logical_xor.reduce(fixed[:, 1::2], axis=1),
        np.logical_xor.reduce(fixed[:, 2::4], axis=1),
        fixed[:, 4] ^ fixed[:, 12],
        fixed[:, 8],
        ~fixed[:, 0],
    ], axis=1).astype(int)
    position = np.zeros(fine.shape[0], dtype=int)
    bit = np.zeros(fine.shape[0], dtype=int)
    for index in range(4, -1, -1):
        bit = bit ^ gray[:, index]
        position |= bit << index

    # coarse-fine synchronization
    count = coarse.sum(axis=1)
    parity = position >> 4
    upper_half = (position >> 3) & 1
    fold = np.where(count % 2 == parity, count, np.where(upper_half == 1, count - 1, count + 1))
    code = fold * 16 + (position & 15)
    code = np.where(np.asarray(below) | (fold < 0), 0, code)
    code = np.where(np.asarray(above) | (fold > 3), 63, code)
    return code.astype(int)


# -----------------------------------------------------------------------------
# Test signal
# -----------------------------------------------------------------------------

def coherent_sine(frequency, rate, samples, amplitude, phase=0.3):
    """Input samples of a sine at the odd bin nearest frequency, the bin
    count and the sample before the first."""
    cycles = int(round(frequency / rate * samples))
    if cycles % 2 == 0:
        cycles += 1
    n = np.arange(-1, samples)
    wave = amplitude * np.sin(2 * np.pi * cycles * n / samples + phase)
    return wave[1:], cycles, wave[0]
