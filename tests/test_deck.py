import re

import numpy as np
import pytest

from fabclk import cosim, deck


def reference_edges(lines):
    values = [float(value) for value in re.search(r"pwl\(([^)]*)\)", lines[0]).group(1).split()]
    time, level = np.array(values[0::2]), np.array(values[1::2])
    rising = np.nonzero((level[:-1] == 0) & (level[1:] > 0))[0]
    return time[rising]


def test_reference_keeps_its_start_phase_until_the_retime():
    edges = reference_edges(deck.reference_lines(1.2, 3.3e-9, 100e-9))
    before = edges[edges < deck.RETIME]
    after = edges[edges > deck.RETIME]
    assert np.mod(before - deck.REFERENCE_START + 1e-12, deck.REFERENCE_PERIOD) == pytest.approx(1e-12, abs=1e-15)
    assert np.mod(after - 3.3e-9 + 1e-12, deck.REFERENCE_PERIOD) == pytest.approx(1e-12, abs=1e-15)
    gaps = np.diff(edges)
    assert gaps.min() == pytest.approx(deck.REFERENCE_PERIOD)
    assert gaps.max() < 2 * deck.REFERENCE_PERIOD
    assert edges[-1] >= 100e-9


def test_reference_at_the_start_phase_has_no_stretched_period():
    edges = reference_edges(deck.reference_lines(1.2, deck.REFERENCE_START + 2 * deck.REFERENCE_PERIOD, 60e-9))
    assert np.diff(edges) == pytest.approx(np.full(edges.size - 1, deck.REFERENCE_PERIOD))


def test_free_run_writes_no_bias_wait():
    lines = deck.logic_lines("pll_logic.so", 1.2, 8, 16, None, 60e-9)
    data = next(line for line in lines if line.startswith("vlogic_reg_addr2 "))
    # address 0x4 is the only one with bit 2 set
    assert "1.2" not in re.search(r"pwl\(([^)]*)\)", data).group(1).split()[1::2]


def test_closed_run_writes_the_bias_wait_at_the_release():
    lines = deck.logic_lines("pll_logic.so", 1.2, 9, 16, 65e-9, 200e-9)
    data = next(line for line in lines if line.startswith("vlogic_reg_addr2 "))
    values = [float(value) for value in re.search(r"pwl\(([^)]*)\)", data).group(1).split()]
    rises = [when for when, level in zip(values[0::2], values[1::2]) if level > 0]
    assert rises[0] == pytest.approx(65e-9 - cosim.SETUP + cosim.EDGE)


def test_free_run_past_the_default_wait_fails():
    with pytest.raises(cosim.CosimError):
        deck.logic_lines("pll_logic.so", 1.2, 8, 16, None, deck.DEFAULT_CLOSE + 1e-9)


def test_release_before_the_preset_writes_fails():
    with pytest.raises(cosim.CosimError):
        deck.logic_lines("pll_logic.so", 1.2, 9, 16, 45e-9, 200e-9)


def test_reset_levels_follow_the_package():
    levels = deck.reset_levels(1.2)
    timings = cosim.timings()
    band = sum(1 << bit for bit in range(4) if levels[f"band{bit}"] > 0.6)
    trim = sum(1 << bit for bit in range(5) if levels[f"trim{bit}"] > 0.6)
    assert (band, trim) == (timings["BAND_PRESET"], timings["TRIM_PRESET"])
    assert levels["hold"] == 1.2 and levels["pump_en"] == 0 and levels["bias_settle"] == 1.2


def test_held_pins_leave_the_tail_filter_bypass_open():
    lines = deck.held_lines(1.2)
    assert "vsettle settle_src 0 0" in lines and "rsettle settle_src bias_settle 100" in lines


def printed_operating_point(vpreset):
    lines = [f"xpll.vtune = {vpreset:.6e}", "xpll.xlpf.t2 = 6.5e-01", "xpll.xlpf.zero = 6.5e-01", "n.xpll.xcp.xmn_out.nsg13_lv_nmos#gp = 0.35",
             "xpll.xdiv.xstage1.q = 2.356514e-01", "band3_src = 1.2"]
    lines += [f"xpll.node{index} = {index / 100:.3f}" for index in range(60)]
    return "\n".join(lines) + "\n"


