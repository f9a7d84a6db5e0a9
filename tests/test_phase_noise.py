import numpy as np
import pytest

from fabclk import measure, model, oscillator_noise, phase_noise

PHASES = 2 * np.pi * np.arange(16) / 16


def sensitivity(tail_mean, period=1 / 6.4e9):
    tank = oscillator_noise.FourierSeries(PHASES, -np.sin(PHASES) / 0.5e-12, 4)
    tail = oscillator_noise.FourierSeries(PHASES, np.full(16, tail_mean), 2)
    return oscillator_noise.Sensitivity(tank=tank, tail=tail, period=period, samples={}, fit_rms=0.0,
                                        taus=(0.0, 0.0))


def white(level):
    frequency = np.array(oscillator_noise.BASEBAND)
    shape = (oscillator_noise.BIAS_POINTS, 3)
    carrier = np.tile([level, level, 0.0], (shape[0], 1))
    baseband = np.broadcast_to(carrier[:, :, None], (*shape, frequency.size)).copy()
    return oscillator_noise.DeviceNoise(frequency, {"m1": carrier}, {"m1": np.zeros_like(baseband)},
                                        {"m1": baseband})


def found(**changes):
    result = oscillator_noise.OscillatorNoise(
        "typical", 8, 0.575, 18, np.array([9.0, 4.0, -1.0, -6.0, -10.0]) * 1e-3, np.full(5, 6.4e9),
        {18: sensitivity(-0.85e12), 16: sensitivity(-0.80e12)}, {18: white(4e-23), 16: white(4e-23)}, "run",
        swing={18: 0.78, 16: 0.77}, power={18: 1.9e-3, 16: 1.9e-3}, tap_means={0.80: -1.1e12, 0.35: -0.6e12})
    for name, value in changes.items():
        setattr(result, name, value)
    return result


def test_pushing_is_the_mean_over_two_pi():
    # -0.85 rad/pC moves the frequency by 0.85e12 / 2 pi Hz for each ampere
    assert phase_noise.pushing_mhz_per_ma(-0.85e12) == pytest.approx(-135.28, abs=0.01)
    assert phase_noise.pushing_mhz_per_ma(2 * np.pi * 1e9) == pytest.approx(1.0)


def test_tank_signal_power_by_hand():
    # Q 9 at 6.4 GHz on 1 nH is 361.9 ohm, and 0.78 V peak across it 0.841 mW
    assert phase_noise.tank_signal_power(0.78, 6.4e9) == pytest.approx(0.78 ** 2 / 2 / 361.91, rel=1e-4)
    assert phase_noise.tank_signal_power(0.78, 6.4e9, quality=18) == pytest.approx(
        phase_noise.tank_signal_power(0.78, 6.4e9) / 2)
    with pytest.raises(ValueError):
        phase_noise.tank_signal_power(0.0, 6.4e9)
    with pytest.raises(ValueError):
        phase_noise.tank_signal_power(float("nan"), 6.4e9)


def test_leeson_limit_of_the_design_note_and_the_figure_of_merit():
    figures = phase_noise.merit_and_limits(-101.0, 0.78, 1.9e-3, 6.4e9)
    assert figures["leeson_1mhz_dbc"] == pytest.approx(-119.0, abs=0.05)
    assert figures["leeson_100khz_dbc"] - figures["leeson_1mhz_dbc"] == pytest.approx(20.0, abs=0.01)
    assert figures["figure_of_merit_1mhz_db"] == pytest.approx(101.0 + 20 * np.log10(6400) - 10 * np.log10(1.9))
    assert figures["figure_of_merit_1mhz_db"] == pytest.approx(model.figure_of_merit(-101.0, 1e6, 6.4e9, 1.9e-3))


def test_bench_figures_carry_pushing_power_and_limits():
    figures = phase_noise.figures_of(found())
    assert figures["pushing_trimmed_mhz_per_ma"] == pytest.approx(phase_noise.pushing_mhz_per_ma(-0.85e12))
    assert figures["pushing_preset_mhz_per_ma"] == pytest.approx(phase_noise.pushing_mhz_per_ma(-0.80e12))
    assert figures["pushing_lower_tap_mhz_per_ma"] == pytest.approx(phase_noise.pushing_mhz_per_ma(-0.6e12))
    assert figures["pushing_upper_tap_mhz_per_ma"] == pytest.approx(phase_noise.pushing_mhz_per_ma(-1.1e12))
    assert figures["oscillator_power_mw"] == pytest.approx(1.9)
    assert figures["swing_peak_v"] == pytest.approx(0.78)
    limits = phase_noise.merit_and_limits(figures["phase_noise_trimmed_1mhz_dbc"], 0.78, 1.9e-3, 6.4e9)
    for name, value in limits.items():
        assert figures[name] == pytest.approx(value)


def test_bench_figures_fail_without_the_taps_or_the_swing():
    with pytest.raises(measure.WaveformError, match="1 taps"):
        phase_noise.figures_of(found(tap_means={0.35: -0.6e12}))
    with pytest.raises(measure.WaveformError, match="code 18"):
        phase_noise.figures_of(found(swing={16: 0.77}))
