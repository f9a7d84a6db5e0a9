"""Tuning curves of every band at one corner: python3 -m scripts.tuning_curves CORNER."""
import argparse
import csv
from pathlib import Path

from scripts import vco_runs

ROOT = Path(__file__).resolve().parent.parent
VTUNES = (0.3, 0.45, 0.6, 0.75, 0.85)
BANDS = range(16)
TARGET_GHZ = 6.4
PRESET_TRIM = 16
# frequency settles within 10 ns, the common mode needs longer but is not read here
RUN = dict(trim=PRESET_TRIM, tstop="10n", tmeas="2n")


def crossing(points, target):
    """vtune at which a falling curve of (vtune, freq) points passes TARGET, or None."""
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if f1 <= target <= f0 and f0 != f1:
            return v0 + (f0 - target) * (v1 - v0) / (f0 - f1)
    return None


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


def lock_point(curves, target=TARGET_GHZ, centre=0.6):
    """Band whose curve passes TARGET nearest the centre of the window, its vtune and gain."""
    found = []
    for band, points in curves.items():
        vtune = crossing(points, target)
        if vtune is not None:
            found.append((abs(vtune - centre), band, vtune))
    if not found:
        raise ValueError(f"no band reaches {target} GHz")
    _, band, vtune = min(found)
    return band, vtune, slope(curves[band], vtune)


def band_figures(curves):
    """Coverage, smallest span, largest step and smallest overlap of adjacent bands.

    CURVES maps each band code to its (vtune, GHz) points in rising vtune, and a higher
    code is a lower band. The overlap of two neighbours is the part of the upper band's
    span that the lower band also reaches.
    """
    bands = sorted(curves)
    if len(bands) < 2:
        raise ValueError("need two bands or more")
    tops = {band: max(f for _, f in curves[band]) for band in bands}
    bottoms = {band: min(f for _, f in curves[band]) for band in bands}
    spans = [tops[band] - bottoms[band] for band in bands]
    if min(spans) <= 0:
        raise ValueError("a band has no span")
    steps = [tops[upper] - tops[lower] for upper, lower in zip(bands, bands[1:])]
    overlaps = [100 * (tops[lower] - bottoms[upper]) / (tops[upper] - bottoms[upper])
                for upper, lower in zip(bands, bands[1:])]
    return dict(cover_low_ghz=min(bottoms.values()), cover_high_ghz=max(tops.values()),
                span_min_mhz=1000 * min(spans), step_max_mhz=1000 * max(steps),
                overlap_min_pct=min(overlaps))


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
    axes.set_title("oscillator bands, typical, trim code 16 (schematic)")
    axes.legend(title="band", fontsize=6, ncol=1, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", choices=("typical", "slow", "fast"))
    args = parser.parse_args(argv)
    folder = ROOT / "build" / "runs" / f"vco_tuning_{args.corner}"
    rows = []
    curves = {}
    for band in BANDS:
        for vtune in VTUNES:
            figures = vco_runs.measure(args.corner, folder, band=band, vtune=vtune, **RUN)
            rows.append(dict(corner=args.corner, band=band, vtune=vtune, **figures))
            curves.setdefault(band, []).append((vtune, figures["freq_ghz"]))
            print(f"band {band} vtune {vtune}: freq_ghz = {figures['freq_ghz']:.4f}", flush=True)

    out = ROOT / "build" / "tuning" / f"{args.corner}.csv"
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    if args.corner == "typical":
        plot(curves, ROOT / "doc" / "plots" / "tuning_typical.png")

    for name, value in band_figures(curves).items():
        print(f"{name} = {value:.4g}")
    try:
        band, vtune, gain = lock_point(curves)
    except ValueError as error:
        raise SystemExit(str(error))
    print(f"band_6g4 = {band}")
    print(f"vtune_6g4_v = {vtune:.3f}")
    print(f"kvco_6g4_mhz_per_v = {gain:.0f}")


if __name__ == "__main__":
    main()
