import pytest

from scripts import extraction_effect

NETLIST = """* extracted core
.subckt vco_core vdd vss tankp tankn tail
X0 tankp tankn vss vss sg13_lv_nmos w=3.285u l=0.26u
X1 vss tankn tankp vss sg13_lv_nmos w=3.285u l=0.26u
X2 tail tankn tankp tail sg13_lv_pmos w=4u l=0.13u
X3 tankn tankp vss vss sg13_lv_nmos w=3.285u l=0.26u
Cw0 tankp vss 5.5e-14
Cw1 tail tankp 2.89e-14
Cw2 tankn vss 57.9f
Cw3 tankp tankn
+ 6.5e-15
.ends vco_core
"""


def write(tmp_path, text=NETLIST):
    path = tmp_path / "vco_core.spice"
    path.write_text(text)
    return path


def test_farads_reads_plain_and_scaled_values():
    assert extraction_effect.farads("1.5e-15") == pytest.approx(1.5e-15)
    assert extraction_effect.farads("57.9f") == pytest.approx(57.9e-15)
    assert extraction_effect.farads("2p") == pytest.approx(2e-12)


def test_farads_refuses_garbled_text():
    with pytest.raises(ValueError):
        extraction_effect.farads("cw0")


def test_tank_capacitance_sums_every_capacitor_on_the_node(tmp_path):
    total = extraction_effect.tank_capacitance(write(tmp_path), "vco_core")
    assert total["tankp"] == pytest.approx(55.0 + 28.9 + 6.5)
    assert total["tankn"] == pytest.approx(57.9 + 6.5)


def test_gain_devices_takes_either_channel_end(tmp_path):
    found = extraction_effect.gain_devices(write(tmp_path))
    assert found == {"nmos": ["x0", "x1"], "pmos": ["x2"]}


def test_gain_devices_needs_both_pairs(tmp_path):
    with pytest.raises(ValueError):
        extraction_effect.gain_devices(write(tmp_path, NETLIST.replace("sg13_lv_pmos", "sg13_lv_nmos")))


def test_missing_subcircuit_fails(tmp_path):
    with pytest.raises(ValueError):
        extraction_effect.tank_capacitance(write(tmp_path), "cap_bank")
