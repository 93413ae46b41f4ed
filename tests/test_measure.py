# =============================================================================
# test_measure.py : tests of lepfold.measure
# =============================================================================

import numpy as np
import pytest

from lepfold import measure
from lepfold.measure import code_error, crossings, dnl, fine_transitions, ideal_code, wake_ns

LSB = 0.0125


def ideal_levels():
    return -0.4 + LSB * np.arange(1, 64)


def fine_signals(x, offsets_lsb=None):
    # sin(pi (n - k) / 16) is positive exactly where fine bit k is 1
    offsets = np.zeros(16) if offsets_lsb is None else np.asarray(offsets_lsb)
    n = (x + 0.4) / LSB
    return np.array([np.sin(np.pi * (n - k - offsets[k]) / 16) for k in range(16)])


# -----------------------------------------------------------------------------
# ideal_code
# -----------------------------------------------------------------------------

def test_ideal_code_known_values():
    assert ideal_code(-0.4 + 5.5 * LSB) == 5
    assert ideal_code(0.001) == 32
    assert ideal_code(-0.001) == 31
    assert ideal_code(0.2 + 0.5 * LSB) == 48


def test_ideal_code_clamps_at_both_ends():
    assert list(ideal_code([-1.2, -0.41, 0.3999, 0.41, 1.2])) == [0, 0, 63, 63, 63]


def test_ideal_code_rejects_nan():
    with pytest.raises(ValueError):
        ideal_code([0.0, np.nan])


# -----------------------------------------------------------------------------
# crossings
# -----------------------------------------------------------------------------

def test_crossings_level_and_direction():
    x = np.linspace(0.0, 1.0, 11)
    levels, directions = crossings(x, 2.0 * (x - 0.33))
    assert levels == pytest.approx([0.33])
    assert list(directions) == [1]

    levels, directions = crossings(x, 0.33 - x)
    assert levels == pytest.approx([0.33])
    assert list(directions) == [-1]


def test_crossings_of_a_sine():
    x = np.linspace(0.1, 2.9, 2801)
    levels, directions = crossings(x, np.sin(np.pi * x))
    assert levels == pytest.approx([1.0, 2.0], abs=1e-6)
    assert list(directions) == [-1, 1]


@pytest.mark.parametrize("x, y", [
    ([], []),
    ([0.0, 1.0, 2.0], [1.0, -1.0]),
    ([0.0, 1.0, 2.0], [1.0, np.nan, -1.0]),
    ([[0.0, 1.0]], [[1.0, -1.0]]),
])
def test_crossings_rejects_garbled_input(x, y):
    with pytest.raises(ValueError):
        crossings(x, y)


# -----------------------------------------------------------------------------
# fine_transitions
# -----------------------------------------------------------------------------

def test_fine_transitions_ideal():
    x = np.linspace(-0.5, 0.5, 4001)
    levels = fine_transitions(x, fine_signals(x))
    assert levels.shape == (63,)
    assert levels == pytest.approx(ideal_levels(), abs=1e-6)


def test_fine_transitions_follow_each_signal_offset():
    x = np.linspace(-0.5, 0.5, 4001)
    offsets = np.zeros(16)
    offsets[3] = 0.3
    offsets[12] = -0.6
    levels = fine_transitions(x, fine_signals(x, offsets))

    expected = ideal_levels()
    expected[[2, 18, 34, 50]] += 0.3 * LSB
    expected[[11, 27, 43, 59]] -= 0.6 * LSB
    assert levels == pytest.approx(expected, abs=1e-6)


def test_fine_transitions_reject_inverted_signal():
    # With signal 5 inverted every edge has the wrong direction, and the
    # nearest edge of the right one lies 16 LSB away.
    x = np.linspace(-0.5, 0.5, 4001)
    signals = fine_signals(x)
    signals[5] = -signals[5]
    levels = fine_transitions(x, signals)
    assert np.all(np.isnan(levels[[4, 20, 36, 52]]))
    assert np.count_nonzero(np.isnan(levels)) == 4


@pytest.mark.parametrize("rows", [15, 17])
def test_fine_transitions_reject_wrong_shape(rows):
    x = np.linspace(-0.5, 0.5, 101)
    with pytest.raises(ValueError):
        fine_transitions(x, np.ones((rows, x.size)))


