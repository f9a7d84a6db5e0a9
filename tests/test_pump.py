import numpy as np
import pytest

from fabclk import characterise, measure, pump

PERIOD = pump.REFERENCE_PERIOD


def ripple(amplitude, cycles=30, phase=0.3, offset=0.65, start=2e-9):
    time = start + np.linspace(0, cycles * PERIOD, cycles * 400 + 1)
    return time, offset + amplitude * np.sin(2 * np.pi * (time - start) / PERIOD + phase)


def test_spur_of_a_known_ripple():
    # 1 mv at fref with 250 mhz/v: 20 log10(250e6 * 1e-3 / 400e6) = -64.08 dbc
    time, vtune = ripple(1e-3)
    spur, amplitude = pump.spur_dbc(time, vtune, -250e6, first_edge=2e-9)
    assert amplitude == pytest.approx(1e-3, rel=1e-3)
    assert spur == pytest.approx(-64.08, abs=0.02)


def test_spur_scales_with_gain_and_amplitude():
    time, vtune = ripple(0.5e-3)
    half, _ = pump.spur_dbc(time, vtune, 250e6, first_edge=2e-9)
    time, vtune = ripple(1e-3)
    full, _ = pump.spur_dbc(time, vtune, 125e6, first_edge=2e-9)
    assert half == pytest.approx(full, abs=0.01)
    assert half == pytest.approx(-64.08 - 6.02, abs=0.02)


def test_spur_ignores_harmonics_and_dc():
    time, vtune = ripple(1e-3)
    vtune = vtune + 20e-3 * np.sin(4 * np.pi * (time - 2e-9) / PERIOD) + 0.1
    spur, _ = pump.spur_dbc(time, vtune, 250e6, first_edge=2e-9)
    assert spur == pytest.approx(-64.08, abs=0.05)


def test_spur_needs_whole_cycles_and_clean_input():
    time, vtune = ripple(10e-6, cycles=15)
    with pytest.raises(measure.WaveformError):
        pump.spur_dbc(time, vtune, 250e6, first_edge=2e-9)
    time, vtune = ripple(10e-6)
    vtune[100] = np.nan
    with pytest.raises(measure.WaveformError):
        pump.spur_dbc(time, vtune, 250e6, first_edge=2e-9)
    with pytest.raises(measure.WaveformError):
        pump.spur_dbc(time[::-1], vtune[::-1], 250e6, first_edge=2e-9)
    time, vtune = ripple(10e-6)
    with pytest.raises(measure.WaveformError):
        pump.spur_dbc(time, vtune, 0.0, first_edge=2e-9)


def test_oscillator_fit_finds_the_lock_point_and_gain():
    vtunes = [0.60, 0.65, 0.70]
    # f = 6.4 ghz - 250 mhz/v (v - 0.63) + 400 mhz/v2 (v - 0.63)^2
    frequencies = [6.4e9 - 250e6 * (v - 0.63) + 400e6 * (v - 0.63) ** 2 for v in vtunes]
    lock, gain, curve = pump.fit_oscillator(vtunes, frequencies)
    assert lock == pytest.approx(0.63, abs=1e-6)
    assert gain == pytest.approx(-250e6, rel=1e-6)
    assert np.polyval(curve, 0.63) == pytest.approx(6.4e9, rel=1e-9)


def test_oscillator_fit_takes_the_vtunes_in_any_order():
    vtunes = [0.70, 0.60, 0.65]
    frequencies = [6.4e9 - 250e6 * (v - 0.66) for v in vtunes]
    lock, gain, _ = pump.fit_oscillator(vtunes, frequencies)
    assert lock == pytest.approx(0.66, abs=1e-6)
    assert gain == pytest.approx(-250e6, rel=1e-6)


def test_oscillator_fit_fails_out_of_reach_or_garbled():
    with pytest.raises(measure.WaveformError):
        pump.fit_oscillator([0.6, 0.65, 0.7], [6.0e9, 6.01e9, 6.02e9])
    with pytest.raises(measure.WaveformError):
        pump.fit_oscillator([0.6, 0.65], [6.41e9, 6.39e9])
    with pytest.raises(measure.WaveformError):
        pump.fit_oscillator([0.6, 0.65, 0.7], [6.41e9, np.nan, 6.39e9])