LADDER = """.subckt lpf vdd vss vctrl vhigh
xr1 vctrl zero vss rppd w=1u l=17.4u $ 4.5 kohm
xc1 zero vss cap_cmim w=10u l=10u
xrt3 vdd t2 vss rppd w=1u l=12.5u
xrt2 t2 vhigh vss rppd w=1u l=12.5u
xrt1 vhigh t0 vss rppd w=1u l=12.5u
xrt0 t0 vss vss rppd w=1u
+ l=12.5u
.ends lpf
"""
PLL = """.subckt pll vdd vss vctrl
+ vhigh
xlpf vdd vss vctrl vhigh lpf
xcomparator vhigh vss sg13g2_buf_1 ; the kit cell's inside is not walked
.ends pll
"""


def fake_setup(tmp_path):
    (tmp_path / "cells.spice").write_text(LADDER)
    (tmp_path / "pll.sp").write_text(PLL)
    return deck.Setup("typical", tmp_path, "header.spice", tmp_path / "cells.spice", 1.2, [tmp_path / "pll.sp"])


def test_rppd_only_nodes_are_the_inner_rungs_of_a_ladder(tmp_path):
    setup = fake_setup(tmp_path)
    assert deck.rppd_only_nodes([setup.netlist_path, *setup.includes]) == {"xpll.xlpf.t2", "xpll.xlpf.t0"}


def vpreset_of(text):
    return float(re.search(r"^vpreset preset_src 0 (\S+)", text, re.M).group(1))


def test_operating_point_hints_keep_every_node_but_rppd_only_and_device_nodes(tmp_path, monkeypatch):
    monkeypatch.setattr(deck.spice, "run", lambda text, folder, name: printed_operating_point(vpreset_of(text)))
    hints = deck.operating_point_hints(fake_setup(tmp_path), 0.65)
    assert "v(xpll.vtune)=0.65" in hints
    assert "v(xpll.xdiv.xstage1.q)=0.235651" in hints
    assert "v(band3_src)=1.2" in hints
    assert "v(xpll.xlpf.zero)=0.65" in hints
    assert not any("xlpf.t2" in hint or "#" in hint for hint in hints)


def test_failed_klu_operating_point_is_retried_on_the_default_solver(tmp_path, monkeypatch):
    runs = []

    def run(text, folder, name):
        runs.append(text)
        if ".options klu" in text:
            raise deck.spice.SimulationError("timestep too small")
        return printed_operating_point(vpreset_of(text))

    monkeypatch.setattr(deck.spice, "run", run)
    hints = deck.operating_point_hints(fake_setup(tmp_path), 0.65)
    assert "v(xpll.vtune)=0.65" in hints
    assert len(runs) == 2
    assert "v(xpll.clk_div)=0" in runs[1] and "v(xpll.fb_tap)=0" in runs[1]


def test_garbled_operating_point_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(deck.spice, "run", lambda text, folder, name: "xpll.vtune = 0.65\nno such vector\n")
    with pytest.raises(deck.measure.WaveformError):
        deck.operating_point_hints(fake_setup(tmp_path), 0.65)


def test_a_later_hint_replaces_an_earlier_one_on_the_same_node():
    lines = deck.nodeset_lines(["v(a)=0.1", "v(b)=0.2", "v(a)=0.3"])
    assert lines == [".nodeset v(a)=0.3", ".nodeset v(b)=0.2"]


