import numpy as np
import pytest

from fabclk import cosim, measure, trim


def tank(common=0.45, tail=0.88, frequency=6.4e9, stop=30e-9, points=60001):
    time = np.linspace(0, stop, points)
    swing = 0.4 * np.sin(2 * np.pi * frequency * time)
    return time, common + swing, common - swing, np.full_like(time, tail)


def test_balance_of_a_known_tank():
    time, tankp, tankn, tail = tank(common=0.4437, tail=0.88)
    first, last = trim.whole_cycles(time, tankp, tankn, 10e-9, 25e-9)
    balance = trim.mean_over(time, (tankp + tankn) / 2 - tail / 2, first, last)
    assert balance == pytest.approx(0.4437 - 0.44, abs=2e-6)


def test_whole_cycles_ignore_the_swing():
    time = np.linspace(0, 30e-9, 60001)
    swing = 0.4 * np.sin(2 * np.pi * 6.4e9 * time)
    # a lopsided tank: the mean over whole cycles stays at the common mode
    tankp = 0.45 + swing + 0.05 * swing ** 2
    first, last = trim.whole_cycles(time, tankp, 0.9 - tankp, 10e-9, 25e-9)
    mean = trim.mean_over(time, swing, first, last)
    assert abs(mean) < 1e-5
    assert (last - first) * 6.4e9 == pytest.approx(round((last - first) * 6.4e9), abs=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_balance_sign_follows_the_common_mode(order):
    time, tankp, tankn, tail = tank(common=0.44 + order * 3e-3, tail=0.88)
    first, last = trim.whole_cycles(time, tankp, tankn, 10e-9, 25e-9)
    balance = trim.mean_over(time, (tankp + tankn) / 2 - tail / 2, first, last)
    assert balance == pytest.approx(order * 3e-3, abs=2e-6)


def test_a_window_without_oscillation_fails():
    time = np.linspace(0, 30e-9, 3001)
    flat = np.full_like(time, 0.45)
    with pytest.raises(measure.WaveformError):
        trim.whole_cycles(time, flat, flat, 10e-9, 25e-9)


def test_settle_cycles_from_the_time_constant():
    # two time constants of settling, plus the cycle that the comparator's strobe leads the decision
    assert trim.settle_cycles(2e-9) == 2
    assert trim.settle_cycles(5e-9) == 2
    assert trim.settle_cycles(5.1e-9) == 3
    assert trim.settle_cycles(14.7e-9) == 4


def test_code_read_from_the_buffer_outputs():
    time = np.linspace(0, 10e-9, 11)
    high, low = np.full(11, 1.2), np.zeros(11)
    waves = dict(trim4=high, trim3=low, trim2=high, trim1=high, trim0=low)
    assert trim.code_at(time, waves, ["trim4", "trim3", "trim2", "trim1", "trim0"], 5e-9, 1.2) == 0b10110
    with pytest.raises(measure.WaveformError):
        trim.code_at(time, waves, ["trim4"], 20e-9, 1.2)


@pytest.mark.parametrize("band, writes", [(trim.RESET_BAND, 2), (trim.RESET_BAND - 1, 4)])
def test_schedule_writes_once_a_cycle_after_the_reset(band, writes, monkeypatch):
    monkeypatch.setitem(trim.PRESETS, "typical", dict(trim.PRESETS["typical"], band=band))
    setup = trim.Setup("typical", "/tmp", "header", "netlist", 1.2, 1)
    schedule, edges, start, end = trim.schedule(setup, 4)
    assert len(schedule) == writes
    assert len(edges) == trim.FIRST_WRITE_EDGE + writes + 1
    assert schedule[0].time >= trim.RESET_RELEASE + 2 * trim.WRITE_PERIOD
    assert schedule[-1].address == cosim.ADDRESS["bias_wait"]
    # each strobe covers exactly one edge, the synchroniser's two edges taking none
    for write, edge in zip(schedule, edges[trim.FIRST_WRITE_EDGE:]):
        assert write.time < edge < write.time + trim.WRITE_PERIOD / 2
    # the first trial comes on the write clock's edge after the one that starts TRIM
    assert start == pytest.approx(edges[-1] + trim.WRITE_PERIOD)
    assert end - start == pytest.approx(5 * 4 * cosim.CLOCK_PERIOD)


def test_schedule_leaves_the_reset_band_unforced(monkeypatch):
    monkeypatch.setitem(trim.PRESETS, "typical", dict(trim.PRESETS["typical"], band=trim.RESET_BAND))
    setup = trim.Setup("typical", "/tmp", "header", "netlist", 1.2, 1)
    schedule, _, _, _ = trim.schedule(setup, 2)
    addresses = [write.address for write in schedule]
    assert addresses == [cosim.ADDRESS["trim_settle"], cosim.ADDRESS["bias_wait"]]


def test_clock_runs_the_search_on_its_own_period():
    period = trim.WRITE_PERIOD
    edges = [5e-9, 5e-9 + period, 5e-9 + 2 * period]
    start = edges[-1] + 10e-9
    line = trim.clock_source(edges, start, start + 35e-9, 1.2)
    values = [float(value) for value in line[line.index("(") + 1:-1].split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(times) > 0)
    rising = times[1:][(levels[1:] > 0.6) & (levels[:-1] < 0.6)]
    middles = rising - 50e-12
    assert middles == pytest.approx(edges + [start + index * 10e-9 for index in range(4)], abs=1e-13)
    falling = times[1:][(levels[1:] < 0.6) & (levels[:-1] > 0.6)] - 50e-12
    assert falling - middles == pytest.approx([period / 2] * 3 + [5e-9] * 4, abs=1e-13)


def test_schedule_forces_the_preset_band(monkeypatch):
    monkeypatch.setitem(trim.PRESETS, "typical", dict(trim.PRESETS["typical"], band=7))
    setup = trim.Setup("typical", "/tmp", "header", "netlist", 1.2, 1)
    schedule, _, _, _ = trim.schedule(setup, 2)
    by_address = {write.address: write.data for write in schedule}
    assert by_address[cosim.ADDRESS["band_force"]] == 7
    assert by_address[cosim.ADDRESS["control"]] & cosim.CONTROL_BAND_FORCE
    assert cosim.ADDRESS["band_preset"] not in by_address
