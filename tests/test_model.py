from pathlib import Path

import numpy as np
import pytest
from scipy import integrate

from fabclk import model

# second-order loop (C2, R3 and C3 absent): natural frequency 1 MHz, damping 0.5
ICP, KVCO, DIVIDE = 200e-6, 200e6, 32
OMEGA_N = 2 * np.pi * 1e6
ZETA = 0.5
C1 = ICP * KVCO / DIVIDE / OMEGA_N ** 2
R1 = 2 * ZETA / OMEGA_N / C1

# the fabric-clock filter with a 42 MHz third pole
BUDGET = dict(icp=200e-6, r1=12.5e3, c1=24e-12, c2=1e-12, r3=10e3, c3=1 / (2 * np.pi * 42e6 * 10e3),
              kvco=260e6)


def second_order(offset=0.0):
    return model.Loop(ICP, R1, C1, 0.0, 0.0, 0.0, KVCO, divide=DIVIDE, offset=offset)


def test_bandwidth_of_a_second_order_loop():
    # closed-loop -3 dB point of a type-2 second-order loop
    a = 1 + 2 * ZETA ** 2
    expected = OMEGA_N * np.sqrt(a + np.sqrt(a ** 2 + 1)) / (2 * np.pi)
    assert expected == pytest.approx(1.817e6, rel=1e-3)
    assert second_order().bandwidth() == pytest.approx(expected, rel=1e-6)


def test_crossover_and_phase_margin_of_a_second_order_loop():
    tau = R1 * C1
    square = (OMEGA_N ** 4 * tau ** 2 + np.sqrt(OMEGA_N ** 8 * tau ** 4 + 4 * OMEGA_N ** 4)) / 2
    omega_c = np.sqrt(square)
    loop = second_order()
    assert loop.crossover() == pytest.approx(omega_c / (2 * np.pi), rel=1e-6)
    assert loop.phase_margin() == pytest.approx(np.degrees(np.arctan(omega_c * tau)), abs=1e-4)
    assert abs(loop.open_loop(loop.crossover())) == pytest.approx(1.0)


def test_phase_step_of_a_second_order_loop():
    time = np.linspace(0, 3e-6, 301)
    omega_d = OMEGA_N * np.sqrt(1 - ZETA ** 2)
    expected = np.exp(-ZETA * OMEGA_N * time) * (np.cos(omega_d * time)
                                                 - ZETA * OMEGA_N / omega_d * np.sin(omega_d * time))
    response = second_order().phase_step(time, 100e-12)
    assert response == pytest.approx(100e-12 * expected, abs=1e-15)


def test_phase_step_with_a_double_pole():
    # critical damping: (1 - wn t) exp(-wn t)
    loop = model.Loop(ICP, 2 / OMEGA_N / C1, C1, 0.0, 0.0, 0.0, KVCO, divide=DIVIDE)
    time = np.linspace(0, 3e-6, 301)
    expected = (1 - OMEGA_N * time) * np.exp(-OMEGA_N * time)
    assert loop.phase_step(time, 1e-10) == pytest.approx(1e-10 * expected, abs=1e-16)


def test_frequency_step_of_a_second_order_loop():
    time = np.linspace(0, 3e-6, 301)
    omega_d = OMEGA_N * np.sqrt(1 - ZETA ** 2)
    expected = -1e6 / (DIVIDE * 200e6) * np.exp(-ZETA * OMEGA_N * time) * np.sin(omega_d * time) / omega_d
    assert second_order().frequency_step(time, 1e6) == pytest.approx(expected, abs=1e-16)


def test_phase_step_starts_at_the_step_and_ends_at_the_offset():
    loop = model.Loop(**BUDGET, offset=-8e-12)
    response = loop.phase_step(np.array([-1e-9, 0.0, 30e-6]), -92e-12)
    assert response == pytest.approx([-8e-12, -100e-12, -8e-12], abs=1e-15)
    # a lagging feedback edge is pulled in: the error falls first
    early = loop.phase_step(np.array([5e-9, 20e-9]), 100e-12)
    assert early[0] < 92e-12 + 1e-15 and early[1] < early[0]


