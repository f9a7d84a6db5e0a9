import numpy as np
import pytest

from fabclk import measure

PERIOD = 5e-9


def square(time, period, delay, high=1.2, edge=50e-12):
    phase = np.mod(time - delay, period)
    ramp_up = np.clip(phase / edge, 0, 1)
    ramp_down = np.clip((phase - period / 2) / edge, 0, 1)
    return high * (ramp_up - ramp_down)


def test_rising_edges_finds_the_crossing():
    time = np.linspace(0, 20e-9, 20001)
    edges = measure.rising_edges(time, square(time, PERIOD, 1e-9), 0.6)
    # the ramp crosses half height 25 ps after its start
    assert edges == pytest.approx(1e-9 + 25e-12 + PERIOD * np.arange(4), abs=0.2e-12)


def test_rising_edges_ignores_falling_edges():
    time = np.linspace(0, 20e-9, 20001)
    edges = measure.rising_edges(time, 1.2 - square(time, PERIOD, 1e-9), 0.6)
    assert edges == pytest.approx(1e-9 + PERIOD / 2 + 25e-12 + PERIOD * np.arange(4), abs=0.2e-12)


def test_phase_error_sign_and_size():
    reference = 1e-9 + PERIOD * np.arange(30)
    lagging = measure.phase_errors(reference, reference + 37e-12, PERIOD)
    leading = measure.phase_errors(reference, reference - 37e-12, PERIOD)
    assert lagging == pytest.approx(np.full(30, 37e-12))
    assert leading == pytest.approx(np.full(30, -37e-12))


def test_settled_error_reads_only_the_last_cycles():
    reference = 1e-9 + PERIOD * np.arange(40)
    error = np.concatenate([np.full(20, 100e-12), np.linspace(-12e-12, 8e-12, 20)])
    assert measure.settled_error(reference, reference + error, PERIOD) == pytest.approx(12e-12)
    assert measure.settled_error(reference, reference - error, PERIOD) == pytest.approx(12e-12)


def test_settled_error_picks_the_worst_in_either_order():
    reference = 1e-9 + PERIOD * np.arange(20)
    rising = np.linspace(1e-12, 9e-12, 20)
    assert measure.settled_error(reference, reference + rising, PERIOD) == pytest.approx(9e-12)
    assert measure.settled_error(reference, reference + rising[::-1], PERIOD) == pytest.approx(9e-12)


def test_whole_waveform_to_error():
    time = np.linspace(0, 110e-9, 220001)
    reference = measure.rising_edges(time, square(time, PERIOD, 1e-9), 0.6)
    feedback = measure.rising_edges(time, square(time, PERIOD, 1e-9 + 21e-12), 0.6)
    assert measure.settled_error(reference, feedback, PERIOD) == pytest.approx(21e-12, abs=0.3e-12)


def test_frequency_of_edges():
    edges = 3e-9 + np.arange(10) / 6.4e9
    assert measure.frequency(edges) == pytest.approx(6.4e9)


def test_too_few_cycles_fail():
    reference = PERIOD * np.arange(10)
    with pytest.raises(measure.WaveformError):
        measure.settled_error(reference, reference, PERIOD)


def test_missing_feedback_edge_fails():
    reference = PERIOD * np.arange(25)
    feedback = np.delete(reference, 22) + 10e-12
    with pytest.raises(measure.WaveformError):
        measure.settled_error(reference, feedback, PERIOD)


def test_no_feedback_fails():
    with pytest.raises(measure.WaveformError):
        measure.phase_errors(PERIOD * np.arange(25), np.array([]), PERIOD)


def test_garbled_waveform_fails():
    time = np.linspace(0, 1e-9, 11)
    voltage = np.zeros(11)
    voltage[4] = np.nan
    with pytest.raises(measure.WaveformError):
        measure.rising_edges(time, voltage, 0.6)
    with pytest.raises(measure.WaveformError):
        measure.rising_edges(time[::-1], np.zeros(11), 0.6)