def pulsed_current(zero, current, cycles=16, step=3e-12, start_skew=-20e-12):
    """Net charge -current * (skew - zero) a cycle, as 100 ps pulses after each reference edge."""
    reference = 10e-9 + PERIOD * np.arange(cycles)
    skews = start_skew + step * np.arange(cycles)
    time = np.linspace(5e-9, reference[-1] + PERIOD, cycles * 2000)
    flow = np.zeros_like(time)
    for edge, skew in zip(reference, skews):
        inside = (time >= edge + 0.2e-9) & (time < edge + 0.3e-9)
        flow[inside] = -current * (skew - zero) / 100e-12
    return time, flow, reference, reference + skews


def test_charge_fit_finds_the_zero_and_the_current():
    time, flow, reference, feedback = pulsed_current(-6e-12, 200e-6)
    zero, current, skews = pump.charge_fit(time, flow, reference, feedback, (0, 1))
    assert zero == pytest.approx(-6e-12, abs=0.05e-12)
    assert current == pytest.approx(200e-6, rel=0.02)
    time, flow, reference, feedback = pulsed_current(4e-12, 100e-6)
    zero, current, _ = pump.charge_fit(time, flow, reference, feedback, (0, 1))
    assert zero == pytest.approx(4e-12, abs=0.05e-12)
    assert current == pytest.approx(100e-6, rel=0.02)


def test_charge_fit_sign_of_a_sourcing_pump():
    # a pump that sources more at every skew needs a later feedback edge for zero charge
    time, flow, reference, feedback = pulsed_current(0.0, 200e-6)
    extra = flow + np.where(flow != 0, 2e-15 / 100e-12, 0)
    zero, _, _ = pump.charge_fit(time, extra, reference, feedback, (0, 1))
    assert zero == pytest.approx(10e-12, abs=0.1e-12)


def test_charge_fit_fails_on_garbled_input():
    time, flow, reference, feedback = pulsed_current(-6e-12, 200e-6)
    broken = flow.copy()
    broken[500] = np.nan
    with pytest.raises(measure.WaveformError):
        pump.charge_fit(time, broken, reference, feedback, (0, 1))
    with pytest.raises(measure.WaveformError):
        pump.charge_fit(time, flow, reference, feedback, (0, 20e-9))
    with pytest.raises(measure.WaveformError):
        pump.charge_fit(time, -flow, reference, feedback, (0, 1))
    with pytest.raises(measure.WaveformError):
        pump.charge_fit(time, flow, reference, reference + 3e-9, (0, 1))


def test_oscillator_fit_falls_back_to_a_line_when_the_parabola_misses():
    # strongly bent points whose parabola peaks under the target, as start-up creep can give
    vtunes = [0.606, 0.656, 0.706]
    frequencies = [6.3978e9, 6.3870e9, 6.3652e9]
    lock, gain, _ = pump.fit_oscillator(vtunes, frequencies)
    line = np.polyfit(vtunes, frequencies, 1)
    assert gain == pytest.approx(line[0])
    assert lock == pytest.approx((6.4e9 - line[1]) / line[0])
    assert 0.5 < lock < 0.606


def settling(offset, distances, cycles=12, start=1e-9):
    """Reference and feedback edges with drops across R1 that match each cycle's distance."""
    distances = np.resize(np.asarray(distances, dtype=float), cycles)
    reference = start + PERIOD * np.arange(cycles + 1)
    feedback = reference[:-1] + offset + distances
    time = np.linspace(start, reference[-1], cycles * 400 + 1)
    index = np.clip(np.searchsorted(reference, time, side="right") - 1, 0, cycles - 1)
    drop = -distances[index] * pump.PUMP_TIMES_R1 / PERIOD
    zero = np.full_like(time, 0.5)
    return time, zero + drop, zero, reference, feedback


def test_settled_offset_of_a_settling_loop():
    distances = 6e-12 * 0.9 ** np.arange(12)
    time, vctrl, zero, reference, feedback = settling(-4e-12, distances)
    estimate = pump.settled_offset(time, vctrl, zero, reference, feedback)
    assert estimate == pytest.approx(-4e-12, abs=0.02e-12)


def test_settled_offset_with_a_late_feedback_edge():
    # a lagging feedback edge sinks charge, so vctrl sits below the zero node
    time, vctrl, zero, reference, feedback = settling(3e-12, [2e-12])
    assert np.all(vctrl <= zero)
    assert pump.settled_offset(time, vctrl, zero, reference, feedback) == pytest.approx(3e-12, abs=0.02e-12)


def test_settled_offset_fails_short_or_garbled():
    time, vctrl, zero, reference, feedback = settling(0.0, [1e-12], cycles=6)
    with pytest.raises(measure.WaveformError):
        pump.settled_offset(time, vctrl, zero, reference, feedback)
    time, vctrl, zero, reference, feedback = settling(0.0, [1e-12])
    vctrl[50] = np.nan
    with pytest.raises(measure.WaveformError):
        pump.settled_offset(time, vctrl, zero, reference, feedback)
    with pytest.raises(measure.WaveformError):
        pump.settled_offset(time, vctrl[:-1], zero, reference, feedback)


