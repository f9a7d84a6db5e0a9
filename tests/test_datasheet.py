import json
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from fabclk import characterise
from scripts import datasheet

CASE = Path(__file__).resolve().parent / "cases" / "datasheet"


def copy_case(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def render(case):
    return datasheet.render(case, case / "report", case / "template.md")


def cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def table_row(text, name):
    """The table line of row NAME as {column heading: cell}."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.startswith(f"| {name} |")]
    assert len(found) == 1, f"{name} is in {len(found)} table lines"
    index = found[0]
    while not lines[index - 1].startswith("|---"):
        index -= 1
    return dict(zip(cells(lines[index - 2]), cells(lines[found[0]])))


def test_margin_is_signed_inside_the_limit_for_min_and_max_rows():
    low = datasheet.Row("pll", "overlap", "bands.overlap_min_pct", minimum=30)
    high = datasheet.Row("pll", "spur", "pump.spur_dbc", maximum=-45)
    window = datasheet.Row("pll", "bandwidth", "model.bandwidth_mhz", minimum=3, maximum=5)
    assert low.margin(49.3) == pytest.approx(19.3)
    assert low.margin(25.0) == pytest.approx(-5.0)
    assert high.margin(-80.6) == pytest.approx(35.6)
    assert high.margin(-40.0) == pytest.approx(-5.0)
    assert window.margin(3.3) == pytest.approx(0.3)
    assert window.margin(4.8) == pytest.approx(0.2)
    assert window.margin(5.5) == pytest.approx(-0.5)


def test_rows_take_the_worst_corner_and_sample():
    text = render(CASE)
    overlap = table_row(text, "band_overlap")
    assert [overlap[corner] for corner in ("typical", "slow", "fast")] == ["56.8", "49.3", "63.1"]
    assert overlap["Margin"] == "+19.3 %"
    assert overlap["Status"] == "met"
    static = table_row(text, "static_phase_error")
    assert static["slow"] == "23.7, worst of 2"
    assert static["Margin"] == "+6.3 ps"


def test_unmet_row_prints_a_negative_margin_and_its_pending_reason():
    spread = table_row(render(CASE), "kvco_tap_spread (own)")
    assert spread["Margin"] == "-1.4 %"
    assert spread["Status"] == "unmet, pending: 16.4 % at fast and 15.3 % at slow against 15 %"


def test_row_pending_as_not_built_prints_as_not_built():
    row = table_row(render(CASE), "flow_violations")
    assert row["typical"] == "not built"
    assert row["slow"] == row["fast"] == ""
    assert row["Status"] == "not built"


def test_stretch_row_and_the_drawn_block_row():
    text = render(CASE)
    assert table_row(text, "lock_time_trimmed")["Status"] == "stretch, missed"
    cover = table_row(text, "core_cover_margin (vco)")
    assert cover["Margin"] == "+39.5 MHz"
    assert cover["Source"] == "extracted"


def test_sources_follow_the_bench_and_its_cells():
    text = render(CASE)
    assert table_row(text, "band_overlap")["Source"] == "extracted"
    assert table_row(text, "pfd_overlap (own)")["Source"] == "schematic"
    assert table_row(text, "static_phase_error")["Source"] == "extracted, behavioural oscillator"
    assert table_row(text, "lock_time_trimmed")["Source"] == "model"


def test_the_tap_deck_figure_is_schematic():
    taps = SimpleNamespace(bench="pump", figure="pump.static_phase_error_taps_ps")
    assert datasheet.source(None, taps, None) == "schematic"


def test_missing_figure_fails(tmp_path):
    case = copy_case(tmp_path)
    path = case / "report" / "pll" / "report.json"
    report = json.loads(path.read_text())
    del report["figures"]["spec.band_overlap"]
    path.write_text(json.dumps(report))
    with pytest.raises(datasheet.DatasheetError, match="band_overlap"):
        render(case)


def test_missing_figure_of_a_pending_row_that_is_built_fails(tmp_path):
    case = copy_case(tmp_path)
    values = case / "report" / "pll" / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith("kvco_tap_spread,")))
    with pytest.raises(datasheet.DatasheetError, match="kvco_tap_spread"):
        render(case)


def test_garbled_value_fails(tmp_path):
    case = copy_case(tmp_path)
    values = case / "report" / "pll" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("band_overlap,slow,49.3", "band_overlap,slow,nan"))
    with pytest.raises(datasheet.DatasheetError, match="not finite"):
        render(case)


def test_missing_report_fails(tmp_path):
    case = copy_case(tmp_path)
    (case / "report" / "vco" / "report.json").unlink()
    with pytest.raises(datasheet.DatasheetError, match="report.json is missing"):
        render(case)


def test_short_reason_stops_at_the_first_clause():
    assert datasheet.short_reason("1.06 ps at slow against 1 ps on the extracted core (0.084 ps at typical)") \
        == "1.06 ps at slow against 1 ps on the extracted core"
    assert datasheet.short_reason("the logic's OpenROAD flow is not built yet") \
        == "the logic's OpenROAD flow is not built yet"


def test_logic_area_waits_for_the_flow_then_needs_its_figure(tmp_path):
    case = copy_case(tmp_path)
    pending = datasheet.pending_entries(case)
    assert datasheet.flow_figure(case / "report", pending) is None
    del pending["flow"]
    with pytest.raises(datasheet.DatasheetError, match="0 runs of bench flow"):
        datasheet.flow_figure(case / "report", pending)
    log = case / "report" / "pll" / "spec" / "flow" / "typical" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("route_violations = 0\ndesign_area_um2 = 5120.5\n")
    assert datasheet.flow_figure(case / "report", pending) == pytest.approx(5120.5)
    log.write_text("route_violations = 0\n")
    with pytest.raises(datasheet.DatasheetError, match="design_area_um2"):
        datasheet.flow_figure(case / "report", pending)


def test_unknown_section_fails(tmp_path):
    case = copy_case(tmp_path)
    (case / "template.md").write_text("# Datasheet\n\n<!-- generated: nothing -->\n")
    with pytest.raises(datasheet.DatasheetError, match="unknown section nothing"):
        render(case)


def test_device_area_reads_parameters_past_inline_comments(tmp_path):
    blocks = tmp_path / "blocks"
    blocks.mkdir()
    (blocks / "leaf.sp").write_text(
        ".subckt leaf a b\n.param len=4u\n"
        "xc a b cap_cmim w=10u l=10u  $ 100 um2 of plate\n"
        "xr a b b rppd w=2u l={len}\n"
        "xm a b b b sg13_lv_nmos w=3u l=0.5u ng=2\n"
        "xbuf a b a b sg13g2_buf_1\n.ends leaf\n")
    (blocks / "top.sp").write_text(".subckt top a b\nx1 a b leaf\nx2 a b leaf\n.ends top\n")
    plates, other = datasheet.device_area("top", tmp_path, {"sg13g2_buf_1": 7.0})
    assert plates == pytest.approx(2 * 100)
    assert other == pytest.approx(2 * (8 + 1.5 + 7.0))
    assert datasheet.instances("top", tmp_path) == {"leaf": 2}


def test_device_area_refuses_an_unread_length(tmp_path):
    blocks = tmp_path / "blocks"
    blocks.mkdir()
    (blocks / "leaf.sp").write_text(".subckt leaf a b\nxr a b b rppd w=2u l={missing}\n.ends leaf\n")
    with pytest.raises(datasheet.DatasheetError, match="no plain length"):
        datasheet.device_area("leaf", tmp_path, {})


def test_logic_cold_starts_come_from_the_logic_bench(tmp_path):
    case = copy_case(tmp_path)
    log = case / "report" / "pll" / "spec" / "logic" / "typical" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("case cold_start_trim: pass (lock after 2247 cycles, trim 18, band 9; 2400 cycles)\n"
                   "case cold_start_fallback: pass (lock after 2138 cycles, trim 16, band 9; 2300 cycles)\n"
                   "failures = 0\n")
    lines = datasheet.logic_lock_table(case / "report")
    assert lines[2] == "| cold_start_trim | trimmed | 2247 | 22.47 |"
    assert lines[3] == "| cold_start_fallback | fallback | 2138 | 21.38 |"
    log.write_text("case cold_start_trim: FAIL: no lock (no lock; 9000 cycles)\n")
    with pytest.raises(datasheet.DatasheetError, match="cold_start_trim"):
        datasheet.logic_lock_table(case / "report")


def package(tmp_path, extra=""):
    text = (datasheet.ROOT / "rtl" / "pll_logic_pkg.sv").read_text()
    text = text.replace("localparam int BAND_PRESET = 8;", "localparam int BAND_PRESET = 5;") + extra
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "pll_logic_pkg.sv").write_text(text)
    return tmp_path


def test_register_resets_and_addresses_come_from_the_logic_package(tmp_path):
    lines = datasheet.registers_table(package(tmp_path))
    force = next(cells(line) for line in lines if "| BAND_FORCE |" in line)
    assert force[0] == "0x3"
    assert force[3] == "4"
    assert force[6] == "5"


def test_register_missing_from_the_datasheet_fails(tmp_path):
    root = package(tmp_path, "\nlocalparam logic [3:0] ADDR_SPARE = 4'hD;\n")
    with pytest.raises(datasheet.DatasheetError, match="SPARE"):
        datasheet.registers_table(root)


def drop_stretch_figure(case, note):
    path = case / "report" / "pll" / "report.json"
    report = json.loads(path.read_text())
    del report["figures"]["spec.lock_time_trimmed"]
    report["checks"]["spec"]["notes"] = [note] if note else []
    path.write_text(json.dumps(report))
    values = case / "report" / "pll" / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith("lock_time_trimmed,")))


def test_stretch_row_that_signoff_left_unmeasured_prints_its_reason(tmp_path):
    case = copy_case(tmp_path)
    drop_stretch_figure(case, "stretch row lock_time_trimmed, not measured: 1 of 3 runs gave no value: at fast, "
                              "/tmp/x/build/signoff/pll/spec/model/fast/run.sp: exit -9:; see build/signoff/pll/x.log")
    row = table_row(render(case), "lock_time_trimmed")
    assert row["fast"] == "not measured" and row["typical"] == "not measured"
    assert row["Status"] == ("stretch, not measured: 1 of 3 runs gave no value: at fast, "
                             "build/signoff/pll/spec/model/fast/run.sp: exit -9")


def test_stretch_row_missing_without_a_reason_fails(tmp_path):
    case = copy_case(tmp_path)
    drop_stretch_figure(case, None)
    with pytest.raises(datasheet.DatasheetError, match="lock_time_trimmed"):
        render(case)


NOISE_FIGURES = dict(phase_noise_trimmed_dbc=(-63.4, -66.1, -61.4), leeson_100khz_dbc=(-99.0, -98.6, -99.3),
                     phase_noise_trimmed_1mhz_dbc=(-101.2, -103.9, -98.7), leeson_1mhz_dbc=(-119.0, -118.6, -119.3),
                     figure_of_merit_1mhz_db=(174.2, 177.0, 171.5), swing_peak_v=(0.78, 0.76, 0.79),
                     oscillator_power_mw=(1.97, 1.81, 2.12))


def write_logs(case, bench, figures, corners=("typical", "slow", "fast")):
    for index, corner in enumerate(corners):
        log = case / "report" / "pll" / "spec" / bench / corner / "command.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text("note: an estimate\n" + "".join(f"{name} = {values[index]:.6g}\n"
                                                        for name, values in figures.items()))


def jitter_figures():
    figures = {}
    for mode, scale in (("trimmed", 1.0), ("fallback", 1.1)):
        for number, source in enumerate(characterise.SOURCES):
            figures[f"jitter_{mode}_{source}_ps"] = tuple(scale * (0.1 + 0.01 * number) * (1 + corner)
                                                          for corner in range(3))
        figures[f"jitter_{mode}_ps"] = (0.55 * scale, 0.63 * scale, 0.51 * scale)
    return figures


def test_oscillator_noise_sits_beside_the_leeson_limit_at_every_corner(tmp_path):
    case = copy_case(tmp_path)
    write_logs(case, "phase_noise", NOISE_FIGURES)
    text = "\n".join(datasheet.oscillator_noise_table(case / "report", ["typical", "slow", "fast"]))
    assert table_row(text, "phase noise at 100 kHz, estimate") == {
        "Figure": "phase noise at 100 kHz, estimate", "Unit": "dBc/Hz", "typical": "-63.4", "slow": "-66.1",
        "fast": "-61.4"}
    gap = table_row(text, "gap at 100 kHz")
    assert [gap[corner] for corner in ("typical", "slow", "fast")] == ["+35.6", "+32.5", "+37.9"]
    assert table_row(text, "gap at 1 MHz")["typical"] == "+17.8"
    assert table_row(text, "figure of merit at 1 MHz, estimate")["fast"] == "171.5"
    assert table_row(text, "oscillator power")["Unit"] == "mW"


def test_oscillator_noise_fails_on_a_missing_figure_or_log(tmp_path):
    case = copy_case(tmp_path)
    write_logs(case, "phase_noise", {name: values for name, values in NOISE_FIGURES.items()
                                     if name != "leeson_1mhz_dbc"})
    with pytest.raises(datasheet.DatasheetError, match="leeson_1mhz_dbc 0 times"):
        datasheet.oscillator_noise_table(case / "report", ["typical", "slow", "fast"])
    write_logs(case, "phase_noise", NOISE_FIGURES, corners=("typical", "slow"))
    (case / "report" / "pll" / "spec" / "phase_noise" / "fast" / "command.log").unlink()
    with pytest.raises(datasheet.DatasheetError, match="fast"):
        datasheet.oscillator_noise_table(case / "report", ["typical", "slow", "fast"])


def test_jitter_by_source_covers_every_source_mode_and_corner(tmp_path):
    case = copy_case(tmp_path)
    write_logs(case, "model", jitter_figures())
    lines = datasheet.jitter_sources_table(case / "report", ["typical", "slow", "fast"])
    text = "\n".join(lines)
    assert len(lines) == 2 + len(characterise.SOURCES) + 1
    pump = table_row(text, "pump")
    assert pump["typical trimmed"] == "0.12" and pump["fast fallback"] == "0.396"
    assert table_row(text, "total, in quadrature")["slow fallback"] == "0.693"
    assert all(cells(line)[0] != "" for line in lines[2:])


def test_jitter_by_source_fails_on_a_missing_source(tmp_path):
    case = copy_case(tmp_path)
    figures = jitter_figures()
    del figures["jitter_fallback_r3_ps"]
    write_logs(case, "model", figures)
    with pytest.raises(datasheet.DatasheetError, match="jitter_fallback_r3_ps"):
        datasheet.jitter_sources_table(case / "report", ["typical", "slow", "fast"])


def test_the_template_sections_render_from_the_logs(tmp_path):
    case = copy_case(tmp_path)
    write_logs(case, "phase_noise", NOISE_FIGURES)
    write_logs(case, "model", jitter_figures())
    template = case / "template.md"
    template.write_text(template.read_text() + "\n## Oscillator\n\n<!-- generated: oscillator_noise -->\n"
                        "\n## Jitter\n\n<!-- generated: jitter_sources -->\n")
    text = render(case)
    assert table_row(text, "Leeson limit at 1 MHz")["slow"] == "-118.6"
    assert table_row(text, "oscillator thermal")["typical trimmed"] == "0.11"
