"""Lockstep bench: python3 -m fabclk.lockstep [--corner C] [--out DIR] [--mode trimmed|fallback]."""
import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

from fabclk import characterise, deck, measure, spice
from fabclk.loop import PRESETS
from fabclk.loop import STEPS_PER_CYCLE as STEPS_PER_CYCLE_OF_PRESETS

ROOT = Path(__file__).resolve().parent.parent
PERIOD = deck.REFERENCE_PERIOD
TARGET = deck.DIVIDE / PERIOD
OUTPUT_PERIOD = PERIOD / 8

# run plan
# the oscillator still rises by about 12 ppm/ns at 30 ns at slow, for a cause not traced, and a shorter
# hold steepens the ramp through the first closed-loop cycles
HOLD = 30e-9
CYCLES = 10
MEASURED_CYCLES = 5
OFFSET_STEPS = 50
JITTER_STEPS = 64
OFFSET_CYCLES = 3
PILOT_CYCLES = 3
OFFSET = 20e-12
OFFSET_RUNS = 4
COARSE_RUNS = 3
COARSE_TOLERANCE_PPM = 100
MODES = ("trimmed", "fallback")

# static phase guesses from the clean-clone ci runs, and each corner's whole-deck point near 6.4 ghz at 50
# steps a cycle (vtune, kvco_mhz_per_v), else the loop's preset; the points are the last coarse run of the
# clean-clone ci run at 48bd03a and the gain of its first two, written as that run's deck took them, so that
# the first run repeats it; typical's guess is that run's static phase, 27.3 ps
START = {
    "typical": dict(phase_ps=27, vtune=0.465956, kvco_mhz_per_v=-167.75462534799647),
    "slow": dict(phase_ps=-10, vtune=0.482030, kvco_mhz_per_v=-166.0181661159501),
    "fast": dict(phase_ps=35, vtune=0.312479, kvco_mhz_per_v=-154.34314245716118),
}

# nominal filter capacitances, to weigh the charge that a pump pulse leaves on each node; vtune
# carries the 3.75 pf rf bypass of vco_core, which is also the third pole's capacitor
FILTER_CHARGE_WEIGHTS = {"zero": 84e-12, "vctrl": 1e-12, "vtune": 3.75e-12}

# the clock path's inner nets are saved for tracing edge deviations back to the tank or the dividers
PROBES = ["xpll.ref", "xpll.fb", "xpll.tankp", "xpll.tankn", "clk1g6", "xpll.vctrl", "xpll.vtune",
          "xpll.xlpf.zero", "clk_logic", "phase_ok", "vdd", "vss", "vdd_quiet", "vss_quiet", "i(vvdd)", "i(vvdd_quiet)",
          "xpll.clk3g2_a", "xpll.fb_div", "xpll.vcm", "xpll.clk_logic_a"]
FREE_PROBES = ["xpll.ref", "xpll.fb", "xpll.tankp", "xpll.tankn"]


class Run:
    """Edges and waves of one whole-deck run."""

    def __init__(self, setup, time, waves):
        self.time = time
        self.waves = waves
        level = setup.vdd / 2
        self.reference = measure.rising_edges(time, waves["ref"], level)
        self.feedback = measure.rising_edges(time, waves["fb"], level)
        self.tank = measure.rising_edges(time, waves["tankp"] - waves["tankn"], 0.0)
        if "clk1g6" in waves:
            self.output = measure.rising_edges(time, waves["clk1g6"], level)

    def tank_frequency(self, start, stop):
        edges = self.tank[(self.tank >= start) & (self.tank <= stop)]
        return measure.frequency(edges)

    def filter_charge(self, at):
        """Charge on the filter at AT, averaged over one clk1g6 period and taken from the quiet ground.

        The quiet ground bounces by tens of millivolts at harmonics of 1.6 GHz, which the
        average removes.
        """
        charge = sum(weight * (self.waves[node] - self.waves["vss_quiet"])
                     for node, weight in FILTER_CHARGE_WEIGHTS.items())
        return float(measure.cycle_means(self.time, charge, [at - OUTPUT_PERIOD / 2, at + OUTPUT_PERIOD / 2])[0])


