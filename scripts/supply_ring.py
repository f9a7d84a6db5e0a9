"""Free run of the whole deck: supply ripple, its largest lines and the clock edges' wander.

python3 -m scripts.supply_ring [--corner C] [--out DIR] [--stop-ns 22] [--from-ns 12]
"""
import argparse
import sys
from pathlib import Path

import numpy as np

from fabclk import deck, measure, spice
from fabclk.loop import PRESETS

ROOT = Path(__file__).resolve().parent.parent
PROBES = ["vdd", "vss", "vdd_quiet", "vss_quiet", "xpll.tankp", "xpll.tankn", "xpll.clk3g2_a", "clk1g6",
          "i(vvdd)", "i(vvdd_quiet)"]


def largest_lines(time, signal, start, stop, count=6, resolution=0.5e-12):
    """The COUNT largest spectral lines of SIGNAL between START and STOP, as (Hz, peak volts)."""
    grid = np.arange(start, stop, resolution)
    samples = np.interp(grid, time, signal)
    samples = samples - samples.mean()
    window = np.hanning(samples.size)
    spectrum = np.abs(np.fft.rfft(samples * window)) * 2 / window.sum()
    frequencies = np.fft.rfftfreq(samples.size, resolution)
    lines = []
    for index in np.argsort(spectrum)[::-1]:
        if all(abs(frequencies[index] - line) > 2 / (stop - start) for line, _ in lines):
            lines.append((frequencies[index], spectrum[index]))
        if len(lines) == count:
            break
    return sorted(lines)


def straight_fit_wander(edges):
    index = np.arange(edges.size)
    fit = np.polyval(np.polyfit(index, edges, 1), index)
    return float(np.ptp(edges - fit))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical", choices=list(spice.CORNER_LIBS))
    parser.add_argument("--out")
    parser.add_argument("--stop-ns", type=float, default=22)
    parser.add_argument("--from-ns", type=float, default=12)
    parser.add_argument("--steps", type=int, default=200)
    args = parser.parse_args(argv)
    setup = deck.transistor_setup(args.corner, args.out or ROOT / "build" / "runs" / f"supply_ring_{args.corner}")
    preset = PRESETS[args.corner]
    start, stop = args.from_ns * 1e-9, args.stop_ns * 1e-9
    try:
        setup.hints = deck.bias_hints(setup)
        time, waves, cost = deck.simulate(setup, "free", PROBES, vpreset=preset["vtune"], ref_delay=1e-9,
                                          release=2 * stop, stop=stop, band=preset["band"], trim=preset["trim"],
                                          steps_per_cycle=args.steps, title="pll free run")
        inside = time >= start
        level = setup.vdd / 2
        figures = {}
        for domain, (high, low) in {"switching": ("vdd", "vss"), "quiet": ("vdd_quiet", "vss_quiet")}.items():
            supply = waves[high] - waves[low]
            figures[f"{domain}_ripple_mv"] = float(np.ptp(supply[inside])) * 1e3
            for number, (frequency, amplitude) in enumerate(largest_lines(time, supply, start, stop)):
                figures[f"{domain}_line{number}_ghz"] = frequency / 1e9
                figures[f"{domain}_line{number}_mv"] = amplitude * 1e3
        edges = {
            "tank": measure.rising_edges(time, waves["tankp"] - waves["tankn"], 0.0),
            "clk3g2_a": measure.rising_edges(time, waves["clk3g2_a"], level),
            "clk1g6": measure.rising_edges(time, waves["clk1g6"], level),
        }
        for name, found in edges.items():
            found = found[found >= start]
            if found.size < 8:
                raise measure.WaveformError(f"{name}: {found.size} edges after {args.from_ns} ns")
            figures[f"{name}_wander_ps"] = straight_fit_wander(found) * 1e12
            figures[f"{name}_period_pp_ps"] = float(np.ptp(np.diff(found))) * 1e12
        for name in ("vvdd", "vvdd_quiet"):
            figures[f"power_{name[1:]}_mw"] = -float(np.mean(waves[f"i_{name}"][inside])) * setup.vdd * 1e3
        figures.update(steps=cost["points"], cpu_s=cost["seconds"])
    except (spice.SimulationError, measure.WaveformError) as error:
        print(f"supply ring run failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
