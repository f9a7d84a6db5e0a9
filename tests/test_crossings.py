import pytest

from scripts import crossings


def test_figures_reads_name_number_lines():
    log = "noise\nfmax_ghz = 4.5e+00\nsweep fin 3e9 ratio 2\nfmax_ghz = 4.25\nbad = nan\n"
    assert crossings.figures(log) == {"fmax_ghz": 4.25}


def test_judge_marks_each_side():
    assert crossings.judge("tspc_tb", {"fmax_ghz": 3.9}) == [("fmax_ghz", 3.9, "met")]
    assert crossings.judge("tspc_tb", {"fmax_ghz": 1.9}) == [("fmax_ghz", 1.9, "missed")]
    low, high = crossings.judge("outbuf_tb", {"clk3g2_duty_pct": 56, "clk1g6_duty_pct": 44})
    assert low[2] == "missed" and high[2] == "missed"


def test_judge_fails_a_missing_figure():
    assert crossings.judge("lpf_tb", {"vlow_v": 0.35}) == [("window_v", None, "missing")]


def test_every_budget_names_a_testbench():
    for bench in crossings.BUDGETS:
        assert (crossings.ROOT / "benches" / "blocks" / f"{bench}.sp").exists()
    with pytest.raises(KeyError):
        crossings.judge("unknown_tb", {})