def free_run(setup, name, vpreset, steps, ref_delay=1e-9):
    """A run with the hold closed and the pump off, a little over one reference period past HOLD.

    Its first feedback edge after HOLD is the first closed-loop edge of a run released
    half a period before it, since both runs are the same circuit until the release.
    """
    stop = HOLD + PERIOD + 0.2e-9
    time, waves, _ = deck.simulate(setup, name, FREE_PROBES, vpreset=vpreset, ref_delay=ref_delay,
                                   release=2 * stop, stop=stop, band=setup.band, trim=setup.trim,
                                   steps_per_cycle=steps, title="pll lockstep free run")
    run = Run(setup, time, waves)
    # two reference periods, one period of the logic clock's ripple
    frequency = run.tank_frequency(HOLD - 2 * PERIOD, HOLD)
    after = run.feedback[run.feedback > HOLD]
    if after.size == 0 or run.reference.size == 0:
        raise measure.WaveformError(f"{name}: no feedback or reference edge after the hold")
    feedback = float(after[0])
    nearest = run.reference[np.argmin(np.abs(run.reference - feedback))]
    placed = float(np.mod(feedback - nearest + PERIOD / 2, PERIOD) - PERIOD / 2)
    return dict(vpreset=vpreset, frequency=frequency, error_ppm=(frequency / TARGET - 1) * 1e6,
                feedback=feedback, release=feedback - PERIOD / 2,
                reference_path=float(np.mod(nearest - ref_delay, PERIOD)), ref_delay=ref_delay, placed=placed)


def warping(steps):
    """Relative frequency error of trap integration at STEPS a cycle of a resonator."""
    half_step = np.pi / steps
    return np.arctan(half_step) / half_step - 1


def first_guess(corner, steps, vpreset=None, from_steps=STEPS_PER_CYCLE_OF_PRESETS, gain=None):
    """A vpreset solved at FROM_STEPS (the loop's preset by default), moved for the frequency warping at STEPS."""
    preset = PRESETS[corner]
    if vpreset is None:
        vpreset = preset["vtune"]
    if gain is None:
        gain = preset["kvco_mhz_per_v"] * 1e6
    shift = (warping(steps) - warping(from_steps)) * TARGET
    return vpreset - shift / gain


def start_point(corner, steps=OFFSET_STEPS):
    """First vpreset and oscillator gain (Hz/V) of the coarse free runs at STEPS a cycle."""
    if "vtune" in START.get(corner, {}):
        gain = START[corner]["kvco_mhz_per_v"] * 1e6
        return first_guess(corner, steps, START[corner]["vtune"], 50, gain), gain
    return first_guess(corner, steps), PRESETS[corner]["kvco_mhz_per_v"] * 1e6


def coarse_preset(setup):
    """Free runs until the oscillator is within COARSE_TOLERANCE_PPM of 6.4 GHz.

    The offset runs read the static phase from the mean of their first two phase errors,
    and a feedback edge that drifts by tens of picoseconds a cycle puts that mean well
    after the phase at which the run was released.
    """
    vpreset, gain = start_point(setup.corner)
    runs = []
    for attempt in range(COARSE_RUNS):
        runs.append(free_run(setup, f"free_coarse_{attempt}", vpreset, OFFSET_STEPS))
        if abs(runs[-1]["error_ppm"]) <= COARSE_TOLERANCE_PPM:
            break
        gain = tuning_gain(runs, setup.corner, gain)
        vpreset = float(np.clip(vpreset + (TARGET - runs[-1]["frequency"]) / gain, 0.2, 1.0))
    if abs(runs[-1]["error_ppm"]) > COARSE_TOLERANCE_PPM:
        raise measure.WaveformError(f"{len(runs)} coarse free runs end {runs[-1]['error_ppm']:+.0f} ppm from 6.4 GHz")
    return runs[-1], runs, tuning_gain(runs, setup.corner, gain)


