# ============================================================================
# test_datasheet_plots.py   run folder readers of the datasheet plots
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import datasheet_plots as plots  # noqa: E402
import staircase_steps  # noqa: E402

LSB = 0.0125


# ----------------------------------------------------------------------------
# DNL and INL
# ----------------------------------------------------------------------------

def write_dnl_folder(folder, shifts_lsb, offsets):
    vin = np.linspace(-0.46, 0.46, 461)
    n = (vin + 0.4) / LSB
    columns = []
    for k in range(16):
        columns += [vin, np.sin(np.pi * (n - k - shifts_lsb[k]) / 16) + offsets[k]]
    np.savetxt(folder / "dnl_sweep.txt", np.array(columns).T)
    log = "".join(f"latch_offset_{k} = {offsets[k]:.6g}\n" for k in range(16))
    (folder / "run.log").write_text("dc sweep done\n" + log)


def test_linearity_known_shift(tmp_path):
    shifts = np.zeros(16)
    shifts[4] = 0.25
    offsets = np.zeros(16)
    offsets[7] = 0.3
    write_dnl_folder(tmp_path, shifts, offsets)

    dnl, inl = plots.linearity(tmp_path)

    assert dnl.shape == (62,) and inl.shape == (63,)
    # transitions 4, 20, 36 and 52 move up by a quarter LSB
    for n in (4, 20, 36, 52):
        assert inl[n - 1] == pytest.approx(0.25, abs=0.02)
        assert dnl[n - 2] == pytest.approx(0.25, abs=0.02)
        assert dnl[n - 1] == pytest.approx(-0.25, abs=0.02)
    others = [n for n in range(1, 64) if n % 16 != 4]
    assert np.max(np.abs(inl[np.array(others) - 1])) < 0.02


def test_linearity_offset_sign(tmp_path):
    # an offset echoed by the deck but not present in the sweep moves signal 7
    shifts, offsets = np.zeros(16), np.zeros(16)
    write_dnl_folder(tmp_path, shifts, offsets)
    (tmp_path / "run.log").write_text("".join(
        f"latch_offset_{k} = {0.1 if k == 7 else 0.0}\n" for k in range(16)))
    _, inl = plots.linearity(tmp_path)
    # subtracting 0.1 delays the rising crossing of transition 7
    assert inl[6] > 0.2
    assert inl[22] < -0.2


def test_linearity_missing_offsets_fail(tmp_path):
    write_dnl_folder(tmp_path, np.zeros(16), np.zeros(16))
    (tmp_path / "run.log").write_text("latch_offset_0 = 0\n")
    with pytest.raises(plots.PlotInputError, match="latch offsets"):
        plots.linearity(tmp_path)


def test_linearity_missing_sweep_fails(tmp_path):
    with pytest.raises(plots.PlotInputError, match="dnl_sweep.txt is missing"):
        plots.linearity(tmp_path)


def test_linearity_garbled_sweep_fails(tmp_path):
    write_dnl_folder(tmp_path, np.zeros(16), np.zeros(16))
    with open(tmp_path / "dnl_sweep.txt", "a") as sweep:
        sweep.write("0.1 0.2 overflow\n")
    with pytest.raises(plots.PlotInputError, match="does not parse"):
        plots.linearity(tmp_path)


# ----------------------------------------------------------------------------
# Staircase transfer
# ----------------------------------------------------------------------------

def write_staircase_folder(folder, vdd, wrong_step=None, valid=True):
    (folder / "header.spice").write_text(f"* tt\n.param vdd={vdd}\n.param vddd={vdd}\n")
    table = staircase_steps.steps()
    for number, (first, last) in enumerate(staircase_steps.parts()):
        cycles = staircase_steps.WARMUP_CYCLES + last - first + plots.SAMPLE_OFFSET + 2
        rows = []
        for cycle in range(cycles):
            index = first + cycle - staircase_steps.WARMUP_CYCLES - plots.SAMPLE_OFFSET
            code = table[index][1] if first <= index < last else 0
            if index == wrong_step:
                code += 1
            bits = [(code >> bit) & 1 for bit in range(6)] + [1 if valid else 0]
            time = cycle * staircase_steps.PERIOD
            row = []
            for bit in bits:
                row += [time, bit * vdd]
            rows.append(row)
        place = folder / f"part{number}"
        place.mkdir()
        np.savetxt(place / "staircase_codes.txt", np.array(rows))


def test_transfer_reads_every_step(tmp_path):
    table = staircase_steps.steps()
    inside = [index for index, (level, _) in enumerate(table) if not isinstance(level, str)]
    wrong = inside[10]
    write_staircase_folder(tmp_path, 1.08, wrong_step=wrong)

    points = plots.transfer(tmp_path)

    assert len(points) == len(inside)
    level, expected, got = points.T
    assert np.all(np.diff(level) >= 0)
    errors = got - expected
    assert np.count_nonzero(errors) == 1
    assert errors[np.flatnonzero(level == table[wrong][0])[0]] == 1


