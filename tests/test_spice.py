from fabclk import spice


def test_cpu_figure_follows_a_good_status(capsys):
    assert spice.with_cpu_figure(0) == 0
    name, value = capsys.readouterr().out.strip().split(" = ")
    assert name == "bench_cpu_s" and float(value) > 0


def test_cpu_figure_left_out_after_a_failure(capsys):
    assert spice.with_cpu_figure(1) == 1
    assert capsys.readouterr().out == ""
