"""Sweep sg13_lv devices into gm/ID and delay tables under build/tables."""
import argparse
import csv
import math
from pathlib import Path

import numpy as np

from fabclk import spice

LENGTHS_UM = [0.13, 0.18, 0.26, 0.35, 0.5, 1.0, 2.0]
WIDTH_UM = 10.0
VDS = 0.6


def sweep_device(kind, corner, folder):
    rows = []
    sign = -1 if kind == "pmos" else 1
    for length in LENGTHS_UM:
        name = f"n.xm1.nsg13_lv_{kind}"
        quantities = ["gm", "ids", "cgg", "gds", "vth"]
        saves = " ".join(f"@{name}[{q}]" for q in quantities)
        deck = f"""gm/id sweep
{spice.header(corner)}
vd d 0 {sign * VDS}
vg g 0 0
xm1 d g 0 0 sg13_lv_{kind} w={WIDTH_UM}u l={length}u
.save {saves}
.control
set num_threads=1
dc vg 0 {sign * 1.2} {sign * 0.01}
wrdata sweep.txt {saves}
.endc
.end
"""
        spice.run(deck, folder, f"{kind}_{corner}_{length}")
        data = np.loadtxt(Path(folder) / "sweep.txt")
        vgs = np.abs(data[:, 0])
        gm, ids, cgg, gds, vth = (np.abs(data[:, 2 * i + 1]) for i in range(5))
        for k in range(len(vgs)):
            if ids[k] < 1e-12:
                continue
            rows.append(dict(
                corner=corner, l_um=length, vgs=round(vgs[k], 3),
                id_per_um=ids[k] / WIDTH_UM, gm_id=gm[k] / ids[k],
                ft_ghz=gm[k] / (2 * math.pi * cgg[k]) / 1e9 if cgg[k] > 0 else 0.0,
                gain=gm[k] / gds[k] if gds[k] > 0 else 0.0,
                cgg_ff_per_um=cgg[k] / WIDTH_UM * 1e15, vth=vth[k]))
    return rows


def inverter_delay(corner, folder):
    """Fanout-of-four delay of a 1u/2u inverter, the chain's unit of time."""
    vdd, _ = spice.CORNER_CONDITIONS[corner]
    deck = f"""fo4 delay
{spice.header(corner)}
.subckt inv a y vdd
xn y a 0 0 sg13_lv_nmos w=1u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends
vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 100p 20p 20p 480p 1n)
x0 in a vdd inv
x1 a b vdd inv
x2 b c vdd inv
x3 b c vdd inv
x4 b c vdd inv
x5 b c vdd inv
x6 c d vdd inv
x7 c d vdd inv
x8 c d vdd inv
x9 c d vdd inv
.control
set num_threads=1
tran 1p 2n
meas tran tphl trig v(a) val={vdd / 2} rise=1 targ v(b) val={vdd / 2} fall=1
meas tran tplh trig v(a) val={vdd / 2} fall=1 targ v(b) val={vdd / 2} rise=1
echo "fo4 $&tphl $&tplh" > fo4.txt
.endc
.end
"""
    spice.run(deck, folder, f"fo4_{corner}")
    _, fall, rise = (Path(folder) / "fo4.txt").read_text().split()
    return dict(corner=corner, tphl_ps=float(fall) * 1e12, tplh_ps=float(rise) * 1e12)


def write(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/tables")
    args = parser.parse_args()
    out = Path(args.out)
    work = out / "run"
    for kind in ("nmos", "pmos"):
        rows = []
        for corner in spice.CORNER_LIBS:
            rows += sweep_device(kind, corner, work)
        write(rows, out / f"gmid_{kind}.csv")
    write([inverter_delay(corner, work) for corner in spice.CORNER_LIBS], out / "fo4.csv")


if __name__ == "__main__":
    main()