def test_window_taps_follow_the_supply():
    taps = pump.window_taps(1.2)
    assert taps["low"] == pytest.approx(0.35)
    assert taps["high"] == pytest.approx(0.80)
    assert pump.window_taps(1.14)["high"] == pytest.approx(0.76)


def test_tap_feedback_places_each_edge_at_its_skew():
    points = pump.tap_feedback([0.0, 20e-12], 1.2)
    rises = [time for (time, value), (_, before) in zip(points[1:], points[:-1]) if value == 1.2 and before == 0.0]
    assert rises == pytest.approx([PERIOD + 30e-12, 2 * PERIOD + 50e-12], abs=1e-16)
    with pytest.raises(ValueError):
        pump.tap_feedback([0.0, -PERIOD], 1.2)


def two_skew_current(zero, current, skews, alternate=0.0):
    """Net charge -current * (skew - zero) a cycle, plus ALTERNATE on even cycles, as 100 ps pulses."""
    reference = 10e-9 + PERIOD * np.arange(len(skews))
    time = np.linspace(5e-9, reference[-1] + PERIOD, len(skews) * 2000)
    flow = np.zeros_like(time)
    for index, (edge, skew) in enumerate(zip(reference, skews)):
        inside = (time >= edge + 0.2e-9) & (time < edge + 0.3e-9)
        charge = -current * (skew - zero) + (alternate if index % 2 == 0 else -alternate)
        flow[inside] = charge / 100e-12
    return time, flow, reference, reference + np.asarray(skews)


def test_pair_charge_reads_a_known_pair():
    skews = [-15e-12] * 4 + [5e-12] * 4
    time, flow, reference, feedback = two_skew_current(-9e-12, 600e-6, skews, alternate=1e-15)
    skew, charge = pump.pair_charge(time, flow, reference, feedback, 2)
    assert skew == pytest.approx(-15e-12, abs=1e-16)
    assert charge == pytest.approx(600e-6 * 6e-12, rel=1e-2)
    skew, charge = pump.pair_charge(time, flow, reference, feedback, 6)
    assert skew == pytest.approx(5e-12, abs=1e-16)
    assert charge == pytest.approx(-600e-6 * 14e-12, rel=1e-2)


def test_two_pairs_give_the_zero_and_the_slope_of_either_sign():
    skews = [-15e-12] * 4 + [5e-12] * 4
    for zero in (-9e-12, 7e-12):
        time, flow, reference, feedback = two_skew_current(zero, 600e-6, skews, alternate=1e-15)
        points = [pump.pair_charge(time, flow, reference, feedback, index) for index in (2, 6)]
        found, current = characterise.zero_charge_skew(*points)
        assert found == pytest.approx(zero, abs=0.1e-12)
        assert current == pytest.approx(600e-6, rel=1e-2)


def test_pair_charge_fails_outside_the_run_or_on_garbled_input():
    skews = [-15e-12] * 4 + [5e-12] * 4
    time, flow, reference, feedback = two_skew_current(0.0, 600e-6, skews)
    with pytest.raises(measure.WaveformError):
        pump.pair_charge(time, flow, reference, feedback, 7)
    broken = flow.copy()
    broken[300] = np.nan
    with pytest.raises(measure.WaveformError):
        pump.pair_charge(time, broken, reference, feedback, 2)
    with pytest.raises(measure.WaveformError):
        pump.pair_charge(time, flow[:-1], reference, feedback, 2)
    with pytest.raises(measure.WaveformError):
        pump.pair_charge(time, flow, reference, [], 2)


def test_tap_report_takes_the_larger_magnitude_in_either_order():
    low = dict(vctrl=0.33, zero=9e-12, current=660e-6)
    high = dict(vctrl=0.76, zero=-17e-12, current=620e-6)
    for found in ({"low": low, "high": high}, {"high": high, "low": low}):
        report = pump.tap_report(found)
        assert report["static_phase_error_taps_ps"] == pytest.approx(17.0)
        assert report["tap_high_offset_ps"] == pytest.approx(-17.0)
        assert report["tap_low_pump_current_ua"] == pytest.approx(660.0)
    report = pump.tap_report({"low": dict(low, zero=-21e-12), "high": dict(high, zero=3e-12)})
    assert report["static_phase_error_taps_ps"] == pytest.approx(21.0)
