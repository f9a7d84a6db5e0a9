"""Closed-loop settling bench: python3 -m fabclk.loop [--corner C] [--out DIR] [--behavioural B ...] [--stage model]."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from fabclk import deck, measure, spice
from fabclk.deck import Setup, bias_hints, signoff_setup

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_PERIOD = 5e-9
DIVIDE = 32
STEPS_PER_CYCLE = 50
LEAF_CELLS = deck.LEAF_CELLS
LEVELS = deck.LEVELS

# preset band from the bands bench at the corner (band nearest mid-window at 6.4 ghz, trim 16); the
# vtune guesses are the whole deck's band 9 points at typical and fast (0.444 and 0.446 v, lockstep free
# runs) moved up by one band step, and at slow the pump bench's oscillator point (0.687 v) moved up by
# the whole deck's extra load; the free runs solve the preset from here
PRESETS = {
    "typical": dict(band=8, trim=16, vtune=0.65, kvco_mhz_per_v=-208),
    "slow": dict(band=7, trim=16, vtune=0.74, kvco_mhz_per_v=-191),
    "fast": dict(band=8, trim=16, vtune=0.64, kvco_mhz_per_v=-186),
}

# behavioural stand-ins used while the loop was first closed
BEHAVIOURAL = {
    "vco": ("behavioural/vco.sp", ["vco_core", "cap_bank", "coil", "trim_sense"]),
    "dividers": ("behavioural/dividers.sp", ["div_cml2", "cml2cmos", "tspc_div2"]),
    "pfd": ("behavioural/pfd.sp", ["pfd", "refbuf"]),
    "cp": ("behavioural/cp.sp", ["cp"]),
    "lpf": ("behavioural/lpf.sp", ["lpf"]),
    "bias": ("behavioural/bias.sp", ["bias"]),
    "misc": ("behavioural/misc.sp", ["lock_sense", "comparator", "outbuf"]),
}


def simulate(setup, name, **kwargs):
    preset = PRESETS[setup.corner]
    return deck.simulate(setup, name, ["xpll.ref", "xpll.fb", "xpll.vtune"], band=preset["band"],
                         trim=preset["trim"], steps_per_cycle=STEPS_PER_CYCLE, title="pll loop settling",
                         klu=setup.klu, **kwargs)


def free_running(setup, vpreset, stop, ref_delay=1e-9):
    """Feedback edges with the hold closed and the pump off, and the reference path's delay."""
    time, waves, usage = simulate(setup, f"hold_{vpreset:.4f}", vpreset=vpreset, ref_delay=ref_delay,
                                  release=2 * stop, stop=stop)
    edges = measure.rising_edges(time, waves["fb"], setup.vdd / 2)
    settled = edges[edges > stop / 2]
    reference = measure.rising_edges(time, waves["ref"], setup.vdd / 2)
    if settled.size < 3 or reference.size < 2:
        raise measure.WaveformError(f"free-running run at {vpreset:.4f} V gave too few edges")
    ref_path = float(np.mean(np.mod(reference - ref_delay, REFERENCE_PERIOD)))
    return settled, measure.frequency(settled) * DIVIDE, ref_path


def solve_preset(setup, hold_time, tolerance_ppm=30, runs=4):
    """Free-running runs until vpreset gives 6.4 ghz within the tolerance.

    A frequency error left at release sets a tail of its own, about 0.2 ps of
    drift per 30 ppm at 300 ns in the linear model, so the tolerance is tight.
    """
    target = DIVIDE / REFERENCE_PERIOD
    preset = PRESETS[setup.corner]
    tried = []
    vpreset = preset["vtune"]
    for attempt in range(runs):
        edges, measured, ref_path = free_running(setup, vpreset, hold_time)
        tried.append((vpreset, measured))
        error_ppm = (measured / target - 1) * 1e6
        if abs(error_ppm) <= tolerance_ppm or attempt == runs - 1:
            break
        if len(tried) == 1:
            gain = preset["kvco_mhz_per_v"] * 1e6
        else:
            (v_first, f_first), (v_second, f_second) = tried[-2:]
            gain = (f_second - f_first) / (v_second - v_first)
        vpreset = float(np.clip(vpreset + (target - measured) / gain, 0.2, 1.0))
    return vpreset, edges, ref_path, error_ppm, len(tried)


