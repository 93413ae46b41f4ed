# ============================================================================
# test_wake.py   wake cases, their figures and the PD-phase sweep
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pd_phase  # noqa: E402
import wake_post  # noqa: E402
from lepfold import measure  # noqa: E402
from wake_post import Case, NoWake  # noqa: E402

VDD = 1.2


def signal_file(path, time, columns):
    table = []
    for column in columns:
        table += [time, column]
    np.savetxt(path, np.array(table).T)


def write_case(place, case, delays, line_tau=2e-9, code=None):
    """Code and line files of a case whose wakes take the given delays."""
    params, stop = case.params()
    time = np.arange(0.0, stop + 1e-12, 0.1e-9)
    code = measure.ideal_code(case.vin) if code is None else code
    valid = np.zeros(time.size)
    for fall, delay in zip(case.falls, delays):
        if delay is not None:
            valid[time >= fall + delay] = 1.0
    valid[(time >= params["rise1"]) & (time < params["fall2"] + (delays[-1] or 1.0))] = 0.0
    codes = np.where(valid > 0, code, 0)
    place.mkdir(parents=True, exist_ok=True)
    signal_file(place / "wake_codes.txt", time, [((codes >> bit) & 1) * VDD for bit in range(6)] + [valid * VDD])

    since = np.clip(time - case.fall, 0.0, None)
    lines = [0.5 + 0.1 * (number + 1) * np.exp(-since / line_tau) for number in range(len(wake_post.LINES))]
    signal_file(place / "wake_lines.txt", time, lines)
    return place


# ----------------------------------------------------------------------------
# Case list
# ----------------------------------------------------------------------------

def test_present_cases_keep_their_timing():
    timing = {case.name: case.params() for case in wake_post.CASES}
    assert timing["lo_before"][0]["fall1"] == pytest.approx(7.4e-9)
    assert timing["lo_before"][1] == pytest.approx(82.4e-9)
    assert timing["lo_after"][1] == pytest.approx(87.7e-9)
    params, stop = timing["hi_after"]
    assert params["rise1"] == pytest.approx(87.7e-9)
    assert params["fall2"] == pytest.approx(127.7e-9)
    assert stop == pytest.approx(207.7e-9)
    assert params["vin"] == pytest.approx(-0.4 + 59.5 * 0.0125)


@pytest.mark.parametrize("fall, awake", [(6.3e-9, 75e-9), (7.55e-9, 75e-9), (7.6e-9, 80e-9), (10.05e-9, 75e-9)])
def test_case_runs_to_the_code_14_cycles_after_the_next_edge(fall, awake):
    case = Case("any", 0.1, fall)
    assert case.awake == pytest.approx(awake)
    edge = 2.55e-9 + np.ceil((fall - 2.55e-9) / 5e-9 - 1e-9) * 5e-9
    assert fall + case.awake >= edge + 72.45e-9


def test_second_wake_keeps_the_phase():
    case = Case("again", 0.1, 8.8e-9, 10e-9)
    first, second = case.falls
    assert (second - first) / 5e-9 == pytest.approx(round((second - first) / 5e-9))
    assert case.params()[0]["fall2"] - case.params()[0]["rise1"] == pytest.approx(10e-9)


@pytest.mark.parametrize("power_down", [12e-9, -5e-9])
def test_power_down_of_part_of_a_cycle_fails(power_down):
    with pytest.raises(ValueError):
        Case("bad", 0.1, 7.4e-9, power_down)


# ----------------------------------------------------------------------------
# Wake time of one wake
# ----------------------------------------------------------------------------

def grid_record(valid_from=45e-9, code=59):
    grid = np.arange(5e-9, 85e-9, 5e-9)
    valid = (grid >= valid_from).astype(float)
    codes = np.where(valid > 0, code, 0)
    return grid, codes, valid


def test_wake_time_known_answer():
    grid, codes, valid = grid_record()
    wake, settled = wake_post.wake_time(grid, codes, valid, wake_post.code_centre(59), 7.4e-9, 82.4e-9)
    assert wake == pytest.approx(37.6)
    assert settled == 59


