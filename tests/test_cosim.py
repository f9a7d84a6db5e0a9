import re
from pathlib import Path

import pytest

from fabclk import cosim

ROOT = Path(__file__).resolve().parent.parent


def pwl_points(lines, name):
    line = next(line for line in lines if line.startswith(f"vlogic_{name} "))
    values = [float(value) for value in re.search(r"pwl\(([^)]*)\)", line).group(1).split()]
    return list(zip(values[0::2], values[1::2]))


def level_at(points, time):
    level = points[0][1]
    for when, value in points:
        if when <= time:
            level = value
    return level


def test_vectors_match_the_wrapper():
    text = (ROOT / "rtl" / "pll_logic_cosim.sv").read_text()
    inputs = int(re.search(r"input\s+logic\s+\[(\d+):0\]\s+inputs", text).group(1)) + 1
    outputs = int(re.search(r"output\s+logic\s+\[(\d+):0\]\s+outputs", text).group(1)) + 1
    assert len(cosim.INPUTS) == inputs
    assert len(cosim.OUTPUTS) == outputs
    # the first node is the vector's top bit
    assert re.search(r"\.clk_logic\(inputs\[19\]\)", text)
    assert "assign outputs = {band, trim, en, hold, pump_en, bias_settle, locked, reg_rdata};" in text


def test_timings_read_from_the_package():
    timings = cosim.timings()
    assert timings["LOCK_CYCLES"] == 64
    assert timings["BIAS_WAIT_CYCLES"] == 50
    assert timings["BAND_FINE_WINDOW_CYCLES"] % timings["WINDOW_UNIT_CYCLES"] == 0


def test_timings_of_a_file_without_them_fail(tmp_path):
    empty = tmp_path / "empty_pkg.sv"
    empty.write_text("package empty;\nendpackage\n")
    with pytest.raises(cosim.CosimError):
        cosim.timings(empty)


def test_write_drives_address_data_and_strobe():
    write = cosim.Write(60e-9, 0x5, 0xA2)
    lines = cosim.bench_sources([write], 1e-9, 1.2, "logic")
    strobe = pwl_points(lines, "reg_write")
    assert level_at(strobe, 59e-9) == 0
    assert level_at(strobe, 61e-9) == pytest.approx(1.2)
    assert level_at(strobe, 60e-9 + cosim.STROBE + 1e-9) == 0
    # address 0101 and data 10100010, set before the strobe rises
    for bit, value in enumerate([1, 0, 1, 0]):
        assert level_at(pwl_points(lines, f"reg_addr{bit}"), 59e-9) == pytest.approx(1.2 * value)
    for bit, value in enumerate([0, 1, 0, 0, 0, 1, 0, 1]):
        assert level_at(pwl_points(lines, f"reg_wdata{bit}"), 59e-9) == pytest.approx(1.2 * value)
    reset = pwl_points(lines, "rst_n")
    assert level_at(reset, 0.5e-9) == 0 and level_at(reset, 2e-9) == pytest.approx(1.2)


def test_every_edge_is_a_ramp():
    lines = cosim.bench_sources([cosim.Write(40e-9, 0x4, 1)], 1e-9, 1.2, "logic")
    for name in cosim.BENCH_INPUTS:
        points = pwl_points(lines, name)
        times = [time for time, _ in points]
        assert times == sorted(times)
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if v0 != v1:
                assert t1 - t0 == pytest.approx(cosim.EDGE)


@pytest.mark.parametrize("times", [(40e-9, 50e-9), (50e-9, 40e-9)])
def test_overlapping_writes_fail(times):
    writes = [cosim.Write(time, 0x1, 3) for time in times]
    with pytest.raises(cosim.CosimError):
        cosim.bench_sources(sorted(writes, key=lambda write: write.time), 1e-9, 1.2, "logic")


def test_a_write_held_in_reset_fails():
    with pytest.raises(cosim.CosimError):
        cosim.bench_sources([cosim.Write(10e-9, 0x1, 3)], 1e-9, 1.2, "logic")