def test_the_set_state_holds_every_divider_and_flop(tmp_path):
    setup = fake_setup(tmp_path)
    settings = dict(vpreset=0.57, ref_delay=1e-9, release=1.0, stop=2e-9, probes=["xpll.fb"], band=8, trim=16)
    assert ".ic v(xpll.xcml" not in deck.deck(setup, **settings)
    setup.start_state = True
    lines = [line for line in deck.deck(setup, **settings).splitlines() if line.startswith(".ic v(xpll.xcml")]
    assert len(lines) == 1
    levels = dict(re.findall(r"v\(xpll\.([\w.]+)\)=(\S+)", lines[0]))
    for stage in deck.TSPC_STAGES:
        assert float(levels[f"{stage}.q"]) == 0
    assert float(levels["xcml.master_n"]) - float(levels["xcml.master_p"]) == pytest.approx(0.4)
    assert float(levels["xc2c.first"]) == 0


def test_every_node_of_the_set_state_is_an_inner_net_of_the_blocks():
    paths = [deck.ROOT / "blocks" / f"{cell}.sp" for cell in deck.LEAF_CELLS + deck.LEVELS] + [deck.spice.STDCELLS]
    cells = deck.subcircuits(paths)
    for hint in deck.set_state(1.2):
        *instances, net = hint[len("v(xpll."):].split(")")[0].split(".")
        cell = "pll"
        for instance in instances:
            cell = next(model for name, _, model in cells[cell][1] if name == instance)
        ports, elements = cells[cell]
        assert net not in ports and any(net in nodes for _, nodes, _ in elements), hint


def test_a_run_from_the_set_state_is_not_repeated(tmp_path, monkeypatch):
    runs = []

    def run(text, folder, name):
        runs.append(text)
        raise deck.spice.SimulationError("Transient op failed")

    monkeypatch.setattr(deck.spice, "run", run)
    setup = fake_setup(tmp_path)
    settings = dict(vpreset=0.57, ref_delay=1e-9, release=1.0, stop=2e-9, band=8, trim=16)
    with pytest.raises(deck.spice.SimulationError):
        deck.simulate(setup, "free", ["xpll.fb"], **settings)
    assert len(runs) == 2 and ".options klu" not in runs[1]
    runs.clear()
    setup.start_state = True
    with pytest.raises(deck.spice.SimulationError):
        deck.simulate(setup, "free", ["xpll.fb"], **settings)
    assert len(runs) == 1


RUN = dict(vpreset=0.57, ref_delay=1.3e-9, release=20e-9, stop=30e-9, probes=["xpll.ref", "i(vvdd)"], band=8,
           trim=16)


def whole_deck(tmp_path, **options):
    setup = fake_setup(tmp_path)
    setup.hints = ["v(xpll.xbias.a)=0.5"]
    return deck.deck(setup, **dict(RUN, **options)).splitlines()


def test_title_comes_first_and_the_includes_are_written_before_the_kit_cells(tmp_path):
    lines = whole_deck(tmp_path, title="pll lockstep")
    assert lines[0] == "pll lockstep"
    includes = [line for line in lines if line.startswith(".include")]
    assert includes == [".include header.spice", f".include {tmp_path / 'cells.spice'}",
                        f".include {tmp_path / 'pll.sp'}", ".include sg13g2_stdcell.spice"]
    assert lines.index(deck.INCLUDES_PLACE) < lines.index(includes[0])


def test_the_supply_follows_the_header_and_the_run_values_are_written_as_they_stand(tmp_path):
    lines = whole_deck(tmp_path, steps_per_cycle=64)
    assert lines.index(".include header.spice") < lines.index(".param vdd=1.2") < lines.index("vvdd vdd_pin 0 {vdd}")
    assert "vpreset preset_src 0 0.570000" in lines
    control = lines[lines.index(".control"):]
    run = [control.index(line) for line in ['set stop = "30n" maxstep = "3.125p"', 'set stop = "3.000000e-08"',
                                            f'set maxstep = "{5e-9 / 32 / 64:.6e}"', "tran 1p $stop 0 $maxstep"]]
    assert run == sorted(run)
    assert 'set maxstep = "2.500000e-11"' in whole_deck(tmp_path, max_step=25e-12)