def reference_delay(free, phase):
    """Source delay that puts the first closed-loop reference edge PHASE before the feedback edge."""
    return float(np.mod(free["feedback"] - phase - free["reference_path"], PERIOD))


def closed_run(setup, name, vpreset, ref_delay, release, cycles, probes, steps=JITTER_STEPS):
    stop = release + cycles * PERIOD
    time, waves, cost = deck.simulate(setup, name, probes, vpreset=vpreset, ref_delay=ref_delay, release=release,
                                      stop=stop, band=setup.band, trim=setup.trim, steps_per_cycle=steps,
                                      title="pll lockstep")
    run = Run(setup, time, waves)
    run.closed = run.reference[run.reference > release]
    if run.closed.size < cycles:
        raise measure.WaveformError(f"{name}: {run.closed.size} reference edges after release")
    run.errors = measure.phase_errors(run.closed, run.feedback, PERIOD)
    run.cost = cost
    return run


OFFSET_PROBES = ["xpll.ref", "xpll.fb", "xpll.tankp", "xpll.tankn", "xpll.vctrl", "xpll.vtune",
                 "xpll.xlpf.zero", "vss_quiet"]


def offset_run(setup, free, phase, name):
    run = closed_run(setup, name, free["vpreset"], reference_delay(free, phase), free["release"],
                     OFFSET_CYCLES, OFFSET_PROBES, OFFSET_STEPS)
    # net charge over the first two closed-loop cycles, so that one comparator strobe is inside
    start, stop = run.closed[0] - PERIOD / 4, run.closed[2] - PERIOD / 4
    run.charge = run.filter_charge(stop) - run.filter_charge(start)
    run.mean_error = float(np.mean(run.errors[:2]))
    run.requested = phase
    run.slope = start_slope(run)
    return run


def next_offset(runs):
    """Requested phase of the next offset run when RUNS do not bracket zero charge.

    The line through the two runs nearest zero charge gives the zero, and the run is
    placed half an OFFSET beyond it. A line that does not fall with phase, as the
    pump's sign requires, gives no zero, so the run then steps two OFFSETs past the last.
    """
    if not all(np.isfinite([run.requested, run.charge]).all() for run in runs):
        raise measure.WaveformError("non-finite phase or charge in an offset run")
    nearest = sorted(runs, key=lambda run: abs(run.charge))[:2]
    first, second = nearest
    beyond = -1 if first.charge < 0 else 1
    slope = (second.charge - first.charge) / (second.requested - first.requested)
    if slope < 0:
        zero = first.requested - first.charge / slope
        outermost = min(run.requested for run in runs) if beyond < 0 else max(run.requested for run in runs)
        return float(np.clip(zero + beyond * OFFSET / 2, outermost - 4 * OFFSET, outermost + 4 * OFFSET))
    outermost = min(run.requested for run in runs) if beyond < 0 else max(run.requested for run in runs)
    return outermost + beyond * 2 * OFFSET


def bracket(runs):
    """The two runs, late then early, adjacent in phase with net charge of opposite sign, or None."""
    if not all(np.isfinite([run.mean_error, run.charge]).all() for run in runs):
        raise measure.WaveformError("non-finite phase error or charge in an offset run")
    ordered = sorted(runs, key=lambda run: run.mean_error)
    pairs = [(later, earlier) for earlier, later in zip(ordered[:-1], ordered[1:])
             if np.sign(earlier.charge) != np.sign(later.charge)]
    if not pairs:
        return None
    return min(pairs, key=lambda pair: pair[0].mean_error - pair[1].mean_error)


