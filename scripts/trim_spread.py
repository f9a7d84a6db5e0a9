"""Untrimmed spread of the tank common-mode balance at the preset trim code.

python3 -m scripts.trim_spread [--seeds 10] [--codes]
"""
import argparse
import csv
from pathlib import Path

from scripts import vco_runs

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("typical", "slow", "fast")
PRESET_TRIM = 16
PRESET_BAND = 9
END_CODES = (0, 1, 15, 16, 17, 30, 31)
STEP_PAIRS = ((0, 1), (15, 16), (16, 17), (30, 31))
# the balance settles within 20 ns of the start-up kick
RUN = dict(band=PRESET_BAND, vtune=0.6, tstop="22n", tmeas="3n")


def spread_figures(samples):
    """Lowest, highest and spread of the samples, and the trim range they ask for (spread plus 50 %)."""
    samples = [float(value) for value in samples]
    if len(samples) < 2:
        raise ValueError("need two samples or more")
    low, high = min(samples), max(samples)
    return dict(spread_low_mv=low, spread_high_mv=high, spread_mv=high - low, range_needed_mv=1.5 * (high - low))


def step_figures(errors):
    """Trim range and largest step from the balance error at the end codes (code: mV)."""
    missing = [code for pair in STEP_PAIRS for code in pair if code not in errors]
    if missing:
        raise ValueError(f"no balance error for codes {missing}")
    steps = [abs(errors[low] - errors[high]) for low, high in STEP_PAIRS]
    return dict(range_mv=errors[0] - errors[31], step_max_mv=max(steps))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--seeds", type=int, default=10)
    parser.add_argument("--codes", action="store_true", help="also step the trim code at each corner, without mismatch")
    args = parser.parse_args(argv)
    out = ROOT / "build" / "trim"
    out.mkdir(parents=True, exist_ok=True)
    rows = []

    # mismatch samples at the preset code
    for corner in CORNERS:
        for seed in range(1, args.seeds + 1):
            figures = vco_runs.measure(corner, ROOT / "build" / "runs" / "vco_trim_spread", mismatch=True,
                                       seed=seed, trim=PRESET_TRIM, **RUN)
            rows.append(dict(run=f"{corner}_seed{seed}", corner=corner, seed=seed, trim=PRESET_TRIM, **figures))
            print(f"{corner} seed {seed}: cm_error_mv = {figures['cm_error_mv']:.2f}", flush=True)

    # code steps without mismatch
    if args.codes:
        for corner in CORNERS:
            for code in END_CODES:
                figures = vco_runs.measure(corner, ROOT / "build" / "runs" / "vco_trim_codes", trim=code, **RUN)
                rows.append(dict(run=f"{corner}_code{code}", corner=corner, seed="", trim=code, **figures))
                print(f"{corner} code {code}: cm_error_mv = {figures['cm_error_mv']:.2f}", flush=True)

    with open(out / "spread.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)

    for name, value in spread_figures(row["cm_error_mv"] for row in rows if row["seed"] != "").items():
        print(f"{name} = {value:.2f}")
    for corner in CORNERS if args.codes else ():
        errors = {row["trim"]: row["cm_error_mv"] for row in rows if row["corner"] == corner and row["seed"] == ""}
        for name, value in step_figures(errors).items():
            print(f"{corner}_{name} = {value:.2f}")


if __name__ == "__main__":
    main()
