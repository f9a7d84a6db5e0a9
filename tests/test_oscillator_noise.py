import pickle

import numpy as np
import pytest

from fabclk import measure, oscillator_noise, runs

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
