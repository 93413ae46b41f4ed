# ============================================================================
# test_staircase.py   staircase step table and its code error
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import staircase_post  # noqa: E402
import staircase_steps  # noqa: E402

LSB = 0.0125
TABLE = staircase_steps.steps()
RAILS = {"rail+": 1.2, "rail-": -1.2}


def volts(level):
    return RAILS.get(level, level)


def in_range(level):
    return not isinstance(level, str) and abs(level) < 0.4


def share(level, code):
    """Position of an in-range level inside its code, 0 to 1."""
    return (level + 0.4) / LSB - code


def near_end_rows():
    return [index for index, (level, _) in enumerate(TABLE)
            if in_range(level) and abs(level) == pytest.approx(0.374)]


def edge_rows():
    return [index for index, (level, code) in enumerate(TABLE)
            if in_range(level) and abs(share(level, code) - 0.5) > 0.25 and index not in near_end_rows()]


# ----------------------------------------------------------------------------
# Step table
# ----------------------------------------------------------------------------

def test_counts():
    centres = [code for level, code in TABLE if in_range(level) and share(level, code) == pytest.approx(0.5)]
    overloads = [level for level, _ in TABLE if not in_range(level)]
    assert sorted(centres) == list(range(64))
    assert len(edge_rows()) == 24
    assert sorted(overloads, key=str) == sorted([0.45, -0.45, 0.52, -0.52, 0.6, -0.6, "rail+", "rail-"], key=str)
    assert len(near_end_rows()) == 6
    assert len(TABLE) == 102


def test_table_is_fixed():
    assert staircase_steps.steps() == TABLE


def test_edge_levels_sit_near_a_code_edge():
    for index in edge_rows():
        level, code = TABLE[index]
        assert share(level, code) in (pytest.approx(0.15), pytest.approx(0.85))


def test_every_overload_is_followed_by_an_in_range_level():
    for index, (level, _) in enumerate(TABLE):
        if not in_range(level):
            assert index + 1 < len(TABLE), "an overload ends the table"
            assert in_range(TABLE[index + 1][0])


def test_full_range_jumps_both_ways():
    pairs = [(TABLE[index - 1], TABLE[index]) for index in range(1, len(TABLE))
             if in_range(TABLE[index - 1][0]) and in_range(TABLE[index][0])]
    down = [(before, after) for before, after in pairs if before[1] >= 62 and after[1] <= 1]
    up = [(before, after) for before, after in pairs if before[1] <= 1 and after[1] >= 62]
    assert down and up
    assert max(before[0] - after[0] for before, after in down) > 0.75
    assert max(after[0] - before[0] for before, after in up) > 0.75


def test_edge_levels_follow_jumps_of_more_than_half_the_range():
    for index in edge_rows():
        assert index > 0
        assert abs(volts(TABLE[index][0]) - volts(TABLE[index - 1][0])) > 0.4


@pytest.mark.parametrize("codes", [range(0, 8), range(56, 64)])
def test_edge_levels_near_both_ends(codes):
    near = [index for index in edge_rows() if TABLE[index][1] in codes]
    assert len(near) >= 4
    assert all(abs(volts(TABLE[index][0]) - volts(TABLE[index - 1][0])) > 0.4 for index in near)


def test_expected_codes_follow_the_ideal_transfer():
    # code n has its lower transition at -0.4 V + n * 12.5 mV
    for level, code in TABLE:
        if in_range(level):
            assert code == math.floor((level + 0.4) / LSB)
        else:
            assert code == (63 if volts(level) > 0 else 0)


def test_near_end_levels_are_held_three_samples_after_a_jump_across_the_range():
    rows = near_end_rows()
    starts = [index for index in rows if index - 1 not in rows]
    assert sorted(TABLE[index] for index in starts) == [(pytest.approx(-0.374), 2), (pytest.approx(0.374), 61)]
    for index in starts:
        assert TABLE[index:index + 3] == [TABLE[index]] * 3
        assert abs(volts(TABLE[index][0]) - volts(TABLE[index - 1][0])) > 0.75


def test_runs_hold_21_to_26_steps_and_cover_the_table():
    parts = staircase_steps.parts()
    assert parts[0][0] == 0 and parts[-1][1] == len(TABLE)
    assert all(first == last for (_, last), (first, _) in zip(parts[:-1], parts[1:]))
    assert all(21 <= last - first <= 26 for first, last in parts)


