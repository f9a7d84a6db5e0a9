import numpy as np
import pytest

from fabclk import characterise, free_run, measure, model, oscillator_noise, phase_noise

PERIOD = 1 / 6.4e9
FILTER = dict(r1=12.5e3, c1=24e-12, c2=1.1e-12, r3=9.7e3, c3=0.36e-12)


def impedances(frequency, r1, c1, c2, r3, c3):
    s = 2j * np.pi * frequency
    node = 1 / (s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / (r3 + 1 / (s * c3)))
    return node / (1 + s * r3 * c3), node


@pytest.mark.parametrize("sign", [1, -1])
def test_balance_code_in_either_direction(sign):
    codes = [0, 8, 16, 24, 31]
    # zero crossing at code 12.3
    errors = sign * (12.3 - np.array(codes, dtype=float)) * 1e-3
    assert free_run.balance_code(codes, errors) == 12


def test_balance_code_at_the_end_of_the_range():
    assert free_run.balance_code([0, 8, 16, 24, 31], [9e-3, 8e-3, 7e-3, 6e-3, 5e-3]) == 31


def test_balance_code_rejects_garbled_errors():
    with pytest.raises(measure.WaveformError):
        free_run.balance_code([0, 8, 16], [1e-3, np.nan, -1e-3])


def test_filter_fit_recovers_the_elements():
    frequency = np.logspace(3, 9, 121)
    fit = characterise.fit_filter(frequency, *impedances(frequency, **FILTER))
    for name, value in FILTER.items():
        assert fit[name] == pytest.approx(value, rel=1e-3)
    assert fit["fit_error"] < 1e-6


def test_filter_fit_recovers_a_large_third_pole_capacitor():
    # c3 is the oscillator's rf bypass, three times c2, behind a short r3
    elements = dict(r1=14e3, c1=48e-12, c2=1.17e-12, r3=0.93e3, c3=4.0e-12)
    frequency = np.logspace(3, 9, 121)
    fit = characterise.fit_filter(frequency, *impedances(frequency, **elements))
    for name, value in elements.items():
        assert fit[name] == pytest.approx(value, rel=1e-3)


def test_filter_fit_sees_a_wrong_resistor():
    frequency = np.logspace(3, 9, 121)
    fit = characterise.fit_filter(frequency, *impedances(frequency, **dict(FILTER, r1=25e3)))
    assert fit["r1"] == pytest.approx(25e3, rel=1e-3)


def test_filter_fit_rejects_garbled_data():
    frequency = np.logspace(3, 9, 121)
    impedance, node = impedances(frequency, **FILTER)
    impedance[5] = np.nan
    with pytest.raises(measure.WaveformError):
        characterise.fit_filter(frequency, impedance, node)
    with pytest.raises(measure.WaveformError):
        characterise.fit_filter(frequency[:-1], node[:-1], node)


def synthetic_record(kicks, shifts, slow=0.6e-9, fast=0.1e-9, cycles=700):
    """Rising crossings of a drifting oscillator whose kicks shift it, part at once and part slowly."""
    index = np.arange(cycles)
    edges = 1e-9 + index * PERIOD * (1 + 2e-5 * index / cycles) + 3e-15 * (-1.0) ** index
    edges = edges + 80e-15 * np.exp(-edges / 2e-9)
    for (_, time), shift in zip(kicks, shifts):
        delay = np.clip(edges - time, 0, None)
        on = edges > time
        edges = edges + on * (0.6 * shift + 0.25 * shift * (1 - np.exp(-delay / fast))
                              + 0.15 * shift * (1 - np.exp(-delay / slow)))
    return edges


def test_kick_responses_recover_the_final_shifts():
    kicks, _ = oscillator_noise.kick_plan(10e-9, PERIOD)
    rng = np.random.default_rng(7)
    shifts = rng.uniform(-600e-15, 600e-15, len(kicks))
    edges = synthetic_record(kicks, shifts)
    found, rms, _ = oscillator_noise.kick_responses(edges, kicks, 8.5e-9)
    assert found == pytest.approx(shifts, abs=10e-15)
    assert rms < 2e-15