def at_static_phase(late, early, phase):
    """Requested phase and start slope of a run whose first phase error is PHASE, on the lines through two offset runs.

    The requested phase is read against the first phase error, where the reference path's
    pull acts, and the slope against the mean of the first two, where the pump's charge acts.
    """
    values = np.array([late.errors[0], early.errors[0], late.requested, early.requested,
                       late.mean_error, early.mean_error, late.slope, early.slope, phase], dtype=float)
    if not np.all(np.isfinite(values)):
        raise measure.WaveformError("non-finite figure in an offset run")
    if late.errors[0] == early.errors[0] or late.mean_error == early.mean_error:
        raise measure.WaveformError("the two offset runs started at the same phase")
    requested = late.requested + (phase - late.errors[0]) * (early.requested - late.requested) / (early.errors[0] - late.errors[0])
    mean = phase + (late.mean_error - late.errors[0] + early.mean_error - early.errors[0]) / 2
    slope = late.slope + (mean - late.mean_error) * (early.slope - late.slope) / (early.mean_error - late.mean_error)
    return float(requested), float(slope)


def feedback_shift(feedback, ppm):
    """Move of a feedback edge at FEEDBACK seconds from the start when the oscillator runs PPM faster from the start."""
    if not np.isfinite(feedback) or not np.isfinite(ppm) or feedback <= 0:
        raise measure.WaveformError("a feedback edge must lie after the start of the run")
    return -feedback * ppm * 1e-6 / (1 + ppm * 1e-6)


def offset_runs(setup, free, phase):
    """Runs released late and early about PHASE, then placed by the charge line until
    two of them bracket zero net charge; the zero-charge phase, the sign checks, and the
    bracketing pair."""
    runs = [offset_run(setup, free, phase + OFFSET, "offset_late"),
            offset_run(setup, free, phase - OFFSET, "offset_early")]
    while bracket(runs) is None and len(runs) < OFFSET_RUNS:
        runs.append(offset_run(setup, free, next_offset(runs), f"offset_{len(runs)}"))
    table = setup.folder / "offset_runs.txt"
    np.savetxt(table, [[run.requested, run.mean_error, run.charge, run.errors[0], run.slope] for run in runs],
               header="requested phase (s), mean phase error of the first two cycles (s), net charge (C), "
                      "first phase error (s), start slope (ppm)")
    pair = bracket(runs)
    if pair is None:
        found = ", ".join(f"{run.mean_error * 1e12:.1f} ps: {run.charge * 1e15:+.2f} fC" for run in runs)
        raise measure.WaveformError(f"{len(runs)} offset runs do not bracket zero net charge ({found})")
    late, early = pair
    zero = measure.zero_charge_phase(late.mean_error, late.charge, early.mean_error, early.charge)
    # how far each first edge landed from where the coarse free run's path put it
    late_landing = late.requested - late.errors[0]
    early_landing = early.requested - early.errors[0]
    path_slope = float(np.clip((late_landing - early_landing) / (late.errors[0] - early.errors[0]), -0.5, 0.5))
    failures = measure.correction_failures(late.errors, late.charge, early.errors, early.charge)
    for run in runs:
        failures += measure.count_failures(run.closed, run.feedback, run.tank, PERIOD, deck.DIVIDE)
    return zero, path_slope, failures, runs, pair


def start_slope(run):
    return (run.tank_frequency(run.closed[0], run.closed[2]) / TARGET - 1) * 1e6


def tuning_gain(runs, corner, fallback=None):
    """Oscillator gain in Hz/V from the free runs at two vpreset settings, else FALLBACK or the loop's preset."""
    settings = {run["vpreset"]: run["frequency"] for run in runs}
    if len(settings) < 2:
        return fallback if fallback is not None else PRESETS[corner]["kvco_mhz_per_v"] * 1e6
    (low, f_low), (high, f_high) = sorted(settings.items())[:2]
    return (f_high - f_low) / (high - low)


