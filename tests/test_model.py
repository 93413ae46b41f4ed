# =============================================================================
# test_model.py : tests of the model and its measurements
# =============================================================================

import numpy as np
import pytest

from lepfold import measure, model
from lepfold.measure import input_referred, lowest_case, sine_enob, step_fractions, transition_error_lsb

LSB = 0.0125


def ideal_levels():
    return -0.4 + LSB * np.arange(1, 64)


def fine_bits(codes):
    # sin(pi (n - k) / 16) is positive exactly where fine bit k is 1
    n = np.asarray(codes)[:, None] + 0.5
    return np.sin(np.pi * (n - np.arange(16)[None, :]) / 16) > 0


# -----------------------------------------------------------------------------
# sine_enob
# -----------------------------------------------------------------------------

def test_sine_enob_of_an_ideal_six_bit_quantiser():
    wave, cycles, _ = model.coherent_sine(95e6, 200e6, 1024, 0.4 - LSB / 2)
    # 31.5 LSB amplitude against 1/sqrt(12) LSB gives 5.98 bits
    assert sine_enob(measure.ideal_code(wave), cycles) == pytest.approx(5.98, abs=0.08)


def test_sine_enob_with_known_noise():
    rng = np.random.default_rng(7)
    count, cycles = 4096, 487
    phase = 2 * np.pi * cycles * np.arange(count) / count
    samples = 20.0 * np.sin(phase) + rng.normal(0.0, 0.5, count)
    # 20 / sqrt(2) / 0.5 is 29.03 dB, 4.53 bits; twice the noise gives 3.53
    assert sine_enob(samples, cycles) == pytest.approx(4.53, abs=0.05)


def test_sine_enob_rejects_bad_input():
    with pytest.raises(ValueError):
        sine_enob([1.0, np.nan] * 20, 3)
    with pytest.raises(ValueError):
        sine_enob(np.zeros(64), 40)
    with pytest.raises(ValueError):
        sine_enob(np.sin(2 * np.pi * 3 * np.arange(64) / 64), 3)


# -----------------------------------------------------------------------------
# transition_error_lsb and lowest_case
# -----------------------------------------------------------------------------

def test_transition_error_known_value_in_both_orders():
    circuit = ideal_levels()
    shifted = circuit.copy()
    shifted[10] += 0.3 * LSB
    shifted[40] -= 0.1 * LSB
    assert transition_error_lsb(shifted, circuit) == pytest.approx(0.3)
    assert transition_error_lsb(circuit, shifted) == pytest.approx(0.3)


def test_transition_error_rejects_missing_level():
    levels = ideal_levels()
    gap = levels.copy()
    gap[5] = np.nan
    with pytest.raises(ValueError):
        transition_error_lsb(gap, levels)
    with pytest.raises(ValueError):
        transition_error_lsb(levels[:62], levels[:62])


def test_lowest_case_in_both_orders():
    assert lowest_case({"a": 5.4, "b": 5.1}) == ("b", 5.1)
    assert lowest_case({"b": 5.1, "a": 5.4}) == ("b", 5.1)
    with pytest.raises(ValueError):
        lowest_case({})
    with pytest.raises(ValueError):
        lowest_case({"a": np.nan})


# -----------------------------------------------------------------------------
# input_referred and step_fractions
# -----------------------------------------------------------------------------

def test_input_referred_on_a_falling_stretch():
    x = np.linspace(-1.0, 1.0, 201)
    transfer = np.sin(np.pi * x)
    # near 0.9 the transfer falls from 1 at x = 0.5 to -1 at x = 1.5
    got = input_referred(x, transfer, 0.9, [np.sin(np.pi * 0.8), 2.0])
    assert got[0] == pytest.approx(0.8, abs=1e-3)
    assert np.isnan(got[1])


def test_input_referred_rejects_garbled_transfer():
    x = np.linspace(0.0, 1.0, 11)
    with pytest.raises(ValueError):
        input_referred(x, np.full(11, np.nan), 0.5, [0.0])
    with pytest.raises(ValueError):
        input_referred(x[::-1], x, 0.5, [0.0])


def test_step_fractions_known_share_and_sign():
    steps = np.array([0.8, -0.8, 0.6])
    residuals = np.array([[-0.04, -0.08], [0.02, 0.04], [-0.03, np.nan]])
    shares = step_fractions(steps, residuals)
    assert shares[:, 0] == pytest.approx([0.05, 0.1])
    assert shares[:, 1] == pytest.approx([0.025, 0.05])


def test_step_fractions_needs_both_directions():
    with pytest.raises(ValueError):
        step_fractions([0.8], [[-0.04, -0.08]])
    with pytest.raises(ValueError):
        step_fractions([0.8, -0.8], [[-0.04, np.nan], [0.02, np.nan]])


# -----------------------------------------------------------------------------
# Encoder rules and folder fit
# -----------------------------------------------------------------------------