def test_shared_kick_plan_recovers_the_shifts_within_its_record():
    plans, stop = oscillator_noise.isf_plans([18], spacing=oscillator_noise.KICK_RUN["spacing"], periods={18: PERIOD})
    _, _, kicks = plans[0]
    rng = np.random.default_rng(11)
    shifts = rng.uniform(-600e-15, 600e-15, len(kicks))
    edges = synthetic_record(kicks, shifts, cycles=int(stop / PERIOD) - 8)
    found, _, _ = oscillator_noise.kick_responses(edges, kicks, kicks[0][1] - 1.5e-9)
    assert found == pytest.approx(shifts, abs=10e-15)
    phases = oscillator_noise.kick_phases(edges, kicks, PERIOD)
    assert oscillator_noise.largest_gap(phases[:oscillator_noise.KICKS_TANK]) < 2 * np.pi / oscillator_noise.KICKS_TANK * 1.1


def test_kick_responses_need_a_long_enough_record():
    kicks, _ = oscillator_noise.kick_plan(10e-9, PERIOD)
    edges = synthetic_record(kicks, np.zeros(len(kicks)), cycles=80)
    with pytest.raises(measure.WaveformError):
        oscillator_noise.kick_responses(edges, kicks, 8.5e-9)


def test_kick_plan_steps_through_the_cycle():
    kicks, end = oscillator_noise.kick_plan(0.0, PERIOD)
    tank = [time for node, time in kicks if node == "tankp"]
    tail = [time for node, time in kicks if node == "tail"]
    assert len(tank) == oscillator_noise.KICKS_TANK and len(tail) == oscillator_noise.KICKS_TAIL
    assert np.diff(tank) / PERIOD == pytest.approx(np.full(len(tank) - 1, 8 + 1 / len(tank)))
    assert end > tail[-1]


def test_kick_phases_from_the_crossings():
    edges = 1e-9 + PERIOD * np.arange(50)
    kicks = [("tankp", edges[3] + 0.25 * PERIOD - 2.5e-12), ("tail", edges[10] + 0.75 * PERIOD - 2.5e-12)]
    assert oscillator_noise.kick_phases(edges, kicks, PERIOD) == pytest.approx([np.pi / 2, 3 * np.pi / 2])


def test_fourier_series_through_a_sinusoid():
    phases = 2 * np.pi * np.arange(14) / 14 + 0.1
    series = oscillator_noise.FourierSeries(phases, 0.3 - 2 * np.sin(phases) + 0.5 * np.cos(2 * phases), 4)
    check = np.linspace(0, 2 * np.pi, 9)
    assert series(check) == pytest.approx(0.3 - 2 * np.sin(check) + 0.5 * np.cos(2 * check), abs=1e-9)


def line(top, gain):
    vtune = np.linspace(0.31, 0.85, 200)
    return vtune, top + gain * (vtune - 0.3)


@pytest.mark.parametrize("order", [(8, 9), (9, 8)])
def test_lock_point_takes_the_band_nearest_the_centre(order):
    # band 8 reaches 6.4 GHz at 0.75 V, band 9 at 0.55 V
    shapes = {8: line(6.49e9, -200e6), 9: line(6.45e9, -200e6)}
    band, vtune, fit = characterise.lock_point({band: shapes[band] for band in order})
    assert band == 9
    assert vtune == pytest.approx(0.55, abs=1e-6)
    assert fit.deriv()(vtune) == pytest.approx(-200e6, rel=1e-6)


def test_lock_point_fails_without_a_crossing():
    with pytest.raises(measure.WaveformError):
        characterise.lock_point({9: line(6.2e9, -200e6)})


def test_device_totals_leave_out_contributions():
    names = {"onoise_spectrum", "onoise_n.xm1.nsg13_lv_nmos", "onoise_n.xm1.nsg13_lv_nmos_flicker",
             "onoise_n.xm1.nsg13_lv_nmos_idid", "onoise_r1", "onoise_r1_thermal", "frequency"}
    assert oscillator_noise.device_totals(names) == ["n.xm1.nsg13_lv_nmos", "r1"]
    with pytest.raises(measure.WaveformError):
        oscillator_noise.device_totals({"frequency", "onoise_spectrum"})


def test_static_offset_from_one_skew():
    current = 200e-6
    for offset in (-8e-12, 5e-12):
        skew = -60e-12
        # a lagging feedback edge drives the pump's dn, so charge falls as the skew grows
        charge = -current * (skew - offset)
        assert characterise.static_offset(skew, charge, current) == pytest.approx(offset)
    # a skew read a period late is the same skew
    assert characterise.static_offset(5e-9 - 60e-12, 0.0, current) == pytest.approx(-60e-12)