def test_wake_time_waits_for_a_wrong_code():
    grid, codes, valid = grid_record()
    codes[grid == 50e-9] = 57
    wake, _ = wake_post.wake_time(grid, codes, valid, wake_post.code_centre(59), 7.4e-9, 82.4e-9)
    assert wake == pytest.approx(47.6)


def test_wake_time_beyond_full_scale_expects_code_63():
    grid, codes, valid = grid_record(code=63)
    wake, settled = wake_post.wake_time(grid, codes, valid, 0.45, 7.4e-9, 82.4e-9)
    assert (wake, settled) == (pytest.approx(37.6), 63)


@pytest.mark.parametrize("change, reason", [("unsettled", "not settled"), ("far", "not near"),
                                            ("valid", "VALID never rises")])
def test_wake_time_without_a_figure_says_why(change, reason):
    grid, codes, valid = grid_record()
    vin = wake_post.code_centre(59)
    if change == "unsettled":
        codes[-2] = 58
    elif change == "far":
        vin = wake_post.code_centre(40)
    elif change == "valid":
        valid[:] = 0
    with pytest.raises(NoWake, match=reason):
        wake_post.wake_time(grid, codes, valid, vin, 7.4e-9, 82.4e-9)


def test_end_codes_settled_two_codes_low_count_only_where_the_case_allows():
    grid, codes, valid = grid_record(code=1)
    vin = wake_post.code_centre(3)
    wake, settled = wake_post.wake_time(grid, codes, valid, vin, 9.65e-9, 82.4e-9, code_error=2)
    assert (wake, settled) == (pytest.approx(35.35), 1)
    with pytest.raises(NoWake, match="not near 3"):
        wake_post.wake_time(grid, codes, valid, vin, 9.65e-9, 82.4e-9)
    with pytest.raises(NoWake, match="not near 4"):
        wake_post.wake_time(grid, codes, valid, wake_post.code_centre(4), 9.65e-9, 82.4e-9, code_error=2)


def test_end_code_wake_counts_a_code_two_above_the_settled_one():
    grid, codes, valid = grid_record(code=1)
    codes[np.isclose(grid, 60e-9, rtol=0, atol=1e-12)] = 3
    wake, _ = wake_post.wake_time(grid, codes, valid, wake_post.code_centre(3), 9.65e-9, 82.4e-9, code_error=2)
    assert wake == pytest.approx(55.35)


def test_end_case_set_holds_codes_3_and_4_at_their_phases():
    cases = wake_post.cases_of("ends")
    assert [case.name for case in cases] == ["code3_phase", "code4_phase", "code4_early"]
    assert [case.vin for case in cases] == [pytest.approx(-0.4 + 3.5 * 0.0125), pytest.approx(-0.4 + 4.5 * 0.0125),
                                            pytest.approx(-0.4 + 4.5 * 0.0125)]
    assert [pd_phase.phase_ns(case) for case in cases] == [pytest.approx(2.1), pytest.approx(2.1), pytest.approx(0.35)]
    assert all(case.code_error == 2 for case in cases)
    assert all(case.code_error == 1 for case in wake_post.cases_of("full"))


@pytest.mark.parametrize("name", ["nokit", "", "ENDS"])
def test_unknown_case_set_fails(name):
    with pytest.raises(SystemExit, match="no case set"):
        wake_post.cases_of(name)


# ----------------------------------------------------------------------------
# Case files
# ----------------------------------------------------------------------------

def test_case_wakes_of_both_wakes(tmp_path):
    case = Case("hi_again", wake_post.code_centre(59), 7.7e-9, 40e-9)
    write_case(tmp_path, case, [40e-9, 30e-9])
    wakes, _ = wake_post.case_wakes(tmp_path, case, VDD)
    assert list(wakes) == ["hi_again", "hi_again_again"]
    # first code with VALID high: 50 ns and 160 ns on the grid
    assert wakes["hi_again"][0] == pytest.approx(50 - 7.7)
    assert wakes["hi_again_again"][0] == pytest.approx(160 - 127.7)


