import numpy as np
import pytest

from fabclk import bands

VTUNES = (0.3, 0.35, 0.8, 0.85)


def line(top, gain_mhz_per_v, vtunes=VTUNES):
    return [(v, top + gain_mhz_per_v / 1000 * (v - 0.3)) for v in vtunes]


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_band_figures_pick_the_worst_in_either_order(order):
    gains = {0: -300, 1: -200, 2: -250}
    tops = {0: 6.60, 1: 6.52, 2: 6.47}
    curves = {band: line(tops[band], gains[band]) for band in order}
    figures = bands.band_figures(curves)
    assert figures["cover_high_ghz"] == pytest.approx(6.60)
    assert figures["cover_low_ghz"] == pytest.approx(6.47 - 0.25 * 0.55)
    assert figures["span_min_mhz"] == pytest.approx(200 * 0.55)
    assert figures["step_max_mhz"] == pytest.approx(80)
    # band 0 spans 6.435-6.60 GHz and band 1 reaches 6.52 GHz: 85 of 165 MHz
    assert figures["overlap_min_pct"] == pytest.approx(100 * (6.52 - 6.435) / 0.165)


def test_overlap_inside_the_window_is_smaller():
    curves = {0: line(6.50, -200), 1: line(6.45, -200)}
    whole = bands.band_figures(curves)
    window = bands.band_figures(curves, 0.36, 0.79)
    # 0.43 V at 200 MHz/V is 86 MHz of span, against a 50 MHz step
    assert window["overlap_min_pct"] == pytest.approx(100 * (86 - 50) / 86)
    assert whole["overlap_min_pct"] == pytest.approx(100 * (110 - 50) / 110)


def test_a_gap_is_a_negative_overlap():
    curves = {0: line(6.60, -100), 1: line(6.48, -100)}
    assert bands.band_figures(curves)["overlap_min_pct"] == pytest.approx(100 * (6.48 - 6.545) / 0.055)


def test_band_figures_refuse_a_flat_band_or_a_window_outside_the_points():
    with pytest.raises(ValueError):
        bands.band_figures({0: line(6.6, -300), 1: [(v, 6.5) for v in VTUNES]})
    with pytest.raises(ValueError):
        bands.band_figures({0: line(6.6, -300), 1: line(6.5, -300)}, 0.2, 0.8)


def test_garbled_points_fail():
    with pytest.raises(ValueError):
        bands.band_figures({0: line(6.6, -300), 1: [(0.3, 6.5), (0.85, float("nan"))]})
    with pytest.raises(ValueError):
        bands.band_figures({0: line(6.6, -300), 1: [(0.3, 6.5), (0.3, 6.4)]})


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_cover_margin_takes_the_lesser_end(order):
    tops = {0: 6.60, 1: 6.52, 2: 6.42}
    curves = {band: line(tops[band], -200, (0.3, 0.85)) for band in order}
    # the chain runs from 6.31 to 6.60 GHz, 60 MHz short at the bottom
    assert bands.cover_margin(curves) == pytest.approx(-60)
    # band 3 reaches down to 6.24 GHz, so the top end now sets the margin
    curves[3] = line(6.35, -200, (0.3, 0.85))
    assert bands.cover_margin(curves) == pytest.approx(10)


def test_cover_margin_counts_a_gap_inside_the_range():
    curves = {0: line(6.62, -100, (0.3, 0.85)), 1: line(6.50, -100, (0.3, 0.85)), 2: line(6.46, -400, (0.3, 0.85))}
    # band 1 tops out at 6.50 GHz and band 0 starts at 6.565 GHz, so the chain stops at 6.50 GHz
    assert bands.cover_margin(curves) == pytest.approx(-50)


def test_lock_point_takes_the_band_nearest_the_window_centre():
    curves = {3: line(6.48, -200), 4: line(6.44, -200), 5: line(6.41, -200)}
    # 6.4 GHz at 0.70 V in band 3, 0.50 V in band 4 and 0.35 V in band 5
    band, vtune = bands.lock_point(curves, 6.4, 0.575)
    assert (band, vtune) == (4, pytest.approx(0.5))
    assert bands.lock_point(curves, 6.4, 0.68)[0] == 3
    with pytest.raises(ValueError):
        bands.lock_point({0: line(7.0, -200)}, 6.4)


@pytest.mark.parametrize("gains", [(-180, -200, -215), (-215, -200, -180)])
def test_gain_spread_takes_the_worse_tap_in_either_order(gains):
    assert bands.gain_spread(*gains) == pytest.approx(10)


def test_gain_spread_is_a_ratio_not_a_difference():
    assert bands.gain_spread(-50, -100, -100) == pytest.approx(50)
    assert bands.gain_spread(-150, -300, -300) == pytest.approx(50)


def test_gain_spread_fails_on_a_sign_change_or_zero():
    with pytest.raises(ValueError):
        bands.gain_spread(20, -200, -210)
    with pytest.raises(ValueError):
        bands.gain_spread(-200, 0, -210)


def test_taps_are_ratiometric():
    assert bands.taps(1.2) == pytest.approx((0.35, 0.80))
    assert bands.taps(1.14) == pytest.approx((0.3325, 0.76))


def write_points(path, frequencies, window=1.5e-9, steps=50):
    """A wrdata file of two windows, each holding a sine at its own frequency."""
    rows = []
    start = 0.0
    phase = 0.0
    for frequency in frequencies:
        step = 1 / frequency / steps
        for time in np.arange(start, start + window, step):
            angle = phase + 2 * np.pi * frequency * (time - start)
            values = (0.44 + 0.4 * np.sin(angle), 0.44 - 0.4 * np.sin(angle), 0.6, 0.87, 0.441, 0.44)
            rows.append([value for probe in values for value in (time, probe)])
        phase += 2 * np.pi * frequency * window
        start += window
    np.savetxt(path, rows)


def test_read_point_takes_the_last_window_and_the_drift_from_the_one_before(tmp_path):
    write_points(tmp_path / "point0.txt", (6.400e9, 6.401e9))
    result = bands.read_point(tmp_path / "point0.txt", stop=3e-9, window=1.5e-9)
    assert result["freq_ghz"] == pytest.approx(6.401, abs=2e-5)
    assert result["drift_mhz"] == pytest.approx(1.0, abs=0.05)
    assert result["tail_v"] == pytest.approx(0.87)


def test_the_deck_carries_the_common_mode_from_point_to_point(tmp_path):
    setup = bands.Setup("typical", tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.2)
    initial = dict(tail=0.8675, vcm=0.4342, vhalf=0.4334)
    text = bands.free_run_deck(setup, [(0, 17, 0.3), (15, 17, 0.85)], initial, stop=5e-9, window=1.5e-9)
    lines = text.splitlines()
    assert lines[0].startswith("bands bench")
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    assert lines[2] == f".include {tmp_path / 'cells.spice'}"
    assert "alterparam vcm0=0.434200" in lines
    assert lines.count("alterparam vcm0=$&vcm_mean") == 2
    assert lines.count("reset") == 2
    assert lines.index("alterparam band=15") > lines.index("alterparam vcm0=$&vcm_mean")
    assert "tran 3.125000e-12 5.000000e-09 2.000000e-09 3.125000e-12" in lines
    assert lines[-2:] == [".endc", ".end"]
    assert sum(line.startswith(".ic v(tankp)={vcm0+kick/2}") for line in lines) == 1
