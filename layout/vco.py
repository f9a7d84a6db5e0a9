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


# bank geometry (um)
BANK_FINGER = 5.375
BANK_PITCH = 0.51
BANK_FIXED = 7.63
BANK_FINGERS = {3: 32, 2: 16, 1: 8, 0: 4}
BANK_COLUMN = 12.0
BANK_BAND_X = {3: -1.8, 2: -0.6, 1: 0.6, 0: 1.8}
BANK_RING = 21.6

# unit sides rounded to the 5 nm grid (12.331 to 12.33 um and so on), within 0.1 % of the
# schematic's area, because the kit's deck flags an off-grid MIM edge
BANK_UNITS = {3: 12.33, 2: 8.72, 1: 6.17, 0: 4.375}

# via size, space and the larger of its metal enclosures; via2 to via4 only come in arrays
# wider than three, which need 0.29 um of space
BANK_VIA = {1: (0.19, 0.22, 0.05), 2: (0.19, 0.29, 0.05), 3: (0.19, 0.29, 0.05), 4: (0.19, 0.29, 0.05),
            5: (0.42, 0.42, 0.42), 6: (0.9, 1.06, 0.5)}


def bank_snap(value):
    return round(value / 0.005) * 0.005


def bank_vias(cell, via, x1, y1, x2, y2):
    """Fills the rectangle, less the enclosure, with a centred array of VIA (1 is Via1, 6 TopVia2)."""
    size, space, margin = BANK_VIA[via]
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    columns = int((x2 - x1 - 2 * margin + space) / (size + space) + 1e-6)
    rows = int((y2 - y1 - 2 * margin + space) / (size + space) + 1e-6)
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for via {via} in {x1, y1, x2, y2}")
    x0 = bank_snap((x1 + x2 - columns * size - (columns - 1) * space) / 2)
    y0 = bank_snap((y1 + y2 - rows * size - (rows - 1) * space) / 2)
    for i in range(columns):
        for j in range(rows):
            x = x0 + i * (size + space)
            y = y0 + j * (size + space)
            box(cell, VIA[via], x, y, x + size, y + size)


def bank_both(cell, layer, x1, y1, x2, y2):
    """A rectangle on the p side and its mirror image on the n side."""
    box(cell, layer, x1, y1, x2, y2)
    box(cell, layer, -x1, y1, -x2, y2)


def bank_pair(cell, device, x, y, quarter_turns=0):
    """DEVICE at (x, y) on the p side and mirrored about the tank's axis on the n side."""
    from math import pi
    rotation = quarter_turns * pi / 2
    place(cell, device, x, y, rotation=rotation)
    place(cell, device, -x, y, rotation=pi - rotation, x_reflection=True)


def bank_strap(cell, x, y1, y2):
    """Via1 column joining a source or drain strip to the band of metal2 over it."""
    box(cell, METAL[1], x - 0.105, y1, x + 0.105, y2)
    bank_vias(cell, 1, x - 0.15, y1, x + 0.15, y2)


