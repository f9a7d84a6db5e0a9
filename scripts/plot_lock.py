"""Lock transient plot from a loop bench run folder: python3 -m scripts.plot_lock RUN_DIR PNG [TITLE]."""
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from fabclk import measure  # noqa: E402


def main(run_dir, png, title="typical, schematic"):
    run_dir = Path(run_dir)
    errors = np.loadtxt(run_dir / "phase_error.txt")
    if (run_dir / "settle_behavioural.txt").exists():
        time, waves = measure.load_columns(run_dir / "settle_behavioural.txt", ["ref", "fb", "vtune", "fb_div"])
    else:
        time, waves = measure.load_columns(run_dir / "settle.txt", ["ref", "fb", "vtune"])
    # vtune carries the tank's common mode at twice the oscillator frequency, so plot its 1 ns means
    edges = np.arange(time[0], time[-1], 1e-9)
    index = np.searchsorted(time, edges)
    mean_vtune = [np.mean(waves["vtune"][start:stop]) for start, stop in zip(index[:-1], index[1:])]

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    upper.plot(errors[:, 0] * 1e9, errors[:, 1] * 1e12, ".-", markersize=3)
    upper.axhline(30, color="grey", linestyle=":")
    upper.axhline(-30, color="grey", linestyle=":")
    upper.set_ylabel("fb - ref (ps)")
    upper.set_title(f"Loop settling, {title}")
    upper.grid(alpha=0.3)
    lower.plot(edges[:-1] * 1e9 + 0.5, np.array(mean_vtune) * 1e3)
    lower.set_ylabel("vtune, 1 ns mean (mV)")
    lower.set_xlabel("time (ns)")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    main(*sys.argv[1:])
