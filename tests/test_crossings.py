import pytest

from scripts import crossings_vco


def test_margin_takes_the_shorter_end():
    # code 0 reaches 8 mV past the offset, code 31 only 3 mV
    assert crossings_vco.trim_margin({0: 16.0, 16: 2.0, 31: -11.0}) == pytest.approx(3.0)
    assert crossings_vco.trim_margin({0: 11.0, 16: -2.0, 31: -16.0}) == pytest.approx(3.0)


def test_a_range_that_misses_the_error_is_negative():
    # an untrimmed error of +25 mV that code 31 brings only to +2 mV
    assert crossings_vco.trim_margin({0: 50.0, 16: 25.0, 31: 2.0}) == pytest.approx(-10.0)


def test_missing_or_disordered_codes_fail():
    with pytest.raises(ValueError):
        crossings_vco.trim_margin({0: 16.0, 31: -11.0})
    with pytest.raises(ValueError):
        crossings_vco.trim_margin({0: -11.0, 16: 2.0, 31: 16.0})