def settle(setup, settle_time, step, hold_time=30e-9):
    vpreset, edges, ref_path, error_ppm, runs = solve_preset(setup, hold_time)
    report = dict(vpreset_v=vpreset, preset_error_ppm=error_ppm, preset_runs=runs,
                  reference_path_ps=ref_path * 1e12)

    # place the reference so that fb minus ref starts at the step
    release = hold_time + REFERENCE_PERIOD / 4
    ref_delay = float(np.mod(edges[-1] - step - ref_path, REFERENCE_PERIOD))
    stop = release + settle_time
    time, waves, usage = simulate(setup, "settle", vpreset=vpreset, ref_delay=ref_delay,
                                  release=release, stop=stop)
    reference = measure.rising_edges(time, waves["ref"], setup.vdd / 2)
    feedback = measure.rising_edges(time, waves["fb"], setup.vdd / 2)
    closed = reference[reference > release]
    errors = measure.phase_errors(closed, feedback, REFERENCE_PERIOD)
    worst, mean, drift = measure.settled_statistics(closed, feedback, REFERENCE_PERIOD)
    report.update(
        initial_error_ps=errors[0] * 1e12,
        phase_error_ps=worst * 1e12,
        error_mean_ps=mean * 1e12,
        drift_ps=drift * 1e12,
        lock_drift_ps=abs(drift) * 1e12,
        final_vtune_v=cycle_mean(time, waves["vtune"], closed[-1]),
        settle_cpu_s=usage["seconds"],
        settle_steps=usage["points"],
        cpu_s_per_kstep=usage["seconds"] / usage["points"] * 1e3,
        total_cpu_s=setup.cpu_seconds,
    )
    np.savetxt(setup.folder / "phase_error.txt", np.column_stack([closed, errors]),
               header="reference edge (s), feedback minus reference (s)")
    return report


def cycle_mean(time, voltage, edge):
    """Time average of VOLTAGE over the reference period that ends at EDGE.

    vtune carries the tank's common mode at twice the oscillator frequency, so its
    last sample says little about where the loop sits.
    """
    inside = (time >= edge - REFERENCE_PERIOD) & (time <= edge)
    if np.count_nonzero(inside) < 2:
        raise measure.WaveformError("too few samples in the last reference period")
    return float(np.trapezoid(voltage[inside], time[inside]) / np.ptp(time[inside]))


def local_setup(corner, folder, behavioural):
    """Header and cells for a run outside signoff, with some blocks behavioural."""
    folder = Path(folder).resolve()
    replaced = set()
    includes = []
    for name in behavioural:
        path, cells = BEHAVIOURAL[name]
        includes.append(str(ROOT / path))
        replaced.update(cells)
    cells = [cell for cell in LEAF_CELLS if cell not in replaced]
    netlist = folder / "cells.spice"
    folder.mkdir(parents=True, exist_ok=True)
    netlist.write_text("".join((ROOT / "blocks" / f"{cell}.sp").read_text() + "\n" for cell in cells))
    header = folder / "header.spice"
    header.write_text(spice.header(corner))
    levels = [level for level in LEVELS if not (level == "vco" and "vco" in behavioural)
              and not (level == "div16" and "dividers" in behavioural)]
    includes += [str(ROOT / "blocks" / f"{level}.sp") for level in levels]
    return Setup(corner, folder, header, netlist, spice.CORNER_CONDITIONS[corner][0], includes)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical", choices=list(spice.CORNER_LIBS))
    parser.add_argument("--out")
    parser.add_argument("--behavioural", nargs="*", default=[], choices=list(BEHAVIOURAL))
    parser.add_argument("--settle-ns", type=float, default=300)
    parser.add_argument("--step-ps", type=float, default=100)
    parser.add_argument("--solver", choices=["klu", "default"], default="klu")
    parser.add_argument("--stage", choices=("loop", "model"), default="loop")
    args = parser.parse_args(argv)
    if "SIGNOFF_DIR" in os.environ and not args.out:
        setup = signoff_setup()
    else:
        setup = local_setup(args.corner, args.out or ROOT / "build" / "runs" / f"{args.stage}_{args.corner}",
                            args.behavioural)
    setup.klu = args.solver == "klu"
    if args.stage == "model":
        from fabclk import characterise
        return characterise.model_stage(setup)
    try:
        if "bias" not in args.behavioural:
            setup.hints = bias_hints(setup)
        if setup.klu:
            preset = PRESETS[setup.corner]
            # the plain operating point stalls on the bandgap at some vpreset values; the bias hints
            # alone then serve, and a run whose transient operating point fails on KLU repeats without it
            try:
                setup.hints += deck.operating_point_hints(setup, preset["vtune"], preset["band"], preset["trim"])
            except spice.SimulationError as error:
                print(f"whole-deck operating point not solved, bias hints kept: {error}", file=sys.stderr)
        report = settle(setup, args.settle_ns * 1e-9, args.step_ps * 1e-12)
    except (spice.SimulationError, measure.WaveformError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in report.items():
        print(f"{name} = {value:.6g}")
    if not args.behavioural:
        from fabclk import characterise
        # settle() releases the loop a quarter period after its 30 ns hold
        return characterise.agreement_stage(setup, args.step_ps * 1e-12, 30e-9 + REFERENCE_PERIOD / 4)
    return 0


if __name__ == "__main__":
    sys.exit(main())