def budget_loop(offset=-8e-12):
    return model.Loop(200e-6, 12.5e3, 24e-12, 1e-12, 10e3, 0.38e-12, 260e6, offset=offset)


@pytest.mark.parametrize("step", [-100e-12, 100e-12])
def test_step_error_of_a_response_with_a_known_gap(step):
    loop = budget_loop()
    release = 31.25e-9
    reference = release + 1e-9 + 5e-9 * np.arange(46)
    errors = loop.phase_step(reference - release, step - loop.offset)
    assert characterise.step_error(reference, errors, step, release, loop) == pytest.approx(0, abs=1e-9)
    errors[20] += 0.07 * abs(step)
    assert characterise.step_error(reference, errors, step, release, loop) == pytest.approx(7.0)


def test_step_error_picks_the_worst_in_either_order():
    loop = budget_loop()
    reference = 1e-9 + 5e-9 * np.arange(40)
    errors = loop.phase_step(reference, -100e-12 - loop.offset)
    first, second = errors.copy(), errors.copy()
    first[5] += 4e-12
    first[30] -= 9e-12
    second[5] -= 9e-12
    second[30] += 4e-12
    assert characterise.step_error(reference, first, -100e-12, 0.0, loop) == pytest.approx(9.0)
    assert characterise.step_error(reference, second, -100e-12, 0.0, loop) == pytest.approx(9.0)


@pytest.mark.parametrize("errors", [np.full(40, np.nan), np.zeros(5)])
def test_step_error_rejects_garbled_runs(errors):
    reference = 1e-9 + 5e-9 * np.arange(errors.size)
    with pytest.raises(measure.WaveformError):
        characterise.step_error(reference, errors, -100e-12, 0.0, budget_loop())


def ideal_tank(dc=0.0):
    phases = 2 * np.pi * np.arange(16) / 16
    charge = 0.5e-12
    tank = oscillator_noise.FourierSeries(phases, (dc - np.sin(phases)) / charge, 4)
    tail = oscillator_noise.FourierSeries(phases, np.zeros(16), 2)
    return oscillator_noise.Sensitivity(tank=tank, tail=tail, period=1 / 6.4e9, samples={}, fit_rms=0.0,
                                    taus=(0.0, 0.0)), charge


def device(carrier=(0.0, 0.0, 0.0), flicker=None, baseband=None):
    """DeviceNoise of one device, the same at every bias point; FLICKER and BASEBAND are callables of
    the frequency giving the three columns."""
    frequency = np.array(oscillator_noise.BASEBAND)
    shape = (oscillator_noise.BIAS_POINTS, 3, frequency.size)

    def spread(function):
        if function is None:
            return np.zeros(shape)
        return np.broadcast_to(np.array([function(f) for f in frequency]).T[None], shape).copy()

    return oscillator_noise.DeviceNoise(frequency, {"m1": np.tile(carrier, (oscillator_noise.BIAS_POINTS, 1))},
                                    {"m1": spread(flicker)}, {"m1": spread(baseband)})


def test_phase_noise_of_white_noise_across_the_tank():
    sensitivity, charge = ideal_tank()
    # a current between tankp and tankn: h = (sin(x + pi) - sin(x)) / q, mean square 2 / q^2
    current = 3.7e-23
    noise = device((current, current, 0.0), baseband=lambda f: [current, current, 0.0])
    level, parts = oscillator_noise.oscillator_phase_noise(sensitivity, noise, [1e6])
    expected = 10 * np.log10(2 / charge ** 2 * current / (2 * np.pi * 1e6) ** 2 / 2)
    assert level[0] == pytest.approx(expected, abs=1e-6)
    assert parts["flicker"][0] == pytest.approx(0.0, abs=1e-30)