def test_every_line_gets_a_settling_figure(tmp_path):
    case = Case("lo", wake_post.code_centre(4), 7.4e-9)
    write_case(tmp_path, case, [40e-9], line_tau=5e-9)
    wakes, (grid, valid) = wake_post.case_wakes(tmp_path, case, VDD)
    figures = wake_post.line_figures(tmp_path, case, grid, valid)
    for line in wake_post.LINES:
        assert f"line_settle_ns_{line}_lo" in figures
    # line 0 falls 0.1 V with 5 ns, so it leaves the 1 mV band at 30.4 ns,
    # whose last grid point outside is 30 ns
    assert figures["line_settle_ns_vbs_lo"] == pytest.approx(30 - 7.4)
    # line 3 falls 0.4 V, and leaves the band at 37.4 ns
    assert figures["line_settle_ns_vcn_lo"] == pytest.approx(35 - 7.4)
    assert set(name for name in figures if name.startswith("tap_error")) == {
        f"tap_error_mv_{line}_lo" for line in wake_post.TAPS}


def test_slower_line_settles_later(tmp_path):
    case = Case("lo", wake_post.code_centre(4), 7.4e-9)
    times = []
    for tau in (4e-9, 8e-9):
        place = write_case(tmp_path / f"tau{tau}", case, [40e-9], line_tau=tau)
        _, (grid, valid) = wake_post.case_wakes(place, case, VDD)
        times.append(wake_post.line_figures(place, case, grid, valid)["line_settle_ns_vbs_lo"])
    assert times[1] / times[0] == pytest.approx(2.0, abs=0.25)


def test_line_file_with_a_column_missing_fails(tmp_path):
    case = Case("lo", wake_post.code_centre(4), 7.4e-9)
    write_case(tmp_path, case, [40e-9])
    table = np.loadtxt(tmp_path / "wake_lines.txt")
    np.savetxt(tmp_path / "wake_lines.txt", table[:, :-2])
    _, (grid, valid) = wake_post.case_wakes(tmp_path, case, VDD)
    with pytest.raises(SystemExit, match="columns"):
        wake_post.line_figures(tmp_path, case, grid, valid)


def test_missing_code_file_fails(tmp_path):
    with pytest.raises(OSError):
        wake_post.case_wakes(tmp_path, wake_post.CASES[0], VDD)


# ----------------------------------------------------------------------------
# PD-phase sweep
# ----------------------------------------------------------------------------

def test_sweep_covers_one_cycle_in_eight_steps():
    cases = pd_phase.sweep_cases(8)
    assert [pd_phase.phase_ns(case) for case in cases] == pytest.approx([0.625 * step for step in range(8)])
    assert all(case.vin == pytest.approx(-0.4 + 59.5 * 0.0125) for case in cases)
    assert len({case.name for case in cases}) == 8


def test_worst_phase_cases():
    cases = pd_phase.worst_phase_cases(9.425e-9)
    inputs = sorted(round(case.vin, 6) for case in cases)
    assert inputs == sorted(round(value, 6) for value in [-0.39375, -0.00625, 0.39375, 0.45, 0.34375])
    assert all(case.fall == 9.425e-9 for case in cases)
    again = [case for case in cases if case.power_down]
    assert len(again) == 1 and again[0].power_down == pytest.approx(10e-9)


@pytest.mark.parametrize("text", ["0", "eight", "-2"])
def test_phase_count_rejects_garbled_value(monkeypatch, text):
    monkeypatch.setenv("PD_PHASES", text)
    with pytest.raises(SystemExit):
        pd_phase.phase_count()


def fake_runs(delays, failed=()):
    """A stand-in for run_cases that writes each case's files, with the
    wake delay given for each PD fall time."""
    def run_cases(folder, cases, processes):
        assert processes == 2
        places = []
        for case in cases:
            if case.name in failed:
                places.append(SystemExit(f"wake_post: run {case.name} failed"))
                continue
            delay = delays(case)
            write_case(folder / case.name, case, [delay] * len(case.falls))
            places.append(folder / case.name)
        return places
    return run_cases


def run_sweep(monkeypatch, tmp_path, capsys, delays, failed=()):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("LEPFOLD_PROCESSES", "2")
    monkeypatch.setenv("PD_PHASES", "4")
    monkeypatch.setattr(wake_post, "run_cases", fake_runs(delays, failed))
    try:
        pd_phase.main()
        status = 0
    except SystemExit:
        status = 1
    return status, capsys.readouterr().out