def bank_ptap(cell, x1, y1, x2, y2):
    """Substrate tie: p+ active with one row of contacts along its length, and metal1 over it."""
    box(cell, ACTIV, x1, y1, x2, y2)
    box(cell, PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    box(cell, METAL[1], x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07)
    along = x2 - x1 >= y2 - y1
    length, across = (x2 - x1, y2 - y1) if along else (y2 - y1, x2 - x1)
    count = int((length - 0.3) / 0.5) + 1
    start = bank_snap((length - (count - 1) * 0.5 - 0.16) / 2)
    middle = bank_snap((across - 0.16) / 2)
    for i in range(count):
        a = start + i * 0.5
        if along:
            box(cell, CONT, x1 + a, y1 + middle, x1 + a + 0.16, y1 + middle + 0.16)
        else:
            box(cell, CONT, x1 + middle, y1 + a, x1 + middle + 0.16, y1 + a + 0.16)


def bank_bit(cell, bit, top):
    """One bit from TOP down: its units, the switch row, gate strap, ptap strip and rhigh pair.

    Returns the bottom of the bit, the bottom of its switch row and the bottom of its units.
    """
    side = BANK_UNITS[bit]
    fingers = BANK_FINGERS[bit] // 2
    width = bank_snap(fingers * BANK_PITCH + 0.3)

    # units under the rails, with the switch row beneath each unit so that its plate drops straight onto its bus
    unit = pcell("cmim", w=f"{side:g}u", l=f"{side:g}u")
    plate_bottom = bank_snap(top - side - 1.2)
    x_unit = bank_snap(-BANK_COLUMN - side / 2)
    bank_pair(cell, unit, x_unit, plate_bottom + 0.6)
    via_region = (max(x_unit + 0.5, -16.0), plate_bottom + 1.1, min(x_unit + side - 0.5, -8.0), top - 1.1)
    bank_both(cell, METAL[6], *via_region)
    bank_vias(cell, 6, *via_region)
    bank_vias(cell, 6, -via_region[0], via_region[1], -via_region[2], via_region[3])

    # switch row, every finger 5.375 um
    # the series switch is drawn as two PCells of half its fingers, mirrored on the axis, which lvs merges
    low = bank_snap(top - 0.3 - BANK_FINGER)
    half = pcell("nmos", w=f"{fingers * BANK_FINGER:g}u", l="0.13u", ng=str(fingers))
    x_switch = -0.2 - width
    x_pull = x_switch - 0.4 - width
    bank_pair(cell, half, x_switch, low)
    bank_pair(cell, half, x_pull, low)
    upper = (low + 2.85, low + 5.3)
    lower = (low + 0.075, low + 2.6)
    strips = [x_switch + 0.15 + BANK_PITCH * i for i in range(fingers + 1)]
    pulls = [x_pull + 0.15 + BANK_PITCH * i for i in range(fingers + 1)]

    # series switch straps
    # the p plate takes the upper band and the n plate the lower one on both halves, the one part of
    # the row that is not mirrored
    for i, x in enumerate(strips):
        bank_strap(cell, x, *(upper if i % 2 == 0 else lower))
        bank_strap(cell, -x, *(lower if i % 2 == 0 else upper))

    # pull-downs: own plate above, vss below
    for i, x in enumerate(pulls):
        band = upper if i % 2 == 0 else lower
        bank_strap(cell, x, *band)
        bank_strap(cell, -x, *band)

    # pull-down joined to the switch's outer strip
    bank_both(cell, METAL[1], x_pull + width - 0.23, low, x_switch + 0.23, low + BANK_FINGER)

    # plate buses, and the pull-downs' vss bands with a leg down to the ptap strip
    tab = -BANK_RING + 1.6
    box(cell, METAL[2], tab - 0.2, upper[0], -strips[1] + 0.15, upper[1])
    box(cell, METAL[2], -pulls[-1] - 0.15, upper[0], -tab + 0.2, upper[1])
    box(cell, METAL[2], strips[1] - 0.15, lower[0], -strips[0] + 0.15, lower[1])
    leg = (x_pull - 0.8, x_pull - 0.3)
    bank_both(cell, METAL[2], leg[0], lower[0], pulls[-2] + 0.15, lower[1])

    # plate stacks from metal5 to metal2
    # kept over the pull-downs, because the upper band over the n half of the switch is the p plate
    stack = (x_unit - 0.3, upper[0], min(x_unit + side + 0.3, x_pull + width - 0.1), upper[1])
    for metal in (3, 4):
        bank_both(cell, METAL[metal], *stack)
    for via in (2, 3, 4):
        bank_vias(cell, via, *stack)
        bank_vias(cell, via, -stack[0], stack[1], -stack[2], stack[3])

    # gate strap under the row, up to the band line
    box(cell, GATPOLY, x_pull, low - 0.48, -x_pull, low - 0.15)
    box(cell, METAL[1], x_pull, low - 0.45, -x_pull, low - 0.19)
    count = int((-2 * x_pull - 0.4) / 1.0) + 1
    for i in range(count):
        x = bank_snap(x_pull + 0.2 + i * (-2 * x_pull - 0.56) / max(count - 1, 1))
        box(cell, CONT, x, low - 0.40, x + 0.16, low - 0.24)
    band_x = BANK_BAND_X[bit]
    box(cell, VIA[1], band_x - 0.095, low - 0.415, band_x + 0.095, low - 0.225)
    for metal in (2, 3):
        box(cell, METAL[metal], band_x - 0.3, low - 0.65, band_x + 0.3, low - 0.17)
    for via in (2, 3):
        box(cell, VIA[via], band_x - 0.095, low - 0.505, band_x + 0.095, low - 0.315)

    # ptap strip across the row, into the guard ring at both ends
    tap = (low - 1.5, low - 1.0)
    bank_ptap(cell, -BANK_RING + 0.8, tap[0], BANK_RING - 0.8, tap[1])
    box(cell, METAL[1], -BANK_RING + 0.07, tap[0] + 0.07, BANK_RING - 0.07, tap[1] - 0.07)
    bank_both(cell, METAL[2], leg[0], tap[0] + 0.05, leg[1], lower[1])
    bank_vias(cell, 1, leg[0], tap[0] + 0.05, leg[1], tap[1] - 0.05)
    bank_vias(cell, 1, -leg[0], tap[0] + 0.05, -leg[1], tap[1] - 0.05)

    # rhigh along the row, plate end outermost
    # the rotated PCell's far head lies 13.68 um from its origin
    y_rhigh = low - 2.9
    x_rhigh = tab + 13.68
    bank_pair(cell, pcell("rhigh", w="0.5u", l="13.4u"), x_rhigh, y_rhigh, quarter_turns=1)
    bank_both(cell, VIA[1], tab - 0.095, y_rhigh + 0.155, tab + 0.095, y_rhigh + 0.345)
    bank_both(cell, METAL[2], tab - 0.2, y_rhigh + 0.1, tab + 0.2, upper[1])
    bank_both(cell, METAL[1], x_rhigh + 0.15, y_rhigh + 0.02, x_rhigh + 0.41, tap[0] + 0.1)

    return min(y_rhigh - 0.2, plate_bottom), low, plate_bottom


def draw_bank():
    """cap_bank: the fixed capacitor and four switched bits, mirrored about the tank's axis."""
    cell = gdstk.Cell("cap_bank")
    top = -3.5

    # fixed capacitor on the axis: top plate to tankp on the left, bottom plate up to tankn on the right
    fixed = pcell("cmim", w=f"{BANK_FIXED:g}u", l=f"{BANK_FIXED:g}u")
    half = BANK_FIXED / 2
    place(cell, fixed, -half, top - 0.6 - BANK_FIXED)
    fixed_bottom = top - 1.2 - BANK_FIXED
    island = (5.45, 8.3)
    box(cell, METAL[6], -island[1], fixed_bottom + 1.1, -half + 0.6, top - 1.1)
    box(cell, METAL[5], half, fixed_bottom, island[1], top)
    box(cell, METAL[6], island[0], fixed_bottom + 0.3, island[1], top - 0.3)
    bank_vias(cell, 5, island[0], fixed_bottom + 0.3, island[1], top - 0.3)
    bank_both(cell, METAL[7], -16.0, fixed_bottom + 0.6, -island[0] + 0.5, top - 0.6)
    bank_vias(cell, 6, -island[1], fixed_bottom + 1.1, -island[0], top - 1.1)
    bank_vias(cell, 6, island[1], fixed_bottom + 1.1, island[0], top - 1.1)

    # bits, the largest nearest the rails' ends
    y = fixed_bottom - 1.0
    rows = {}
    for bit in (3, 2, 1, 0):
        lowest, rows[bit], rail_end = bank_bit(cell, bit, y)
        y = bank_snap(lowest - 0.6)
    bottom = y

    # rails on topmetal2 down the columns of units
    for name, (x1, x2) in TANK_RAIL.items():
        box(cell, METAL[7], x1, 0.0, x2, rail_end + 0.6)
        label(cell, name, 7, (x1 + x2) / 2, -1.5)

    # guard ring
    ring = (-BANK_RING, bottom - 0.8, BANK_RING, top)
    bank_ptap(cell, ring[0], ring[1], ring[2], ring[1] + 0.8)
    bank_ptap(cell, ring[0], ring[3] - 0.8, ring[2], ring[3])
    bank_ptap(cell, ring[0], ring[1] + 0.8, ring[0] + 0.8, ring[3] - 0.8)
    bank_ptap(cell, ring[2] - 0.8, ring[1] + 0.8, ring[2], ring[3] - 0.8)
    for x in (ring[0], ring[2] - 0.8):
        box(cell, METAL[1], x + 0.07, ring[1] + 0.07, x + 0.73, ring[3] - 0.07)
    label(cell, "vss", 1, ring[0] + 0.4, ring[1] + 0.4)

    # band lines on metal4 in from the far edge
    for bit, low in rows.items():
        x = BANK_BAND_X[bit]
        box(cell, METAL[4], x - 0.25, ring[1], x + 0.25, low - 0.17)
        label(cell, f"band{bit}", 4, x, ring[1] + 0.4)
    return cell


def main():
    out = ROOT / "build" / "gds"
    write(draw_core(), out / "vco_core.gds")
    write(draw_bank(), out / "cap_bank.gds")


if __name__ == "__main__":
    main()
