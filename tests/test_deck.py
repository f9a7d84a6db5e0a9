import re

import numpy as np
import pytest

from fabclk import cosim, deck


def reference_edges(lines):
    values = [float(value) for value in re.search(r"pwl\(([^)]*)\)", lines[0]).group(1).split()]
    time, level = np.array(values[0::2]), np.array(values[1::2])
    rising = np.nonzero((level[:-1] == 0) & (level[1:] > 0))[0]
    return time[rising]


def test_reference_keeps_its_start_phase_until_the_retime():
    edges = reference_edges(deck.reference_lines(1.2, 3.3e-9, 100e-9))
    before = edges[edges < deck.RETIME]
    after = edges[edges > deck.RETIME]
    assert np.mod(before - deck.REFERENCE_START + 1e-12, deck.REFERENCE_PERIOD) == pytest.approx(1e-12, abs=1e-15)
    assert np.mod(after - 3.3e-9 + 1e-12, deck.REFERENCE_PERIOD) == pytest.approx(1e-12, abs=1e-15)
    gaps = np.diff(edges)
    assert gaps.min() == pytest.approx(deck.REFERENCE_PERIOD)
    assert gaps.max() < 2 * deck.REFERENCE_PERIOD
    assert edges[-1] >= 100e-9


def test_reference_at_the_start_phase_has_no_stretched_period():
    edges = reference_edges(deck.reference_lines(1.2, deck.REFERENCE_START + 2 * deck.REFERENCE_PERIOD, 60e-9))
    assert np.diff(edges) == pytest.approx(np.full(edges.size - 1, deck.REFERENCE_PERIOD))


def test_free_run_writes_no_bias_wait():
    lines = deck.logic_lines("pll_logic.so", 1.2, 8, 16, None, 60e-9)
    data = next(line for line in lines if line.startswith("vlogic_reg_addr2 "))
    # address 0x4 is the only one with bit 2 set
    assert "1.2" not in re.search(r"pwl\(([^)]*)\)", data).group(1).split()[1::2]


def test_closed_run_writes_the_bias_wait_at_the_release():
    lines = deck.logic_lines("pll_logic.so", 1.2, 9, 16, 65e-9, 200e-9)
    data = next(line for line in lines if line.startswith("vlogic_reg_addr2 "))
    values = [float(value) for value in re.search(r"pwl\(([^)]*)\)", data).group(1).split()]
    rises = [when for when, level in zip(values[0::2], values[1::2]) if level > 0]
    assert rises[0] == pytest.approx(65e-9 - cosim.SETUP + cosim.EDGE)


def test_free_run_past_the_default_wait_fails():
    with pytest.raises(cosim.CosimError):
        deck.logic_lines("pll_logic.so", 1.2, 8, 16, None, deck.DEFAULT_CLOSE + 1e-9)


def test_release_before_the_preset_writes_fails():
    with pytest.raises(cosim.CosimError):
        deck.logic_lines("pll_logic.so", 1.2, 9, 16, 45e-9, 200e-9)


def test_reset_levels_follow_the_package():
    levels = deck.reset_levels(1.2)
    timings = cosim.timings()
    band = sum(1 << bit for bit in range(4) if levels[f"band{bit}"] > 0.6)
    trim = sum(1 << bit for bit in range(5) if levels[f"trim{bit}"] > 0.6)
    assert (band, trim) == (timings["BAND_PRESET"], timings["TRIM_PRESET"])
    assert levels["hold"] == 1.2 and levels["pump_en"] == 0
