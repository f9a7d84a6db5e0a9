"""Layout of the oscillator's drawn cells: the core (vco_core) and the switched bank (cap_bank).

Writes build/gds/vco_core.gds and build/gds/cap_bank.gds. The devices are the kit's PCells,
made through klayout.db and read into gdstk, and the wiring of this block is drawn here.
Run by `make layout` under $PYTHON_EXE with gdstk (build/venv).

Floorplan, in um: the tank's axis is x = 0, with tankp on the left and tankn on the right.
The core lies above y = 0 and the bank below it; the two cells abut on y = 0, where the
tank rails, on TopMetal2, and the vss rail meet edge to edge (TANK_RAIL, VSS_RAIL).
"""

import os
import sys
import tempfile
from pathlib import Path

KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
os.environ["KLAYOUT_PATH"] = str(KLAYOUT)
sys.path += [str(KLAYOUT / "python"), str(KLAYOUT / "python" / "pycell4klayout-api" / "source" / "python")]

import gdstk  # noqa: E402
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev PCell library)

ROOT = Path(__file__).resolve().parent.parent

# (layer, datatype) of the kit's layer map, sg13g2.map
ACTIV, GATPOLY, CONT, NSD, PSD, NWELL = (1, 0), (5, 0), (6, 0), (7, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0), 6: (133, 0)}
TEXT_TYPE = 25
NAMES = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5", 6: "TopMetal1", 7: "TopMetal2"}

# the interface on y = 0: x extent of each tank rail on TopMetal2, and of the vss rail on Metal1
TANK_RAIL = {"tankp": (-16.0, -8.0), "tankn": (8.0, 16.0)}
VSS_RAIL_LAYERS = (1, 2)

_devices = {}


def pcell(name, **parameters):
    """A kit PCell, flattened into one gdstk cell, made once for each set of parameters.

    Parameters are given as strings, as the PCells expect. The PCell's own text on
    TEXT.drawing is dropped, so that only the ports' labels name nets.
    """
    key = (name, tuple(sorted(parameters.items())))
    if key in _devices:
        return _devices[key]
    layout = pya.Layout()
    layout.dbu = 0.001
    device = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in parameters.items()})
    if device is None:
        raise ValueError(f"the kit has no PCell {name}")
    holder = layout.create_cell("holder")
    holder.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    layout.flatten(holder.cell_index(), -1, True)
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "device.gds"
        layout.write(str(path))
        read = gdstk.read_gds(str(path)).cells[0]
    cell = gdstk.Cell(f"{name}_{len(_devices)}")
    cell.add(*read.polygons)
    _devices[key] = cell
    return cell


def place(cell, device, x, y, rotation=0.0, x_reflection=False):
    """Places DEVICE's polygons flat into CELL at (x, y); returns their bounding box there."""
    reference = gdstk.Reference(device, (x, y), rotation=rotation, x_reflection=x_reflection)
    polygons = reference.get_polygons()
    cell.add(*polygons)
    return reference.bounding_box()


def box(cell, layer, x1, y1, x2, y2):
    layer_number, datatype = layer
    cell.add(gdstk.rectangle((min(x1, x2), min(y1, y2)), (max(x1, x2), max(y1, y2)),
                             layer=layer_number, datatype=datatype))


def label(cell, name, metal, x, y):
    """A port's label, on the text type of its metal, at a point on that metal."""
    layer_number = METAL[metal][0]
    cell.add(gdstk.Label(name, (x, y), layer=layer_number, texttype=TEXT_TYPE))


def write(cell, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def draw_core():
    """vco_core: cross-coupled pairs, trim segments, varactors, tail mirror and decoupling."""
    raise NotImplementedError("vco_core is not drawn yet")


def draw_bank():
    """cap_bank: the fixed capacitor and four switched bits, mirrored about the tank's axis."""
    raise NotImplementedError("cap_bank is not drawn yet")


def main():
    out = ROOT / "build" / "gds"
    write(draw_core(), out / "vco_core.gds")
    write(draw_bank(), out / "cap_bank.gds")


if __name__ == "__main__":
    main()
