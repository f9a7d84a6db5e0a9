"""Layout of the oscillator's drawn cells: the core (vco_core), the switched bank (cap_bank) and the tail filter.

Writes build/gds/vco_core.gds, build/gds/cap_bank.gds and build/gds/tail_filter.gds. The devices are the kit's PCells,
made through klayout.db and read into gdstk, and the wiring of this block is drawn here.
Run by `make layout` under $PYTHON_EXE with gdstk (build/venv).

Floorplan, in um: the tank's axis is x = 0, with tankp on the left and tankn on the right.
The core lies above y = 0 and the bank below it; the two cells abut on y = 0, where the
tank rails, on TopMetal2, and the vss rail meet edge to edge (TANK_RAIL, VSS_RAIL).
The tail filter is placed right of the core with its lower left corner at (99.3, 0), 2 um
from the core's edge, and its tail_gate is wired to the core's at the vco level.
"""

import math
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


def resistor(kind, w, l):
    """A resistor PCell standing on its origin, and the y extents of its lower and upper heads' Metal1."""
    device = pcell(kind, w=f"{w:g}u", l=f"{l:g}u")
    spans = sorted((p.bounding_box()[0][1], p.bounding_box()[1][1]) for p in device.polygons
                   if (p.layer, p.datatype) == METAL[1])
    return device, spans[0], spans[-1]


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


GRID = 0.005

# via edge, via space and metal enclosure from each metal to the next one up
VIA_RULES = {1: (0.19, 0.29, 0.05), 2: (0.19, 0.29, 0.05), 3: (0.19, 0.29, 0.05), 4: (0.19, 0.29, 0.05),
                  5: (0.42, 0.42, 0.42), 6: (0.9, 1.06, 0.5)}


def snap(value):
    return round(value / GRID) * GRID


def via_array(cell, layer, size, space, x1, y1, x2, y2):
    """Squares of SIZE at SPACE, centred in the box; at least one fits or this fails."""
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    columns = int((x2 - x1 + space) / (size + space) + 1e-6)
    rows = int((y2 - y1 + space) / (size + space) + 1e-6)
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for a via on {layer} at ({x1:.3f}, {y1:.3f})")
    left = snap((x1 + x2 - columns * size - (columns - 1) * space) / 2)
    bottom = snap((y1 + y2 - rows * size - (rows - 1) * space) / 2)
    for i in range(columns):
        for j in range(rows):
            x = left + i * (size + space)
            y = bottom + j * (size + space)
            box(cell, layer, x, y, x + size, y + size)


def core_vias(cell, bottom, top, x1, y1, x2, y2):
    """Plates on every metal from BOTTOM to TOP over the box, joined by via arrays."""
    for metal in range(bottom, top + 1):
        box(cell, METAL[metal], x1, y1, x2, y2)
    for metal in range(bottom, top):
        size, space, enclosure = VIA_RULES[metal]
        via_array(cell, VIA[metal], size, space, x1 + enclosure, y1 + enclosure, x2 - enclosure, y2 - enclosure)


def core_tap(cell, x1, y1, x2, y2, well=False):
    """A strip of substrate (ptap) or well (ntap) contact with Metal1 over it."""
    box(cell, ACTIV, x1, y1, x2, y2)
    box(cell, METAL[1], x1, y1, x2, y2)
    via_array(cell, CONT, 0.16, 0.2, x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07)
    if well:
        box(cell, NWELL, x1 - 0.3, y1 - 0.3, x2 + 0.3, y2 + 0.3)
    else:
        box(cell, PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)


def core_ring(cell, x1, y1, x2, y2, width=0.8):
    """A ptap guard ring whose outer edge is the box."""
    core_tap(cell, x1, y1, x2, y1 + width)
    core_tap(cell, x1, y2 - width, x2, y2)
    core_tap(cell, x1, y1 + width + 0.3, x1 + width, y2 - width - 0.3)
    core_tap(cell, x2 - width, y1 + width + 0.3, x2, y2 - width - 0.3)
    box(cell, METAL[1], x1, y1, x1 + width, y2)
    box(cell, METAL[1], x2 - width, y1, x2, y2)
    box(cell, ACTIV, x1, y1, x1 + width, y2)
    box(cell, ACTIV, x2 - width, y1, x2, y2)
    box(cell, PSD, x1 - 0.1, y1 - 0.1, x1 + width + 0.1, y2 + 0.1)
    box(cell, PSD, x2 - width - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)


def channel(device):
    activ = max((p for p in device.polygons if (p.layer, p.datatype) == ACTIV), key=lambda p: p.area())
    return activ.bounding_box()


def mos_width(kind, w, l, ng):
    """The x extent of a MOS PCell's channel as core_mos draws it."""
    (ax1, _), (ax2, _) = channel(pcell(kind, w=f"{w:.10g}u", l=f"{l:.10g}u", ng=str(ng)))
    return ax2 - ax1


