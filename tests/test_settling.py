# =============================================================================
# test_settling.py : tests of the step residual measurement
# =============================================================================

import numpy as np
import pytest

from lepfold.measure import step_residuals, strobe_samples, worst_signed


def fine_outputs(level, gain=(2.0, -3.0, 0.0)):
    # two linear outputs of opposite sign and one clipped output
    return np.array([g * (level - 10.0) for g in gain])


def record(runs, lag):
    """Levels and samples for runs of (level, strobes); the first strobe
    of a run keeps the fraction lag of the jump from the run before."""
    levels, rows, last = [], [], runs[0][0]
    for level, count in runs:
        for strobe in range(count):
            seen = level - lag * (level - last) if strobe == 0 else level
            levels.append(level)
            rows.append(fine_outputs(seen))
        last = level
    return np.array(levels), np.array(rows)


# -----------------------------------------------------------------------------
# strobe_samples
# -----------------------------------------------------------------------------

def test_strobe_samples_interpolates_at_rising_edges():
    time = np.arange(0.0, 10.0, 0.5)
    strobe = np.where((time % 4.0) >= 1.0, 1.0, 0.0)
    signals = np.vstack([time * 2.0, -time])
    times, samples = strobe_samples(time, strobe, signals, 0.25)
    assert np.allclose(times, [0.625, 4.625, 8.625])
    assert np.allclose(samples[:, 0], 2.0 * times)
    assert np.allclose(samples[:, 1], -times)


def test_strobe_samples_ignores_falling_edges():
    time = np.arange(0.0, 6.0, 1.0)
    strobe = np.array([1.0, 1.0, 0.0, 0.0, 1.0, 1.0])
    times, _ = strobe_samples(time, strobe, np.vstack([time]), 0.5)
    assert np.allclose(times, [3.5])


def test_strobe_samples_rejects_missing_strobe_and_garbled_input():
    time = np.arange(0.0, 4.0, 1.0)
    with pytest.raises(ValueError):
        strobe_samples(time, np.zeros(4), np.vstack([time]), 0.5)
    with pytest.raises(ValueError):
        strobe_samples(time, np.array([0.0, 1.0, 0.0, 1.0]), np.vstack([time[:3]]), 0.5)
    with pytest.raises(ValueError):
        strobe_samples(time, np.array([0.0, 1.0, 0.0, 1.0]), np.vstack([[0.0, np.nan, 1.0, 2.0]]), 0.5)


# -----------------------------------------------------------------------------
# step_residuals
# -----------------------------------------------------------------------------

def test_step_residual_of_known_lag_both_directions():
    runs = [(-40.0, 3), (10.0, 4), (10.5, 2), (20.0, 3), (-30.0, 4), (-29.5, 2)]
    steps, residuals = step_residuals(*record(runs, lag=0.02), min_step=20.0)
    assert np.allclose(steps, [50.0, -50.0])
    # the lag leaves 2 % of the step, towards the level before
    assert np.allclose(residuals[0, :2], [-1.0, -1.0])
    assert np.allclose(residuals[1, :2], [1.0, 1.0])
    assert np.all(np.isnan(residuals[:, 2]))


def test_step_residual_scales_with_lag():
    runs = [(-40.0, 3), (10.0, 4), (10.5, 2)]
    _, small = step_residuals(*record(runs, lag=0.01), min_step=20.0)
    _, large = step_residuals(*record(runs, lag=0.02), min_step=20.0)
    assert np.allclose(large[0, :2], 2.0 * small[0, :2])


def test_step_residual_skips_small_steps():
    runs = [(8.0, 3), (10.0, 4), (10.5, 2)]
    with pytest.raises(ValueError):
        step_residuals(*record(runs, lag=0.5), min_step=20.0)


def test_step_residual_rejects_short_or_unfinished_steps():
    with pytest.raises(ValueError):
        step_residuals(*record([(-40.0, 3), (10.0, 1), (10.5, 2)], lag=0.0), min_step=20.0)
    with pytest.raises(ValueError):
        step_residuals(*record([(-40.0, 3), (10.0, 4)], lag=0.0), min_step=20.0)
    with pytest.raises(ValueError):
        step_residuals(*record([(-40.0, 3), (10.0, 4), (60.0, 2)], lag=0.0), min_step=20.0)


def test_step_residual_rejects_garbled_samples():
    levels, rows = record([(-40.0, 3), (10.0, 4), (10.5, 2)], lag=0.0)
    rows[4, 1] = np.nan
    with pytest.raises(ValueError):
        step_residuals(levels, rows, min_step=20.0)
    with pytest.raises(ValueError):
        step_residuals(levels[:-1], rows, min_step=20.0)


# -----------------------------------------------------------------------------
# worst_signed
# -----------------------------------------------------------------------------

def test_worst_signed_keeps_sign_in_either_order():
    assert worst_signed([0.1, -0.3, np.nan]) == -0.3
    assert worst_signed([np.nan, -0.3, 0.1]) == -0.3
    assert worst_signed([0.3, -0.1]) == 0.3
    assert worst_signed([-0.1, 0.3]) == 0.3


def test_worst_signed_rejects_all_nan_and_empty():
    with pytest.raises(ValueError):
        worst_signed([np.nan, np.nan])
    with pytest.raises(ValueError):
        worst_signed([])