def test_tank_resistor_noise_gives_leeson_without_excess_noise():
    # hajimiri-lee with gamma = -sin(x) and q_max = C V0 against leeson with F = 1, Q = w0 R C and
    # P = V0^2 / 2R: both give kT / (R C^2 V0^2 dw^2), at offsets where leeson's floor is negligible
    carrier, capacitance, resistance, amplitude = 6.4e9, 1.2e-12, 300.0, 0.4
    phases = 2 * np.pi * np.arange(16) / 16
    tank = oscillator_noise.FourierSeries(phases, -np.sin(phases) / (capacitance * amplitude), 4)
    tail = oscillator_noise.FourierSeries(phases, np.zeros(16), 2)
    sensitivity = oscillator_noise.Sensitivity(tank=tank, tail=tail, period=1 / carrier, samples={}, fit_rms=0.0,
                                           taus=(0.0, 0.0))
    temperature = 300.0
    current = 4 * characterise.BOLTZMANN * temperature / resistance
    noise = device((current, 0.0, 0.0), baseband=lambda f: [current, 0.0, 0.0])
    offsets = np.array([1e4, 1e5, 1e6])
    level, _ = oscillator_noise.oscillator_phase_noise(sensitivity, noise, offsets)
    quality = 2 * np.pi * carrier * resistance * capacitance
    power = amplitude ** 2 / (2 * resistance)
    assert level == pytest.approx(model.leeson(offsets, carrier, quality, power, temperature=temperature), abs=1e-3)


@pytest.mark.parametrize("slope", [1.0, 0.7])
def test_phase_noise_of_flicker_through_the_dc_sensitivity(slope):
    sensitivity, charge = ideal_tank(dc=0.2)
    # flicker of a device on tankp alone reaches the phase through the mean of its sensitivity,
    # at its own level at each offset, between the measured frequencies too
    noise = device(flicker=lambda f: [1e-15 / f ** slope, 0.0, 0.0])
    offsets = np.array([1e5, 3e5, 2e8])
    level, parts = oscillator_noise.oscillator_phase_noise(sensitivity, noise, offsets)
    expected = 10 * np.log10((0.2 / charge) ** 2 * 1e-15 / offsets ** slope / (2 * np.pi * offsets) ** 2 / 2)
    assert level == pytest.approx(expected, abs=1e-6)
    assert parts["thermal"] == pytest.approx(0.0, abs=1e-30)


def test_filtered_bias_noise_reaches_the_phase_through_the_mean_alone():
    sensitivity, charge = ideal_tank(dc=0.2)
    # white at baseband, gone at the carrier: the harmonics of the sensitivity see none of it
    noise = device(baseband=lambda f: [2e-22, 0.0, 0.0])
    level, parts = oscillator_noise.oscillator_phase_noise(sensitivity, noise, [1e6])
    assert parts["thermal"][0] == pytest.approx((0.2 / charge) ** 2 * 2e-22 / (2 * np.pi * 1e6) ** 2)
    assert parts["flicker"][0] == pytest.approx(0.0, abs=1e-30)


def test_pushing_windows_and_currents():
    trim_steps, injections, windows, stop = oscillator_noise.push_plans([18, 16], settle=9e-9, dwell=9e-9)
    assert trim_steps == [(0.0, 18), (45e-9, 16)]
    assert stop == pytest.approx(90e-9)
    assert [(code, node, sign) for code, node, sign, _, _ in windows[:4]] == [
        (18, "tankp", 1), (18, "tankp", -1), (18, "tail", 1), (18, "tail", -1)]
    for node, points in injections:
        times = [time for time, _ in points]
        assert times == sorted(times)
        assert points[-1][1] == 0.0
    tail = dict(injections)["tail"]
    level = np.interp(30e-9, *zip(*tail))
    assert level == pytest.approx(oscillator_noise.PUSH_CURRENT)


def test_pushing_gives_the_mean_sensitivity():
    _, _, windows, stop = oscillator_noise.push_plans([16])
    # the tank moves +2 MHz and the tail -5 MHz under +50 ua, each the opposite under -50 ua
    shifts = {("tankp", 1): 2e6, ("tankp", -1): -2e6, ("tail", 1): -5e6, ("tail", -1): 5e6}
    edges = [0.0]
    while edges[-1] < stop:
        frequency = 6.4e9
        for code, node, sign, start, end in windows:
            if start - 6e-9 <= edges[-1] < end:
                frequency += shifts[node, sign]
        edges.append(edges[-1] + 1 / frequency)
    means = oscillator_noise.analyse_pushing(edges, windows)
    assert means[16]["tankp"] == pytest.approx(2 * np.pi * 2e6 / 50e-6, rel=1e-3)
    assert means[16]["tail"] == pytest.approx(-2 * np.pi * 5e6 / 50e-6, rel=1e-3)


