import re

import pytest

from fabclk import characterise, measure, runs

from bench_setup import setup_in


def pulse_deck(setup, **options):
    run = dict(vlock=0.5931, skew=-60e-12, stop=25e-9, window=10e-9, hints=["v(xbias.a)=0.41234"])
    run.update(options)
    return characterise.pump_pulse_deck(setup, **run).splitlines()


@pytest.mark.parametrize("path", [characterise.SMALL_SIGNAL_DECK, characterise.PUMP_PULSE_DECK])
def test_title_comes_first_and_the_corner_is_included_after_it(tmp_path, path):
    setup = setup_in(tmp_path)
    lines = runs.plain_deck(setup, path).splitlines()
    plain = path.read_text().splitlines()
    assert lines[0] == plain[0]
    assert lines[1:3] == [f".include {setup.header_path}", f".include {setup.netlist_path}"]
    assert lines[3:] == plain[1:]
    assert [line for line in plain if line.startswith(".include")] == [".include sg13g2_stdcell.spice"]


def test_small_signal_deck_is_the_plain_deck(tmp_path):
    setup = setup_in(tmp_path)
    assert characterise.small_signal_deck(setup) == runs.plain_deck(setup, characterise.SMALL_SIGNAL_DECK)


def test_the_sweep_runs_the_pump_points_in_order():
    text = characterise.SMALL_SIGNAL_DECK.read_text()
    points = re.search(r"^\s*foreach vctrl (.+)$", text, flags=re.MULTILINE).group(1).split()
    assert [float(point) for point in points] == list(characterise.PUMP_POINTS)
    sense = re.search(r"^rsense_both force_both out_both (\S+) noisy=0$", text, flags=re.MULTILINE).group(1)
    assert float(sense) == characterise.SENSE_OHMS


def test_pulse_run_parameters_follow_the_deck_defaults(tmp_path):
    lines = pulse_deck(setup_in(tmp_path), stop=35e-9, window=20e-9)
    parameters = [line for line in lines if line.startswith(".param stop=")]
    assert parameters == [".param stop=25n cycles=2", ".param stop=3.5000e-08 cycles=4"]
    assert lines.index(parameters[1]) + 1 == lines.index(next(line for line in lines if line.startswith(".csparam")))


def test_clock_vctrl_and_hints_go_under_their_labels(tmp_path):
    lines = pulse_deck(setup_in(tmp_path), vlock=0.61234, skew=-71.5e-12, hints=["v(xbias.a)=0.4", "v(xbias.b)=0.7"])
    clock = lines.index("vclk clk_src 0 pulse(0 1.2 3.366900e-09 30p 30p 1.22n 2.5n)")
    assert lines.index(characterise.CLOCK_PLACE) < clock == lines.index("rclk clk_src clk_in 50") - 1
    vctrl = lines.index("vctrl vctrl 0 0.6123")
    assert lines.index("xcp vdd_a 0 dn dnb up upb vctrl ib_cp pump_en pump_settle cp") + 1 == lines.index(characterise.VCTRL_PLACE)
    assert vctrl == lines.index("xwref ref 0 cparasitic c=20f") - 1
    hints = lines.index(".nodeset v(xbias.a)=0.4")
    assert lines[hints:hints + 3] == [".nodeset v(xbias.a)=0.4", ".nodeset v(xbias.b)=0.7", ".options klu"]
    assert lines.index(characterise.HINTS_PLACE) < hints


def test_a_run_without_hints_writes_no_nodeset(tmp_path):
    lines = pulse_deck(setup_in(tmp_path), hints=())
    assert not [line for line in lines if line.startswith(".nodeset")]
    assert lines.index(characterise.HINTS_PLACE) + 1 == lines.index(".options klu")


def test_a_deck_without_its_labels_fails(tmp_path, monkeypatch):
    plain = tmp_path / "pump_pulses_tb.sp"
    plain.write_text(characterise.PUMP_PULSE_DECK.read_text().replace(characterise.HINTS_PLACE + "\n", ""))
    monkeypatch.setattr(characterise, "PUMP_PULSE_DECK", plain)
    with pytest.raises(measure.WaveformError, match="bias hints"):
        pulse_deck(setup_in(tmp_path))


@pytest.mark.parametrize("window", [5e-9, 12.5e-9, 25e-9])
def test_the_pulse_window_is_whole_pairs_of_cycles(tmp_path, window):
    with pytest.raises(ValueError):
        characterise.pump_pulses(setup_in(tmp_path), 0.6, characterise.Usage(), window=window)