def test_fine_transitions_reject_empty_sweep():
    with pytest.raises(ValueError):
        fine_transitions([], np.ones((16, 0)))


# -----------------------------------------------------------------------------
# dnl
# -----------------------------------------------------------------------------

def test_dnl_ideal():
    result = dnl(ideal_levels())
    assert result.widths.shape == (62,)
    assert result.widths == pytest.approx(LSB)
    assert result.max_abs_dnl == pytest.approx(0.0, abs=1e-9)
    assert result.missing_codes == []


def test_dnl_one_edge_moved_up():
    levels = ideal_levels()
    levels[9] += 0.3 * LSB                       # transition 10
    result = dnl(levels)
    assert result.dnl[8] == pytest.approx(0.3)   # code 9
    assert result.dnl[9] == pytest.approx(-0.3)  # code 10
    assert result.max_abs_dnl == pytest.approx(0.3)


@pytest.mark.parametrize("first, second, worst", [(0.2, -0.5, 0.5), (-0.5, 0.2, 0.5),
                                                  (0.6, -0.1, 0.6), (-0.1, 0.6, 0.6)])
def test_dnl_worst_in_both_orders(first, second, worst):
    levels = ideal_levels()
    levels[20:] += first * LSB                   # code 20 widened by first
    levels[40:] += second * LSB                  # code 40 widened by second
    result = dnl(levels)
    assert result.dnl[19] == pytest.approx(first)
    assert result.dnl[39] == pytest.approx(second)
    assert result.max_abs_dnl == pytest.approx(worst)


def test_dnl_scales_with_lsb():
    assert dnl(ideal_levels(), lsb=LSB / 2).dnl == pytest.approx(1.0)


def test_dnl_missing_codes():
    levels = ideal_levels()
    levels[19] = levels[20]                      # code 20 has zero width
    levels[30] = np.nan                          # codes 30 and 31 lose an edge
    result = dnl(levels)
    assert result.missing_codes == [20, 30, 31]


@pytest.mark.parametrize("levels", [[], np.zeros(62), np.zeros(64), np.zeros((63, 1))])
def test_dnl_rejects_wrong_length(levels):
    with pytest.raises(ValueError):
        dnl(levels)


# -----------------------------------------------------------------------------
# code_error
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("measured", [[10, 22, 27, 40], [10, 17, 30, 40], [13, 20, 28, 40]])
def test_code_error_picks_largest(measured):
    assert code_error([10, 20, 30, 40], measured) == 3


@pytest.mark.parametrize("expected, measured", [
    ([1, 2, 3], [1, 2]),
    ([], []),
    ([1, 2, 3], [1, np.nan, 3]),
    ([1, 2, 3], [1, 2.5, 3]),
])
def test_code_error_rejects_garbled_input(expected, measured):
    with pytest.raises(ValueError):
        code_error(expected, measured)


# -----------------------------------------------------------------------------
# wake_ns
# -----------------------------------------------------------------------------

def wake_record(valid_from_ns=45.0, settled=20):
    time = np.arange(0.0, 100e-9, 5e-9) + 1e-9
    valid = (time > valid_from_ns * 1e-9).astype(int)
    codes = np.full(time.size, settled)
    return time, codes, valid


def test_wake_at_valid_rise():
    time, codes, valid = wake_record()
    assert wake_ns(time, codes, valid, 10e-9, 20) == pytest.approx(36.0)


def test_wake_accepts_one_lsb():
    time, codes, valid = wake_record()
    codes[10] = 21
    codes[12] = 19
    assert wake_ns(time, codes, valid, 10e-9, 20) == pytest.approx(36.0)


@pytest.mark.parametrize("first, second", [(25, 22), (22, 25), (14, 26)])
def test_wake_waits_for_last_wrong_code(first, second):
    time, codes, valid = wake_record()
    codes[10] = first                            # 51 ns
    codes[12] = second                           # 61 ns
    assert wake_ns(time, codes, valid, 10e-9, 20) == pytest.approx(56.0)