def slope_per_phase(late, early):
    """Change of the start slope (ppm) for each second of the mean of the first two phase errors."""
    return (early.slope - late.slope) / (early.mean_error - late.mean_error)


def final_run(setup, coarse, static_phase, path_slope, pair, gain):
    """The lockstep run, placed and tuned by a short pilot run at the jitter step.

    The offset runs repeat the coarse free run up to the release, so their lines give the
    requested phase and the start slope of a run released at the static phase. The pilot
    starts there, with the preset moved for that slope and for the warping between the two
    steps, and the reference moved with the feedback edge, which shifts by the frequency
    change times its time from the start. The final run then takes out what the pilot missed.
    The reference path's delay moves by up to a picosecond between runs whose edges differ
    by a picosecond (fast, 50 steps), so the placement is taken from a run of its own.
    """
    requested, slope = at_static_phase(*pair, static_phase)
    report = dict(release_move_ppm=slope - coarse["error_ppm"])
    warp_ppm = (warping(JITTER_STEPS) - warping(OFFSET_STEPS)) * 1e6
    vpreset = float(np.clip(coarse["vpreset"] - (slope + warp_ppm) * 1e-6 * TARGET / gain, 0.2, 1.0))
    ref_delay = float(np.mod(reference_delay(coarse, requested) + feedback_shift(coarse["feedback"], -slope), PERIOD))
    pilot = closed_run(setup, "pilot", vpreset, ref_delay, coarse["release"], PILOT_CYCLES, OFFSET_PROBES)

    miss = pilot.errors[0] - static_phase
    slope = start_slope(pilot) - slope_per_phase(*pair) * miss
    vpreset = float(np.clip(vpreset - slope * 1e-6 * TARGET / gain, 0.2, 1.0))
    ref_delay = float(np.mod(ref_delay + miss * (1 + path_slope) + feedback_shift(coarse["feedback"], -slope), PERIOD))
    report.update(pilot_phase_ps=miss * 1e12, pilot_slope_ppm=start_slope(pilot), vpreset_v=vpreset,
                  tuning_gain_mhz_per_v=gain * 1e-6)
    return closed_run(setup, "lockstep", vpreset, ref_delay, coarse["release"], CYCLES, PROBES), report


