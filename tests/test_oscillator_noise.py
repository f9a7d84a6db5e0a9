import pickle

import numpy as np
import pytest

from fabclk import free_run, measure, oscillator_noise, runs

from bench_setup import setup_in


def result_for(setup):
    return oscillator_noise.OscillatorNoise(setup.corner, 8, 0.575, 18, np.zeros(5), np.full(5, 6.4e9),
                                            {18: "sensitivity 18", 16: "sensitivity 16"},
                                            {18: "noise 18", 16: "noise 16"}, str(setup.folder))


def test_bias_point_deck_takes_the_header_cells_and_parameters(tmp_path):
    setup = setup_in(tmp_path)
    held = dict(tankp=0.43992, tankn=0.7326, tail=0.8829)
    text = oscillator_noise.bias_point_deck(setup, 8, 0.575, 18, held, 6.3757e9)
    lines = text.splitlines()
    assert lines[0] == oscillator_noise.BIAS_POINT_DECK.read_text().splitlines()[0]
    assert lines[1:3] == [f".include {setup.header_path}", f".include {setup.netlist_path}"]
    parameters = [line for line in lines if line.startswith(".param band=")]
    # the written line must follow the deck's defaults to take precedence
    assert len(parameters) == 2
    assert lines.index(parameters[1]) < lines.index(".control")
    assert "trim=18" in parameters[1] and "carrier=6.375700e+09" in parameters[1]
    assert "held_tankn=0.73260" in parameters[1] and "held_tail=0.88290" in parameters[1]


def test_bias_point_deck_writes_and_destroys_each_plot():
    control = oscillator_noise.BIAS_POINT_DECK.read_text().split(".control")[1]
    assert control.count("write bias_point.raw") == 2
    assert control.count("destroy all") == 2
    assert "foreach node tankp tankn tail" in control


def test_cache_key_follows_the_circuit_and_not_the_bench_name(tmp_path):
    first = setup_in(tmp_path / "model")
    second = setup_in(tmp_path / "phase_noise", netlist="* cells of bench phase_noise\n.subckt bias a b\n.ends bias\n")
    assert oscillator_noise.cache_key(first) == oscillator_noise.cache_key(second)
    changed = setup_in(tmp_path / "changed", netlist="* cells of bench model\n.subckt bias a b c\n.ends bias\n")
    assert oscillator_noise.cache_key(changed) != oscillator_noise.cache_key(first)
    assert oscillator_noise.cache_key(setup_in(tmp_path / "slow", corner="slow")) != oscillator_noise.cache_key(first)


def test_second_bench_reads_the_first_bench_result(tmp_path, monkeypatch):
    monkeypatch.setattr(oscillator_noise, "CACHE", tmp_path / "cache")
    calls = []

    def measured(setup, usage):
        calls.append(setup.folder)
        return result_for(setup)

    monkeypatch.setattr(oscillator_noise, "measure_oscillator", measured)
    model = setup_in(tmp_path / "model")
    phase_noise = setup_in(tmp_path / "phase_noise")
    first = oscillator_noise.shared(model, runs.Usage())
    second = oscillator_noise.shared(phase_noise, runs.Usage())
    assert calls == [model.folder]
    assert second.folder == str(model.folder) and second.trimmed == first.trimmed
    assert "this run" in oscillator_noise.source_note(first, model)
    assert str(model.folder) in oscillator_noise.source_note(second, phase_noise)


def test_a_garbled_stored_result_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(oscillator_noise, "CACHE", tmp_path / "cache")
    setup = setup_in(tmp_path / "model")
    folder = tmp_path / "cache" / oscillator_noise.cache_key(setup)
    folder.mkdir(parents=True)
    (folder / "result.pickle").write_bytes(b"not a pickle")
    with pytest.raises(measure.WaveformError):
        oscillator_noise.shared(setup, runs.Usage())
    (folder / "result.pickle").write_bytes(pickle.dumps(result_for(setup_in(tmp_path / "slow", corner="slow"))))
    with pytest.raises(measure.WaveformError):
        oscillator_noise.shared(setup, runs.Usage())


def test_usage_merges_the_bias_point_runs():
    usage = runs.Usage()
    usage.runs = [dict(name=f"bias_points_16_{point}", cpu=2.0, analysis=1.5, transient=0.0, points=0)
                  for point in range(3)] + [dict(name="isf", cpu=100.0, analysis=90.0, transient=90.0, points=10)]
    usage.merge([f"bias_points_16_{point}" for point in range(3)], "bias_points_16")
    assert [entry["name"] for entry in usage.runs] == ["isf", "bias_points_16"]
    assert usage.runs[1]["cpu"] == pytest.approx(6.0)
    assert usage.seconds == pytest.approx(106.0)
    with pytest.raises(measure.WaveformError):
        usage.merge(["bias_points_18_0"], "bias_points_18")


def test_operating_point_takes_the_fundamental_and_the_mean_current():
    frequency = 6.37e9
    rng = np.random.default_rng(7)
    time = np.sort(np.concatenate([np.linspace(0, 12e-9, 2800), rng.uniform(0, 12e-9, 900)]))
    phase = 2 * np.pi * frequency * time + 0.4
    # a third harmonic and a second-harmonic ripple on the supply that the figures must leave out
    difference = 0.78 * np.sin(phase) + 0.05 * np.sin(3 * phase)
    waves = dict(tankp=0.6 + difference / 2, tankn=0.6 - difference / 2,
                 supply=1.64e-3 + 0.3e-3 * np.cos(2 * phase))
    edges = free_run.crossings(time, waves)
    swing, current = oscillator_noise.operating_point(time, waves, edges, 6e-9, 9e-9)
    assert swing == pytest.approx(0.78, rel=2e-3)
    assert current == pytest.approx(1.64e-3, rel=1e-3)
    with pytest.raises(measure.WaveformError):
        oscillator_noise.operating_point(time, waves, edges, 6e-9, 6.3e-9)


def test_quiet_windows_end_where_the_first_current_starts():
    trim_steps, injections, _, _ = oscillator_noise.push_plans([18, 16])
    windows = oscillator_noise.quiet_windows(trim_steps)
    assert [code for code, _, _ in windows] == [18, 16]
    for (code, start, stop), (begin, _) in zip(windows, trim_steps):
        assert stop - start == pytest.approx(3e-9)
        assert stop == pytest.approx(begin + 9e-9)
        for _, points in injections:
            assert np.interp(np.linspace(start, stop, 7), *zip(*points)) == pytest.approx(0.0)


def test_a_tap_run_pushes_the_tail_alone():
    trim_steps, injections, windows, stop = oscillator_noise.push_plans([18], nodes=("tail",))
    assert trim_steps == [(0.0, 18)]
    assert [node for node, _ in injections] == ["tail"]
    assert [(node, sign) for _, node, sign, _, _ in windows] == [("tail", 1), ("tail", -1)]
    assert stop == pytest.approx(27e-9)


def test_cache_key_follows_the_taps(tmp_path, monkeypatch):
    setup = setup_in(tmp_path)
    before = oscillator_noise.cache_key(setup)
    monkeypatch.setattr(oscillator_noise.bands, "TAP_FRACTIONS", (8 / 24, 16 / 24))
    assert oscillator_noise.cache_key(setup) != before
