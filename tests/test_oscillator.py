import numpy as np
import pytest

from fabclk import measure, oscillator, spice

FREQUENCY = 6.4e9


def waves(frequency=FREQUENCY, cycles=12.3, ripple=0.004, tail=0.87, sense=0.002, steps=50, vcm_ripple=0.0):
    time = np.arange(0, cycles / frequency, 1 / frequency / steps)
    phase = 2 * np.pi * frequency * time
    return time, dict(
        tankp=0.44 + 0.4 * np.sin(phase),
        tankn=0.44 - 0.4 * np.sin(phase),
        vtune=0.6 + ripple / 2 * np.cos(2 * phase),
        tail=np.full(time.size, tail),
        vcm=0.44 + sense + vcm_ripple / 2 * np.cos(2 * phase),
        vhalf=np.full(time.size, 0.44),
    )


def test_figures_of_a_known_oscillation():
    time, probes = waves()
    result = oscillator.figures(time, probes)
    assert result["freq_ghz"] == pytest.approx(6.4, rel=1e-4)
    assert result["swing_vpp"] == pytest.approx(1.6, rel=2e-3)
    assert result["ripple_mv"] == pytest.approx(4.0, rel=1e-2)
    assert result["tail_v"] == pytest.approx(0.87)
    assert result["sense_mv"] == pytest.approx(2.0)
    assert result["balance_mv"] == pytest.approx(1e3 * (0.44 - 0.435))


def test_vcm_ripple_is_peak_to_peak_and_leaves_the_sense_mean():
    time, probes = waves(vcm_ripple=0.0006)
    result = oscillator.figures(time, probes)
    assert result["vcm_ripple_mv"] == pytest.approx(0.6, rel=1e-2)
    assert result["sense_mv"] == pytest.approx(2.0, abs=1e-3)
    assert oscillator.figures(*waves())["vcm_ripple_mv"] == pytest.approx(0.0, abs=1e-9)


def test_a_garbled_vcm_fails():
    time, probes = waves()
    probes["vcm"] = probes["vcm"][:-5]
    with pytest.raises(measure.WaveformError):
        oscillator.figures(time, probes)


def test_vtune_is_averaged_over_whole_cycles():
    # a large 2f ripple on an odd number of half cycles must not move the mean
    time, probes = waves(cycles=9.8, ripple=0.2)
    assert oscillator.figures(time, probes)["vtune_v"] == pytest.approx(0.6, abs=2e-4)


def test_swapped_tank_nodes_keep_the_frequency_and_sense_sign():
    time, probes = waves(sense=-0.003)
    probes["tankp"], probes["tankn"] = probes["tankn"], probes["tankp"]
    result = oscillator.figures(time, probes)
    assert result["freq_ghz"] == pytest.approx(6.4, rel=1e-4)
    assert result["sense_mv"] == pytest.approx(-3.0)


def test_cycle_mean_of_a_ramp():
    time = np.linspace(0, 1, 11)
    assert oscillator.cycle_mean(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)


def test_ripple_takes_the_worst_cycle_in_either_order():
    time = np.linspace(0, 4, 401)
    edges = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    amplitude = np.repeat([1.0, 3.0, 2.0, 0.5], 100)
    amplitude = np.append(amplitude, 0.5)
    values = amplitude * np.sin(2 * np.pi * time)
    assert oscillator.cycle_ripple(time, values, edges) == pytest.approx(6.0, rel=1e-3)
    assert oscillator.cycle_ripple(time, values[::-1], edges) == pytest.approx(6.0, rel=1e-3)


def test_a_stopped_oscillator_fails():
    time, probes = waves()
    probes["tankp"] = np.full(time.size, 0.44)
    probes["tankn"] = np.full(time.size, 0.44)
    with pytest.raises(measure.WaveformError):
        oscillator.figures(time, probes)


def test_a_missing_probe_fails():
    time, probes = waves()
    del probes["tail"]
    with pytest.raises(measure.WaveformError):
        oscillator.figures(time, probes)


def test_usage_reads_every_run():
    log = "\n".join(f"Transient analysis time = {0.5 + index}\nTransient timepoints = {100 + index}"
                    for index in range(3))
    assert oscillator.usage(log, 3) == [(0.5, 100), (1.5, 101), (2.5, 102)]
    with pytest.raises(spice.SimulationError):
        oscillator.usage(log, 4)


def test_gain_has_its_sign_and_size():
    points = [dict(vtune_v=0.4, freq_ghz=6.44), dict(vtune_v=0.6, freq_ghz=6.40)]
    assert oscillator.gain(points) == pytest.approx(-200)
    assert oscillator.gain(points[::-1]) == pytest.approx(-200)
    with pytest.raises(ValueError):
        oscillator.gain(points[:1])


def test_deck_batches_every_point_in_one_process():
    text = oscillator.deck("header.spice", "cells.spice", [(9, 16, 0.6), (3, 17, 0.45)], 5e-9, 1.5e-9, 100e-6)
    assert text.count("\ntran ") == 2
    assert "alterparam band=3" in text and "alterparam trim=17" in text
    assert text.count(".control") == 1
    # 50 steps a cycle at 6.4 GHz
    assert "tran 3.125000e-12 5.000000e-09 3.500000e-09 3.125000e-12" in text
