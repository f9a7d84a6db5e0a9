from types import SimpleNamespace

CELLS = "* cells of bench model\n.subckt bias a b\n.ends bias\n"


def setup_in(folder, corner="typical", netlist=CELLS):
    """A bench setup in FOLDER with a stand-in header and cells, as signoff hands them to a bench."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(".lib models.lib mos_tt\n.param vdd=1.2\n")
    cells = folder / "cells.spice"
    cells.write_text(netlist)
    return SimpleNamespace(corner=corner, folder=folder, header_path=header, netlist_path=cells, vdd=1.2)