def test_wrdata_file_must_match_its_vectors(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 0.1 0 0.2\n1e-12 0.3 1e-12 0.4\n")
    time, columns = measure.load_columns(good, ["ref", "fb"])
    assert columns["fb"] == pytest.approx([0.2, 0.4])
    short = tmp_path / "short.txt"
    short.write_text("0 0.1\n1e-12 0.3\n")
    with pytest.raises(measure.WaveformError):
        measure.load_columns(short, ["ref", "fb"])
    repeated = tmp_path / "repeated.txt"
    repeated.write_text("0 0.1 0 0.2\n1e-12 0.3 1e-12 0.4\n1e-12 0.5 1e-12 0.6\n2e-12 0.7 2e-12 0.8\n")
    time, columns = measure.load_columns(repeated, ["ref", "fb"])
    assert time == pytest.approx([0, 1e-12, 2e-12])
    assert columns["ref"] == pytest.approx([0.1, 0.5, 0.7])
    backwards = tmp_path / "backwards.txt"
    backwards.write_text("0 0.1 0 0.2\n2e-12 0.3 2e-12 0.4\n1e-12 0.5 1e-12 0.6\n")
    with pytest.raises(measure.WaveformError):
        measure.load_columns(backwards, ["ref", "fb"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1 0 0.2\n1e-12 x 1e-12 0.4\n")
    with pytest.raises(measure.WaveformError):
        measure.load_columns(garbled, ["ref", "fb"])
    with pytest.raises(measure.WaveformError):
        measure.load_columns(tmp_path / "absent.txt", ["ref", "fb"])


RAW = """Title: noise check
Date: today
Plotname: Noise Spectral Density Curves - (V^2 or A^2)/Hz
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_r1\tvoltage^2-density
\t2\tonoise_spectrum\tvoltage^2-density
Values:
 0\t1.0e+04
\t7.0e-18
\t1.1e-17

 1\t1.0e+05
\t6.0e-18
\t1.0e-17

"""


def test_raw_file_reads_every_plot(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW + RAW.replace("7.0e-18", "3.0e-18"))
    plots = measure.read_raw(path)
    assert len(plots) == 2
    name, vectors = plots[1]
    assert name.startswith("Noise Spectral")
    assert vectors["frequency"] == pytest.approx([1e4, 1e5])
    assert vectors["onoise_r1"] == pytest.approx([3e-18, 6e-18])
    assert plots[0][1]["onoise_r1"] == pytest.approx([7e-18, 6e-18])


@pytest.mark.parametrize("text", [RAW.replace("\t1.0e-17\n", ""), RAW.replace("6.0e-18", "six"),
                                  RAW.replace("No. Points: 2", "No. Points: two"), "", "garbage\n"])
def test_garbled_raw_file_fails(tmp_path, text):
    path = tmp_path / "noise.raw"
    path.write_text(text)
    with pytest.raises(measure.WaveformError):
        measure.read_raw(path)

def test_settled_statistics_mean_and_drift():
    reference = 1e-9 + PERIOD * np.arange(30)
    # ten cycles of 100 ps, then ten at -4 ps and ten at -10 ps
    error = np.concatenate([np.full(10, 100e-12), np.full(10, -4e-12), np.full(10, -10e-12)])
    worst, mean, drift = measure.settled_statistics(reference, reference + error, PERIOD)
    assert worst == pytest.approx(10e-12)
    assert mean == pytest.approx(-7e-12)
    assert drift == pytest.approx(-6e-12)


def test_settled_statistics_drift_sign_follows_the_feedback_edge():
    reference = 1e-9 + PERIOD * np.arange(20)
    later = np.linspace(-5e-12, 5e-12, 20)
    _, mean, drift = measure.settled_statistics(reference, reference + later, PERIOD)
    assert drift > 0 and mean == pytest.approx(0, abs=1e-15)
    _, _, drift = measure.settled_statistics(reference, reference + later[::-1], PERIOD)
    assert drift < 0
    # ten cycles a half: 5.263 ps between the means of a 10/19 ps a cycle ramp
    assert abs(drift) == pytest.approx(10 * 10e-12 / 19, rel=1e-6)


def test_settled_statistics_picks_the_worst_in_either_order():
    reference = 1e-9 + PERIOD * np.arange(20)
    error = np.concatenate([np.full(19, 2e-12), [-7e-12]])
    assert measure.settled_statistics(reference, reference + error, PERIOD)[0] == pytest.approx(7e-12)
    assert measure.settled_statistics(reference, reference + error[::-1], PERIOD)[0] == pytest.approx(7e-12)


def test_settled_statistics_needs_enough_cycles():
    reference = 1e-9 + PERIOD * np.arange(19)
    with pytest.raises(measure.WaveformError):
        measure.settled_statistics(reference, reference, PERIOD)
    with pytest.raises(ValueError):
        measure.settled_statistics(reference, reference, PERIOD, cycles=9)


def test_settled_statistics_rejects_a_missing_feedback_edge():
    reference = 1e-9 + PERIOD * np.arange(20)
    with pytest.raises(measure.WaveformError):
        measure.settled_statistics(reference, reference[:5], PERIOD)


def test_cycle_mean_ignores_whole_cycles_of_ripple():
    from fabclk import loop
    time = np.linspace(0, 20e-9, 40001)
    vtune = 0.65 + 0.02 * np.sin(2 * np.pi * 12.8e9 * time) + 1e-3 * (time > 15e-9)
    assert loop.cycle_mean(time, vtune, 20e-9) == pytest.approx(0.651, abs=2e-5)
    assert loop.cycle_mean(time, vtune, 10e-9) == pytest.approx(0.650, abs=2e-5)
    with pytest.raises(measure.WaveformError):
        loop.cycle_mean(time[:1], vtune[:1], 20e-9)


def logic_step(time, at, rising, high=1.2, edge=100e-12):
    ramp = np.clip((time - at) / edge, 0, 1)
    return high * (ramp if rising else 1 - ramp)


def test_release_time_reads_the_hold_edge():
    time = np.linspace(0, 120e-9, 12001)
    hold = logic_step(time, 57.3e-9, rising=False)
    pump = logic_step(time, 57.3e-9, rising=True)
    # the ramp crosses half height halfway through its 100 ps
    assert measure.release_time(time, hold, pump, 1.2) == pytest.approx(57.35e-9, abs=1e-12)


def test_release_time_is_not_read_from_the_pump():
    time = np.linspace(0, 120e-9, 12001)
    hold = logic_step(time, 57.3e-9, rising=False)
    pump = logic_step(time, 57.8e-9, rising=True)
    assert measure.release_time(time, hold, pump, 1.2) == pytest.approx(57.35e-9, abs=1e-12)


def test_release_time_ignores_the_hold_rising_at_reset():
    time = np.linspace(0, 120e-9, 12001)
    hold = logic_step(time, 0.1e-9, rising=True) - 1.2 + logic_step(time, 57.3e-9, rising=False)
    pump = logic_step(time, 57.3e-9, rising=True)
    assert measure.release_time(time, hold, pump, 1.2) == pytest.approx(57.35e-9, abs=1e-12)


@pytest.mark.parametrize("hold_at, pump_at", [(None, 57.3e-9), (57.3e-9, None), (57.3e-9, 67.3e-9)])
def test_release_time_without_a_matching_edge_fails(hold_at, pump_at):
    time = np.linspace(0, 120e-9, 12001)
    hold = np.full_like(time, 1.2) if hold_at is None else logic_step(time, hold_at, rising=False)
    pump = np.zeros_like(time) if pump_at is None else logic_step(time, pump_at, rising=True)
    with pytest.raises(measure.WaveformError):
        measure.release_time(time, hold, pump, 1.2)


def test_release_time_of_a_second_release_fails():
    time = np.linspace(0, 120e-9, 12001)
    hold = logic_step(time, 40e-9, rising=False) + logic_step(time, 60e-9, rising=True) - logic_step(time, 80e-9, rising=True)
    pump = logic_step(time, 40e-9, rising=True)
    with pytest.raises(measure.WaveformError):
        measure.release_time(time, hold, pump, 1.2)


def test_check_held_passes_a_closed_hold_and_fails_an_open_one():
    time = np.linspace(0, 60e-9, 6001)
    hold = logic_step(time, 0.1e-9, rising=True)
    measure.check_held(time, hold, np.zeros_like(time), 1.2)
    with pytest.raises(measure.WaveformError):
        measure.check_held(time, hold * logic_step(time, 50e-9, rising=False) / 1.2, np.zeros_like(time), 1.2)
    with pytest.raises(measure.WaveformError):
        measure.check_held(time, hold, logic_step(time, 50e-9, rising=True), 1.2)


def test_check_high_reads_from_the_given_time():
    time = np.linspace(0, 60e-9, 6001)
    enable = logic_step(time, 26.7e-9, rising=True)
    measure.check_high(time, enable, 50e-9, 1.2, "en")
    with pytest.raises(measure.WaveformError):
        measure.check_high(time, enable, 20e-9, 1.2, "en")
    with pytest.raises(measure.WaveformError):
        measure.check_high(time, enable, 70e-9, 1.2, "en")


def test_release_time_skips_a_start_glitch():
    time = np.linspace(0, 120e-9, 120001)
    glitch = 1.2 - logic_step(time, 0.0, rising=True) + logic_step(time, 0.1e-9, rising=True)
    hold = glitch - 1.2 + logic_step(time, 57.3e-9, rising=False)
    pump = logic_step(time, 57.3e-9, rising=True)
    with pytest.raises(measure.WaveformError):
        measure.release_time(time, hold, pump, 1.2)
    assert measure.release_time(time, hold, pump, 1.2, start=1e-9) == pytest.approx(57.35e-9, abs=1e-12)
    measure.check_held(time[time < 50e-9], glitch[time < 50e-9], np.zeros(np.count_nonzero(time < 50e-9)), 1.2, 1e-9)


def test_tuning_points_checks_count_shape_and_values():
    vtunes, frequencies = measure.tuning_points([0.6, 0.7], [6.41e9, 6.39e9], 2)
    assert vtunes.tolist() == [0.6, 0.7] and frequencies.tolist() == [6.41e9, 6.39e9]
    for args in (([0.6, 0.7], [6.41e9, 6.39e9], 3), ([0.6, 0.7], [6.41e9], 2),
                 ([0.6, float("nan")], [6.41e9, 6.39e9], 2), ([0.6, 0.7], [6.41e9, float("inf")], 2)):
        with pytest.raises(measure.WaveformError):
            measure.tuning_points(*args)
