"""Tuning curves of every band at one corner: python3 -m scripts.tuning_curves CORNER."""
import argparse
import csv
from pathlib import Path

from fabclk import bands, oscillator

ROOT = Path(__file__).resolve().parent.parent
VTUNES = (0.3, 0.45, 0.6, 0.75, 0.85)
BANDS = range(16)
TARGET_GHZ = 6.4
PRESET_TRIM = 16


def slope(points, vtune):
    """Local gain in MHz/V at VTUNE from a parabola through the three nearest points."""
    nearest = sorted(points, key=lambda point: abs(point[0] - vtune))[:3]
    nearest.sort()
    (x0, y0), (x1, y1), (x2, y2) = nearest
    # derivative of the Lagrange parabola
    derivative = (y0 * (2 * vtune - x1 - x2) / ((x0 - x1) * (x0 - x2))
                  + y1 * (2 * vtune - x0 - x2) / ((x1 - x0) * (x1 - x2))
                  + y2 * (2 * vtune - x0 - x1) / ((x2 - x0) * (x2 - x1)))
    return derivative * 1000


def plot(curves, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band, points in curves.items():
        axes.plot([p[0] for p in points], [p[1] for p in points], marker=".", linewidth=1, label=str(band))
    axes.axhline(TARGET_GHZ, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("oscillator bands, typical, trim code 16 (schematic, fabclk.oscillator)")
    axes.legend(title="band", fontsize=6, ncol=1, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", choices=("typical", "slow", "fast"))
    args = parser.parse_args(argv)
    folder = (ROOT / "build" / "runs" / f"vco_tuning_{args.corner}").resolve()
    header, netlist = oscillator.local_files(args.corner, folder)
    first, = oscillator.run_points(folder / "settle", header, netlist, [(bands.PRESET_BAND, PRESET_TRIM, 0.575)],
                                   stop=oscillator.SENSE_STOP, window=oscillator.SENSE_WINDOW)
    points = oscillator.run_points(folder / "curves", header, netlist,
                                   [(band, PRESET_TRIM, vtune) for band in BANDS for vtune in VTUNES],
                                   initial=oscillator.settled(first))
    rows = [dict(corner=args.corner, **point) for point in points]
    curves = {}
    for point in points:
        curves.setdefault(point["band"], []).append((point["vtune_v"], point["freq_ghz"]))
        print(f"band {point['band']} vtune {point['vtune_v']:.3f}: freq_ghz = {point['freq_ghz']:.4f}", flush=True)

    out = ROOT / "build" / "tuning" / f"{args.corner}.csv"
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    if args.corner == "typical":
        plot(curves, ROOT / "doc" / "plots" / "tuning_typical.png")

    for name, value in bands.band_figures(curves).items():
        print(f"{name} = {value:.4g}")
    try:
        band, vtune = bands.lock_point(curves)
    except ValueError as error:
        raise SystemExit(str(error))
    gain = slope(curves[band], vtune)
    print(f"band_6g4 = {band}")
    print(f"vtune_6g4_v = {vtune:.3f}")
    print(f"kvco_6g4_mhz_per_v = {gain:.0f}")


if __name__ == "__main__":
    main()