def core_mos(cell, kind, w, l, ng, x, y, mirror=False):
    """A MOS PCell centred on x with its channel starting at y, combed on Metal1.

    The gate fingers are joined by a contacted poly bar below the device, the sources
    by a bus between that bar and the channel, and the drains by a bus above. Returns
    the x extent of the channel and the y extent of the three strips.
    """
    device = pcell(kind, w=f"{w:.10g}u", l=f"{l:.10g}u", ng=str(ng))
    (ax1, ay1), (ax2, ay2) = channel(device)
    width, finger = ax2 - ax1, ay2 - ay1
    left = snap(x - width / 2)
    place(cell, device, left - ax1, y - ay1)

    def columns(layer):
        spans = {(round(p.bounding_box()[0][0], 3), round(p.bounding_box()[1][0], 3))
                 for p in device.polygons if (p.layer, p.datatype) == layer}
        return sorted((left - ax1 + a, left - ax1 + b) for a, b in spans)

    strips = columns(METAL[1])
    if mirror:
        strips.reverse()
    source = (y - 0.85, y - 0.55)
    drain = (y + finger + 0.55, y + finger + 0.85)
    gate = (y - 1.5, y - 1.1)
    for i, (a, b) in enumerate(strips):
        if i % 2 == 0:
            box(cell, METAL[1], a, source[0], b, y)
        else:
            box(cell, METAL[1], a, y + finger, b, drain[1])
    box(cell, METAL[1], left, source[0], left + width, source[1])
    box(cell, METAL[1], left, drain[0], left + width, drain[1])

    fingers = columns(GATPOLY)
    bar = (min(fingers[0][0], x - 0.25), max(fingers[-1][1], x + 0.25))
    for a, b in fingers:
        box(cell, GATPOLY, a, gate[1], b, y)
    box(cell, GATPOLY, bar[0], gate[0], bar[1], gate[1])
    box(cell, METAL[1], bar[0], gate[0], bar[1], gate[1])
    via_array(cell, CONT, 0.16, 0.18, bar[0] + 0.07, gate[0] + 0.07, bar[1] - 0.07, gate[1] - 0.07)
    return {"left": left, "right": left + width, "source": source, "drain": drain, "gate": gate}


# vss straps, left and right, from the ring to the varactor columns' resistors
STRAP_X = ((-39.5, -38.0), (25.0, 26.5))

# the bus ends stop at the rails' inner edges to keep the tank's Metal1 short
LINK_X = 9.1

# core device sizes in um, as in blocks/vco_core.sp, with MOS as (w, l, fingers) and resistors as (kind, w, l)
# tail mirror: the tail is split into rows of equal fingers stacked above the diode
MIRROR_DIODE = (97.5, 0.52, 10)
MIRROR_TAIL = (1500, 0.52, 150)
MIRROR_TAIL_ROWS = 6

# farthest a mirror finger may lie from a well tie, as the three-row mirror at 0.26 um was drawn
MIRROR_TIE_REACH = 17.15

# varactor gate resistors, section a to vss and section b from vbias_b
GATE_RESISTOR_A = ("rppd", 0.5, 7.6)
GATE_RESISTOR_B = ("rppd", 0.5, 19)

# section b gate bias: upper leg, lower leg, the diode between them and the cap's side
BIAS_B_UPPER = ("rppd", 1, 63)
BIAS_B_LOWER = ("rppd", 1, 13.5)
BIAS_B_DIODE = (20, 0.26, 4)
BIAS_B_CAP = 20.0


