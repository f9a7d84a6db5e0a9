"""Core bench of the drawn oscillator: python3 -m fabclk.core [--corner C] [--out DIR]."""
import argparse
import os
import sys
from pathlib import Path

from fabclk import bands, measure, oscillator, spice

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["vco_core", "cap_bank"]
PROBES = ["tankp", "tankn", "vtune", "tail"]
BAND_RUN = dict(stop=5e-9, window=1.5e-9)
SETTLE_RUN = dict(stop=15e-9, window=2e-9)


def deck(header, netlist, points, stop, window, initial=None, ibias=100e-6):
    band, trim, vtune = points[0]
    lines = [
        "oscillator core and bank with the coil model",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'blocks' / 'coil.sp'}",
        f".include {spice.STDCELLS}",
        f".param band={band} trim={trim} vset={vtune:.6f} ibias={ibias:.6g}",
        "",
        "* supply",
        "vsup vsup 0 dc {vdd}",
        "rsup vsup vsup1 0.3",
        "lsup vsup1 vdda 0.5n",
        "vdig vdig 0 dc {vdd}",
        "iib ib_vco 0 dc {ibias}",
        "",
        "* vtune from the filter's resistor",
        "vtn vtn 0 dc {vset}",
        "xrtn vtn vtune 0 rppd w=2u l=7u",
        "",
        "* control bits through kit buffers",
        "ven en_in 0 dc {vdd}",
        "xben en en_in vdig 0 sg13g2_buf_1",
        *oscillator.code_lines("band", 4, "band"),
        *oscillator.code_lines("trim", 5, "trim"),
        "",
        "* the tail filter, outside the drawn cells, passes the diode's gate unchanged at dc",
        "xcore vdda 0 tankp tankn tail vtune ib_vco trim4 trim3 trim2 trim1 trim0 en ib_vco vco_core",
        "xbank tankp tankn 0 band3 band2 band1 band0 cap_bank",
        "xcoil tankp tankn 0 coil",
        "",
        "* tank loads outside the drawn cells: the divider input (12.4 ff a side), trim sense and their taps",
        "xwp tankp 0 cparasitic c=26f",
        "xwn tankn 0 cparasitic c=26f",
        "xwt tail 0 cparasitic c=5f",
        "",
        ".ic v(tankp)=0.55 v(tankn)=0.45 v(vtune)={vset}",
        *[f".ic v({node})={volts:.4f}" for node, volts in (initial or {}).items()],
        ".option rshunt=1e12",
        ".options klu",
        "",
    ]
    return "\n".join(lines + oscillator.control(points, PROBES, stop, window)) + "\n"


def run(folder, header, netlist, points, initial=None, **options):
    text = deck(header, netlist, points, initial=initial, **options)
    return oscillator.execute(folder, text, points, PROBES, "core")


def measure_core(folder, header, netlist):
    folder = Path(folder)
    first, = run(folder / "settle", header, netlist, [(bands.PRESET_BAND, bands.PRESET_TRIM, 0.575)],
                 **SETTLE_RUN)
    points = [(band, bands.PRESET_TRIM, vtune) for band in bands.BANDS for vtune in bands.ENDS_V]
    results = run(folder / "codes", header, netlist, points, initial=dict(tail=first["tail_v"]), **BAND_RUN)
    curves = {band: [(p["vtune_v"], p["freq_ghz"]) for p in results if p["band"] == band] for band in bands.BANDS}
    figures = bands.band_figures(curves)
    return dict(
        cover_margin_mhz=bands.cover_margin(curves),
        cover_low_ghz=figures["cover_low_ghz"],
        cover_high_ghz=figures["cover_high_ghz"],
        overlap_min_pct=figures["overlap_min_pct"],
        cpu_s=first["cpu_s"] + sum(p["cpu_s"] for p in results),
    )


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical", choices=list(spice.CORNER_LIBS))
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    if "SIGNOFF_DIR" in os.environ and not args.out:
        folder, header, netlist = os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    else:
        folder = Path(args.out or ROOT / "build" / "runs" / f"core_{args.corner}").resolve()
        header, netlist = oscillator.local_files(args.corner, folder, CELLS)
    try:
        report = measure_core(folder, header, netlist)
    except (spice.SimulationError, measure.WaveformError, ValueError) as error:
        print(f"core bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in report.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