def test_frequency_step_pulls_the_feedback_edge_early_and_returns():
    loop = model.Loop(**BUDGET, offset=3e-12)
    response = loop.frequency_step(np.array([0.0, 50e-9, 100e-6]), 1e6)
    assert response[0] == pytest.approx(3e-12, abs=1e-16)
    assert response[1] < 3e-12 - 1e-12
    assert response[2] == pytest.approx(3e-12, abs=1e-15)
    assert loop.frequency_step(np.array([50e-9]), -1e6)[0] == pytest.approx(6e-12 - response[1])


def circuit(loop, phase, frequency_hz, stop):
    """The pump, filter and oscillator as nodal equations, integrated numerically."""
    fvco = loop.divide * loop.fref

    def slope(_, state):
        zero, vctrl, vtune, error = state
        pump = loop.icp * loop.fref * error
        return [(vctrl - zero) / (loop.r1 * loop.c1),
                (pump - (vctrl - zero) / loop.r1 - (vctrl - vtune) / loop.r3) / loop.c2,
                (vctrl - vtune) / (loop.r3 * loop.c3),
                -(loop.kvco * vtune + frequency_hz) / fvco]

    time = np.linspace(0, stop, 201)
    solution = integrate.solve_ivp(slope, (0, stop), [0, 0, 0, phase], t_eval=time, method="Radau",
                                   rtol=1e-9, atol=1e-18)
    return time, solution.y[3]


def test_third_order_responses_match_the_circuit_equations():
    loop = model.Loop(**BUDGET)
    time, error = circuit(loop, 100e-12, 0.0, 1e-6)
    assert loop.phase_step(time, 100e-12) == pytest.approx(error, abs=0.05e-12)
    time, error = circuit(loop, 0.0, 2e6, 1e-6)
    assert loop.frequency_step(time, 2e6) == pytest.approx(error, abs=0.05e-12)


def test_transimpedance_against_nodal_analysis():
    loop = model.Loop(**BUDGET)
    frequency = 3.7e6
    s = 2j * np.pi * frequency
    y_zero = 1 / (loop.r1 + 1 / (s * loop.c1))
    y_pole = 1 / (loop.r3 + 1 / (s * loop.c3))
    vctrl = 1 / (s * loop.c2 + y_zero + y_pole)
    vtune = vctrl / (1 + s * loop.r3 * loop.c3)
    assert loop.transimpedance(frequency) == pytest.approx(vtune, rel=1e-12)
    assert loop.open_loop(frequency) == pytest.approx(loop.icp * loop.kvco * vtune / (s * loop.divide))


def test_budget_loop_bandwidth():
    # 200 uA, 12.5 kohm, 24 pF, 1 pF, 42 MHz and 220 MHz/V give about 4.1 MHz
    loop = model.Loop(**dict(BUDGET, kvco=220e6))
    assert loop.bandwidth() == pytest.approx(4.1e6, rel=0.01)
    assert 55 < loop.phase_margin() < 65


@pytest.mark.parametrize("name, value", [("icp", -200e-6), ("r1", 0.0), ("kvco", float("nan")),
                                         ("c2", -1e-12), ("offset", float("inf"))])
def test_bad_parameters_fail(name, value):
    with pytest.raises(ValueError):
        model.Loop(**dict(BUDGET, **{name: value}))


def test_time_with_a_nan_fails():
    with pytest.raises(ValueError):
        model.Loop(**BUDGET).phase_step(np.array([0.0, np.nan]), 1e-12)


def test_figure_of_merit_of_a_published_oscillator():
    # 3.33 GHz, -139.6 dBc/Hz at 3 MHz, 6.8 mW
    assert model.figure_of_merit(-139.6, 3e6, 3.33e9, 6.8e-3) == pytest.approx(192.2, abs=0.05)


