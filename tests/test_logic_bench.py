from types import SimpleNamespace

import numpy as np
import pytest

from fabclk import logic_bench as bench


def outputs(**changes):
    values = dict(band=9, trim=16, en=1, hold=1, pump_en=0, bias_settle=1, locked=0, rdata=0, state=1)
    values.update(changes)
    return values


def test_band_table_spans_the_measured_range():
    table = bench.band_table()
    assert table[0] == pytest.approx(6.83e9)
    assert table[15] == pytest.approx(6.11e9)
    steps = -np.diff(table)
    assert steps.min() == pytest.approx(36e6) and steps.max() == pytest.approx(53e6)


def test_trim_law_passes_through_its_points_and_falls():
    for code, value in bench.TRIM_POINTS_MV.items():
        assert bench.trim_error_mv(code) == pytest.approx(value, abs=1e-9)
    values = [bench.trim_error_mv(code) for code in range(32)]
    assert all(later < earlier for earlier, later in zip(values, values[1:]))


def test_expected_trim_is_the_highest_code_read_high():
    plant = bench.Plant(seed=1, comparator_offset_mv=0.0)
    codes = plant.expected_trim()
    for code in codes:
        assert plant.seen_mv(code) > -3 * bench.COMPARATOR_NOISE_MV
    # code 16 reads -0.2 + 0.4 mV and code 17 reads below zero
    assert 16 in codes and all(abs(code - 16) <= 1 for code in codes)


@pytest.mark.parametrize("shift", [40.0, -40.0])
def test_expected_trim_of_an_exhausted_range_is_the_preset(shift):
    plant = bench.Plant(seed=1, comparator_offset_mv=0.0, trim_shift_mv=shift)
    assert plant.expected_trim() == [16]


def test_expected_band_is_the_nearer_of_the_pair_in_both_orders():
    table = bench.band_table()
    # band 9 is 11 MHz low and band 8 40 MHz high at the preset, so 9 is nearer
    assert bench.Plant(seed=1).expected_bands(16, 720) == {9}
    # shifted so that band 8 is 5 MHz high and band 9 46 MHz low, 8 is nearer
    plant = bench.Plant(seed=1, band_shift_hz=bench.TARGET + 5e6 - table[8])
    assert plant.expected_bands(16, 720) == {8}


def test_expected_band_outside_the_bank():
    assert bench.Plant(seed=1, band_shift_hz=-0.9e9).expected_bands(16, 720) == {0}
    assert bench.Plant(seed=1, band_shift_hz=0.9e9).expected_bands(16, 720) == {15}


def test_tap_edges_follow_the_frequency():
    plant = bench.Plant(seed=1)
    toggles = []
    for _ in range(10):
        _, edges, analog = plant.step(outputs())
        toggles.extend(edges)
    # band 9 at vpreset runs at 6.389 GHz: 99.8 tap cycles in 1 us, so 19 or 20 toggles in 100 ns
    frequency = analog["frequency"]
    assert frequency == pytest.approx(bench.band_table()[9])
    assert len(toggles) in (19, 20)
    _, edges, _ = plant.step(outputs(en=0))
    assert edges == []


def test_closing_settles_vtune_on_the_right_side():
    plant = bench.Plant(seed=1, start_phase=0.0)
    plant.step(outputs())
    plant.step(outputs(hold=0, pump_en=1))
    for _ in range(400):
        _, _, analog = plant.step(outputs(hold=0, pump_en=1))
    # band 9 is 11 MHz slow at vpreset, and the gain is negative, so vtune settles lower
    expected = bench.VPRESET - (bench.TARGET - bench.band_table()[9]) / bench.KVCO
    assert analog["vtune"] == pytest.approx(expected, abs=1e-3)
    assert abs(analog["error"]) < 1e-12


@pytest.mark.parametrize("step", [1e-9, -1e-9])
def test_phase_kick_sets_the_sign_of_the_error(step):
    plant = bench.Plant(seed=1, start_phase=0.0, band_shift_hz=bench.TARGET - bench.band_table()[9])
    plant.step(outputs())
    for _ in range(50):
        plant.step(outputs(hold=0, pump_en=1))
    plant.kicks.append((plant.time, step))
    inputs, _, analog = plant.step(outputs(hold=0, pump_en=1))
    assert analog["error"] == pytest.approx(step, rel=0.02)
    assert inputs["phase_ok"] == 0


def test_vtune_beyond_a_rail_stays_there_and_slips():
    plant = bench.Plant(seed=1, start_phase=0.0, band_shift_hz=-0.3e9)
    plant.step(outputs())
    errors = []
    for _ in range(300):
        inputs, _, analog = plant.step(outputs(hold=0, pump_en=1))
        errors.append(analog["error"])
    assert analog["vtune"] == bench.RAIL_LOW
    assert inputs["vtune_low"] == 1
    assert max(errors) > 2e-9 and min(errors) < -2e-9


def test_a_garbled_harness_reply_fails(tmp_path):
    fake = tmp_path / "fake_harness"
    fake.write_text("#!/bin/sh\nwhile read line; do echo 1 2 3; done\n")
    fake.chmod(0o755)
    logic = bench.Logic(fake)
    with pytest.raises(bench.BenchError):
        logic.cycle(1, dict(phase_ok=0, trim_high=0, vtune_high=0, vtune_low=0), 0, 8, 0, [])
    logic.process.kill()


def test_harness_reply_names_follow_the_port_order(tmp_path):
    fake = tmp_path / "fake_harness"
    fake.write_text("#!/bin/sh\nwhile read line; do echo 8 16 1 1 0 1 0 42 1; done\n")
    fake.chmod(0o755)
    logic = bench.Logic(fake)
    reply = logic.cycle(1, dict(phase_ok=0, trim_high=0, vtune_high=0, vtune_low=0), 0, 8, 0, [])
    logic.process.kill()
    assert reply == dict(band=8, trim=16, en=1, hold=1, pump_en=0, bias_settle=1, locked=0, rdata=42, state=1)


def test_bias_settle_must_follow_the_state():
    failures = []
    run = SimpleNamespace(fail=failures.append, trace=[
        (1, outputs(en=0, state=0), {}, {}),
        (2, outputs(state=1), {}, {}),
        (3, outputs(state=2, bias_settle=0), {}, {}),
        (4, outputs(state=6, bias_settle=0, hold=0, pump_en=1, locked=1), {}, {}),
    ])
    bench.check_bias_settle(run)
    assert failures == []

    # still high in BAND, or low in BIAS after a restart
    run.trace += [(5, outputs(state=3), {}, {}), (6, outputs(state=1, bias_settle=0), {}, {})]
    bench.check_bias_settle(run)
    assert len(failures) == 1 and "2 cycles" in failures[0] and "cycle 5" in failures[0]


def test_pump_must_stay_off_while_bias_settles():
    failures = []
    run = SimpleNamespace(fail=failures.append, trace=[
        (1, outputs(en=0, state=0), {}, {}),
        (2, outputs(state=1, pump_en=1), {}, {}),
        (3, outputs(state=6, bias_settle=0, hold=0, pump_en=1, locked=1), {}, {}),
    ])
    bench.check_bias_settle(run)
    assert len(failures) == 1 and "pump_en" in failures[0] and "cycle 2" in failures[0]