@pytest.mark.parametrize("slow_step", [1, 3])
def test_worst_phase_drives_the_second_pass(monkeypatch, tmp_path, capsys, slow_step):
    slow_fall = pd_phase.sweep_cases(4)[slow_step].fall

    def delays(case):
        return 44e-9 if abs(case.fall - slow_fall) < 1e-12 else 36e-9

    status, out = run_sweep(monkeypatch, tmp_path, capsys, delays)
    assert status == 0
    lines = out.splitlines()
    assert len([line for line in lines if line.startswith("phase")]) == 4
    phase = f"phase {1.25 * slow_step:.3f} ns"
    second = [line for line in lines if "_worst" in line and not line.startswith("worst")]
    assert len(second) == 6
    assert all(phase in line for line in second)
    assert lines[-2].startswith("worst: ") and phase in lines[-2]
    wake = float(lines[-1].split("=")[1])
    assert 44 <= wake < 49


def test_case_without_a_wake_is_the_worst(monkeypatch, tmp_path, capsys):
    def delays(case):
        return 36e-9 if case.fall < 9e-9 else None

    status, out = run_sweep(monkeypatch, tmp_path, capsys, delays)
    assert status == 0
    worst = [line for line in out.splitlines() if line.startswith("worst: ")]
    assert len(worst) == 1 and "none (VALID never rises" in worst[0]
    assert "wake_ns =" not in out


def test_failed_run_fails_the_sweep(monkeypatch, tmp_path, capsys):
    status, out = run_sweep(monkeypatch, tmp_path, capsys, lambda case: 36e-9, failed=("phase2",))
    assert status == 1
    assert "phase2: phase 2.500 ns" in out and "none (run failed" in out


def test_equal_wakes_name_the_first(monkeypatch, tmp_path, capsys):
    # the second pass repeats the slowest phase, and its wakes take as long
    slow_fall = pd_phase.sweep_cases(4)[0].fall
    status, out = run_sweep(monkeypatch, tmp_path, capsys,
                            lambda case: 44e-9 if abs(case.fall - slow_fall) < 1e-12 else 36e-9)
    assert status == 0
    worst = [line for line in out.splitlines() if line.startswith("worst: ")]
    assert worst[0].startswith("worst: phase0:")


# ----------------------------------------------------------------------------
# CI wake bench
# ----------------------------------------------------------------------------

def run_wake_bench(monkeypatch, tmp_path, capsys, delays, argv=()):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("LEPFOLD_PROCESSES", "2")
    monkeypatch.setattr(wake_post, "run_cases", fake_runs(delays))
    wake_post.main(argv)
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_wake_bench_prints_every_figure(monkeypatch, tmp_path, capsys):
    figures = run_wake_bench(monkeypatch, tmp_path, capsys,
                             lambda case: 44e-9 if case.name == "lo_after" else 36e-9)
    names = ["lo_before", "lo_after", "hi_before", "hi_after", "hi_after_again"]
    for name in names:
        assert f"wake_ns_{name}" in figures
        for line in wake_post.LINES:
            assert f"line_settle_ns_{line}_{name}" in figures
    assert float(figures["wake_ns"]) == pytest.approx(50 - 7.7 + 5)
    assert figures["wake_worst_case"] == "1"


def test_wake_bench_fails_on_a_case_without_a_wake(monkeypatch, tmp_path, capsys):
    with pytest.raises(SystemExit, match="hi_before"):
        run_wake_bench(monkeypatch, tmp_path, capsys, lambda case: None if case.name == "hi_before" else 36e-9)


def test_end_wake_bench_runs_the_end_cases_only(monkeypatch, tmp_path, capsys):
    figures = run_wake_bench(monkeypatch, tmp_path, capsys,
                             lambda case: 46e-9 if case.name == "code4_phase" else 36e-9, ["ends"])
    assert [name for name in figures if name.startswith("wake_ns_")] == ["wake_ns_code3_phase", "wake_ns_code4_phase",
                                                                          "wake_ns_code4_early"]
    assert float(figures["wake_ns"]) == pytest.approx(55 - 9.65 + 5)
    assert figures["wake_worst_case"] == "1"