def test_leeson_by_hand():
    # 2 F k T / P with F = 2 at 300 K and 1 mW is -167.81 dB; f0 / 2 Q df = 320 adds 50.10 dB
    floor = 10 * np.log10(2 * 2 * 1.380649e-23 * 300 / 1e-3)
    assert floor == pytest.approx(-167.81, abs=0.01)
    assert model.leeson(1e6, 6.4e9, 10, 1e-3, noise_factor=2) == pytest.approx(
        floor + 10 * np.log10(1 + 320 ** 2), abs=1e-9)
    # 20 dB a decade, 3 dB more at the flicker corner, the floor far out
    slope = model.leeson(np.array([1e6, 1e7]), 6.4e9, 10, 1e-3)
    assert slope[0] - slope[1] == pytest.approx(20, abs=0.05)
    corner = model.leeson(1e5, 6.4e9, 10, 1e-3, flicker_corner=1e5) - model.leeson(1e5, 6.4e9, 10, 1e-3)
    assert corner == pytest.approx(10 * np.log10(2))
    assert model.leeson(1e12, 6.4e9, 10, 1e-3) == pytest.approx(10 * np.log10(2 * 1.380649e-23 * 300 / 1e-3),
                                                                 abs=1e-3)


def test_leeson_rejects_a_zero_offset():
    with pytest.raises(ValueError):
        model.leeson(0.0, 6.4e9, 10, 1e-3)


def test_white_noise_jitter_has_its_closed_form():
    # -150 dBc/Hz flat from 10 kHz to 100 MHz at 1.6 GHz
    frequency = np.logspace(3, 9, 61)
    psd = model.psd_from_dbc(np.full(frequency.size, -150.0))
    expected = np.sqrt(2e-15 * (100e6 - 10e3)) / (2 * np.pi * 1.6e9)
    assert model.rms_jitter(frequency, psd, 1.6e9) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(44.5e-15, rel=1e-3)


def test_power_law_integral_is_exact():
    frequency = np.logspace(3, 9, 13)
    psd = 1e-2 / frequency ** 2
    assert model.integrate_psd(frequency, psd, 1e4, 1e8) == pytest.approx(1e-2 * (1e-4 - 1e-8), rel=1e-9)
    psd = 1e-9 / frequency
    assert model.integrate_psd(frequency, psd, 1e4, 1e8) == pytest.approx(1e-9 * np.log(1e4), rel=1e-9)


@pytest.mark.parametrize("frequency, psd", [
    (np.array([1e3, 1e9]), np.array([1e-12, np.nan])),
    (np.array([1e3, 1e9]), np.array([1e-12, -1e-12])),
    (np.array([1e9, 1e3]), np.array([1e-12, 1e-12])),
    (np.array([1e5, 1e9]), np.array([1e-12, 1e-12])),
])
def test_garbled_spectra_fail(frequency, psd):
    with pytest.raises(ValueError):
        model.integrate_psd(frequency, psd, 1e4, 1e8)


def test_reference_assumption():
    assert model.reference_noise(1e4) == pytest.approx(-135.0)
    assert model.reference_noise(1e9) == pytest.approx(-150.0, abs=0.01)


def test_noise_transfers_in_band_and_out_of_band():
    loop = model.Loop(**BUDGET)
    low, high = 1e3, 1e9
    transfers = model.noise_transfers(loop, np.array([low, high]))
    assert abs(transfers["reference"][0]) == pytest.approx(32, rel=1e-3)
    assert abs(transfers["pump"][0]) == pytest.approx(32 * 2 * np.pi / 200e-6, rel=1e-3)
    assert abs(transfers["reference"][1]) < 0.01
    assert abs(transfers["oscillator"][0]) < 1e-3
    assert abs(transfers["oscillator"][1]) == pytest.approx(1, rel=1e-3)
    # far above the loop the resistors reach the phase as Kvco / f
    for name in ("r1", "r3"):
        assert abs(transfers[name][0]) < abs(transfers[name][1]) * 1e6