def test_encode_gives_the_ideal_code_for_ideal_bits():
    codes = np.arange(64)
    vin = -0.4 + (codes + 0.5) * LSB
    coarse = vin[:, None] > np.array([-0.2, 0.0, 0.2])[None, :]
    got = model.encode(fine_bits(codes), coarse, vin < -0.4, vin > 0.4)
    assert list(got) == list(codes)


def test_encode_corrects_a_coarse_error_and_a_bubble():
    codes = np.array([20, 27, 40])
    vin = -0.4 + (codes + 0.5) * LSB
    coarse = vin[:, None] > np.array([-0.2, 0.0, 0.2])[None, :]
    coarse[0, 0] = False       # code 20 read as fold 0
    coarse[1, 1] = True        # code 27 read as fold 2
    bits = fine_bits(codes)
    bits[2, 5] = ~bits[2, 5]   # a lone bubble
    got = model.encode(bits, coarse, np.zeros(3, bool), np.zeros(3, bool))
    assert list(got) == [20, 27, 40]


def test_fit_folder_recovers_its_curve():
    gain = 0.8
    level = gain * np.linspace(-0.46, 0.46, 461)
    cells = np.array(model.folder_cells(1))
    truth = model.Folder(-9e-5, 9e-5, 11.0, gain * (-0.4 + cells * LSB) + 1e-3)
    fitted, misfit = model.fit_folder(level, truth.current(level), 1, gain)
    assert misfit < 1e-8
    assert fitted.thresholds == pytest.approx(truth.thresholds, abs=1e-5)


def test_model_transitions_of_ideal_folders():
    gain = 0.8
    folders = []
    for f in range(4):
        cells = np.array(model.folder_cells(f))
        # the held cell of folders 1 to 3 sits at one side
        held = 0.0 if f == 0 else -1e-4
        folders.append(model.Folder(held, 1e-4, 30.0, gain * (-0.4 + cells * LSB)))
    converter = model.Converter(model.SampleHold(gain, 300.0), folders, 6e-5, np.full(16, 1e4), 0.0,
                                np.zeros((16, 2)))
    error = (converter.transitions(np.arange(-0.46, 0.46, 1e-4)) - ideal_levels()) / LSB

    # Weights 4:0 and 2:2 cross at the ideal level. Weights 3:1 and 1:3 lean
    # by 0.16 LSB towards the stronger folder, since tanh is not linear.
    inner = np.arange(16, 47)
    phase = (inner + 1) % 4
    assert np.max(np.abs(error[inner[phase % 2 == 0]])) < 0.01
    assert error[inner[phase == 1]] == pytest.approx(-0.162, abs=0.01)
    assert error[inner[phase == 3]] == pytest.approx(0.162, abs=0.01)


# -----------------------------------------------------------------------------
# Kit coefficients and current-source sigma
# -----------------------------------------------------------------------------

def write_kit(folder, pmos_delvto="0.0022"):
    (folder / "sg13g2_moslv_mismatch.lib").write_text(
        ".param sg13g2_lv_nmos_delvto_mm  = 0.0039\n.param sg13g2_lv_nmos_factuo_mm  = 0.005\n"
        f".param sg13g2_lv_pmos_delvto_mm  = {pmos_delvto}\n.param sg13g2_lv_pmos_factuo_mm  = 0.0033\n")
    (folder / "resistors_mod_mismatch.lib").write_text(
        ".subckt rsil 1 2 bn\n+smm_rsh=1.2\n.ends rsil\n.subckt rppd 1 2 bn\n+smm_rsh=1.5 ; relative [%]\n.ends rppd\n")


def test_kit_coefficients_and_source_sigma(tmp_path):
    write_kit(tmp_path)
    kit = model.kit_coefficients(tmp_path)
    assert kit["pmos_delvto"] == pytest.approx(0.0022)
    assert kit["rppd"] == pytest.approx(0.015)
    assert model.threshold_sigma(kit, "nmos", 4, 1) == pytest.approx(0.00195)

    # 2.2 mV at gm/Id 20 is 4.4 %, with 0.33 % of current factor beside it
    assert model.source_sigma(kit, "pmos", 1, 1, 20) == pytest.approx(0.04412, rel=1e-3)
    # degeneration of gm R = 1 halves both, and adds half the resistor's 1.5 %
    halved = np.sqrt(0.02206 ** 2 + 0.0075 ** 2)
    assert model.source_sigma(kit, "pmos", 1, 1, 20, 1.0, (1, 1)) == pytest.approx(halved, rel=1e-3)


def test_kit_coefficients_reject_a_missing_entry(tmp_path):
    write_kit(tmp_path, pmos_delvto="")
    with pytest.raises(ValueError):
        model.kit_coefficients(tmp_path)
    with pytest.raises(FileNotFoundError):
        model.kit_coefficients(tmp_path / "nokit")
