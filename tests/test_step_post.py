# ============================================================================
# test_step_post.py   residual figures of the step bench
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import step_post  # noqa: E402

LSB = 0.0125
PERIOD = 5e-9
SLOPES = np.where(np.arange(16) % 2, -1.0, 1.0) * (1.0 + 0.05 * np.arange(16))


def wave(runs, lags):
    """Columns as step.sp writes them: time, level, strobe and 16 latch
    inputs, each a pair of time and value. A level is tracked from 0.5 ns
    after a strobe and decided at the next one, whose sample keeps the
    fraction lag of the jump when the jump is a step."""
    levels = [level for level, count in runs for _ in range(count)]
    time = np.arange(0.0, (len(levels) + 1) * PERIOD, 0.05e-9)
    strobe = np.where(time % PERIOD >= 2.5e-9, 1.0, 0.0)
    tracked = np.clip(((time - 3.0e-9) // PERIOD).astype(int), 0, len(levels) - 1)
    level = np.array(levels)[tracked]

    seen, steps = [], 0
    for index, value in enumerate(levels):
        jump = value - levels[index - 1] if index else 0.0
        if abs(jump) >= step_post.MIN_STEP:
            value -= lags[steps] * jump
            steps += 1
        seen.append(value)

    # the latch inputs hold one decision through each cycle
    decided = np.array([seen[0]] + seen)
    cycle = np.clip((time // PERIOD).astype(int), 0, len(decided) - 1)
    outputs = SLOPES[:, None] * decided[cycle][None, :]

    columns = [time, level, time, strobe]
    for row in outputs:
        columns += [time, row]
    return np.column_stack(columns)


RUNS = [(-0.6, 3), (0.2, 4), (0.20625, 2), (0.5, 2), (-0.3, 4), (-0.29375, 2),
        (-0.6, 2), (0.2, 4), (0.20625, 2), (0.5, 2), (-0.3, 4), (-0.29375, 2)]


def test_known_lag_gives_residual_in_lsb_with_its_sign():
    result = step_post.figures(wave(RUNS, lags=[0.01, 0.01, 0.01, 0.01]))
    # a rise of 0.8 V keeps 8 mV behind, 0.64 LSB below the target
    for path in range(16):
        assert result[f"step_residual_lsb_{path}_rise"] == pytest.approx(-0.64, abs=1e-6)
        assert result[f"step_residual_lsb_{path}_fall"] == pytest.approx(0.64, abs=1e-6)
    assert result["steps"] == 4
    assert result["step_residual_max_lsb"] == pytest.approx(0.64, abs=1e-6)


def test_worst_step_is_picked_in_either_order():
    first = step_post.figures(wave(RUNS, lags=[0.01, 0.005, 0.02, 0.01]))
    second = step_post.figures(wave(RUNS, lags=[0.02, 0.01, 0.01, 0.005]))
    for result in (first, second):
        assert result["step_residual_lsb_7_rise"] == pytest.approx(-1.28, abs=1e-6)
        assert result["step_residual_lsb_7_fall"] == pytest.approx(0.64, abs=1e-6)
        assert result["step_residual_max_lsb"] == pytest.approx(1.28, abs=1e-6)


def test_missing_direction_fails():
    runs = [(-0.6, 3), (0.2, 4), (0.20625, 2)]
    with pytest.raises(ValueError):
        step_post.figures(wave(runs, lags=[0.01]))


def test_garbled_wave_fails():
    columns = wave(RUNS, lags=[0.01] * 4)
    with pytest.raises(ValueError):
        step_post.figures(columns[:, :-2])
    columns[10, 7] = np.nan
    with pytest.raises(ValueError):
        step_post.figures(columns)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        step_post.main()