def test_measured_means_replace_the_kick_fit_means():
    sensitivity, charge = ideal_tank(dc=0.2)
    sensitivity.use_means(-1e11, 3e11)
    assert sensitivity.kick_means == pytest.approx((0.2 / charge, 0.0), abs=1e-3)
    assert np.mean(sensitivity.tank(2 * np.pi * np.arange(64) / 64)) == pytest.approx(-1e11)
    assert np.mean(sensitivity.tail(2 * np.pi * np.arange(64) / 64)) == pytest.approx(3e11)


def test_trim_gain_sign():
    assert phase_noise.trim_gain(-102.0, -99.5) == pytest.approx(2.5)
    assert phase_noise.trim_gain(-99.5, -102.0) == pytest.approx(-2.5)
    with pytest.raises(ValueError):
        phase_noise.trim_gain(float("nan"), -100.0)


def test_code_waveforms_follow_the_code():
    lines = free_run.code_waveforms("trim", 5, [(0.0, 5), (10e-9, 3)], 1.2)
    sources = {line.split()[0]: line for line in lines if line.startswith("vtrim")}
    # 5 = 00101 then 3 = 00011: bit 2 falls, bit 1 rises, bit 0 stays high
    assert "pwl(0.000000e+00 1.2 1.000000e-08 1.2 1.005000e-08 0)" in sources["vtrim2"]
    assert "pwl(0.000000e+00 0 1.000000e-08 0 1.005000e-08 1.2)" in sources["vtrim1"]
    assert sources["vtrim0"].endswith("pwl(0.000000e+00 1.2)")
    assert sources["vtrim4"].endswith("pwl(0.000000e+00 0)")


USAGE_LOG = """Total analysis time (seconds) = 21.9191
Transient analysis time = 21.8100
Transient timepoints = 10274
"""


def test_usage_reads_each_run():
    usage = characterise.Usage()
    usage.add("tuning", USAGE_LOG, 22.5)
    usage.add("noise", USAGE_LOG.replace("21.8100", "0").replace("10274", "0"), 9.5)
    assert usage.seconds == pytest.approx(32.0)
    assert usage.points == 10274
    assert "transient_tuning_s = 21.81" in usage.lines()


def test_usage_fails_without_its_lines():
    with pytest.raises(measure.WaveformError):
        characterise.Usage().add("tuning", "Transient timepoints = 10274\n", 1.0)


@pytest.mark.parametrize("window, stop", [(5e-9, 25e-9), (10e-9, 20e-9)])
def test_pump_window_of_whole_pairs_after_the_enable(window, stop):
    with pytest.raises(ValueError):
        characterise.pump_pulses(None, 0.6, characterise.Usage(), stop=stop, window=window)


def ramps_of(lock_points):
    """A stand-in for the tuning runs: band b reaches 6.4 GHz at lock_points[b] with -200 MHz/V."""
    ramped = []

    def ramps(setup, bands, trim, usage, name="tuning"):
        ramped.extend(bands)
        return {band: line(6.4e9 + 200e6 * (lock_points[band] - 0.3), -200e6) for band in bands}
    return ramps, ramped


# a higher code lowers the frequency, so with a negative gain it reaches the target at a lower vtune
@pytest.mark.parametrize("points, expected, ramps", [
    ({8: 0.80, 9: 0.60, 10: 0.40}, (9, 0.60), [9]),
    ({8: 0.90, 9: 0.70, 10: 0.50}, (10, 0.50), [9, 10]),
    ({8: 0.62, 9: 0.45, 10: 0.28}, (8, 0.62), [9, 8]),
])
def test_lock_search_ramps_the_neighbour_only_when_it_can_be_nearer(monkeypatch, points, expected, ramps):
    stand_in, ramped = ramps_of(points)
    monkeypatch.setattr(characterise, "tuning_ramps", stand_in)
    _, band, vlock, _ = characterise.lock_search(None, 9, 16, None)
    assert (band, vlock) == (expected[0], pytest.approx(expected[1], abs=1e-6))
    assert ramped == ramps


def test_pump_default_window_is_accepted(monkeypatch):
    decks = []
    monkeypatch.setattr(characterise, "run", lambda setup, text, name, usage: decks.append(text) or "")
    with pytest.raises(measure.WaveformError):
        characterise.pump_pulses(type("Setup", (), dict(vdd=1.2, header_path="h", netlist_path="n"))(), 0.6,
                                 characterise.Usage())
    assert ".param stop=2.5000e-08 cycles=2" in decks[0].splitlines()


