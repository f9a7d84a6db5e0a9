import json
from types import SimpleNamespace

import numpy as np
import pytest

from fabclk import lockstep, measure

ZERO = -31e-12
CHARGE_PER_PS = -0.2e-15


def offset(requested, landing=0.0):
    mean_error = requested + landing
    return SimpleNamespace(requested=requested, mean_error=mean_error,
                           charge=CHARGE_PER_PS * (mean_error - ZERO) / 1e-12)


def test_bracket_is_the_adjacent_pair_around_zero_charge():
    runs = [offset(-5e-12), offset(-45e-12), offset(-25e-12)]
    late, early = lockstep.bracket(runs)
    assert late.mean_error == pytest.approx(-25e-12)
    assert early.mean_error == pytest.approx(-45e-12)
    zero = measure.zero_charge_phase(late.mean_error, late.charge, early.mean_error, early.charge)
    assert zero == pytest.approx(ZERO)


def test_no_bracket_when_every_charge_has_one_sign():
    assert lockstep.bracket([offset(15e-12), offset(-25e-12)]) is None


def test_next_run_lands_beyond_the_zero_on_the_right_side():
    # both runs late: the zero lies below them, and the third run half an offset past it
    runs = [offset(15e-12), offset(-25e-12)]
    placed = lockstep.next_offset(runs)
    assert placed == pytest.approx(ZERO - lockstep.OFFSET / 2)
    assert lockstep.bracket(runs + [offset(placed)]) is not None

    # both runs early: the zero lies above them
    early_zero = [SimpleNamespace(requested=phase, mean_error=phase, charge=CHARGE_PER_PS * (phase - 40e-12) / 1e-12)
                  for phase in (15e-12, -25e-12)]
    assert lockstep.next_offset(early_zero) == pytest.approx(40e-12 + lockstep.OFFSET / 2)


def test_a_charge_line_of_the_wrong_sign_steps_outward():
    runs = [SimpleNamespace(requested=15e-12, mean_error=15e-12, charge=-1e-15),
            SimpleNamespace(requested=-25e-12, mean_error=-25e-12, charge=-3e-15)]
    assert lockstep.next_offset(runs) == pytest.approx(-25e-12 - 2 * lockstep.OFFSET)


def test_search_rejects_garbled_charges():
    runs = [offset(15e-12), SimpleNamespace(requested=-25e-12, mean_error=-25e-12, charge=np.nan)]
    with pytest.raises(measure.WaveformError):
        lockstep.bracket(runs)
    with pytest.raises(measure.WaveformError):
        lockstep.next_offset(runs)


def test_tuning_gain_from_two_settings_keeps_its_sign():
    runs = [dict(vpreset=0.65, frequency=6.4e9), dict(vpreset=0.66, frequency=6.4e9 - 2.6e6),
            dict(vpreset=0.66, frequency=6.4e9 - 2.6e6)]
    assert lockstep.tuning_gain(runs, "typical") == pytest.approx(-260e6)
    assert lockstep.tuning_gain(runs[:1], "typical") == pytest.approx(
        lockstep.PRESETS["typical"]["kvco_mhz_per_v"] * 1e6)


def clock_run(ppm):
    run = lockstep.Run.__new__(lockstep.Run)
    period = 1 / (lockstep.TARGET * (1 + ppm * 1e-6))
    run.tank = 1e-9 + period * np.arange(400)
    run.closed = 2e-9 + lockstep.PERIOD * np.arange(3)
    return run


def test_start_slope_of_a_known_clock():
    assert lockstep.start_slope(clock_run(-40)) == pytest.approx(-40, abs=0.01)
    assert lockstep.start_slope(clock_run(12)) == pytest.approx(12, abs=0.01)


def test_start_slope_rejects_a_run_without_tank_edges():
    run = clock_run(0)
    run.tank = np.array([1e-9])
    with pytest.raises(measure.WaveformError):
        lockstep.start_slope(run)


def test_tuning_gain_falls_back_to_a_given_gain():
    runs = [dict(vpreset=0.65, frequency=6.4e9)]
    assert lockstep.tuning_gain(runs, "typical", -300e6) == pytest.approx(-300e6)