def test_run_stops_after_its_last_code():
    first, last = staircase_steps.parts()[1]
    final_read = (staircase_steps.WARMUP_CYCLES + last - 1 - first + staircase_post.SAMPLE_OFFSET) * 5e-9
    assert final_read < staircase_steps.stop_time(first, last) < final_read + 5e-9


def test_rails_drive_the_supply():
    assert staircase_steps.side_levels("rail+") == ("{vdd}", "0")
    assert staircase_steps.side_levels("rail-") == ("0", "{vdd}")
    assert staircase_steps.side_levels(0.1) == ("0.950000", "0.850000")


# ----------------------------------------------------------------------------
# Code error over every step
# ----------------------------------------------------------------------------

def expected_codes():
    return [code for _, code in TABLE]


def test_clean_run_has_no_error():
    result = staircase_post.figures(TABLE, expected_codes(), 1.2)
    assert result["code_error_max_lsb"] == 0
    assert result["code_levels_scored"] == 102
    assert result["beyond_full_scale_wrong"] == 0
    assert result["overload_recovery_error_max_lsb"] == 0


def test_overload_error_counts_in_the_code_error():
    index = next(index for index, (level, _) in enumerate(TABLE) if level == "rail+")
    got = expected_codes()
    got[index] = 60
    result = staircase_post.figures(TABLE, got, 1.08)
    assert result["code_error_max_lsb"] == 3
    assert result["code_error_worst_step"] == index
    assert result["code_error_worst_input_v"] == pytest.approx(1.08)
    assert (result["code_error_worst_expected"], result["code_error_worst_code"]) == (63, 60)
    assert result["beyond_full_scale_wrong"] == 1


def test_recovery_after_an_overload_is_judged():
    index = next(index for index, (level, _) in enumerate(TABLE) if level == -0.6) + 1
    got = expected_codes()
    got[index] -= 2
    result = staircase_post.figures(TABLE, got, 1.2)
    assert result["overload_recovery_error_max_lsb"] == 2
    assert result["code_error_max_lsb"] == 2
    assert result["beyond_full_scale_wrong"] == 0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_step_in_both_orders(order):
    first, second = edge_rows()[3], edge_rows()[9]
    if order < 0:
        first, second = second, first
    got = expected_codes()
    got[first] += 1
    got[second] -= 2
    result = staircase_post.figures(TABLE, got, 1.2)
    assert result["code_error_max_lsb"] == 2
    assert result["edge_code_error_max_lsb"] == 2
    assert result["code_error_worst_step"] == second
    assert result["code_error_worst_input_v"] == pytest.approx(TABLE[second][0])


def test_missing_code_fails():
    with pytest.raises(ValueError):
        staircase_post.figures(TABLE, expected_codes()[:-1], 1.2)


# ----------------------------------------------------------------------------
# Reading the runs
# ----------------------------------------------------------------------------

def write_run(place, first, last, vdd, codes):
    cycles = staircase_steps.WARMUP_CYCLES + last - first + staircase_post.SAMPLE_OFFSET + 1
    rows = []
    for cycle in range(cycles):
        index = first + cycle - staircase_steps.WARMUP_CYCLES - staircase_post.SAMPLE_OFFSET
        code = codes[index] if first <= index < last else 0
        bits = [(code >> bit) & 1 for bit in range(6)] + [1]
        row = []
        for bit in bits:
            row += [cycle * staircase_steps.PERIOD, bit * vdd]
        rows.append(row)
    place.mkdir()
    np.savetxt(place / "staircase_codes.txt", np.array(rows))


def write_runs(folder, codes, vdd=1.2):
    places = []
    for number, (first, last) in enumerate(staircase_steps.parts()):
        place = folder / f"part{number}"
        write_run(place, first, last, vdd, codes)
        places.append(place)
    return places


def test_read_steps_in_step_order(tmp_path):
    codes = expected_codes()
    codes[50] = 17
    places = write_runs(tmp_path, codes)
    assert staircase_post.read_steps(places, staircase_steps.parts(), 1.2) == codes


def test_read_steps_with_a_run_missing_fails(tmp_path):
    places = write_runs(tmp_path, expected_codes())
    with pytest.raises(SystemExit):
        staircase_post.read_steps(places[:-1], staircase_steps.parts()[:-1], 1.2)


def test_read_steps_with_a_short_run_fails(tmp_path):
    places = write_runs(tmp_path, expected_codes())
    path = places[2] / "staircase_codes.txt"
    table = np.loadtxt(path)
    np.savetxt(path, table[:-3])
    with pytest.raises(SystemExit, match="no sample"):
        staircase_post.read_steps(places, staircase_steps.parts(), 1.2)


