import numpy as np
import pytest

from fabclk import measure
from scripts import bank_creep


def chirp_edges(start_hz, rate_hz_per_s, stop):
    # rising edges of a tone whose frequency ramps linearly from START_HZ
    time = np.linspace(0, stop, 2_000_001)
    phase = start_hz * time + rate_hz_per_s * time ** 2 / 2
    cycles = np.arange(1, int(phase[-1]))
    return np.interp(cycles, phase, time)


def test_windows_follow_a_ramp():
    edges = chirp_edges(6.4e9, 6.4e9 * 100e-6 / 300e-9, 300e-9)
    centres, frequencies = bank_creep.window_frequencies(edges, 10e-9)
    assert centres.size == 29
    expected = 6.4e9 * (1 + 100e-6 * centres / 300e-9)
    assert frequencies == pytest.approx(expected, rel=2e-6)
    assert bank_creep.creep_ppm(centres, frequencies, 30e-9, centres[-1]) == pytest.approx(
        1e6 * (expected[-1] / expected[2] - 1), abs=2)


def test_a_steady_tone_has_no_creep_and_its_own_frequency():
    edges = np.arange(1, 1920) / 6.4e9
    centres, frequencies = bank_creep.window_frequencies(edges, 20e-9)
    # the count of cycles, not of edges, sets the frequency
    assert frequencies == pytest.approx(6.4e9, rel=1e-9)
    assert bank_creep.creep_ppm(centres, frequencies, 30e-9, centres[-1]) == pytest.approx(0, abs=1e-3)


def test_a_falling_frequency_gives_a_negative_creep():
    edges = chirp_edges(6.4e9, -6.4e9 * 200e-6 / 300e-9, 300e-9)
    centres, frequencies = bank_creep.window_frequencies(edges, 10e-9)
    assert bank_creep.creep_ppm(centres, frequencies, 30e-9, centres[-1]) < -150


def test_garbled_edges_fail():
    with pytest.raises(measure.WaveformError):
        bank_creep.window_frequencies(np.array([1e-9, 0.5e-9, 2e-9]), 1e-9)
    with pytest.raises(measure.WaveformError):
        bank_creep.window_frequencies(np.array([0.0, np.nan, 2e-9]), 1e-9)
    with pytest.raises(measure.WaveformError):
        bank_creep.window_frequencies(np.arange(1, 30) / 6.4e9, 10e-9)
    with pytest.raises(ValueError):
        bank_creep.window_frequencies(np.arange(1, 300) / 6.4e9, 0)