def test_warping_moves_vpreset_the_right_way():
    # the 50-step run rings slower than the 200-step run, so its vpreset must move up the
    # negative gain to reach the same frequency at 200 steps
    fine = lockstep.first_guess("typical", 200, 0.60, 50, -260e6)
    shift = (lockstep.warping(200) - lockstep.warping(50)) * lockstep.TARGET
    assert shift > 0
    assert fine == pytest.approx(0.60 + shift / 260e6)
    assert lockstep.first_guess("typical", 50, 0.60, 50, -260e6) == pytest.approx(0.60)


def balanced_at(code):
    return lambda setup, band, usage: (np.zeros(5), code)


def test_bench_exits_non_zero_on_a_garbled_waveform(tmp_path, monkeypatch):
    def garbled(setup):
        raise measure.WaveformError("no edges")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(lockstep.characterise, "trim_balance", balanced_at(16))
    monkeypatch.setattr(lockstep.deck, "bias_hints", garbled)
    assert lockstep.main(["--corner", "typical", "--out", str(tmp_path)]) == 1


def test_bench_exits_non_zero_when_the_trim_balance_fails(tmp_path, monkeypatch):
    def garbled(setup, band, usage):
        raise measure.WaveformError("trim errors are missing or garbled")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(lockstep.characterise, "trim_balance", garbled)
    assert lockstep.main(["--corner", "typical", "--out", str(tmp_path)]) == 1
    assert not (tmp_path / "lockstep_trimmed.json").exists()


def bench_codes(tmp_path, monkeypatch, mode, balanced):
    """Band and trim code that the bench's runs get in MODE, with the trim balance at BALANCED, and its record."""
    used = {}

    def run(setup, guess):
        used.update(band=setup.band, trim=setup.trim, start_state=setup.start_state)
        return dict(dj_pp_ps=0.3)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(lockstep.characterise, "trim_balance", balanced_at(balanced))
    monkeypatch.setattr(lockstep.deck, "bias_hints", lambda setup: [])
    monkeypatch.setattr(lockstep, "lockstep", run)
    assert lockstep.main(["--corner", "slow", "--out", str(tmp_path), "--mode", mode]) == 0
    record = json.loads((tmp_path / f"lockstep_{mode}.json").read_text())
    return used, record


def test_trimmed_mode_runs_at_the_balance_code_and_fallback_at_the_preset(tmp_path, monkeypatch, capsys):
    preset = lockstep.PRESETS["slow"]
    used, record = bench_codes(tmp_path, monkeypatch, "trimmed", 19)
    assert used == dict(band=preset["band"], trim=19, start_state=True)
    assert record["mode"] == "trimmed" and record["corner"] == "slow"
    assert record["figures"]["trimmed_code"] == 19 and record["figures"]["serves_both_modes"] == 0
    assert record["figures"]["dj_pp_ps"] == 0.3

    used, record = bench_codes(tmp_path, monkeypatch, "fallback", 19)
    assert used == dict(band=preset["band"], trim=preset["trim"], start_state=True)
    assert record["figures"]["fallback_mode"] == 1 and record["figures"]["trim_code"] == preset["trim"]
    assert "serves both" not in capsys.readouterr().out


def test_a_balance_at_the_preset_code_serves_both_modes(tmp_path, monkeypatch, capsys):
    code = lockstep.PRESETS["slow"]["trim"]
    for mode in lockstep.MODES:
        used, record = bench_codes(tmp_path, monkeypatch, mode, code)
        assert used["trim"] == code
        assert record["figures"]["serves_both_modes"] == 1
        printed = capsys.readouterr().out
        assert "serves both the trimmed and the fallback mode" in printed
        assert "serves_both_modes = 1" in printed


