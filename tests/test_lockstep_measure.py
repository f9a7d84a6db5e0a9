import numpy as np
import pytest

from fabclk import measure

PERIOD = 5e-9
FAST = PERIOD / 32


def wandering_edges(amplitude, cycles=41, period=625e-12, wander_period=8, start=2e-9):
    index = np.arange(cycles)
    return start + index * period + amplitude * np.sin(2 * np.pi * index / wander_period)


def test_jitter_of_a_periodic_wander_is_twice_its_amplitude():
    edges = wandering_edges(0.4e-12)
    assert measure.peak_to_peak_jitter(edges) == pytest.approx(0.8e-12, rel=1e-6)


def test_jitter_ignores_the_mean_period():
    slow = wandering_edges(0.4e-12, period=625.1e-12)
    fast = wandering_edges(0.4e-12, period=624.9e-12)
    assert measure.peak_to_peak_jitter(slow) == pytest.approx(0.8e-12, rel=1e-6)
    assert measure.peak_to_peak_jitter(fast) == pytest.approx(0.8e-12, rel=1e-6)


def test_jitter_of_alternating_periods():
    # periods of 622 and 627 ps in turn wander by half their difference
    periods = np.tile([622e-12, 627e-12], 20)
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    assert measure.peak_to_peak_jitter(edges) == pytest.approx(2.5e-12, rel=1e-3)


def test_jitter_of_a_straight_clock_is_zero():
    edges = 1e-9 + 625e-12 * np.arange(40)
    assert measure.peak_to_peak_jitter(edges) == pytest.approx(0.0, abs=1e-18)


def test_jitter_rejects_garbled_edges():
    with pytest.raises(measure.WaveformError):
        measure.peak_to_peak_jitter([1e-9, 2e-9])
    with pytest.raises(measure.WaveformError):
        measure.peak_to_peak_jitter([1e-9, 2e-9, np.nan, 4e-9])
    with pytest.raises(measure.WaveformError):
        measure.peak_to_peak_jitter([1e-9, 3e-9, 2e-9, 4e-9])


def locked_edges(cycles=10, lag=5e-12):
    reference = 1e-9 + PERIOD * np.arange(cycles)
    feedback = reference + lag
    fast = 1e-9 + lag - FAST / 3 + FAST * np.arange(cycles * 32)
    return reference, feedback, fast


def test_right_counts_pass():
    reference, feedback, fast = locked_edges()
    assert measure.count_failures(reference, feedback, fast, PERIOD, 32) == 0


def test_missing_and_doubled_feedback_edges_count():
    reference, feedback, fast = locked_edges()
    assert measure.count_failures(reference, np.delete(feedback, 4), fast, PERIOD, 32) >= 1
    doubled = np.sort(np.append(feedback, feedback[4] + PERIOD / 4))
    assert measure.count_failures(reference, doubled, fast, PERIOD, 32) >= 1


def test_a_wrong_division_counts_once_a_period():
    reference, feedback, _ = locked_edges()
    # a divide by 33 leaves one more fast edge in each of the eight whole feedback periods
    fast = 1e-9 - FAST / 3 + PERIOD / 33 * np.arange(10 * 33)
    assert measure.count_failures(reference, feedback, fast, PERIOD, 32) == 8


def test_counts_reject_garbled_edges():
    reference, feedback, fast = locked_edges()
    with pytest.raises(measure.WaveformError):
        measure.count_failures(reference[:1], feedback, fast, PERIOD, 32)
    with pytest.raises(measure.WaveformError):
        measure.count_failures(reference, np.append(feedback, np.nan), fast, PERIOD, 32)


def test_zero_charge_phase_in_either_order():
    # charge falls by 0.2 fC a picosecond through zero at -7 ps
    def charge(phase):
        return -0.2e-15 * (phase + 7e-12) / 1e-12
    late, early = 13e-12, -27e-12
    assert measure.zero_charge_phase(late, charge(late), early, charge(early)) == pytest.approx(-7e-12)
    assert measure.zero_charge_phase(early, charge(early), late, charge(late)) == pytest.approx(-7e-12)


def test_zero_charge_phase_needs_a_bracket():
    with pytest.raises(measure.WaveformError):
        measure.zero_charge_phase(20e-12, -1e-15, -20e-12, -0.5e-15)
    with pytest.raises(measure.WaveformError):
        measure.zero_charge_phase(20e-12, np.nan, -20e-12, 1e-15)


def test_right_corrections_pass():
    late = np.array([20e-12, 18e-12, 16.5e-12])
    early = np.array([-20e-12, -18.5e-12, -17e-12])
    assert measure.correction_failures(late, -4e-15, early, 3e-15) == 0


def test_wrong_sign_charges_and_a_growing_gap_fail():
    late = np.array([20e-12, 18e-12, 16.5e-12])
    early = np.array([-20e-12, -18.5e-12, -17e-12])
    assert measure.correction_failures(late, 4e-15, early, -3e-15) == 2
    assert measure.correction_failures(late, -4e-15, early, -3e-15) == 1
    assert measure.correction_failures(late[::-1], -4e-15, early[::-1], 3e-15) == 1


def test_corrections_reject_garbled_runs():
    late = np.array([20e-12, 18e-12])
    with pytest.raises(measure.WaveformError):
        measure.correction_failures(late, -1e-15, np.array([-20e-12]), 1e-15)
    with pytest.raises(measure.WaveformError):
        measure.correction_failures(late, np.nan, -late, 1e-15)
    with pytest.raises(measure.WaveformError):
        measure.correction_failures(-late, -1e-15, late, 1e-15)


def test_cycle_means_remove_ripple_at_the_clock():
    time = np.linspace(0, 10e-9, 200001)
    clock = 625e-12
    edges = 1e-9 + clock * np.arange(13)
    # 3 mV at the clock and its third harmonic average out; a 1 mV step does not
    ripple = 3e-3 * np.sin(2 * np.pi * time / clock) + 3e-3 * np.sin(6 * np.pi * time / clock)
    step = np.where(time > edges[6], 1e-3, 0.0)
    means = measure.cycle_means(time, 1.2 + ripple + step, edges)
    assert means.size == 12
    assert np.ptp(means) == pytest.approx(1e-3, rel=1e-3)


def test_cycle_means_reject_edges_outside_the_signal():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(measure.WaveformError):
        measure.cycle_means(time, np.ones_like(time), [5e-9, 11e-9])
    with pytest.raises(measure.WaveformError):
        measure.cycle_means(time, np.full_like(time, np.nan), [1e-9, 2e-9])