def test_resistor_transfers_against_nodal_analysis():
    loop = model.Loop(**BUDGET)
    frequency = 2.9e6
    s = 2j * np.pi * frequency
    gain = loop.open_loop(frequency)
    # unit noise voltage in series with R1, then with R3, solved on the two filter nodes
    matrix = np.array([[s * loop.c2 + 1 / (loop.r1 + 1 / (s * loop.c1)) + 1 / loop.r3, -1 / loop.r3],
                       [-1 / loop.r3, 1 / loop.r3 + s * loop.c3]])
    for name, drive in (("r1", [1 / (loop.r1 + 1 / (s * loop.c1)), 0]), ("r3", [-1 / loop.r3, 1 / loop.r3])):
        vtune = np.linalg.solve(matrix, drive)[1]
        expected = 2 * np.pi * loop.kvco / s * vtune / (1 + gain)
        assert abs(model.noise_transfers(loop, frequency)[name]) == pytest.approx(abs(expected), rel=1e-9)


def test_output_noise_rejects_an_unknown_source():
    with pytest.raises(ValueError):
        model.output_noise(model.Loop(**BUDGET), np.array([1e5]), dict(crystal=np.array([1e-15])))


def test_settling_time_of_a_second_order_loop():
    loop = second_order()
    time = np.arange(0, 40e-6, 0.1e-9)
    omega_d = OMEGA_N * np.sqrt(1 - ZETA ** 2)
    error = 1e-9 * np.exp(-ZETA * OMEGA_N * time) * (np.cos(omega_d * time)
                                                      - ZETA * OMEGA_N / omega_d * np.sin(omega_d * time))
    expected = time[np.nonzero(np.abs(error) > 30e-12)[0][-1]]
    assert model.settling_time(loop, 1e-9) == pytest.approx(expected, abs=1.1e-9)
    assert model.settling_time(loop, -1e-9) == pytest.approx(expected, abs=1.1e-9)
    assert model.settling_time(loop, 20e-12) == 0.0


def test_settling_time_fails_with_a_large_offset():
    with pytest.raises(ValueError):
        model.settling_time(second_order(offset=40e-12), 1e-9)


CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def test_logic_timings_of_the_logic_package():
    timings = model.logic_timings((ROOT / "rtl" / "pll_logic_pkg.sv").read_text())
    # the sequence table of the logic reference: 3 + 50 + 82 + 2008 + 1, and 2 for the trim in fallback
    assert model.sequencer_cycles(timings, True) == 2144
    assert model.sequencer_cycles(timings, False) == 2064


def test_sequencer_cycles_count_each_term():
    timings = model.logic_timings((CASES / "logic_pkg_short_waits.sv").read_text())
    band = 2 + 5 * (2 + 20 + 1) + 2 * (2 + 100 + 1)
    assert model.sequencer_cycles(timings, True) == 3 + 10 + 2 + 3 * 4 + band + 7
    assert model.sequencer_cycles(timings, False) == 3 + 10 + 2 + band + 7


def test_logic_timings_fail_on_a_missing_name():
    with pytest.raises(ValueError, match="LOCK_CYCLES"):
        model.logic_timings((CASES / "logic_pkg_no_lock_cycles.sv").read_text())


def test_logic_timings_fail_on_a_garbled_value():
    text = (CASES / "logic_pkg_short_waits.sv").read_text().replace("= 100;", "= 100 * UNIT;")
    with pytest.raises(ValueError, match="BAND_FINE_WINDOW_CYCLES"):
        model.logic_timings(text)


def test_lock_time_adds_the_worse_sign_and_the_lock_count():
    loop = model.Loop(**BUDGET, offset=-5e-12)
    timings = model.logic_timings((CASES / "logic_pkg_short_waits.sv").read_text())
    settle = [model.settling_time(loop, sign * 2.5e-9 * (1 - 1e-6), 5e6) for sign in (1, -1)]
    assert settle[0] != settle[1]
    cycles = model.sequencer_cycles(timings, True) + 30
    assert model.lock_time(loop, timings, True, 5e6) == pytest.approx(cycles * 10e-9 + max(settle))
    assert model.lock_time(loop, timings, False, 5e6) == pytest.approx((cycles - 12) * 10e-9 + max(settle))
