"""Free-running creep of the oscillator: python3 -m scripts.bank_creep [--corner C] [--band B] [--vtune V] [--bank FILE]."""
import argparse
import sys
from pathlib import Path

import numpy as np

from fabclk import measure, oscillator, spice

ROOT = Path(__file__).resolve().parent.parent
PLATES = [f"xvco.xbank.b{bit}{side}" for bit in range(4) for side in "pn"]
PROBES = ["tankp", "tankn", "vtune"] + PLATES


def window_frequencies(edges, width):
    """Frequency in each whole WIDTH-second window of rising EDGES: (window centres, Hz).

    A window's frequency is the cycle count between its first and last edge over their spacing.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise measure.WaveformError("edges must be finite and increasing")
    if width <= 0:
        raise ValueError("the window must be longer than zero")
    count = int(np.floor((edges[-1] - edges[0]) / width)) if edges.size > 1 else 0
    if count < 2:
        raise measure.WaveformError("the edges span fewer than two windows")
    centres, frequencies = [], []
    for index in range(count):
        start = edges[0] + index * width
        inside = edges[(edges >= start) & (edges < start + width)]
        if inside.size < 4:
            raise measure.WaveformError(f"window {index} holds {inside.size} edges")
        centres.append(start + width / 2)
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(centres), np.array(frequencies)


def creep_ppm(centres, frequencies, release, end):
    """Frequency change from the window holding RELEASE to the one holding END, in ppm."""
    first = frequencies[np.argmin(np.abs(centres - release))]
    last = frequencies[np.argmin(np.abs(centres - end))]
    return (last / first - 1) * 1e6


def control(probes, stop):
    step = 1 / oscillator.TARGET_HZ / oscillator.STEPS_PER_CYCLE
    saved = " ".join(f"v({probe})" for probe in probes)
    return [".control", "set num_threads=1", f"save {saved}",
            f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
            "rusage trantime tranpoints", f"wrdata creep.txt {saved}", ".endc", ".end"]


def run(corner, band, trim, vtune, stop, width, folder, bank=None):
    folder = Path(folder).resolve()
    header, netlist = oscillator.local_files(corner, folder)
    if bank:
        cells = [Path(bank) if cell == "cap_bank" else ROOT / "blocks" / f"{cell}.sp" for cell in oscillator.CELLS]
        netlist.write_text("".join(Path(cell).read_text() + "\n" for cell in cells))
    text = oscillator.deck(header, netlist, [(band, trim, vtune)], stop, stop, 100e-6)
    text = text[:text.index(".control")] + "\n".join(control(PROBES, stop)) + "\n"
    log = spice.run(text, folder, "creep")
    time, waves = measure.load_columns(folder / "creep.txt", PROBES)
    edges = measure.rising_edges(time, waves["tankp"] - waves["tankn"], 0.0)
    centres, frequencies = window_frequencies(edges, width)
    report = dict(freq_first_ghz=frequencies[0] / 1e9, freq_last_ghz=frequencies[-1] / 1e9,
                  creep_ppm=creep_ppm(centres, frequencies, 30e-9, centres[-1]))
    for plate in PLATES:
        name = plate.split(".")[-1]
        for label, middle in (("30ns", 30e-9), ("end", centres[-1])):
            inside = (time >= middle - width / 2) & (time < middle + width / 2)
            report[f"{name}_{label}_mv"] = 1e3 * float(np.mean(waves[plate][inside]))
    np.savetxt(folder / "frequency.txt", np.column_stack([centres, frequencies]),
               header="window centre (s), frequency (Hz)")
    seconds = [line for line in log.splitlines() if "Transient analysis time" in line]
    report["cpu_s"] = float(seconds[-1].split("=")[-1]) if seconds else float("nan")
    return report


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="slow", choices=list(spice.CORNER_LIBS))
    parser.add_argument("--band", type=int, default=8)
    parser.add_argument("--trim", type=int, default=16)
    parser.add_argument("--vtune", type=float, default=0.62)
    parser.add_argument("--stop-ns", type=float, default=300)
    parser.add_argument("--window-ns", type=float, default=10)
    parser.add_argument("--bank", help="a cap_bank netlist in place of blocks/cap_bank.sp")
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    folder = args.out or ROOT / "build" / "runs" / f"creep_{args.corner}_band{args.band}"
    try:
        report = run(args.corner, args.band, args.trim, args.vtune, args.stop_ns * 1e-9, args.window_ns * 1e-9,
                     folder, args.bank)
    except (spice.SimulationError, measure.WaveformError, ValueError) as error:
        print(f"creep run failed: {error}", file=sys.stderr)
        return 1
    for name, value in report.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
