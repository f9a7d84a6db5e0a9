import pytest

from scripts import merged_extraction


def record(freq_ghz, swing_vpp, kvco):
    return dict(bands={band: dict(freq_ghz=list(freq_ghz), swing_vpp=list(swing_vpp), kvco_mhz_per_v=kvco)
                       for band in merged_extraction.BANDS}, steps=1000, cpu_s=2.0, transistors=41)


def figures(merged):
    magic = record((6.5, 6.4), (1.6, 1.58), -180.0)
    return {"typical": dict(magic=magic, merged=merged)}


def test_figures_within_tolerance_pass():
    merged = record((6.5 * 1.0009, 6.4), (1.6 * 1.019, 1.58), -180.0 * 1.019)
    assert merged_extraction.failures(figures(merged)) == []
    worst = merged_extraction.largest_deviations(figures(merged))
    assert worst["frequency"] == pytest.approx(0.09)
    assert worst["swing"] == pytest.approx(1.9)
    assert worst["Kvco"] == pytest.approx(1.9)


@pytest.mark.parametrize("merged, name", [
    (record((6.5 * 1.0011, 6.4), (1.6, 1.58), -180.0), "frequency"),
    (record((6.5, 6.4), (1.6, 1.58 * 0.979), -180.0), "swing"),
    (record((6.5, 6.4), (1.6, 1.58), -180.0 * 1.021), "Kvco"),
])
def test_a_figure_outside_its_tolerance_fails(merged, name):
    found = merged_extraction.failures(figures(merged))
    assert len(found) == len(merged_extraction.BANDS)
    assert all(name in line for line in found)
    assert "outside their tolerance" in merged_extraction.section(figures(merged))


def test_the_section_replaces_its_old_text_and_keeps_the_rest(tmp_path):
    path = tmp_path / "extraction.md"
    path.write_text("# Extraction\n\n## Before\n\ntext\n")
    merged_extraction.write_section(path, merged_extraction.SECTION + "\n\nfirst\n")
    assert path.read_text() == "# Extraction\n\n## Before\n\ntext\n\n" + merged_extraction.SECTION + "\n\nfirst\n"
    path.write_text(path.read_text() + "\n## After\n\nmore\n")
    merged_extraction.write_section(path, merged_extraction.SECTION + "\n\nsecond\n")
    text = path.read_text()
    assert "first" not in text and "second" in text
    assert text.endswith("## After\n\nmore\n")
    assert text.startswith("# Extraction\n\n## Before\n\ntext\n")
