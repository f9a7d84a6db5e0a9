import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "merge" / "fingers.spice"

spec = importlib.util.spec_from_file_location("merge_extracted", ROOT / "layout" / "merge_extracted.py")
merge_extracted = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_extracted)


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and len(words) > 5 and words[5].startswith("sg13_lv_"):
            found[words[0]] = dict(nets=words[1:5], **{key: value for key, _, value in
                                                      (word.partition("=") for word in words[6:])})
    return found


@pytest.fixture
def merged():
    text, counts = merge_extracted.merge(CASE.read_text())
    return text, counts, devices(text)


def test_parallel_fingers_merge_with_swapped_ends(merged):
    _, counts, found = merged
    assert counts == (8, 5)
    first = found["X0"]
    assert first["nets"] == ["outp", "inn", "tail", "vss"]
    assert merge_extracted.value(first["w"]) == pytest.approx(2e-6)
    assert first["ng"] == "1"
    assert first["m"] == "3"
    assert first["pre_layout"] == "0"


def test_junctions_follow_the_ends_and_the_kit_defaults(merged):
    _, _, found = merged
    first = found["X0"]
    # X2 has as=0, so the kit computes all four of its junctions from w and ng
    default_area, _, default_perimeter, _ = merge_extracted.junctions(2e-6, 1)
    assert default_area == pytest.approx(2e-6 * 0.34e-6)
    assert merge_extracted.value(first["ad"]) == pytest.approx((0.5e-12 + 0.6e-12 + default_area) / 3)
    assert merge_extracted.value(first["as"]) == pytest.approx((0.4e-12 + 0.3e-12 + default_area) / 3)
    assert merge_extracted.value(first["pd"]) == pytest.approx((3e-6 + 3.5e-6 + default_perimeter) / 3)
    assert merge_extracted.value(first["ps"]) == pytest.approx((2.5e-6 + 2e-6 + default_perimeter) / 3)


def test_other_gate_length_or_finger_width_stays_apart(merged):
    _, _, found = merged
    assert set(found) == {"X0", "X3", "X4", "X5", "X6"}
    assert found["X3"]["nets"][1] == "inp"
    assert merge_extracted.value(found["X6"]["as"]) == pytest.approx((12.5e-9 + 2e-6 * 0.34e-6) / 2)


def test_fingers_given_as_multiples_are_counted():
    text = CASE.read_text().replace("w=2u l=0.13u pre_layout=0\nX3", "w=2u l=0.13u m=2 pre_layout=0\nX3")
    found = devices(merge_extracted.merge(text)[0])
    assert found["X0"]["m"] == "4"
    default_area = 2e-6 * 0.34e-6
    assert merge_extracted.value(found["X0"]["as"]) == pytest.approx((0.4e-12 + 0.3e-12 + 2 * default_area) / 4)


def test_every_other_element_is_kept(merged):
    text, _, _ = merged
    for line in ["X8 inp gate vss rppd l=10u w=0.5u", "X9 outp outn cap_cmim l=5u w=5u",
                 "Cw0 outp vss 1.5e-15", "Cw2 outp outn 2.1e-16", "Rfloat0 net_1_2 0 1e15", ".ends pair"]:
        assert line in text.splitlines()


def test_kit_defaults_for_even_fingers():
    area_source, area_drain, perimeter_source, perimeter_drain = merge_extracted.junctions(4e-6, 2)
    assert area_source == pytest.approx(2e-6 * 2 * 0.34e-6)
    assert area_drain == pytest.approx(2e-6 * 0.38e-6)
    assert perimeter_source == pytest.approx(2 * (2e-6 * 2 + 2 * 0.34e-6))
    assert perimeter_drain == pytest.approx((2e-6 + 0.38e-6) * 2)


def test_numbers_take_spice_suffixes():
    assert merge_extracted.value("1.73866m") == pytest.approx(1.73866e-3)
    assert merge_extracted.value("0.23095n") == pytest.approx(0.23095e-9)
    assert merge_extracted.value("2meg") == pytest.approx(2e6)
    with pytest.raises(merge_extracted.NetlistError):
        merge_extracted.value("two")


@pytest.mark.parametrize("line", [
    "X10 a b c d sg13_lv_nmos w=1u l=0.13u sa=0.2u",
    "X10 a b c d sg13_lv_nmos l=0.13u",
    "X10 a b c sg13_hv_nmos w=1u l=0.45u",
    "X10 a b c cap_cmim l=5u w=5u",
    "L1 a b 1n",
    "C1 a b",
    "C1 a b 1x2",
    ".include other.spice",
])
def test_a_line_not_understood_fails(line):
    text = CASE.read_text().replace(".ends pair", line + "\n.ends pair")
    with pytest.raises(merge_extracted.NetlistError):
        merge_extracted.merge(text)


def test_an_unclosed_subcircuit_fails():
    with pytest.raises(merge_extracted.NetlistError):
        merge_extracted.merge(CASE.read_text().replace(".ends pair", ""))


def test_main_writes_the_merged_file_beside_the_input(tmp_path, capsys):
    source = tmp_path / "pair.spice"
    source.write_text(CASE.read_text())
    assert merge_extracted.main([str(source)]) == 0
    text = (tmp_path / "pair.merged.spice").read_text()
    assert text.startswith("* parallel fingers merged")
    assert len(devices(text)) == 5
    source.write_text(CASE.read_text().replace("Cw0 outp vss 1.5e-15", "Cw0 outp vss"))
    assert merge_extracted.main([str(source)]) == 1
    assert "not understood" in capsys.readouterr().err