def test_calibration_bypass_writes_the_wait_last():
    writes = cosim.calibration_bypass(40e-9, trim=21, band=9, release=200e-9)
    assert [write.address for write in writes] == [0x1, 0x2, 0x0, 0x4]
    assert [write.data for write in writes] == [21, 9, cosim.CONTROL_BYPASS, 1]
    assert writes[-1].time == pytest.approx(200e-9)
    with pytest.raises(cosim.CosimError):
        cosim.calibration_bypass(40e-9, release=60e-9)


def test_calibration_bypass_skips_presets_at_their_reset_values():
    writes = cosim.calibration_bypass(21e-9)
    assert [(write.address, write.data) for write in writes] == [(0x0, cosim.CONTROL_BYPASS), (0x4, 1)]
    assert writes[-1].time == pytest.approx(41e-9)


def test_whole_deck_lines_release_the_reset_first():
    lines = cosim.whole_deck_lines("pll_logic.so", 1.2)
    reset = pwl_points(lines, "rst_n")
    strobe = pwl_points(lines, "reg_write")
    assert level_at(reset, 0.9e-9) == 0 and level_at(reset, 1.2e-9) == pytest.approx(1.2)
    rises = [time for (time, level), (_, before) in zip(strobe[1:], strobe) if level > before]
    assert rises == pytest.approx([21e-9 + cosim.EDGE, 41e-9 + cosim.EDGE])


def test_logic_lines_bridge_every_pin_with_set_delays(tmp_path):
    library = tmp_path / "pll_logic.so"
    lines = cosim.logic_lines(library, 1.14, cosim.calibration_bypass(40e-9), pins={"hold": "deck_hold"})
    text = "\n".join(lines)
    for name in cosim.ANALOG_OUTPUTS:
        assert re.search(rf"^alogic_in_{name} \[{name}\] \[logic_d_{name}\] logic_adc$", text, re.M)
    for name in cosim.ANALOG_INPUTS:
        assert re.search(rf"^alogic_out_{name} \[logic_d_{name}\] \[logic_{name}_drive\] logic_dac$", text, re.M)
    assert "rlogic_hold logic_hold_drive deck_hold 200" in text
    assert re.search(r"adc_bridge\(in_low=0.57 in_high=0.57 rise_delay=2\.000e-11 fall_delay=2\.000e-11\)", text)
    assert re.search(r"dac_bridge\(out_low=0 out_high=1.14 .*t_rise=1\.000e-10 t_fall=1\.000e-10\)", text)
    assert re.search(rf'd_cosim\(simulation="{re.escape(str(library.resolve()))}" delay=1\.000e-10\)', text)
    instance = next(line for line in lines if line.startswith("alogic ["))
    inputs, outputs = re.findall(r"\[([^\]]*)\]", instance)
    assert inputs.split() == [f"logic_d_{name}" for name in cosim.INPUTS]
    assert outputs.split() == [f"logic_d_{name}" for name in cosim.OUTPUTS]


def test_logic_alone_in_ngspice(tmp_path):
    from fabclk import cosim_check

    figures = cosim_check.check(tmp_path)
    # the hold opens on the edge after the one that takes the bias-wait write
    assert 10 < figures["close_after_strobe_ns"] < 21
    assert figures["close_after_taking_edge_ns"] == pytest.approx(10 + 0.2, abs=0.1)
    assert figures["pump_minus_hold_ps"] == pytest.approx(0, abs=1)
    # bias_settle is high from the reset and falls on the CLOSE edge under the bypass
    assert figures["bias_settle_at_reset"] == 1
    assert figures["settle_minus_hold_ps"] == pytest.approx(0, abs=1)
    assert (figures["band"], figures["trim"], figures["trim_at_reset"]) == (6, 21, 16)
    assert 65 <= figures["lock_after_close_cycles"] <= 67