def test_transfer_valid_low_fails(tmp_path):
    write_staircase_folder(tmp_path, 1.2, valid=False)
    with pytest.raises(plots.PlotInputError, match="no valid code"):
        plots.transfer(tmp_path)


def test_transfer_without_header_fails(tmp_path):
    write_staircase_folder(tmp_path, 1.2)
    (tmp_path / "header.spice").unlink()
    with pytest.raises(plots.PlotInputError, match="header.spice is missing"):
        plots.transfer(tmp_path)


# ----------------------------------------------------------------------------
# Wake-up
# ----------------------------------------------------------------------------

def test_pd_edges_from_the_case_deck(tmp_path):
    (tmp_path / "run.sp").write_text("lepfold wake (hi_after)\n.param vin=0.34375 fall1=7.7e-09 rise1=8.77e-08 fall2=1.277e-07\n")
    assert plots.pd_edges(tmp_path) == pytest.approx([7.7e-9, 87.7e-9, 127.7e-9])


def test_pd_edges_without_case_fail(tmp_path):
    (tmp_path / "run.sp").write_text("lepfold wake\n.param vin=0.1\n")
    with pytest.raises(plots.PlotInputError, match="no wake case"):
        plots.pd_edges(tmp_path)


def write_wake_case(folder):
    time = np.arange(0, 40.01e-9, 0.1e-9)
    code = np.where(time > 20e-9, 45, 0)
    valid = (time > 25e-9).astype(float)
    columns = []
    for bit in range(6):
        columns += [time, ((code >> bit) & 1) * 1.2]
    columns += [time, valid * 1.2]
    np.savetxt(folder / "wake_codes.txt", np.array(columns).T)
    lines = []
    for k in range(len(plots.WAKE_LINES)):
        lines += [time, np.full(time.size, 0.1 * k)]
    np.savetxt(folder / "wake_lines.txt", np.array(lines).T)
    (folder / "run.sp").write_text("lepfold wake\n.param vin=0.1 fall1=7.4e-09 rise1=1e-06 fall2=1.1e-06\n")


def test_wake_plot_is_written(tmp_path):
    case = tmp_path / "wake" / "slow" / "hi_before"
    case.mkdir(parents=True)
    (case.parent / "header.spice").write_text("* slow\n.param vdd=1.2\n")
    write_wake_case(case)
    assert plots.main([str(tmp_path), "--only", "wake", "--out", str(tmp_path / "out")]) == 0
    assert (tmp_path / "out" / "wake.png").stat().st_size < 60_000


def test_wake_case_codes_on_the_grid(tmp_path):
    write_wake_case(tmp_path)

    grid, codes, high, line_time, traces = plots.wake_case(tmp_path, 1.2)

    assert grid[0] == pytest.approx(5e-9)
    assert list(codes[grid < 20e-9]) == [0, 0, 0]
    assert set(codes[grid > 21e-9]) == {45}
    assert not high[grid < 25e-9].any() and high[grid > 26e-9].all()
    assert traces["vbpt"][0] == pytest.approx(0.1)


# ----------------------------------------------------------------------------
# ENOB sweep
# ----------------------------------------------------------------------------

def test_enob_sweep_reads_two_columns(tmp_path):
    path = tmp_path / "enob_sweep.txt"
    path.write_text("5e6 5.71\n95e6 5.43\n")
    frequency, enob = plots.enob_sweep(path)
    assert list(frequency) == [5e6, 95e6]
    assert list(enob) == [5.71, 5.43]


def test_enob_sweep_rejects_falling_frequency(tmp_path):
    path = tmp_path / "enob_sweep.txt"
    path.write_text("95e6 5.43\n5e6 5.71\n")
    with pytest.raises(plots.PlotInputError, match="rising"):
        plots.enob_sweep(path)


def test_enob_sweep_rejects_swapped_columns(tmp_path):
    path = tmp_path / "enob_sweep.txt"
    path.write_text("5.71 5e6\n5.8 95e6\n")
    with pytest.raises(plots.PlotInputError, match="ENOB outside"):
        plots.enob_sweep(path)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_missing_input_fails_with_its_plot_named(tmp_path, capsys):
    assert plots.main([str(tmp_path), "--only", "enob", "--out", str(tmp_path / "out")]) == 1
    error = capsys.readouterr().err
    assert "enob: FAILED" in error and "enob_sweep.txt is missing" in error


def test_unknown_plot_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        plots.main([str(tmp_path), "--only", "spectrum"])


def test_dnl_plot_is_written_small(tmp_path):
    folder = tmp_path / "dnl" / "tt"
    folder.mkdir(parents=True)
    write_dnl_folder(folder, np.zeros(16), np.zeros(16))
    assert plots.main([str(tmp_path), "--only", "dnl", "--out", str(tmp_path / "out")]) == 0
    png = tmp_path / "out" / "dnl_inl.png"
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert png.stat().st_size < 60_000
