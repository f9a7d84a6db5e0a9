import pytest

from fabclk import spice
from scripts import trim_spread, tuning_curves, vco_runs


VTUNES = (0.3, 0.45, 0.6, 0.75, 0.85)


def test_slope_of_a_parabola_has_its_sign_and_size():
    points = [(v, 6.4 - 0.2 * (v - 0.3) - 0.5 * (v - 0.3) ** 2) for v in VTUNES]
    # d/dv = -0.2 - (v - 0.3) GHz/V, -0.5 GHz/V at 0.6 V
    assert tuning_curves.slope(points, 0.6) == pytest.approx(-500)
    rising = [(v, 6.4 + 0.25 * v) for v in VTUNES]
    assert tuning_curves.slope(rising, 0.5) == pytest.approx(250)


def test_parse_reads_the_bench_figures():
    log = "\n".join(f"{name} = {index + 0.5}" for index, name in enumerate(vco_runs.FIGURES))
    figures = vco_runs.parse("Circuit: x\n" + log + "\nNote: done\n")
    assert figures["freq_ghz"] == 0.5
    assert figures["idd_ma"] == len(vco_runs.FIGURES) - 0.5


def test_parse_fails_on_a_missing_or_garbled_figure():
    complete = [f"{name} = 1.0" for name in vco_runs.FIGURES]
    with pytest.raises(spice.SimulationError):
        vco_runs.parse("\n".join(complete[1:]))
    with pytest.raises(ValueError):
        vco_runs.parse("\n".join(complete).replace("freq_ghz = 1.0", "freq_ghz = six"))


def test_deck_text_sets_each_parameter_once():
    text = vco_runs.deck_text("typical", dict(band=12, vtune=0.45), seed=3)
    assert ".param band=12 trim=16 vtune=0.45 " in text
    assert ".option seed=3" in text
    with pytest.raises(ValueError):
        vco_runs.deck_text("typical", dict(nonsense=1))


@pytest.mark.parametrize("samples", [[-2.5, 6.0, 1.0], [6.0, 1.0, -2.5]])
def test_spread_takes_both_ends_in_either_order(samples):
    figures = trim_spread.spread_figures(samples)
    assert figures["spread_low_mv"] == -2.5
    assert figures["spread_high_mv"] == 6.0
    assert figures["spread_mv"] == pytest.approx(8.5)
    assert figures["range_needed_mv"] == pytest.approx(12.75)


def test_spread_fails_on_too_few_or_garbled_samples():
    with pytest.raises(ValueError):
        trim_spread.spread_figures([3.0])
    with pytest.raises(ValueError):
        trim_spread.spread_figures([3.0, "n/a"])


@pytest.mark.parametrize("big", [(0, 1), (30, 31)])
def test_steps_find_the_largest_at_either_end(big):
    errors = {0: 20.0, 1: 19.0, 15: 0.6, 16: 0.0, 17: -0.5, 30: -11.0, 31: -11.4}
    errors[big[1]] = errors[big[0]] - 3.0
    figures = trim_spread.step_figures(errors)
    assert figures["step_max_mv"] == pytest.approx(3.0)
    assert figures["range_mv"] == pytest.approx(errors[0] - errors[31])


def test_steps_fail_without_an_end_code():
    with pytest.raises(ValueError):
        trim_spread.step_figures({0: 20.0, 1: 19.0, 15: 0.6, 16: 0.0, 17: -0.5, 30: -11.0})