def test_bench_prints_its_figures_whatever_the_start_state(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(lockstep.characterise, "trim_balance", balanced_at(16))
    monkeypatch.setattr(lockstep.deck, "bias_hints", lambda setup: [])
    monkeypatch.setattr(lockstep, "lockstep", lambda setup, guess: dict(dj_pp_ps=0.3, start_slope_error_ppm=55.9))
    assert lockstep.main(["--corner", "typical", "--out", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "start_slope_error_ppm = 55.9" in printed
    assert "dj_pp_ps = 0.3" in printed


def filter_run(zero, vctrl, vtune, quiet):
    time = np.linspace(0, 10e-9, 10001)
    waves = {"zero": zero(time), "vctrl": vctrl(time), "vtune": vtune(time), "vss_quiet": quiet(time)}
    run = lockstep.Run.__new__(lockstep.Run)
    run.time, run.waves = time, waves
    return run


def flat(level):
    return lambda time: np.full_like(time, level)


def test_filter_charge_of_a_step_on_vtune():
    run = filter_run(flat(0.5), flat(0.5), lambda time: 0.5 + 1e-3 * (time > 5e-9), flat(0.0))
    moved = run.filter_charge(8e-9) - run.filter_charge(2e-9)
    assert moved == pytest.approx(3.75e-15, rel=1e-3)


def test_filter_charge_is_kept_when_it_moves_between_nodes_or_the_ground_bounces():
    # 4.8 fc leaves vctrl for c1, and then the quiet ground lifts every node alike
    def step(time):
        return time > 5e-9
    rise = 4.8e-15 / lockstep.FILTER_CHARGE_WEIGHTS["zero"]
    run = filter_run(lambda time: 0.5 + rise * step(time), lambda time: 0.5 - 4.8e-3 * step(time),
                     flat(0.5), flat(0.0))
    assert run.filter_charge(8e-9) - run.filter_charge(2e-9) == pytest.approx(0.0, abs=1e-19)
    lifted = filter_run(lambda time: 0.5 + 2e-3 * step(time), lambda time: 0.5 + 2e-3 * step(time),
                        lambda time: 0.5 + 2e-3 * step(time), lambda time: 2e-3 * step(time))
    assert lifted.filter_charge(8e-9) - lifted.filter_charge(2e-9) == pytest.approx(0.0, abs=1e-19)


def test_filter_charge_rejects_a_garbled_wave():
    run = filter_run(flat(np.nan), flat(0.5), flat(0.5), flat(0.0))
    with pytest.raises(measure.WaveformError):
        run.filter_charge(5e-9)


def landed(requested, pull=0.1, drift=0.5e-12, slope_per_ps=2.5, slope_at_zero=140.0):
    """An offset run whose first error lands PULL of the way back from REQUESTED and whose
    start slope grows with the mean of its first two errors."""
    first = requested * (1 - pull)
    mean_error = first + drift
    return SimpleNamespace(requested=requested, errors=np.array([first, first + 2 * drift]),
                           mean_error=mean_error, slope=slope_at_zero + slope_per_ps * mean_error / 1e-12)


def test_static_phase_figures_of_known_lines():
    late, early = landed(15e-12), landed(-25e-12)
    requested, slope = lockstep.at_static_phase(late, early, -9e-12)
    assert requested == pytest.approx(-10e-12)
    assert slope == pytest.approx(140.0 + 2.5 * (-9 + 0.5))
    # the pair in either order gives the same figures
    assert lockstep.at_static_phase(early, late, -9e-12) == pytest.approx((requested, slope))


def test_static_phase_figures_reject_garbled_runs():
    late, early = landed(15e-12), landed(-25e-12)
    early.slope = np.nan
    with pytest.raises(measure.WaveformError):
        lockstep.at_static_phase(late, early, 0.0)
    with pytest.raises(measure.WaveformError):
        lockstep.at_static_phase(late, landed(15e-12), 0.0)


def test_a_faster_oscillator_brings_the_feedback_edge_forward():
    # 100 ppm faster over 31.7 ns is 3.17 ps earlier, not 3.17 ns or later
    assert lockstep.feedback_shift(31.7e-9, 100) == pytest.approx(-3.17e-12, rel=1e-3)
    assert lockstep.feedback_shift(31.7e-9, -50) == pytest.approx(1.585e-12, rel=1e-3)
    with pytest.raises(measure.WaveformError):
        lockstep.feedback_shift(np.nan, 100)
    with pytest.raises(measure.WaveformError):
        lockstep.feedback_shift(-1e-9, 100)


def final_bench(monkeypatch, slope_per_mv, release_move, path_error=0.0):
    """final_run on a stand-in deck: at 50 steps the start slope falls by SLOPE_PER_MV for each
    millivolt of vpreset above 0.75 V, the warping lifts it at 64 steps, and the reference path
    of the jitter step's runs is PATH_ERROR longer than the offset runs' lines give."""
    runs = []
    feedback_at = 34.2e-9

    def closed_run(setup, name, vpreset, ref_delay, release, cycles, probes, steps=lockstep.JITTER_STEPS):
        warp = (lockstep.warping(steps) - lockstep.warping(lockstep.OFFSET_STEPS)) * 1e6
        ppm = release_move - slope_per_mv * (vpreset - 0.75) * 1e3 + warp
        feedback = feedback_at / (1 + (ppm - release_move) * 1e-6)
        period = lockstep.PERIOD
        first = np.mod(feedback - 1e-9 - ref_delay - path_error + period / 2, period) - period / 2
        run = clock_run(ppm)
        run.errors = np.full(cycles, first)
        runs.append((name, vpreset, ref_delay, cycles))
        return run
    monkeypatch.setattr(lockstep, "closed_run", closed_run)
    coarse = dict(vpreset=0.75, frequency=lockstep.TARGET, error_ppm=0.0, feedback=feedback_at,
                  release=feedback_at - lockstep.PERIOD / 2, reference_path=1e-9)
    late = SimpleNamespace(requested=10e-12, errors=np.array([10e-12, 10e-12]), mean_error=10e-12, slope=release_move)
    early = SimpleNamespace(requested=-30e-12, errors=np.array([-30e-12, -30e-12]), mean_error=-30e-12,
                            slope=release_move)
    return coarse, runs, (late, early)


GAIN = -31.6e-6 * lockstep.TARGET * 1e3


def test_final_run_lands_on_the_static_phase_and_zero_slope(monkeypatch):
    coarse, runs, pair = final_bench(monkeypatch, slope_per_mv=31.6, release_move=150.0)
    run, report = lockstep.final_run(None, coarse, -10e-12, 0.0, pair, GAIN)
    assert [(name, cycles) for name, _, _, cycles in runs] == [("pilot", 3), ("lockstep", 10)]
    assert lockstep.start_slope(run) == pytest.approx(0.0, abs=0.1)
    assert run.errors[0] == pytest.approx(-10e-12, abs=0.01e-12)
    # a positive move and the warping both need a lower frequency, so vpreset rises against the negative gain
    warp = (lockstep.warping(lockstep.JITTER_STEPS) - lockstep.warping(lockstep.OFFSET_STEPS)) * 1e6
    assert warp > 0
    assert report["vpreset_v"] == pytest.approx(0.75 + (150 + warp) / 31.6e3, rel=1e-6)


def test_final_run_takes_out_the_pilots_miss(monkeypatch):
    # the stored gain is 5 % low and the jitter step's reference path 1 ps long
    coarse, runs, pair = final_bench(monkeypatch, slope_per_mv=31.6, release_move=150.0, path_error=1e-12)
    run, report = lockstep.final_run(None, coarse, -10e-12, 0.0, pair, 0.95 * GAIN)
    assert abs(report["pilot_slope_ppm"]) > 20
    assert lockstep.start_slope(run) == pytest.approx(0.0, abs=0.1 * abs(report["pilot_slope_ppm"]))
    assert run.errors[0] == pytest.approx(-10e-12, abs=0.1e-12)


def test_slope_per_phase_of_known_runs():
    late = SimpleNamespace(mean_error=15e-12, slope=190.0)
    early = SimpleNamespace(mean_error=-25e-12, slope=90.0)
    assert lockstep.slope_per_phase(late, early) == pytest.approx(2.5e12)
    assert lockstep.slope_per_phase(early, late) == pytest.approx(2.5e12)