def test_sources_keep_their_place_in_the_element_order(tmp_path):
    lines = whole_deck(tmp_path)
    order = ["vvdd vdd_pin 0 {vdd}", "lvss_loads vss_loads_lead vss_loads 5e-10",
             next(line for line in lines if line.startswith("vref ref_src 0 pulse(")), "rref ref_src ref_in 50",
             "vpreset preset_src 0 0.570000", "rpreset preset_src vpreset 1k", "vband3 band3_src 0 1.2",
             "vhold hold_src 0 pwl(0 1.2 2.000000e-08 1.2 2.005000e-08 0)", "rsettle settle_src bias_settle 100",
             "xlogic0 logic0 phase_ok vdd_loads vss_loads sg13g2_buf_1",
             "xlogic5 logic5 clk_logic vdd_loads vss_loads sg13g2_buf_1",
             next(line for line in lines if line.startswith("xpll ")), "xwire1 clk1g6 vss_loads cparasitic c=50f"]
    assert [lines.index(line) for line in order] == sorted(lines.index(line) for line in order)


def test_the_pll_instance_takes_every_port_of_the_level():
    text = re.sub(r"\n\+", " ", deck.DECK.read_text())
    ports = next(line for line in text.splitlines() if line.startswith("xpll ")).split()[1:-1]
    assert ports == deck.subcircuits([deck.ROOT / "blocks" / "pll.sp"])["pll"][0]


def test_the_start_state_and_hints_follow_the_tank_start(tmp_path):
    setup = fake_setup(tmp_path)
    setup.hints = ["v(xpll.xbias.a)=0.5"]
    setup.start_state = True
    lines = deck.deck(setup, **RUN).splitlines()
    state = next(line for line in lines if line.startswith(".ic v(xpll.xcml"))
    assert lines.index(deck.TANK_START) < lines.index(state) < lines.index(".nodeset v(xpll.xbias.a)=0.5") \
        < lines.index(deck.KLU)


def test_a_run_leaves_out_the_tank_start_and_klu_on_request(tmp_path):
    lines = whole_deck(tmp_path)
    assert deck.TANK_START in lines and deck.KLU in lines
    lines = whole_deck(tmp_path, tank_start=False, klu=False)
    assert deck.TANK_START not in lines and deck.KLU not in lines


def test_the_probes_are_saved_and_written_in_order(tmp_path):
    lines = whole_deck(tmp_path)
    control = lines[lines.index(".control"):]
    assert control[control.index("set probes = ( v(xpll.ref) i(vvdd) )") + 3:][:4] == deck.TRANSIENT


def test_an_operating_point_runs_op_in_place_of_the_transient(tmp_path):
    lines = whole_deck(tmp_path, analysis="op", probes=[])
    control = [line for line in lines[lines.index(".control"):] if not line.startswith("*")]
    assert control == [".control", "set num_threads=1", 'set stop = "30n" maxstep = "3.125p"', "op", "print all",
                       ".endc", ".end"]


def test_the_logic_drives_its_pins_before_the_loads(tmp_path):
    setup = fake_setup(tmp_path)
    setup.library = "pll_logic.so"
    lines = deck.deck(setup, **dict(RUN, release=None, logic="cosim")).splitlines()
    assert next(line for line in lines if line.startswith("vref ")).startswith("vref ref_src 0 pwl(")
    cosim_model = next(index for index, line in enumerate(lines) if "pll_logic.so" in line)
    assert deck.LOGIC_PLACE in lines[:cosim_model]
    assert cosim_model < lines.index("xlogicen logic_en_load logic_en vdd_loads vss_loads sg13g2_buf_1") \
        < lines.index("xlogic0 logic0 phase_ok vdd_loads vss_loads sg13g2_buf_1")
    assert next(line for line in lines if line.startswith(".ic v(band0)"))
    assert not any(line.startswith("vhold ") for line in lines)


def test_a_deck_without_its_places_fails(tmp_path, monkeypatch):
    plain = tmp_path / "pll_tb.sp"
    plain.write_text(deck.DECK.read_text().replace(deck.START_PLACE + "\n", ""))
    monkeypatch.setattr(deck, "DECK", plain)
    with pytest.raises(deck.measure.WaveformError, match="start state"):
        whole_deck(tmp_path)