def test_wake_ignores_codes_before_valid():
    time, codes, valid = wake_record()
    codes[:9] = 0
    assert wake_ns(time, codes, valid, 10e-9, 20) == pytest.approx(36.0)


def test_wake_rejects_missing_valid_edge():
    time, codes, valid = wake_record()
    with pytest.raises(ValueError):
        wake_ns(time, codes, np.zeros_like(valid), 10e-9, 20)
    with pytest.raises(ValueError):
        wake_ns(time, codes, np.ones_like(valid), 10e-9, 20)


def test_wake_rejects_codes_that_never_settle():
    time, codes, valid = wake_record()
    codes[-1] = 40
    with pytest.raises(ValueError):
        wake_ns(time, codes, valid, 10e-9, 20)


@pytest.mark.parametrize("change", ["empty", "short", "nan", "level", "order"])
def test_wake_rejects_garbled_input(change):
    time, codes, valid = wake_record()
    if change == "empty":
        time, codes, valid = [], [], []
    elif change == "short":
        codes = codes[:-1]
    elif change == "nan":
        time = time.copy()
        time[3] = np.nan
    elif change == "level":
        valid = valid * 1.2
    elif change == "order":
        time = time[::-1]
    with pytest.raises(ValueError):
        wake_ns(time, codes, valid, 10e-9, 20)


def test_constants():
    assert measure.LSB == pytest.approx(0.8 / 64)


# -----------------------------------------------------------------------------
# settling_ns
# -----------------------------------------------------------------------------

def exponential(tau, step=0.1):
    time = np.linspace(0, 100e-9, 10001)
    trace = 0.5 + step * np.exp(-np.clip(time - 20e-9, 0, None) / tau) * (time >= 20e-9)
    trace[time < 20e-9] = 0.5 + step
    return time, trace


# settling_ns returns the first sample back inside the band, last_outside_ns
# the last sample outside it, 10 ps apart on this grid.
BAND_TIMES = [(measure.settling_ns, 23.03, 0.05), (measure.last_outside_ns, 23.02, 0.02)]


@pytest.mark.parametrize("figure, expected, tolerance", BAND_TIMES)
def test_band_time_of_an_exponential(figure, expected, tolerance):
    # 0.1 V decaying with 5 ns to within 1 mV: 5 ns * ln(100) = 23.0 ns
    time, trace = exponential(5e-9)
    assert figure(time, trace, 20e-9, 1e-3) == pytest.approx(expected, abs=tolerance)


@pytest.mark.parametrize("figure", [measure.settling_ns, measure.last_outside_ns])
def test_band_time_doubles_with_tau(figure):
    time, fast = exponential(4e-9)
    _, slow = exponential(8e-9)
    assert figure(time, slow, 20e-9, 1e-3) / figure(time, fast, 20e-9, 1e-3) == pytest.approx(2.0, abs=0.01)


@pytest.mark.parametrize("figure", [measure.settling_ns, measure.last_outside_ns])
def test_band_time_of_both_signs_agree(figure):
    time, rising = exponential(5e-9, step=-0.1)
    _, falling = exponential(5e-9, step=0.1)
    assert figure(time, rising, 20e-9, 1e-3) == pytest.approx(figure(time, falling, 20e-9, 1e-3))


def test_settling_of_a_flat_trace_is_zero():
    time = np.linspace(0, 10e-9, 11)
    assert measure.settling_ns(time, np.full(11, 0.3), 2e-9, 1e-3) == 0.0


@pytest.mark.parametrize("change", ["empty", "short", "nan", "order", "start", "tolerance", "unsettled"])
def test_settling_rejects_garbled_input(change):
    time, trace = exponential(5e-9)
    start, tolerance = 20e-9, 1e-3
    if change == "empty":
        time, trace = [], []
    elif change == "short":
        trace = trace[:-1]
    elif change == "nan":
        trace = trace.copy()
        trace[50] = np.nan
    elif change == "order":
        time = time[::-1]
    elif change == "start":
        start = 200e-9
    elif change == "tolerance":
        tolerance = 0.0
    elif change == "unsettled":
        trace = trace.copy()
        trace[-1] += 0.01
    with pytest.raises(ValueError):
        measure.settling_ns(time, trace, start, tolerance)