def static_points(vtunes, gain=-200e6, curve=0.0, at_target=0.55):
    """Oscillator points on f = 6.4 GHz + gain (v - at_target) + curve (v - at_target)^2."""
    return [dict(vtune_v=v, freq_ghz=(6.4e9 + gain * (v - at_target) + curve * (v - at_target) ** 2) / 1e9)
            for v in vtunes]


def test_static_gains_of_a_known_curve():
    vtunes = characterise.gain_vtunes((0.35, 0.80), 0.575, 0.56)
    curve = 100e6
    found = characterise.static_gains(static_points(vtunes, curve=curve), 0.575)
    # a centred difference of a parabola is its exact slope at the middle of the pair
    assert found["kvco_taps"] == pytest.approx([abs(-200e6 + 2 * curve * (tap - 0.55)) for tap in (0.35, 0.80)])
    assert found["kvco_mid"] == pytest.approx(abs(-200e6 + 2 * curve * 0.025))
    assert found["kvco"] == pytest.approx(abs(-200e6 + 2 * curve * 0.01))
    assert found["vlock"] == pytest.approx(0.55, abs=1e-3)
    assert found["preset_error"] == pytest.approx(-200e6 * 0.025 + curve * 0.025 ** 2, rel=2e-2)


def test_static_gains_scale_with_the_gain_and_ignore_its_sign():
    vtunes = characterise.gain_vtunes((0.35, 0.80), 0.575, 0.55)
    single = characterise.static_gains(static_points(vtunes, gain=-200e6), 0.575)
    double = characterise.static_gains(static_points(vtunes, gain=-400e6), 0.575)
    rising = characterise.static_gains(static_points(vtunes, gain=200e6), 0.575)
    assert double["kvco_taps"] == pytest.approx(2 * single["kvco_taps"])
    assert rising["kvco_taps"] == pytest.approx(single["kvco_taps"])
    assert single["kvco"] == pytest.approx(200e6)


def test_static_gains_reject_garbled_points():
    vtunes = characterise.gain_vtunes((0.35, 0.80), 0.575, 0.55)
    points = static_points(vtunes)
    with pytest.raises(measure.WaveformError):
        characterise.static_gains(points[:-1], 0.575)
    broken = [dict(point) for point in points]
    broken[3]["freq_ghz"] = np.nan
    with pytest.raises(measure.WaveformError):
        characterise.static_gains(broken, 0.575)
    stuck = [dict(point) for point in points]
    stuck[1]["vtune_v"] = stuck[0]["vtune_v"]
    with pytest.raises(measure.WaveformError):
        characterise.static_gains(stuck, 0.575)
    folded = [dict(point) for point in points]
    folded[2]["freq_ghz"], folded[3]["freq_ghz"] = folded[3]["freq_ghz"], folded[2]["freq_ghz"]
    with pytest.raises(measure.WaveformError):
        characterise.static_gains(folded, 0.575)


def test_zero_charge_skew_on_a_steeper_line_than_the_dc_current():
    current, slope, offset = 534e-6, 600e-6, -13e-12
    points = [(skew, -slope * (skew - offset)) for skew in (59.5e-12, -20.6e-12)]
    found, measured = characterise.zero_charge_skew(*points)
    assert found == pytest.approx(offset, abs=1e-16)
    assert measured == pytest.approx(slope)
    # one skew with the dc current as its slope lands several ps away
    assert characterise.static_offset(*points[0], current) == pytest.approx(-22.0e-12, abs=0.1e-12)
    assert characterise.zero_charge_skew(*reversed(points))[0] == pytest.approx(offset, abs=1e-16)
    # a skew read a period late is the same skew
    assert characterise.zero_charge_skew((points[0][0] + 5e-9, points[0][1]), points[1])[0] == pytest.approx(offset)


@pytest.mark.parametrize("points", [
    ((10e-12, -5e-15), (10e-12, 3e-15)),
    ((10e-12, -5e-15), (-10e-12, -20e-15)),
    ((10e-12, float("nan")), (-10e-12, 3e-15)),
])
def test_zero_charge_skew_rejects_garbled_pairs(points):
    with pytest.raises(measure.WaveformError):
        characterise.zero_charge_skew(*points)


