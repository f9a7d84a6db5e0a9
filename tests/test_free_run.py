import re

import pytest

from fabclk import free_run, measure, oscillator_noise

from bench_setup import setup_in


def deck(setup, **options):
    run = dict(band_steps=[(0.0, 8)], trim_steps=[(0.0, 0), (8e-9, 8)], vtune_points=[(0.0, 0.575)],
               stop=14e-9, steps_per_cycle=50)
    run.update(options)
    return free_run.oscillator_deck(setup, **run).splitlines()


def test_title_comes_first_and_every_include_is_written_in(tmp_path):
    setup = setup_in(tmp_path)
    lines = deck(setup)
    plain = free_run.DECK.read_text().splitlines()
    assert lines[0] == plain[0] == "oscillator free-running runs"
    assert lines[1:3] == [f".include {setup.header_path}", f".include {setup.netlist_path}"]
    includes = [line for line in lines if line.startswith(".include")]
    assert includes[2:] == [line for line in plain if line.startswith(".include")]
    assert includes[2:] == [".include blocks/vco.sp", ".include sg13g2_stdcell.spice"]


def test_run_parameters_follow_the_deck_defaults(tmp_path):
    lines = deck(setup_in(tmp_path), stop=3.2e-8, steps_per_cycle=36)
    parameters = [line for line in lines if line.startswith(".param stop=")]
    assert len(parameters) == 2
    assert lines.index(parameters[0]) < lines.index(parameters[1]) < lines.index(".tran 1p {stop} 0 {maxstep}")
    assert parameters[1] == f".param stop=3.200000e-08 maxstep={1 / 6.4e9 / 36:.6e}"


def test_codes_and_vtune_go_under_their_label(tmp_path):
    lines = deck(setup_in(tmp_path), vtune_points=[(0.0, 0.3), (8e-9, 0.3), (32e-9, 0.85)])
    sources = [line.split()[0] for line in lines if re.match(r"v(band|trim)\d ", line)]
    assert sources == [f"vband{bit}" for bit in (3, 2, 1, 0)] + [f"vtrim{bit}" for bit in (4, 3, 2, 1, 0)]
    vtune = next(line for line in lines if line.startswith("vtn "))
    assert vtune.endswith("pwl(0.000000e+00 0.3 8.000000e-09 0.3 3.200000e-08 0.85)")
    assert lines.index(free_run.CODES_PLACE) < lines.index("vband3 band3_src 0 pwl(0.000000e+00 1.2)")
    assert lines.index(vtune) + 1 == lines.index("rtn vtn vtune 1k")


def test_the_stimulus_carries_every_kick(tmp_path):
    periods = {18: 1 / 6.38e9, 16: 1 / 6.40e9}
    plans, stop = oscillator_noise.isf_plans([18, 16], spacing=5, after=3e-9, periods=periods)
    kicks = [kick for _, _, planned in plans for kick in planned]
    lines = deck(setup_in(tmp_path), trim_steps=[(begin, code) for code, begin, _ in plans], stop=stop,
                 steps_per_cycle=50, kicks=kicks)
    load = lines.index("xload clk3g2_out clk3g2 vdd_d 0 sg13g2_buf_1")
    for node, count in (("tankp", oscillator_noise.KICKS_TANK), ("tail", oscillator_noise.KICKS_TAIL)):
        source = next(line for line in lines if line.startswith(f"ikick_{node} 0 {node} pwl("))
        assert load < lines.index(source) < lines.index(".ic v(tankp)=0.55 v(tankn)=0.45")
        values = [float(value) for value in source.split("pwl(")[1].rstrip(")").split()]
        starts = [time for time, level, following in zip(values[0::2], values[1::2], values[3::2])
                  if level == 0 and following == 5e-3]
        assert starts == pytest.approx(sorted(time for where, time in kicks if where == node), rel=1e-6)
        assert len(starts) == 2 * count


def test_pushing_currents_are_written_and_kicks_left_out(tmp_path):
    trim_steps, injections, _, stop = oscillator_noise.push_plans([18])
    lines = deck(setup_in(tmp_path), trim_steps=trim_steps, stop=stop, injections=injections)
    assert not [line for line in lines if line.startswith("ikick")]
    pushes = [line for line in lines if line.startswith("ipush_")]
    assert [line.split()[:3] for line in pushes] == [["ipush_tankp", "0", "tankp"], ["ipush_tail", "0", "tail"]]
    assert all("5e-05" in line and "-5e-05" in line for line in pushes)


def test_the_deck_writes_its_probes_in_order():
    control = free_run.DECK.read_text().split(".control")[1]
    vectors = dict(supply="i(vsense_vco)")
    probes = " ".join(vectors.get(probe, f"v({probe})") for probe in free_run.PROBES)
    assert f"save {probes}" in control.splitlines()
    assert f"wrdata oscillator.txt {probes}" in control.splitlines()


def test_the_supply_probe_carries_the_oscillator_alone():
    lines = free_run.DECK.read_text().splitlines()
    assert "vsense_vco vdd_a vdd_vco 0" in lines
    users = [line.split()[0] for line in lines if "vdd_vco" in line.split()]
    assert users == ["vsense_vco", "xvco"]


def test_a_probe_the_deck_does_not_write_fails(tmp_path):
    with pytest.raises(measure.WaveformError, match="divp"):
        free_run.simulate_oscillator(setup_in(tmp_path), "trim_balance", None, ["tankp", "divp"])


def test_a_deck_without_its_labels_fails(tmp_path, monkeypatch):
    plain = tmp_path / "free_run_tb.sp"
    plain.write_text(free_run.DECK.read_text().replace(free_run.CURRENTS_PLACE + "\n", ""))
    monkeypatch.setattr(free_run, "DECK", plain)
    with pytest.raises(measure.WaveformError, match="kick and pushing currents"):
        deck(setup_in(tmp_path))


def test_cache_key_follows_the_deck(tmp_path, monkeypatch):
    setup = setup_in(tmp_path)
    before = oscillator_noise.cache_key(setup)
    plain = tmp_path / "free_run_tb.sp"
    plain.write_text(free_run.DECK.read_text().replace("c=10f", "c=12f"))
    monkeypatch.setattr(free_run, "DECK", plain)
    assert oscillator_noise.cache_key(setup) != before