def core_pair(cell, kind, w, l, ng, y, source, links, centroid=True, flip=False):
    """A cross-coupled pair as mirrored rows, each row joined to both tank rails.

    Row A has its drains on tankp (left) and its gates on tankn (right), and row B is
    its mirror image. With CENTROID the fingers are split into two halves placed
    A B B A. SOURCE is the x extent of the source buses, and the y extent of every bus
    end under a rail is added to LINKS. Returns the rows and the top of the last one.
    """
    if centroid and ng > 1:
        halves = ((ng + 1) // 2, ng // 2)
        order = ((halves[0], False), (halves[0], True), (halves[1], True), (halves[1], False))
    else:
        order = ((ng, flip), (ng, not flip))
    rows = []
    for fingers, mirror in order:
        row = core_mos(cell, kind, round(w * fingers / ng, 4), l, fingers, 0.0, y + 1.5, mirror=mirror)
        ends = (("tankp", row["drain"]), ("tankn", row["gate"]))
        if mirror:
            ends = (("tankn", row["drain"]), ("tankp", row["gate"]))
        for net, span in ends:
            x = -LINK_X if net == "tankp" else LINK_X
            box(cell, METAL[1], min(x, 0.0), span[0], max(x, 0.0), span[1])
            core_vias(cell, 1, 2, x - 1.1, span[0], x + 1.1, span[1])
            links[net].append(span)
        box(cell, METAL[1], source[0], row["source"][0], source[1], row["source"][1])
        rows.append(row)
        y = row["drain"][1] + 0.6
    return rows, y - 0.6


def core_dummy(cell, kind, w, l, y, source):
    """A two-finger dummy row whose gate, drain and source are all on its source bus."""
    row = core_mos(cell, kind, w, l, 2, 0.0, y + 1.5)
    box(cell, METAL[1], source[0], row["source"][0], source[1], row["source"][1])
    for x in (row["left"] - 0.7, row["right"] + 0.3):
        box(cell, METAL[1], x, row["gate"][0], x + 0.4, row["drain"][1])
    for span in (row["gate"], row["drain"]):
        box(cell, METAL[1], row["left"] - 0.7, span[0], row["right"] + 0.7, span[1])
    return row, row["drain"][1]


def core_links(cell, links):
    """Stacks from Metal2 to the TopMetal2 rail over each group of bus ends."""
    for net, spans in links.items():
        x = -LINK_X if net == "tankp" else LINK_X
        groups = []
        for y1, y2 in sorted(spans):
            centre = (y1 + y2) / 2
            low, high = centre - 1.1, centre + 1.1
            if groups and low - groups[-1][1] < 3.0:
                groups[-1][1] = max(groups[-1][1], high)
            else:
                groups.append([low, high])
        for low, high in groups:
            core_vias(cell, 2, 7, x - 1.1, low, x + 1.1, high)


def draw_core():
    """vco_core: cross-coupled pairs, trim segments, varactors, tail mirror and decoupling."""
    cell = gdstk.Cell("vco_core")
    ring = [-15.0, 3.2, 21.0, None]
    inner = (ring[0] + 0.8, ring[2] - 0.8)

    def tie(y):
        core_tap(cell, inner[0], y, inner[1], y + 0.6)
        return y + 1.1

    # nmos pair, full width to the ring for its vss sources
    # 7 fingers split 4 and 3 in rows A B B A between dummy rows; the two centroids lie 0.14 row apart
    y = ring[1] + 0.8 + 0.6
    links = {"tankp": [], "tankn": []}
    dummy, y = core_dummy(cell, "nmos", round(2 * 23 / 7, 4), 0.26, y, inner)
    rows, y = core_pair(cell, "nmos", 23, 0.26, 7, y + 0.6, inner, links)
    dummy, y = core_dummy(cell, "nmos", round(2 * 23 / 7, 4), 0.26, y + 0.6, inner)
    y = tie(y + 0.5)

    # trim segments, each pair beside its switch under the tankn rail
    # the segments stay A B, alternating from bit to bit, because the trim nulls their mismatch with the rest
    for bit, (w, ng, switch_w, switch_ng) in zip(
            (4, 3, 2, 1, 0), ((20, 16, 30, 4), (10, 8, 15, 2), (5, 4, 7.5, 1), (2.5, 2, 3.8, 1), (1.25, 1, 1.9, 1))):
        switch = core_mos(cell, "nmos", switch_w, 0.13, switch_ng, 15.0, y + 1.5)
        rows, top = core_pair(cell, "nmos", w, 0.26, ng, y, (-11.4, 11.4), links, centroid=False, flip=bit % 2 == 1)
        node = [row["source"][0] for row in rows]
        box(cell, METAL[1], -11.4, min(node), -11.0, max(node) + 0.3)
        node.append(switch["drain"][0])
        box(cell, METAL[1], 11.0, min(node), 11.4, max(node) + 0.3)
        box(cell, METAL[1], 11.0, switch["drain"][0], switch["left"], switch["drain"][1])
        box(cell, METAL[1], switch["left"], switch["source"][0], inner[1], switch["source"][1])
        gate = switch["gate"]
        box(cell, METAL[1], switch["left"], gate[0], 17.6, gate[1])
        core_vias(cell, 1, 2, 17.0, gate[0], 17.6, gate[1])
        box(cell, METAL[2], 17.0, gate[0], ring[2] + 2.0, gate[1])
        label(cell, f"trim{bit}", 2, ring[2] + 1.6, (gate[0] + gate[1]) / 2)
        y = tie(max(top, switch["drain"][1]) + 0.5)

    # pmos pair in the tail well, tied at both ends
    # 28 fingers as 14 and 14 in rows A B B A, with a dummy row at each end
    y += 0.8
    well_bottom = y - 0.3
    first, y = core_dummy(cell, "pmos", 8, 0.13, y, (-12.2, 12.2))
    rows, y = core_pair(cell, "pmos", 112, 0.13, 28, y + 0.6, (-12.2, 12.2), links)
    last, top = core_dummy(cell, "pmos", 8, 0.13, y + 0.6, (-12.2, 12.2))
    for x in (-12.2, 11.2):
        core_tap(cell, x, first["source"][0], x + 1.0, last["source"][1], well=True)
    box(cell, NWELL, -13.0, well_bottom, 13.0, top + 0.3)
    tail = (11.2, first["source"][0], 12.2, last["source"][1])
    ring[3] = top + 1.5
    core_ring(cell, *ring)

    # tank links up to the rails
    core_links(cell, links)

    # coupling caps under the rails, their bottom plates led out to the varactor columns
    # TopVia2 arrays put each top plate straight onto its 8 um rail, so the tank has no lower metal here
    plate = 17.7
    cap = pcell("cmim", w=f"{plate}u", l=f"{plate}u")
    # section a's resistor rises towards section b, so it alone sets the pitch
    pitch = snap(max(plate + 3.2, GATE_RESISTOR_A[2] + 1.9))
    bottoms = (ring[3] + 3.0, ring[3] + 3.0 + pitch)
    for y in bottoms:
        for x1, x2 in TANK_RAIL.values():
            place(cell, cap, (x1 + x2) / 2 - plate / 2, y)
            core_vias(cell, 6, 7, x1, y + 0.5, x2, y + plate - 0.5)
    cap_top = bottoms[1] + plate

    # varactors, gate resistors and well ties, mirrored about the axis
    for side in (-1, 1):
        mirror = side > 0
        for section, y in zip("ab", bottoms):
            width = 35 if section == "a" else 31
            varactor = core_mos(cell, "pmos", width, 0.26, 8, side * 28.0, y + 2.0, mirror=mirror)
            source, drain, gate = varactor["source"], varactor["drain"], varactor["gate"]
            box(cell, METAL[1], side * 32.0, source[0], side * 28.0, source[1])
            box(cell, METAL[1], side * 32.0, drain[0], side * 28.0, drain[1])
            core_tap(cell, min(side * 32.0, side * 33.0), source[0], max(side * 32.0, side * 33.0), drain[1], well=True)
            box(cell, NWELL, side * 33.4, gate[0] - 0.3, side * 24.8, drain[1] + 0.4)

            # gate to the coupling cap's plate and to its bias resistor
            box(cell, METAL[1], side * 36.0, gate[0], side * 22.4, gate[1])
            core_vias(cell, 1, 5, min(side * 22.4, side * 23.6), y + 0.3, max(side * 22.4, side * 23.6), y + 1.5)
            box(cell, METAL[5], side * 21.0, y + 0.3, side * 23.6, y + 1.5)
            kind, resistor_w, resistor_l = GATE_RESISTOR_A if section == "a" else GATE_RESISTOR_B
            gate_resistor, _, far = resistor(kind, resistor_w, resistor_l)
            place(cell, gate_resistor, side * 35.75 - resistor_w / 2, y + 1.2)
            head = (y + 1.2 + far[0], y + 1.2 + far[1])
            if section == "a":
                strap = STRAP_X[mirror]
                box(cell, METAL[1], side * 35.75, head[0], strap[mirror], head[1])
                core_vias(cell, 1, 4, strap[0], head[0] - 0.45, strap[1], head[1] + 0.45)
                strap_top = head[1] + 1.37
            else:
                core_vias(cell, 1, 4, side * 35.75 - 0.6, head[0] - 0.45, side * 35.75 + 0.6, head[1] + 0.45)
                vbias_y = (head[0] - 0.45, head[1] + 0.45)

            # wells to vtune on Metal3
            core_vias(cell, 1, 3, min(side * 32.0, side * 33.0), drain[1] - 1.0, max(side * 32.0, side * 33.0), drain[1])
        box(cell, METAL[3], side * 32.0, bottoms[0] + 6.0, side * 33.0, cap_top + 1.6)

    # vss straps beside the ring
    for x in STRAP_X:
        box(cell, METAL[1], min(x[0], ring[0]), ring[1], max(x[1], ring[2]), ring[1] + 0.8)
        core_vias(cell, 1, 4, x[0], ring[1], x[1], ring[1] + 1.5)
        box(cell, METAL[4], x[0], ring[1], x[1], strap_top)

    # vtune and vbias_b across the top of the caps
    vtune_y = (cap_top + 0.6, cap_top + 1.6)
    box(cell, METAL[3], -33.0, vtune_y[0], 33.0, vtune_y[1])
    label(cell, "vtune", 3, 0.0, sum(vtune_y) / 2)

    # rf bypass on vtune, left of the ring over the vss strap
    bypass = 50.0
    origin = (ring[0] - 1.6 - bypass, ring[1] + 1.0)
    place(cell, pcell("cmim", w=f"{bypass}u", l=f"{bypass}u"), *origin)
    core_vias(cell, 4, 5, STRAP_X[0][0], origin[1] + 2.0, STRAP_X[0][1], origin[1] + 3.5)
    lead = origin[1] + bypass + 1.5
    box(cell, METAL[6], -19.0, origin[1] + bypass - 2.0, -15.0, lead + 2.0)
    core_vias(cell, 3, 6, -19.0, lead, -15.0, lead + 2.0)
    box(cell, METAL[3], -18.0, lead, -16.0, vtune_y[1])

    # tail mirror, en switch and the vdd well
    # every row starts at the same left edge between two well ties, and en and vdd follow the right one
    left = 31.05
    y = ring[1] + 0.8 + 1.5
    w, l, ng = MIRROR_DIODE
    diode = core_mos(cell, "pmos", w, l, ng, left + 0.9 + mos_width("pmos", w, l, ng) / 2, y)
    switch = core_mos(cell, "pmos", 2, 0.13, 1, diode["right"] + 5.25, y)
    w, l, ng = MIRROR_TAIL
    if ng % MIRROR_TAIL_ROWS:
        raise ValueError(f"{ng} tail fingers do not split into {MIRROR_TAIL_ROWS} equal rows")
    row_w, row_ng = round(w / MIRROR_TAIL_ROWS, 4), ng // MIRROR_TAIL_ROWS
    row_width = mos_width("pmos", row_w, l, row_ng)
    well_tie = max(switch["right"], left + row_width) + 0.85
    left_tie = (left - 1.85, left - 0.85)
    if (well_tie - left_tie[1]) / 2 > MIRROR_TIE_REACH:
        raise ValueError(f"mirror rows of {row_width:.2f} um leave fingers over {MIRROR_TIE_REACH} um from a well tie")
    east = snap(well_tie + 13.0)
    box(cell, METAL[1], left_tie[0], diode["source"][0], well_tie, diode["source"][1])
    box(cell, METAL[1], 28.2, diode["gate"][0], diode["right"], diode["gate"][1])
    box(cell, METAL[1], 28.2, diode["drain"][0], diode["right"], diode["drain"][1])
    box(cell, METAL[1], switch["left"], switch["gate"][0], well_tie + 3.0, switch["gate"][1])
    label(cell, "en", 1, well_tie + 2.8, sum(switch["gate"]) / 2)
    core_vias(cell, 1, 2, switch["left"], switch["drain"][0], switch["right"], switch["drain"][1])
    box(cell, METAL[2], 28.2, switch["drain"][0], switch["right"], switch["drain"][1])
    ties = [diode["gate"], diode["drain"]]
    tails = []
    y = diode["drain"][1] + 0.6 + 1.5

    # the tail in rows, so that no finger lies far from the well ties
    for row in range(MIRROR_TAIL_ROWS):
        part = core_mos(cell, "pmos", row_w, l, row_ng, left + row_width / 2, y)
        box(cell, METAL[1], left_tie[0], part["source"][0], well_tie, part["source"][1])
        box(cell, METAL[1], 28.2, part["gate"][0], part["right"], part["gate"][1])
        core_vias(cell, 1, 3, left, part["drain"][0], left + 3.0, part["drain"][1])
        ties.append(part["gate"])
        tails.append(part["drain"])
        y = part["drain"][1] + 0.6 + 1.5
    for span in ties:
        core_vias(cell, 1, 2, 28.2, span[0], 28.8, span[1])

    # left well ties row by row, between the gate bar and the drain bus
    for gate, drain in zip([ties[0]] + ties[2:], [diode["drain"]] + tails):
        core_tap(cell, left_tie[0], gate[1] + 0.25, left_tie[1], drain[0] - 0.55, well=True)

    # the diode's gate and the tail's gate are separate nets, joined by the tail filter outside the cell
    box(cell, METAL[2], 28.2, ties[0][0], 28.8, ties[1][1])
    box(cell, METAL[2], 28.2, ties[2][0], 28.8, ties[-1][1])
    label(cell, "ib_vco", 2, 28.5, ties[0][1])
    label(cell, "tail_gate", 2, 28.5, ties[2][1])
    mirror_top = tails[-1][1]
    core_tap(cell, well_tie, diode["source"][0], well_tie + 1.0, mirror_top - 1.2, well=True)
    box(cell, NWELL, left_tie[0] - 0.4, diode["gate"][0] - 0.3, well_tie + 1.4, mirror_top + 0.4)
    label(cell, "vdd", 1, well_tie + 0.5, diode["source"][1])

    # tail from the pmos pair's well tie to the mirror, 3 um of Metal3 for its 1.5 mA
    # the column rises past the top row when the mirror is lower than the pair, or the rows float
    core_vias(cell, 1, 3, *tail)
    box(cell, METAL[3], tail[0], tail[1], left + 3.0, tail[1] + 3.0)
    box(cell, METAL[3], left, tails[0][0], left + 3.0, max(tails[-1][1], tail[1] + 3.0))

    # decoupling stacked over the mirror, bottom plates on the right vss strap
    decap = 30.0
    x = 28.0
    y = ring[1] + 1.6
    for _ in range(3):
        place(cell, pcell("cmim", w=f"{decap}u", l=f"{decap}u"), x, y)
        core_vias(cell, 4, 5, 25.0, y + 2.0, 26.5, y + 3.5)
        box(cell, METAL[5], 26.5, y + 2.0, x, y + 3.5)
        box(cell, METAL[6], x + decap - 4.0, y + 4.0, east + 3.0, y + 6.0)
        core_vias(cell, 1, 6, east, y + 4.0, east + 2.0, y + 6.0)
        y += decap + 1.8

    # vdd strap up to the last decoupling plate's stack
    vdd_top = y - 1.8 - decap + 6.0

    box(cell, METAL[1], east, diode["source"][0], east + 2.0, vdd_top)

    # vdd to the mirror's well tie under the plates
    box(cell, METAL[2], well_tie, diode["source"][0], east + 2.0, diode["source"][0] + 1.0)
    core_vias(cell, 1, 2, well_tie, diode["source"][0], well_tie + 1.0, diode["source"][0] + 1.0)
    core_vias(cell, 1, 2, east, diode["source"][0], east + 2.0, diode["source"][0] + 1.0)

    # vbias_b from vdd through the upper leg into a pmos diode and the lower leg
    bottom = ring[1] + 8.0
    kind, upper_w, upper_l = BIAS_B_UPPER
    upper, upper_near, upper_far = resistor(kind, upper_w, upper_l)
    kind, lower_w, lower_l = BIAS_B_LOWER
    lower, lower_near, lower_far = resistor(kind, lower_w, lower_l)
    lower_x = east + 5.0 + upper_w
    lower_y = bottom + 0.64
    place(cell, upper, east + 4.0, bottom)
    place(cell, lower, lower_x, lower_y)
    box(cell, METAL[1], east, bottom + upper_near[0], east + 4.0 + upper_w, bottom + upper_near[1])
    middle = (bottom + upper_far[0], bottom + upper_far[1])
    diode_x = lower_x + lower_w + 3.0
    w, l, ng = BIAS_B_DIODE
    diode = core_mos(cell, "pmos", w, l, ng, diode_x, lower_y + lower_l + 3.0)
    tie = (diode["left"] - 0.7, diode["left"] - 0.3)
    joint = (lower_y + lower_far[0], lower_y + lower_far[1])
    box(cell, METAL[1], lower_x, joint[0], tie[1], joint[1])
    box(cell, METAL[1], tie[0], joint[0], tie[1], diode["drain"][1])
    box(cell, METAL[1], tie[0], diode["gate"][0], diode_x, diode["gate"][1])
    box(cell, METAL[1], tie[0], diode["drain"][0], diode["left"], diode["drain"][1])
    well = (diode["right"] + 1.0, diode["right"] + 2.0)
    core_tap(cell, well[0], diode["source"][0], well[1], diode["drain"][1], well=True)
    box(cell, METAL[1], diode["right"], diode["source"][0], well[1], diode["source"][1])
    box(cell, NWELL, diode["left"] - 1.0, diode["gate"][0] - 0.3, well[1] + 0.3, diode["drain"][1] + 0.4)
    core_vias(cell, 1, 2, well[0], diode["source"][0], well[1], diode["drain"][1])
    box(cell, METAL[2], well[0], diode["source"][0], well[1], middle[1])
    box(cell, METAL[1], east + 4.0, middle[0], well[1], middle[1])
    core_vias(cell, 1, 2, well[0], middle[0] - 0.6, well[1], middle[1])
    core_vias(cell, 1, 4, east + 3.8, middle[0] - 0.2, east + 4.0 + upper_w, middle[0] + 1.0)
    box(cell, METAL[4], east + 3.8, middle[0], east + 4.0 + upper_w, vbias_y[1])
    box(cell, METAL[4], -36.35, vbias_y[0], east + 4.0, vbias_y[1])
    core_vias(cell, 1, 5, lower_x, ring[1] + 1.8, lower_x + lower_w, lower_y + lower_near[1])
    box(cell, METAL[5], 58.6, ring[1] + 1.8, lower_x + lower_w, ring[1] + 2.8)
    bias_cap = BIAS_B_CAP
    origin = (lower_x + lower_w + 2.0, middle[0] + 3.0)
    place(cell, pcell("cmim", w=f"{bias_cap:g}u", l=f"{bias_cap:g}u"), *origin)
    box(cell, METAL[6], origin[0] + 1.0, origin[1] + bias_cap / 2, origin[0] + 5.0, origin[1] + bias_cap + 3.0)
    core_vias(cell, 4, 6, origin[0] + 1.0, origin[1] + bias_cap + 1.5, origin[0] + 5.0, origin[1] + bias_cap + 3.5)
    box(cell, METAL[4], east + 3.8, origin[1] + bias_cap + 1.5, origin[0] + 5.0, origin[1] + bias_cap + 3.5)
    box(cell, METAL[5], 58.6, origin[1] + 2.0, origin[0], origin[1] + 3.5)

    # coil pads at the far edge, on the rails
    pad = 20.0
    pad_y = max(cap_top + 4.0, vbias_y[1] + 1.0)
    for (name, (x1, x2)) in TANK_RAIL.items():
        centre = (x1 + x2) / 2
        box(cell, METAL[7], x1, 0.0, x2, pad_y)
        box(cell, METAL[7], centre - pad / 2, pad_y, centre + pad / 2, pad_y + pad)
        label(cell, name, 7, centre, 1.0)

    label(cell, "tail", 1, 11.7, tail[1] + 0.2)
    label(cell, "vss", 1, ring[0] + 0.4, 10.0)
    return cell


# bank geometry (um)
BANK_FINGER = 5.375
BANK_PITCH = 0.51
BANK_FIXED = 5.0
BANK_FINGERS = {3: 32, 2: 16, 1: 8, 0: 4}
BANK_COLUMN = 12.0
BANK_BAND_X = {3: -1.8, 2: -0.6, 1: 0.6, 0: 1.8}
BANK_RING = 21.6

# unit sides rounded to the 5 nm grid (12.331 to 12.33 um and so on), within 0.1 % of the
# schematic's area, because the kit's deck flags an off-grid MIM edge
BANK_UNITS = {3: 12.33, 2: 8.72, 1: 6.17, 0: 4.375}

# via size, space and the larger of its metal enclosures; via2 to via4 only come in arrays
# wider than three, which need 0.29 um of space
BANK_VIA = {**VIA_RULES, 1: (0.19, 0.22, 0.05)}


def bank_vias(cell, via, x1, y1, x2, y2):
    """Fills the rectangle, less the enclosure, with a centred array of VIA (1 is Via1, 6 TopVia2)."""
    size, space, margin = BANK_VIA[via]
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    via_array(cell, VIA[via], size, space, x1 + margin, y1 + margin, x2 - margin, y2 - margin)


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
    start = snap((length - (count - 1) * 0.5 - 0.16) / 2)
    middle = snap((across - 0.16) / 2)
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
    width = snap(fingers * BANK_PITCH + 0.3)

    # units under the rails, with the switch row beneath each unit so that its plate drops straight onto its bus
    unit = pcell("cmim", w=f"{side:g}u", l=f"{side:g}u")
    plate_bottom = snap(top - side - 1.2)
    x_unit = snap(-BANK_COLUMN - side / 2)
    bank_pair(cell, unit, x_unit, plate_bottom + 0.6)
    via_region = (max(x_unit + 0.5, -16.0), plate_bottom + 1.1, min(x_unit + side - 0.5, -8.0), top - 1.1)
    bank_both(cell, METAL[6], *via_region)
    bank_vias(cell, 6, *via_region)
    bank_vias(cell, 6, -via_region[0], via_region[1], -via_region[2], via_region[3])

    # switch row, every finger 5.375 um
    # the series switch is drawn as two PCells of half its fingers, mirrored on the axis, which lvs merges
    low = snap(top - 0.3 - BANK_FINGER)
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
        x = snap(x_pull + 0.2 + i * (-2 * x_pull - 0.56) / max(count - 1, 1))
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
        y = snap(lowest - 0.6)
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


# tail filter sizes in um, as in blocks/tail_filter.sp
# the resistor (kind, w, l) is drawn as a meander of equal series segments, and the capacitor as square plates
# the kit's deck allows at most 5625 um2 in one MIM (MIM.g), so the schematic's 150 um square is drawn as
# four plates of 75 um, exactly its area, which lvs merges
FILTER_RESISTOR = ("rhigh", 0.5, 338)
FILTER_SEGMENTS = 4
FILTER_CAP = 75.0
FILTER_CAP_PLATES = 4
FILTER_SWITCH = (80, 0.13, 16)
FILTER_DUMMY = (45, 0.13, 9)

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "gds"


def kit_cell(name):
    """A cell of the kit's standard cell library, without its labels, which would name nets in the cell above."""
    library = gdstk.read_gds(str(STDCELLS / "sg13g2_stdcell.gds"))
    found = next(cell for cell in library.cells if cell.name == name)
    cell = gdstk.Cell(name)
    cell.add(*found.get_polygons())
    return cell


def draw_tail_filter():
    """tail_filter: the meander resistor, the capacitor plates, the bypass switch with its dummy, and the inverter."""
    cell = gdstk.Cell("tail_filter")

    # inverter, its vss rail on the ring and its vdd rail raised to Metal5
    inverter = (2.5, 2.0)
    place(cell, kit_cell("sg13g2_inv_1"), *inverter)
    box(cell, METAL[1], inverter[0], 0.8, inverter[0] + 1.44, inverter[1] - 0.2)
    box(cell, METAL[1], inverter[0], inverter[1] + 4.0, inverter[0] + 1.44, inverter[1] + 5.5)
    core_vias(cell, 1, 5, inverter[0] + 0.1, inverter[1] + 4.2, inverter[0] + 1.3, inverter[1] + 5.4)
    supply = (inverter[1] + 4.2, inverter[1] + 5.4)

    # bypass switch and its dummy in the well on ib_vco
    y = 4.0
    tap = (7.0, 8.0)
    w, l, ng = FILTER_SWITCH
    switch = core_mos(cell, "pmos", w, l, ng, 9.0 + mos_width("pmos", w, l, ng) / 2, y)
    w, l, ng = FILTER_DUMMY
    dummy = core_mos(cell, "pmos", w, l, ng, switch["right"] + 1.66 + mos_width("pmos", w, l, ng) / 2, y)
    strap = (dummy["right"] + 0.3, dummy["right"] + 0.7)
    for span in (dummy["source"], dummy["drain"]):
        box(cell, METAL[1], dummy["left"], span[0], strap[1], span[1])
    box(cell, METAL[1], strap[0], dummy["source"][0], strap[1], dummy["drain"][1])
    core_tap(cell, tap[0], switch["source"][0], tap[1], switch["drain"][1], well=True)
    box(cell, METAL[1], tap[0], switch["drain"][0], switch["left"], switch["drain"][1])
    box(cell, NWELL, tap[0] - 0.3, switch["gate"][0] - 0.3, strap[1] + 0.4, switch["drain"][1] + 0.4)

    # tail_gate from the switch's source, the dummy and the resistor's far end to the plates on Metal3
    node = (strap[1] + 0.5, strap[1] + 1.5)
    box(cell, METAL[1], switch["right"], switch["source"][0], node[1], switch["source"][1])
    box(cell, METAL[1], node[0], 1.5, node[1], switch["source"][1])
    core_vias(cell, 1, 3, node[0], 1.5, node[1], 3.45)

    # inverter input from bias_settle to the dummy's gate, and its output to the switch's gate
    pin_a = (snap(inverter[0] + 0.4675), inverter[1] + 1.685)
    box(cell, VIA[1], pin_a[0] - 0.095, pin_a[1] - 0.095, pin_a[0] + 0.095, pin_a[1] + 0.095)
    box(cell, METAL[2], pin_a[0] - 0.145, 1.2, pin_a[0] + 0.145, pin_a[1] + 0.145)
    box(cell, METAL[2], pin_a[0] - 0.145, 1.2, dummy["left"] + 0.64, 1.5)
    gate = dummy["gate"]
    box(cell, METAL[2], dummy["left"] + 0.35, 1.2, dummy["left"] + 0.64, gate[1] + 0.05)
    box(cell, VIA[1], dummy["left"] + 0.4, gate[0] + 0.105, dummy["left"] + 0.59, gate[0] + 0.295)
    label(cell, "bias_settle", 2, pin_a[0] + 1.0, 1.35)
    pin_y = (inverter[0] + 0.97, inverter[1] + 2.695)
    box(cell, VIA[1], pin_y[0] - 0.095, pin_y[1] - 0.095, pin_y[0] + 0.095, pin_y[1] + 0.095)
    box(cell, METAL[2], pin_y[0] - 0.115, pin_y[1] - 0.145, switch["left"] + 0.64, pin_y[1] + 0.145)
    gate = switch["gate"]
    box(cell, METAL[2], switch["left"] + 0.35, gate[0] - 0.05, switch["left"] + 0.64, pin_y[1] + 0.145)
    box(cell, VIA[1], switch["left"] + 0.4, gate[0] + 0.105, switch["left"] + 0.59, gate[0] + 0.295)

    # resistor meander above the switch row, from ib_vco at the first segment to tail_gate at the last
    if FILTER_SEGMENTS % 2:
        raise ValueError("an odd number of segments ends the resistor at the top, away from the switch")
    kind, w, l = FILTER_RESISTOR
    segment, near, far = resistor(kind, w, snap(l / FILTER_SEGMENTS))
    bottom = switch["drain"][1] + 2.4
    # the segments spread so that the last one comes down right of the tail_gate node, clear of the switch row
    pitch = max(w + 1.0, snap((node[1] + 1.0 - tap[0] - 0.5) / (FILTER_SEGMENTS - 1)))
    xs = [tap[0] + 0.5 + i * pitch for i in range(FILTER_SEGMENTS)]
    for i, x in enumerate(xs):
        place(cell, segment, x, bottom)
        if i + 1 < FILTER_SEGMENTS:
            head = far if i % 2 == 0 else near
            box(cell, METAL[1], x + 0.02, bottom + head[0], xs[i + 1] + w - 0.02, bottom + head[1])
    box(cell, METAL[1], xs[0], switch["drain"][0], xs[0] + w, bottom + near[1])
    label(cell, "ib_vco", 1, tap[0] + 0.5, (switch["source"][0] + switch["drain"][1]) / 2)
    end = xs[-1]
    box(cell, METAL[1], end, 1.5, end + w, bottom + near[1])
    core_vias(cell, 1, 3, end, 1.5, end + max(w, 1.0), 3.5)
    top = bottom + far[1] + 0.6

    # capacitor plates in a grid of columns, top plates on tail_gate, bottom plates on vdd
    side = FILTER_CAP
    columns = math.ceil(math.sqrt(FILTER_CAP_PLATES))
    rows = math.ceil(FILTER_CAP_PLATES / columns)
    origin = (max(end + max(w, 1.0), node[1]) + 5.0, 2.0)
    pitch = side + 2.0
    plate = pcell("cmim", w=f"{side:g}u", l=f"{side:g}u")
    for index in range(FILTER_CAP_PLATES):
        x = origin[0] + (index % columns) * pitch
        y = origin[1] + (index // columns) * pitch
        place(cell, plate, x, y)
        if index % columns:
            box(cell, METAL[5], x - 2.0, y - 0.6, x, y + side + 0.6)
            box(cell, METAL[6], x - 2.5, y + 1.0, x + 0.5, y + side - 1.0)
        if index >= columns:
            box(cell, METAL[5], x - 0.6, y - 2.0, x + side + 0.6, y)
            box(cell, METAL[6], x + 1.0, y - 2.5, x + side - 1.0, y + 0.5)
    core_vias(cell, 3, 6, origin[0] - 4.0, 1.5, origin[0] - 2.0, 3.5)
    box(cell, METAL[3], node[0], 1.5, origin[0] - 2.0, 3.5)
    box(cell, METAL[6], origin[0] - 4.0, 1.5, origin[0] + 5.0, 3.5)
    box(cell, METAL[5], inverter[0] + 0.1, supply[0], origin[0], supply[1])
    label(cell, "tail_gate", 3, origin[0] - 3.0, 2.5)
    label(cell, "vdd", 5, origin[0] - 3.0, sum(supply) / 2)

    # guard ring round the whole cell
    right = origin[0] + columns * pitch - 2.0 + 0.6 + 1.5
    top = max(top, origin[1] + rows * pitch - 2.0 + 0.6) + 1.5
    core_ring(cell, 0.0, 0.0, right, top)
    label(cell, "vss", 1, 0.4, 0.4)
    return cell


def main():
    out = ROOT / "build" / "gds"
    write(draw_core(), out / "vco_core.gds")
    write(draw_bank(), out / "cap_bank.gds")
    write(draw_tail_filter(), out / "tail_filter.gds")


if __name__ == "__main__":
    main()