def lockstep(setup, phase_guess):
    report = {}
    coarse, coarse_runs, gain = coarse_preset(setup)
    static_phase, path_slope, sign_failures, offsets, pair = offset_runs(setup, coarse, phase_guess)
    report.update(static_phase_ps=static_phase * 1e12, coarse_error_ppm=coarse["error_ppm"],
                  coarse_runs=len(coarse_runs), reference_path_slope=path_slope, offset_runs=len(offsets))

    run, found = final_run(setup, coarse, static_phase, path_slope, pair, gain)
    report.update(found)
    start_phase = run.errors[0] - static_phase
    slope = start_slope(run)

    start = run.time[-1] - MEASURED_CYCLES * PERIOD
    output = run.output[run.output >= start]
    quiet = run.waves["vdd_quiet"] - run.waves["vss_quiet"]
    inside = run.time >= start
    quiet_means = measure.cycle_means(run.time, quiet, output)
    power = -np.mean((run.waves["i_vvdd"] + run.waves["i_vvdd_quiet"])[inside]) * setup.vdd

    counts = measure.count_failures(run.closed, run.feedback, run.tank, PERIOD, deck.DIVIDE)
    counts += measure.count_failures(run.closed, run.feedback, run.output, PERIOD, deck.DIVIDE // 4)
    late_errors = np.abs(run.errors[2:] - static_phase)
    lost = int(np.count_nonzero(late_errors > 30e-12))
    phase_ok = np.interp(run.closed[2:], run.time, run.waves["phase_ok"])
    lost += int(np.count_nonzero(phase_ok < setup.vdd / 2))

    report.update(
        dj_pp_ps=measure.peak_to_peak_jitter(output) * 1e12,
        power_mw=power * 1e3,
        lock_failures=sign_failures + counts + lost,
        start_phase_error_ps=abs(start_phase) * 1e12,
        start_slope_error_ppm=abs(slope),
        start_phase_ps=start_phase * 1e12,
        start_slope_ppm=slope,
        quiet_ripple_mv=float(np.ptp(quiet_means)) * 1e3,
        quiet_ripple_raw_mv=float(np.ptp(quiet[inside])) * 1e3,
        phase_error_first_ps=run.errors[0] * 1e12,
        phase_error_last_ps=run.errors[-1] * 1e12,
        steps_per_cycle=JITTER_STEPS,
        lockstep_steps=run.cost["points"],
        lockstep_cpu_s=run.cost["seconds"],
        total_steps=setup.steps,
        total_cpu_s=setup.cpu_seconds,
        total_analysis_cpu_s=setup.analysis_seconds,
    )
    np.savetxt(setup.folder / "phase_error.txt", np.column_stack([run.closed, run.errors]),
               header="reference edge (s), feedback minus reference (s)")
    return report


def trim_mode(setup, mode):
    """Band and trim code of a run in MODE, and the trimmed code from the oscillator's own trim balance.

    The balance runs in the fallback mode as well, so that both modes say whether their codes agree.
    """
    preset = PRESETS[setup.corner]
    usage = characterise.Usage()
    _, trimmed = characterise.trim_balance(setup, preset["band"], usage)
    setup.band = preset["band"]
    setup.trim = trimmed if mode == "trimmed" else preset["trim"]
    return dict(trim_code=setup.trim, trimmed_code=trimmed, preset_trim_code=preset["trim"],
                fallback_mode=int(mode == "fallback"), serves_both_modes=int(trimmed == preset["trim"]),
                trim_balance_cpu_s=usage.seconds)


def mode_note(corner, mode, codes):
    if codes["serves_both_modes"]:
        return (f"note: the trim balance at {corner} gives the preset code {codes['preset_trim_code']}, "
                f"so this run serves both the trimmed and the fallback mode")
    if mode == "trimmed":
        return (f"note: trimmed mode, trim code {codes['trim_code']} from the oscillator's trim balance "
                f"(preset code {codes['preset_trim_code']})")
    return (f"note: fallback mode, trim held at the preset code {codes['preset_trim_code']} "
            f"(the trim balance gives {codes['trimmed_code']})")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical", choices=list(spice.CORNER_LIBS))
    parser.add_argument("--out")
    parser.add_argument("--mode", default="trimmed", choices=MODES)
    # first guess of the static phase, refined by the offset runs
    parser.add_argument("--phase-guess-ps", type=float)
    args = parser.parse_args(argv)
    if "SIGNOFF_DIR" in os.environ and not args.out:
        setup = deck.signoff_setup()
    else:
        setup = deck.transistor_setup(args.corner, args.out or ROOT / "build" / "runs" / f"lockstep_{args.corner}")
    try:
        codes = trim_mode(setup, args.mode)
        setup.hints = deck.bias_hints(setup)
        setup.start_state = True
        guess = args.phase_guess_ps
        if guess is None:
            guess = START.get(setup.corner, {}).get("phase_ps", -5)
        report = {**codes, **lockstep(setup, guess * 1e-12)}
    except (spice.SimulationError, measure.WaveformError) as error:
        print(f"lockstep bench failed: {error}", file=sys.stderr)
        return 1
    report["bench_cpu_s"] = spice.cpu_seconds()
    print(mode_note(setup.corner, args.mode, codes))
    for name, value in report.items():
        print(f"{name} = {value:.6g}")
    record = dict(corner=setup.corner, mode=args.mode, figures={name: float(value) for name, value in report.items()})
    (setup.folder / f"lockstep_{args.mode}.json").write_text(json.dumps(record, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