def test_pump_offset_places_the_second_run_at_the_estimate(monkeypatch):
    slope, offset, delay = 600e-6, -13e-12, 119.5e-12

    def pulses(setup, vlock, usage, hints=(), skew=-60e-12, name="pump_pulses"):
        measured = skew + delay
        return dict(skew_s=measured, charge_c=-slope * (measured - offset), up_width=250e-12, dn_width=245e-12)
    monkeypatch.setattr(characterise, "pump_pulses", pulses)
    found = characterise.pump_offset(None, 0.75, 534e-6, None)
    assert found["offset"] == pytest.approx(offset, abs=1e-16)
    assert found["slope"] == pytest.approx(slope)
    assert found["overlap"] == pytest.approx(245e-12)


def test_pump_offset_keeps_the_runs_apart_when_the_first_lands_near_zero(monkeypatch):
    slope, offset, delay = 600e-6, -8.1e-12, 52.4e-12
    requested = []

    def pulses(setup, vlock, usage, hints=(), skew=-60e-12, name="pump_pulses"):
        requested.append(skew)
        measured = skew + delay
        return dict(skew_s=measured, charge_c=-slope * (measured - offset), up_width=180e-12, dn_width=185e-12)
    monkeypatch.setattr(characterise, "pump_pulses", pulses)
    found = characterise.pump_offset(None, 0.57, 601e-6, None)
    assert abs(requested[1] - requested[0]) == pytest.approx(characterise.SEPARATION)
    assert found["offset"] == pytest.approx(offset, abs=1e-16)
    assert found["slope"] == pytest.approx(slope)


def test_assumed_lines_carry_their_budget_and_the_file_reads_back(tmp_path):
    sensitivity, _ = ideal_tank(dc=0.05)
    noise = device((1e-23, 1e-23, 0.0), flicker=lambda f: [1e-17 / f, 0.0, 0.0],
                   baseband=lambda f: [1e-23, 1e-23, 0.0])
    frequency = np.logspace(3, 8, 6)
    blocks = dict(corner="typical", overlap=150e-12, pump_noise_frequency=frequency,
                  pump_noise=np.full(frequency.size, 1e-23), oscillator={16: (sensitivity, noise)})
    loop = budget_loop()
    total, shares, spectra = characterise.jitter(blocks, loop, 16)
    assert shares["dividers"] == pytest.approx(characterise.DIVIDER_ALLOWANCE, rel=1e-9)
    assert shares["buffer"] == pytest.approx(characterise.BUFFER_ALLOWANCE, rel=1e-9)
    assert total == pytest.approx(np.sqrt(sum(value ** 2 for value in shares.values())))
    assert set(spectra) == set(characterise.SOURCES)

    from scripts import two_mode
    path = tmp_path / characterise.SPECTRA_FILE
    characterise.write_spectra(path, characterise.SPECTRUM, dict(trimmed=spectra, fallback=spectra),
                               dict(trimmed=16, fallback=16))
    columns = two_mode.read_spectra(path)
    back = two_mode.shares(columns)
    assert back["trimmed", "dividers"] == pytest.approx(characterise.DIVIDER_ALLOWANCE * 1e12, rel=1e-3)
    assert back["fallback", "pump"] == pytest.approx(shares["pump"] * 1e12, rel=1e-3)


def test_kicks_step_through_the_run_own_cycle():
    # at fast the oscillator ran 0.7 % slow of 6.4 GHz, and kicks planned on the nominal period
    # drifted 8 ps a kick, so that 14 tank kicks sampled a quarter of the cycle
    frequency = 6.357e9
    period = oscillator_noise.kick_period(frequency, 100)
    assert period == pytest.approx(1 / frequency * (1 - ((2 * np.pi / 50) ** 2 - (2 * np.pi / 100) ** 2) / 12))
    kicks, _ = oscillator_noise.kick_plan(0.0, period)
    tank = np.array([time for node, time in kicks if node == "tankp"])
    assert oscillator_noise.largest_gap(2 * np.pi * tank / period) == pytest.approx(2 * np.pi / 14)
    nominal, _ = oscillator_noise.kick_plan(0.0, 1 / 6.4e9)
    drifted = np.array([time for node, time in nominal if node == "tankp"])
    assert oscillator_noise.largest_gap(2 * np.pi * drifted / period) > 2 * 2 * np.pi / 14


def test_largest_gap_wraps_around_the_cycle():
    assert oscillator_noise.largest_gap([0.1, 1.0, 6.0]) == pytest.approx(5.0)
    assert oscillator_noise.largest_gap([6.2, 0.3, 3.0]) == pytest.approx(3.2)