def test_read_steps_with_an_undefined_output_fails(tmp_path):
    places = write_runs(tmp_path, expected_codes())
    path = places[0] / "staircase_codes.txt"
    table = np.loadtxt(path)
    table[staircase_steps.WARMUP_CYCLES + staircase_post.SAMPLE_OFFSET, 1] = 0.6
    np.savetxt(path, table)
    with pytest.raises(SystemExit, match="undefined"):
        staircase_post.read_steps(places, staircase_steps.parts(), 1.2)


@pytest.mark.parametrize("text", ["0", "-1", "two", "1.5"])
def test_process_limit_rejects_garbled_value(monkeypatch, text):
    monkeypatch.setenv("LEPFOLD_PROCESSES", text)
    with pytest.raises(SystemExit):
        staircase_post.process_limit(4)


def test_process_limit_default_and_value(monkeypatch):
    monkeypatch.delenv("LEPFOLD_PROCESSES", raising=False)
    assert staircase_post.process_limit(4) == 4
    monkeypatch.setenv("LEPFOLD_PROCESSES", "2")
    assert staircase_post.process_limit(4) == 2


# ----------------------------------------------------------------------------
# End table
# ----------------------------------------------------------------------------

END_TABLE = staircase_steps.table_of("ends")


def test_end_table_holds_the_centres_of_codes_1_to_12_and_51_to_62_twice():
    assert sorted(code for _, code in END_TABLE[::2]) == list(range(1, 13)) + list(range(51, 63))
    assert END_TABLE[::2] == END_TABLE[1::2]
    assert all(share(level, code) == pytest.approx(0.5) for level, code in END_TABLE)


def test_end_table_jumps_between_the_ends():
    first = END_TABLE[::2]
    jumps = [after[0] - before[0] for before, after in zip(first[:-1], first[1:])]
    assert min(abs(jump) for jump in jumps) > 0.48
    assert max(jumps) >= 0.75 - 1e-9 and min(jumps) <= -0.75


def test_end_table_runs_cover_it():
    parts = staircase_steps.parts("ends")
    assert parts[0][0] == 0 and parts[-1][1] == len(END_TABLE)
    assert all(first == last for (_, last), (first, _) in zip(parts[:-1], parts[1:]))


def test_end_table_run_starts_from_the_step_before_it():
    first, last = staircase_steps.parts("ends")[1]
    plus, _ = staircase_steps.stimulus(first, last, "ends")
    before = END_TABLE[first - 1][0]
    assert f" {0.9 + before / 2:.6f} " in plus
    earlier = next(level for level, _ in END_TABLE[first - 2::-1] if level != before)
    assert f" {0.9 + earlier / 2:.6f} " not in plus


def end_codes():
    return [code for _, code in END_TABLE]


def test_end_table_splits_held_and_jump_errors():
    got = end_codes()
    got[4] += 2     # first sample after a jump
    got[7] -= 1     # held sample
    result = staircase_post.figures(END_TABLE, got, 1.08)
    assert result["code_error_max_lsb"] == 2
    assert result["jump_code_error_max_lsb"] == 2
    assert result["held_code_error_max_lsb"] == 1
    assert result["code_error_worst_step"] == 4


@pytest.mark.parametrize("order", [1, -1])
def test_end_table_worst_in_both_orders(order):
    got = end_codes()
    got[5] += 3 * order
    got[6] -= 1 * order
    result = staircase_post.figures(END_TABLE, got, 1.08)
    assert result["held_code_error_max_lsb"] == 3
    assert result["jump_code_error_max_lsb"] == 1
    assert result["code_error_worst_step"] == 5


def test_full_table_holds_the_near_end_levels_only():
    held = [index for index in range(1, len(TABLE)) if TABLE[index][0] == TABLE[index - 1][0]]
    assert held == [index for index in near_end_rows() if index - 1 in near_end_rows()]
    got = expected_codes()
    got[held[0]] += 2
    result = staircase_post.figures(TABLE, got, 1.2)
    assert result["held_code_error_max_lsb"] == 2
    assert result["jump_code_error_max_lsb"] == 0
    assert result["code_error_worst_step"] == held[0]


def test_unknown_table_fails():
    with pytest.raises(ValueError):
        staircase_steps.table_of("nokit")