# -----------------------------------------------------------------------------
# worst_case
# -----------------------------------------------------------------------------

def test_worst_case_known_answer():
    assert measure.worst_case({"lo_before": 41.2, "lo_after": 46.1, "hi_before": 40.9}) == ("lo_after", 46.1)


@pytest.mark.parametrize("first, second, worst", [(38.0, 76.0, "b"), (76.0, 38.0, "a")])
def test_worst_case_in_both_orders(first, second, worst):
    name, value = measure.worst_case({"a": first, "b": second})
    assert name == worst
    assert value == 76.0


@pytest.mark.parametrize("figures", [{}, None, [41.0, 42.0], {"a": 40.0, "b": np.nan}, {"a": "slow"}])
def test_worst_case_rejects_garbled_input(figures):
    with pytest.raises(ValueError):
        measure.worst_case(figures)


# -----------------------------------------------------------------------------
# worst_step
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("measured, index", [([10, 22, 27, 40], 2), ([10, 17, 32, 40], 1), ([13, 20, 30, 37], 0)])
def test_worst_step_picks_largest_in_either_order(measured, index):
    assert measure.worst_step([10, 20, 30, 40], measured) == index


def test_worst_step_first_of_equal_errors():
    assert measure.worst_step([5, 5, 5], [5, 7, 3]) == 1
    assert measure.worst_step([5, 5, 5], [5, 3, 7]) == 1


@pytest.mark.parametrize("expected, measured", [([1, 2, 3], [1, 2]), ([], []), ([1, 2, 3], [1, np.nan, 3]),
                                                ([1, 2, 3], [1, 2.5, 3])])
def test_worst_step_rejects_garbled_input(expected, measured):
    with pytest.raises(ValueError):
        measure.worst_step(expected, measured)


# -----------------------------------------------------------------------------
# last_outside_ns
# -----------------------------------------------------------------------------

def test_last_outside_counts_a_late_kick():
    time, trace = exponential(5e-9)
    trace = trace.copy()
    trace[(time > 80e-9) & (time < 81e-9)] += 2e-3
    assert measure.last_outside_ns(time, trace, 20e-9, 1e-3) == pytest.approx(61.0, abs=0.02)


def test_last_outside_ignores_samples_before_the_start():
    time = np.linspace(0, 10e-9, 11)
    trace = np.where(time < 3e-9, 1.0, 0.3)
    assert measure.last_outside_ns(time, trace, 4e-9, 1e-3) == 0.0


@pytest.mark.parametrize("change", ["empty", "single", "short", "nan", "order", "start", "band"])
def test_last_outside_rejects_garbled_input(change):
    time, trace = exponential(5e-9)
    start, band = 20e-9, 1e-3
    if change == "empty":
        time, trace = [], []
    elif change == "single":
        time, trace = [1e-9], [0.5]
        start = 1e-9
    elif change == "short":
        trace = trace[:-1]
    elif change == "nan":
        trace = trace.copy()
        trace[50] = np.nan
    elif change == "order":
        time = time[::-1]
    elif change == "start":
        start = 200e-9
    elif change == "band":
        band = -1e-3
    with pytest.raises(ValueError):
        measure.last_outside_ns(time, trace, start, band)


# -----------------------------------------------------------------------------
# worst_or_missing
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second, worst", [(38.0, 46.0, "b"), (46.0, 38.0, "a")])
def test_worst_or_missing_in_both_orders(first, second, worst):
    assert measure.worst_or_missing({"a": first, "b": second}) == (worst, 46.0)


@pytest.mark.parametrize("figures, worst", [({"a": None, "b": 60.0}, "a"), ({"a": 60.0, "b": None}, "b"),
                                            ({"a": 30.0, "b": None, "c": None}, "b")])
def test_worst_or_missing_puts_a_missing_figure_first(figures, worst):
    assert measure.worst_or_missing(figures) == (worst, None)


@pytest.mark.parametrize("figures", [{}, None, [41.0, None], {"a": 40.0, "b": np.nan}, {"a": "slow"}])
def test_worst_or_missing_rejects_garbled_input(figures):
    with pytest.raises(ValueError):
        measure.worst_or_missing(figures)
