"""Bands bench: python3 -m fabclk.bands [--corner C] [--out DIR]."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from fabclk import measure, oscillator, spice

ROOT = Path(__file__).resolve().parent.parent
TARGET_GHZ = 6.4
COVER_GHZ = (6.25, 6.55)
ENDS_V = (0.30, 0.85)
PRESET_BAND = 8
PRESET_TRIM = 16
BANDS = range(16)
DECK = ROOT / "benches" / "bands" / "oscillator_tb.sp"
KICK_V = 0.1

# window taps of the lpf divider, 7 and 16 of 24 equal segments from vdd
TAP_FRACTIONS = (7 / 24, 16 / 24)
# 3-sigma comparator offset at 0.8 V common mode, rounded up
COMPARATOR_ERROR_V = 0.010
# half the spacing of the points that give the local gain
SLOPE_STEP_V = 0.025

SETTLE_RUN = dict(stop=25e-9, window=3e-9)
SENSE_RUN = dict(stop=12e-9, window=3e-9)
BAND_RUN = dict(stop=5e-9, window=1.5e-9)
GAIN_RUN = dict(stop=10e-9, window=2e-9)
# a point is read in its last window only if the window before it gives the same frequency within this
SETTLED_MHZ = 0.5


def taps(vdd):
    return tuple(fraction * vdd for fraction in TAP_FRACTIONS)


def check_curve(points):
    points = sorted((float(v), float(f)) for v, f in points)
    if len(points) < 2:
        raise ValueError("a band needs two points or more")
    values = np.array(points)
    if not np.all(np.isfinite(values)):
        raise ValueError("non-finite point")
    if np.any(np.diff(values[:, 0]) <= 0):
        raise ValueError("two points at the same vtune")
    return values


def frequency_at(points, vtune):
    """Frequency of a band at VTUNE, linear between its (vtune, GHz) points; no extrapolation."""
    values = check_curve(points)
    if not values[0, 0] - 1e-3 <= vtune <= values[-1, 0] + 1e-3:
        raise ValueError(f"vtune {vtune:.3f} V lies outside the points")
    return float(np.interp(vtune, values[:, 0], values[:, 1]))


def band_figures(curves, low=None, high=None):
    """Coverage, span, step and least overlap of adjacent bands between vtune LOW and HIGH.

    CURVES maps each band code to its (vtune, GHz) points; a higher code is a lower band.
    Without LOW and HIGH each band spans its whole curve. The overlap of two neighbours is
    the part of the upper band's span that the lower band also reaches, so a gap between
    them is a negative overlap.
    """
    bands = sorted(curves)
    if len(bands) < 2:
        raise ValueError("need two bands or more")
    tops, bottoms = {}, {}
    for band in bands:
        values = check_curve(curves[band])
        start = values[0, 0] if low is None else low
        stop = values[-1, 0] if high is None else high
        ends = (frequency_at(values, start), frequency_at(values, stop))
        tops[band], bottoms[band] = max(ends), min(ends)
        if tops[band] - bottoms[band] <= 0:
            raise ValueError(f"band {band} has no span")
    spans = [tops[band] - bottoms[band] for band in bands]
    steps = [tops[upper] - tops[lower] for upper, lower in zip(bands, bands[1:])]
    overlaps = [100 * (tops[lower] - bottoms[upper]) / (tops[upper] - bottoms[upper])
                for upper, lower in zip(bands, bands[1:])]
    return dict(cover_low_ghz=min(bottoms.values()), cover_high_ghz=max(tops.values()),
                span_min_mhz=1000 * min(spans), step_max_mhz=1000 * max(steps),
                overlap_min_pct=min(overlaps))


def cover_margin(curves, low=COVER_GHZ[0], high=COVER_GHZ[1]):
    """Lesser margin in MHz by which the contiguous bands cover LOW to HIGH GHz; negative for a gap.

    The bands are chained from the one that reaches lowest; the chain stops at the first gap,
    so a gap inside the range counts against the upper end.
    """
    spans = sorted((min(f for _, f in check_curve(points)), max(f for _, f in check_curve(points)))
                   for points in curves.values())
    if not spans:
        raise ValueError("no bands")
    bottom, top = spans[0]
    for start, stop in spans[1:]:
        if start > top:
            break
        top = max(top, stop)
    return 1000 * min(low - bottom, top - high)


def lock_point(curves, target=TARGET_GHZ, centre=0.575):
    """Band whose curve passes TARGET nearest the vtune CENTRE, and that vtune."""
    found = []
    for band, points in curves.items():
        values = check_curve(points)
        for (v0, f0), (v1, f1) in zip(values, values[1:]):
            if min(f0, f1) <= target <= max(f0, f1) and f0 != f1:
                vtune = v0 + (target - f0) * (v1 - v0) / (f1 - f0)
                found.append((abs(vtune - centre), band, vtune))
    if not found:
        raise ValueError(f"no band reaches {target} GHz")
    _, band, vtune = min(found)
    return band, vtune


def gain_spread(low, middle, high):
    """Largest |K at a tap / K at mid-window - 1| in percent, from three gains of one sign."""
    gains = np.array([low, middle, high], dtype=float)
    if not np.all(np.isfinite(gains)) or middle == 0:
        raise ValueError("gains must be finite and the middle one non-zero")
    if np.any(np.sign(gains) != np.sign(middle)):
        raise ValueError("the gains change sign inside the window")
    return 100 * max(abs(low / middle - 1), abs(high / middle - 1))


def slope(first, second):
    """Gain in MHz/V between two oscillator points, from their averaged vtune."""
    return oscillator.gain([first, second])


class Setup:
    def __init__(self, corner, folder, header, netlist, vdd):
        self.corner = corner
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.cpu_s = 0.0
        self.time_points = 0
        self.runs = 0

    def count(self, results):
        self.cpu_s += sum(point["cpu_s"] for point in results)
        self.time_points += sum(point["steps"] for point in results)
        self.runs += 1
        return results

    def run(self, name, points, **options):
        return self.count(oscillator.run_points(self.folder / name, self.header, self.netlist, points, **options))

    def free_run(self, name, points, initial, stop, window, pilot=False):
        """free_run() at POINTS; with PILOT the first point is run once more ahead of them and dropped."""
        runs = points[:1] * pilot + list(points)
        results = self.count(free_run(self.folder / name, self, runs, initial, stop, window))
        kept = results[len(runs) - len(points):]
        for point in kept:
            if abs(point["drift_mhz"]) > SETTLED_MHZ:
                raise measure.WaveformError(f"band {point['band']} at {point['vpreset_v']:.3f} V moved "
                                            f"{point['drift_mhz']:.2f} MHz between its last two windows")
        return kept


def free_run_deck(setup, points, initial, stop, window):
    """The bench deck with its includes and a control block of one transient a (band, trim, vset) point.

    The kick of each point is centred on the tank common mode of the point before, which the
    control block carries forward as vcm0 together with tail0 and vhalf0; INITIAL gives them
    for the first point.
    """
    title, *body = DECK.read_text().splitlines()
    includes = [f".include {setup.header}", f".include {setup.netlist}",
                f".include {ROOT / 'blocks' / 'vco.sp'}", f".include {spice.STDCELLS}"]
    step = 1 / oscillator.TARGET_HZ / oscillator.STEPS_PER_CYCLE
    saved = " ".join(f"v({probe})" for probe in oscillator.PROBES)
    carried = dict(tail0="tail", vcm0="vcm", vhalf0="vhalf")
    control = [".control", "set num_threads=1", f"alterparam kick={KICK_V}"]
    control += [f"alterparam {parameter}={initial[node]:.6f}" for parameter, node in carried.items()]
    for index, (band, trim, vset) in enumerate(points):
        control += [
            f"alterparam band={band}", f"alterparam trim={trim}", f"alterparam vset={vset:.6f}", "reset",
            f"save {saved}",
            f"tran {step:.6e} {stop:.6e} {stop - 2 * window:.6e} {step:.6e}",
            "rusage trantime traniter tranpoints",
            f"wrdata point{index}.txt {saved}",
        ]
        for parameter, node in carried.items():
            control += [f"meas tran {node}_mean avg v({node}) from={stop - window:.6e} to={stop:.6e}",
                        f"alterparam {parameter}=$&{node}_mean"]
        control.append("destroy all")
    body = [line for line in body if line.strip() != ".end"]
    return "\n".join([title, *includes, *body, *control, ".endc", ".end"]) + "\n"


def read_point(path, stop, window):
    """Figures of a point over its last WINDOW, and the frequency change from the window before."""
    time, waves = measure.load_columns(path, oscillator.PROBES)
    late = time >= stop - window - 1e-15
    early = ~late
    result = oscillator.figures(time[late], {probe: values[late] for probe, values in waves.items()})
    before = oscillator.figures(time[early], {probe: values[early] for probe, values in waves.items()})
    result["drift_mhz"] = 1e3 * (result["freq_ghz"] - before["freq_ghz"])
    return result


def free_run(folder, setup, points, initial, stop, window):
    """Free-run the oscillator at each (band, trim, vset) of POINTS, the first from INITIAL.

    Each point is read over its last WINDOW as oscillator.run_points reads it, and drift_mhz
    gives its frequency change from the window before.
    """
    points = [(int(band), int(trim), float(vset)) for band, trim, vset in points]
    if not points:
        raise ValueError("no points to run")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("point*.txt"):
        old.unlink()
    log = spice.run(free_run_deck(setup, points, initial, stop, window), folder, "bands")
    costs = oscillator.usage(log, len(points))
    results = []
    for index, (band, trim, vset) in enumerate(points):
        result = dict(band=band, trim=trim, vpreset_v=vset)
        result.update(read_point(folder / f"point{index}.txt", stop, window))
        result.update(cpu_s=costs[index][0], steps=costs[index][1])
        results.append(result)
    return results


def trim_search(setup, band, vtune):
    """Successive approximation on vcm - vhalf: a bit is kept while vcm stays above vhalf.

    The first trial settles from the operating point; the later ones start from the state
    of the one before. Returns the code and the start voltages for later runs.
    """
    code = 0
    initial = None
    for bit in reversed(range(5)):
        trial = code | (1 << bit)
        run = SETTLE_RUN if initial is None else SENSE_RUN
        point, = setup.run(f"trim_bit{bit}", [(band, trial, vtune)], initial=initial, **run)
        if point["sense_mv"] > 0:
            code = trial
        initial = oscillator.settled(point)
    return code, initial


def measure_bands(setup):
    low_tap, high_tap = taps(setup.vdd)
    middle = (low_tap + high_tap) / 2
    trim, initial = trim_search(setup, PRESET_BAND, middle)

    # every code at the ends and at the taps
    voltages = (ENDS_V[0], low_tap, high_tap, ENDS_V[1])
    # the trim point's common mode is several mv off at the first band's ends, so that point is run twice
    points = setup.free_run("bands", [(band, trim, v) for band in BANDS for v in voltages], initial, pilot=True,
                            **BAND_RUN)
    drift = max(abs(point["drift_mhz"]) for point in points)
    curves = {band: [(p["vtune_v"], p["freq_ghz"]) for p in points if p["band"] == band] for band in BANDS}
    figures = band_figures(curves)
    window = band_figures(curves, low_tap + COMPARATOR_ERROR_V, high_tap - COMPARATOR_ERROR_V)
    band, vtune = lock_point(curves, centre=middle)

    # gain at the taps and mid-window, and the 6.4 ghz point
    step = SLOPE_STEP_V
    gain_points = [(band, trim, v + sign * step) for v in (low_tap, middle, high_tap) for sign in (-1, 1)]
    nearest = min((point for point in points if point["band"] == band),
                  key=lambda point: abs(point["vpreset_v"] - gain_points[0][2]))
    points = setup.free_run("gain", gain_points + [(band, trim, vtune)], oscillator.settled(nearest), **GAIN_RUN)
    gains = [slope(points[index], points[index + 1]) for index in (0, 2, 4)]
    lock = points[6]
    drift = max([drift] + [abs(point["drift_mhz"]) for point in points])

    return dict(
        cover_low_ghz=figures["cover_low_ghz"],
        cover_high_ghz=figures["cover_high_ghz"],
        overlap_min_pct=figures["overlap_min_pct"],
        overlap_window_min_pct=window["overlap_min_pct"],
        span_min_mhz=figures["span_min_mhz"],
        step_max_mhz=figures["step_max_mhz"],
        ripple_2f_mv=lock["ripple_mv"],
        vcm_ripple_2f_mv=lock["vcm_ripple_mv"],
        kvco_tap_spread_pct=gain_spread(*gains),
        kvco_low_tap_mhz_per_v=abs(gains[0]),
        kvco_mid_mhz_per_v=abs(gains[1]),
        kvco_high_tap_mhz_per_v=abs(gains[2]),
        trim_code=trim,
        band_6g4=band,
        vtune_6g4_v=lock["vtune_v"],
        freq_6g4_ghz=lock["freq_ghz"],
        swing_6g4_vpp=lock["swing_vpp"],
        tail_6g4_v=lock["tail_v"],
        window_low_v=low_tap,
        window_high_v=high_tap,
        drift_max_mhz=drift,
        cpu_s=setup.cpu_s,
        time_points=setup.time_points,
        ngspice_runs=setup.runs,
    )


def setup_from(args):
    if "SIGNOFF_DIR" in os.environ and not args.out:
        return Setup(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                     os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))
    folder = Path(args.out or ROOT / "build" / "runs" / f"bands_{args.corner}").resolve()
    header, netlist = oscillator.local_files(args.corner, folder)
    return Setup(args.corner, folder, header, netlist, spice.CORNER_CONDITIONS[args.corner][0])


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical", choices=list(spice.CORNER_LIBS))
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    setup = setup_from(args)
    try:
        report = measure_bands(setup)
    except (spice.SimulationError, measure.WaveformError, ValueError) as error:
        print(f"bands bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in report.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(spice.with_cpu_figure(main()))
