import numpy as np
import pytest

from fabclk import deck, loop, measure


def ramp_clock(time, period=5e-9, edge=40e-12, high=1.2):
    """Square clock whose linear edges take EDGE from 0 to HIGH, so 20-80 % takes 0.6 EDGE."""
    phase = np.mod(time, period)
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - period / 2) / edge, 0, 1)
    return high * (up - down)


def test_transition_time_of_linear_edges():
    time = np.linspace(0, 20e-9, 200001)
    rise, fall = measure.transition_time(time, ramp_clock(time), 0.0, 1.2)
    assert rise == pytest.approx(24e-12, abs=0.2e-12)
    assert fall == pytest.approx(24e-12, abs=0.2e-12)


def test_transition_time_scales_with_the_edge():
    time = np.linspace(0, 20e-9, 200001)
    rise, _ = measure.transition_time(time, ramp_clock(time, edge=80e-12), 0.0, 1.2)
    assert rise == pytest.approx(48e-12, abs=0.2e-12)


def test_transition_time_rejects_a_flat_or_garbled_wave():
    time = np.linspace(0, 20e-9, 2001)
    with pytest.raises(measure.WaveformError):
        measure.transition_time(time, np.full(time.size, 0.6), 0.0, 1.2)
    wave = ramp_clock(time)
    wave[100] = np.nan
    with pytest.raises(measure.WaveformError):
        measure.transition_time(time, wave, 0.0, 1.2)
    with pytest.raises(ValueError):
        measure.transition_time(time, ramp_clock(time), 1.2, 0.0)


def test_fit_line_finds_gain_and_lock_point():
    vtunes = [0.61, 0.69]
    frequencies = [6.4e9 - 195e6 * (v - 0.66) for v in vtunes]
    gain, middle, vlock = loop.fit_line(vtunes, frequencies)
    assert gain == pytest.approx(-195e6)
    assert middle == pytest.approx(6.4e9 + 195e6 * 0.01)
    assert vlock == pytest.approx(0.66)


def test_fit_line_keeps_the_sign_of_a_positive_gain():
    gain, _, vlock = loop.fit_line([0.5, 0.6], [6.39e9, 6.41e9])
    assert gain == pytest.approx(200e6)
    assert vlock == pytest.approx(0.55)


@pytest.mark.parametrize("vtunes, frequencies", [([0.6], [6.4e9]), ([0.6, 0.6], [6.4e9, 6.41e9]),
                                                 ([0.6, 0.7], [6.4e9, np.nan]), ([0.6, 0.7], [6.4e9, 6.4e9])])
def test_fit_line_rejects_unusable_points(vtunes, frequencies):
    with pytest.raises(measure.WaveformError):
        loop.fit_line(vtunes, frequencies)


def test_behavioural_level_replaces_the_oscillator_and_dividers(tmp_path):
    path = deck.behavioural_level(tmp_path, dict(v0=0.65, f0=6.4e9, k1=-195e6))
    text = path.read_text()
    instances = {line.split()[0] for line in text.splitlines() if line.strip() and not line.startswith(("*", "+"))}
    assert not instances & set(deck.BEHAVIOURAL_INSTANCES)
    assert "xosc vdd_quiet vss_quiet vdd vss vtune ib_vco fb_div oscillator_feedback v0=0.65 f0=6.4e+09 k1=-195000000" in text
    assert {"xfbbuf", "xtap", "xpfd", "xlock", "xcp", "xlpf", "xlogic", "xctrim"} <= instances
    assert text.rstrip().endswith(".ends pll")


def test_stand_in_has_the_ports_the_level_uses():
    text = deck.STAND_IN.read_text()
    assert ".subckt oscillator_feedback vdd_quiet vss_quiet vdd vss vtune ib_vco fb" in text


def test_deck_without_a_tank_start_and_with_a_step_limit(tmp_path):
    setup = deck.Setup("typical", tmp_path, "header.spice", "cells.spice", 1.2, [])
    default = deck.deck(setup, 0.65, 1e-9, 30e-9, 40e-9, ["xpll.fb"], 8, 16)
    assert ".ic v(xpll.tankp)=0.55 v(xpll.tankn)=0.45" in default
    assert f'set stop = "{40e-9:.6e}"\nset maxstep = "{5e-9 / 32 / 50:.6e}"' in default
    behavioural = deck.deck(setup, 0.65, 1e-9, 30e-9, 40e-9, ["xpll.fb"], 8, 16, tank_start=False, max_step=25e-12)
    assert "xpll.tankp" not in behavioural
    assert f'set stop = "{40e-9:.6e}"\nset maxstep = "{25e-12:.6e}"' in behavioural
