"""Closed-loop settling bench: python3 -m fabclk.loop [--corner C] [--out DIR] [--oscillator transistor] [--stage model]."""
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
TARGET = DIVIDE / REFERENCE_PERIOD
STEPS_PER_CYCLE = 50

# oscillator fit: two copies 40 mV either side of the centre, read over the second half of 24 ns
FIT_SPAN = 0.04
FIT_STOP = 24e-9
FIT_ROUNDS = 2
# 6.4 ghz points of the oscillator with its dividers at the preset codes, the centres of this bench's
# second fit round in the clean-clone ci run at 48bd03a; a centre within the span saves the second pair
FIT_CENTRE = {"typical": 0.471003, "slow": 0.505816, "fast": 0.304712}

# behavioural settling run, by count of reference cycles
HOLD_CYCLES = 3
FREE_CYCLES = 4
SETTLE_CYCLES = 160
# a 25 ps limit holds the fb period within 0.7 ps, where 100 ps let it scatter by 2.7 ps
BEHAVIOURAL_STEP = 25e-12
LEAF_CELLS = deck.LEAF_CELLS
LEVELS = deck.LEVELS

# preset band from the extracted core and bank (band nearest mid-window at 6.4 ghz, trim 16, core
# bench at the corner, scripts/extraction_effect.py); the vtune guesses are read off those curves and
# the gains are the core bench's at the taps; the free runs solve the preset from here
PRESETS = {
    "typical": dict(band=8, trim=16, vtune=0.57, kvco_mhz_per_v=-160),
    "slow": dict(band=7, trim=16, vtune=0.60, kvco_mhz_per_v=-152),
    "fast": dict(band=9, trim=16, vtune=0.62, kvco_mhz_per_v=-164),
}

# behavioural stand-ins used while the loop was first closed
BEHAVIOURAL = {
    "vco": ("behavioural/vco.sp", ["vco_core", "tail_filter", "cap_bank", "coil", "trim_sense"]),
    "dividers": ("behavioural/dividers.sp", ["div_cml2", "cml2cmos", "tspc_div2"]),
    "pfd": ("behavioural/pfd.sp", ["pfd", "refbuf"]),
    "cp": ("behavioural/cp.sp", ["cp"]),
    "lpf": ("behavioural/lpf.sp", ["lpf"]),
    "bias": ("behavioural/bias.sp", ["bias"]),
    "misc": ("behavioural/misc.sp", ["lock_sense", "comparator", "outbuf"]),
}


def oscillator_copy(index, vdd, band, trim, vtune):
    """One oscillator with its dividers, loads, bias and supply leads as at the pll level, vtune through 1 kohm."""
    pins = {net: f"{net}{index}" for net in ("vdd", "vdd_quiet", "vdd_loads", "vss", "vss_quiet", "vss_loads")}
    lines = [f"* oscillator {index}"]
    for net in ("vdd", "vdd_quiet", "vdd_loads"):
        lines += [f"v{pins[net]} {pins[net]}_pin 0 {vdd}",
                  f"r{pins[net]} {pins[net]}_pin {pins[net]}_lead {deck.LEAD_OHMS}",
                  f"l{pins[net]} {pins[net]}_lead {pins[net]} {deck.LEAD_HENRIES:g}"]
    for net in ("vss", "vss_quiet", "vss_loads"):
        lines += [f"r{pins[net]} 0 {pins[net]}_lead {deck.LEAD_OHMS}",
                  f"l{pins[net]} {pins[net]}_lead {pins[net]} {deck.LEAD_HENRIES:g}"]
    quiet, ground = pins["vdd_quiet"], pins["vss_quiet"]
    switching, switching_ground = pins["vdd"], pins["vss"]
    loads, loads_ground = pins["vdd_loads"], pins["vss_loads"]
    codes = [("band", 4, band), ("trim", 5, trim)]
    for code, width, value in codes:
        for bit in reversed(range(width)):
            level = vdd if (value >> bit) & 1 else 0
            lines += [f"v{code}{bit}_{index} {code}{bit}_src{index} 0 {level}",
                      f"r{code}{bit}_{index} {code}{bit}_src{index} {code}{bit}_{index} 100",
                      f"xb{code}{bit}_{index} {code}{bit}_a{index} {code}{bit}_{index} {quiet} {ground} sg13g2_buf_1"]
    lines += [
        f"ven{index} en_src{index} 0 {vdd}", f"ren{index} en_src{index} en{index} 100",
        f"xben{index} en_a{index} en{index} {quiet} {ground} sg13g2_buf_1",
        f"vsettle{index} settle_src{index} 0 0", f"rsettle{index} settle_src{index} settle{index} 100",
        f"xbsettle{index} settle_a{index} settle{index} {quiet} {ground} sg13g2_buf_1",
        f"vtune{index} vtune_src{index} 0 {vtune:.6f}", f"rtune{index} vtune_src{index} vtune{index} 1k",
        f"xbias{index} {quiet} {ground} en_a{index} ib_vco{index} ib_cp{index} ib_cml{index} ib_cmp{index} bias",
        f"xcp{index} ib_cp{index} ib_cp{index} {switching} {switching} sg13_lv_pmos w=48u l=1u ng=8",
        *[f"xcmp{index}_{k} ib_cmp{index} ib_cmp{index} {switching_ground} {switching_ground} "
          f"sg13_lv_nmos w=2u l=2u" for k in range(3)],
        f"xvco{index} {quiet} {ground} vtune{index} ib_vco{index} "
        + " ".join(f"trim{bit}_a{index}" for bit in reversed(range(5))) + " "
        + " ".join(f"band{bit}_a{index}" for bit in reversed(range(4)))
        + f" en_a{index} tankp{index} tankn{index} tail{index} vcm{index} vhalf{index} settle_a{index} vco",
        f"xcml{index} {quiet} {ground} tankp{index} tankn{index} half_p{index} half_n{index} ib_cml{index} div_cml2",
        f"xc2c{index} {quiet} {ground} half_p{index} half_n{index} clk3g2_a{index} cml2cmos",
        f"xout{index} {quiet} {ground} clk3g2_a{index} clk3g2_{index} clk1g6_{index} outbuf",
        f"xdiv{index} {switching} {switching_ground} clk3g2_a{index} fb_div{index} fbb{index} div16",
        f"xfbbuf{index} fb{index} fb_div{index} {switching} {switching_ground} sg13g2_buf_4",
        f"xtap{index} {switching} {switching_ground} fb{index} tap{index} tapb{index} tspc_div2",
        f"xwfb{index} fb{index} {switching_ground} cparasitic c=20f",
        f"xwclk{index} clk3g2_a{index} {ground} cparasitic c=15f",
        f"xwtune{index} vtune{index} {ground} cparasitic c=30f",
        f"xfabric3_{index} fabric3_{index} clk3g2_{index} {loads} {loads_ground} sg13g2_buf_8",
        f"xfabric1_{index} fabric1_{index} clk1g6_{index} {loads} {loads_ground} sg13g2_buf_8",
        f"xwire3_{index} clk3g2_{index} {loads_ground} cparasitic c=50f",
        f"xwire1_{index} clk1g6_{index} {loads_ground} cparasitic c=50f",
        f"xdquiet1_{index} {quiet} {ground} decoupling", f"xdquiet2_{index} {quiet} {ground} decoupling",
        f"xdswitch1_{index} {switching} {switching_ground} decoupling",
        f"xdswitch2_{index} {switching} {switching_ground} decoupling",
        f".ic v(tankp{index})=0.55 v(tankn{index})=0.45",
        "",
    ]
    return lines


def fit_line(vtunes, frequencies, target=TARGET):
    """Gain (Hz/V), frequency at the mean vtune (Hz) and the vtune of TARGET, from a straight line."""
    vtunes, frequencies = measure.tuning_points(vtunes, frequencies, 2)
    if np.ptp(vtunes) < 5e-3:
        raise measure.WaveformError("the vtune values lie within 5 mV of each other")
    gain, intercept = np.polyfit(vtunes, frequencies, 1)
    if abs(gain) < 1e6:
        raise measure.WaveformError(f"the oscillator tunes by {gain / 1e6:.3g} MHz/V")
    centre = float(np.mean(vtunes))
    return float(gain), float(intercept + gain * centre), float((target - intercept) / gain)


def oscillator_runs(setup, vtunes, name):
    """Frequency, mean vtune and the last divider stage's edges of the transistor oscillator at each of VTUNES."""
    preset = PRESETS[setup.corner]
    lines = [f"oscillator and dividers at {len(vtunes)} vtune values", f".include {setup.header_path}",
             f".include {setup.netlist_path}", *[f".include {path}" for path in setup.includes if Path(path).stem in ("vco", "div16")],
             f".include {spice.STDCELLS}", ""]
    probes = []
    for index, vtune in enumerate(vtunes):
        lines += oscillator_copy(index, setup.vdd, preset["band"], preset["trim"], vtune)
        lines += [f".nodeset {hint.replace('xpll.xbias', f'xbias{index}')}" for hint in setup.hints
                  if hint.startswith("v(xpll.xbias.")]
        probes += [f"v(tankp{index},tankn{index})", f"v(vtune{index})", f"v(fbb{index})", f"v(fb_div{index})"]
    lines += [".options klu", ".control", "set num_threads=1",
              f"tran 1p {FIT_STOP:.6e} 0 {1 / TARGET / STEPS_PER_CYCLE:.6e}",
              "wrdata oscillator.txt " + " ".join(probes), "rusage all", ".endc", ".end"]
    path = setup.folder / "oscillator.txt"
    path.unlink(missing_ok=True)
    log = spice.run("\n".join(lines) + "\n", setup.folder, name)
    cost = deck.usage(log, name)
    setup.cpu_seconds += cost["seconds"]
    setup.steps += int(cost["points"])
    path.replace(setup.folder / f"{name}.txt")
    names = [f"{kind}{index}" for index in range(len(vtunes)) for kind in ("tank", "vtune", "outb", "fb_div")]
    time, waves = measure.load_columns(setup.folder / f"{name}.txt", names)
    window = time >= FIT_STOP / 2
    points = []
    for index in range(len(vtunes)):
        edges = measure.rising_edges(time[window], waves[f"tank{index}"][window], 0.0)
        if edges.size < 20:
            raise measure.WaveformError(f"oscillator {index} gave {edges.size} cycles in the second half of the run")
        inside = (time >= edges[0]) & (time <= edges[-1])
        mean_vtune = float(np.trapezoid(waves[f"vtune{index}"][inside], time[inside]) / (edges[-1] - edges[0]))
        outb = measure.transition_time(time, waves[f"outb{index}"], 0.0, setup.vdd)
        fb_div = measure.transition_time(time, waves[f"fb_div{index}"], 0.0, setup.vdd)
        points.append(dict(frequency=measure.frequency(edges), vtune=mean_vtune, outb=outb, fb_div=fb_div))
    return points, cost


def oscillator_fit(setup):
    """f(vtune) and the divider's edges of the transistor oscillator with its dividers, about FIT_CENTRE.

    When the vtune of 6.4 GHz lies further from the centre than the span, the pair is run
    once more about it.
    """
    centre = FIT_CENTRE[setup.corner]
    seconds = 0.0
    for attempt in range(FIT_ROUNDS):
        vtunes = [centre - FIT_SPAN, centre + FIT_SPAN]
        points, cost = oscillator_runs(setup, vtunes, f"oscillator_fit{attempt}")
        seconds += cost["seconds"]
        gain, middle, vlock = fit_line([point["vtune"] for point in points], [point["frequency"] for point in points])
        if abs(vlock - centre) <= FIT_SPAN:
            break
        centre = float(np.clip(vlock, 0.3, 0.9))
    outb = np.mean([point["outb"] for point in points])
    fb_div = np.mean([point["fb_div"] for point in points], axis=0)
    return dict(gain=gain, vtune=float(np.mean([point["vtune"] for point in points])), frequency=middle,
                vlock=vlock, edge=float(outb), fb_div_rise=float(fb_div[0]), fb_div_fall=float(fb_div[1]),
                rounds=attempt + 1, cpu=seconds)


def behavioural_setup(setup, fit):
    """A copy of SETUP whose pll level has the oscillator and dividers behavioural, as fitted."""
    parameters = dict(v0=fit["vtune"], f0=fit["frequency"], k1=fit["gain"], k2=0.0, divide=DIVIDE,
                      fref=1 / REFERENCE_PERIOD, edge=fit["edge"], first=REFERENCE_PERIOD / 4)
    level = deck.behavioural_level(setup.folder, parameters)
    copy = Setup(setup.corner, setup.folder, setup.header_path, setup.netlist_path, setup.vdd,
                 [str(deck.STAND_IN), str(level)])
    copy.hints = list(setup.hints)
    copy.klu = setup.klu
    return copy


def simulate_behavioural(setup, name, **kwargs):
    preset = PRESETS[setup.corner]
    return deck.simulate(setup, name, ["xpll.ref", "xpll.fb", "xpll.vtune", "xpll.fb_div"], band=preset["band"],
                         trim=preset["trim"], max_step=BEHAVIOURAL_STEP, tank_start=False,
                         title="pll loop settling, oscillator and dividers behavioural", klu=setup.klu, **kwargs)


def settle_behavioural(setup, step, cycles=SETTLE_CYCLES):
    fit = oscillator_fit(setup)
    report = dict(settle_behavioural=1, fit_frequency_at_preset_ghz=(fit["frequency"] + fit["gain"] * (
                      PRESETS[setup.corner]["vtune"] - fit["vtune"])) / 1e9,
                  fit_preset_vtune_v=PRESETS[setup.corner]["vtune"], fit_kvco_mhz_per_v=fit["gain"] / 1e6,
                  fit_vtune_6g4_v=fit["vlock"], fit_rounds=fit["rounds"], fit_outb_edge_ps=fit["edge"] * 1e12,
                  fit_fb_div_rise_ps=fit["fb_div_rise"] * 1e12, fit_fb_div_fall_ps=fit["fb_div_fall"] * 1e12,
                  fit_cpu_s=fit["cpu"])
    vpreset = fit["vlock"]
    behavioural = behavioural_setup(setup, fit)

    # free run with the hold closed, for the reference path's delay and the feedback edge
    stop = FREE_CYCLES * REFERENCE_PERIOD + 2e-9
    time, waves, usage = simulate_behavioural(behavioural, "free_behavioural", vpreset=vpreset, ref_delay=1e-9,
                                              release=2 * stop, stop=stop)
    rise, fall = measure.transition_time(time, waves["fb_div"], 0.0, setup.vdd)
    reference = measure.rising_edges(time, waves["ref"], setup.vdd / 2)
    feedback = measure.rising_edges(time, waves["fb"], setup.vdd / 2)
    feedback = feedback[feedback > REFERENCE_PERIOD]
    if feedback.size < 2 or reference.size < 2:
        raise measure.WaveformError("the behavioural free run gave too few edges")
    ref_path = float(np.mean(np.mod(reference - 1e-9, REFERENCE_PERIOD)))
    report.update(vpreset_v=vpreset, reference_path_ps=ref_path * 1e12, fb_div_rise_ps=rise * 1e12,
                  fb_div_fall_ps=fall * 1e12, free_cpu_s=usage["seconds"])

    # place the reference so that fb minus ref starts at the step
    release = HOLD_CYCLES * REFERENCE_PERIOD + REFERENCE_PERIOD / 4
    ref_delay = float(np.mod(feedback[-1] - step - ref_path, REFERENCE_PERIOD))
    # half a period more, so that the last reference edge has its feedback edge however it lags
    stop = release + (cycles + 0.5) * REFERENCE_PERIOD
    time, waves, usage = simulate_behavioural(behavioural, "settle_behavioural", vpreset=vpreset,
                                              ref_delay=ref_delay, release=release, stop=stop)
    report.update(closed_loop_report(behavioural, time, waves, release, usage))
    report["total_cpu_s"] = behavioural.cpu_seconds + setup.cpu_seconds
    return report, release, fit


def closed_loop_report(setup, time, waves, release, usage):
    reference = measure.rising_edges(time, waves["ref"], setup.vdd / 2)
    feedback = measure.rising_edges(time, waves["fb"], setup.vdd / 2)
    closed = reference[(reference > release) & (reference < time[-1] - REFERENCE_PERIOD / 2)]
    errors = measure.phase_errors(closed, feedback, REFERENCE_PERIOD)
    worst, mean, drift = measure.settled_statistics(closed, feedback, REFERENCE_PERIOD)
    np.savetxt(setup.folder / "phase_error.txt", np.column_stack([closed, errors]),
               header="reference edge (s), feedback minus reference (s)")
    return dict(
        initial_error_ps=errors[0] * 1e12,
        closed_cycles=closed.size,
        phase_error_ps=worst * 1e12,
        error_mean_ps=mean * 1e12,
        drift_ps=drift * 1e12,
        lock_drift_ps=abs(drift) * 1e12,
        final_vtune_v=cycle_mean(time, waves["vtune"], closed[-1]),
        settle_cpu_s=usage["seconds"],
        settle_steps=usage["points"],
        cpu_s_per_kstep=usage["seconds"] / usage["points"] * 1e3,
    )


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
    report.update(closed_loop_report(setup, time, waves, release, usage))
    report["total_cpu_s"] = setup.cpu_seconds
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
    parser.add_argument("--oscillator", choices=("behavioural", "transistor"), default="behavioural")
    parser.add_argument("--behavioural", nargs="*", default=[], choices=list(BEHAVIOURAL))
    parser.add_argument("--settle-ns", type=float, default=300)
    parser.add_argument("--cycles", type=int, default=SETTLE_CYCLES)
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
    behavioural = args.oscillator == "behavioural" and not args.behavioural
    try:
        if "bias" not in args.behavioural:
            setup.hints = bias_hints(setup)
        if behavioural:
            report, release, fit = settle_behavioural(setup, args.step_ps * 1e-12, args.cycles)
        else:
            # the set state names nodes of the transistor dividers, so a deck with behavioural blocks goes without
            setup.start_state = not args.behavioural
            report = settle(setup, args.settle_ns * 1e-9, args.step_ps * 1e-12)
            # settle() releases the loop a quarter period after its 30 ns hold
            release, fit = 30e-9 + REFERENCE_PERIOD / 4, None
    except (spice.SimulationError, measure.WaveformError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    if behavioural:
        print("note: settling run with the oscillator and dividers behavioural (behavioural/oscillator_feedback.sp), "
              "fitted to the transistor oscillator with its dividers at this corner; every other block is transistors")
    for name, value in report.items():
        print(f"{name} = {value:.6g}")
    if args.behavioural:
        return 0
    from fabclk import characterise
    oscillator = dict(kvco=abs(fit["gain"]), vlock=fit["vlock"]) if fit else None
    return characterise.agreement_stage(setup, args.step_ps * 1e-12, release, oscillator=oscillator,
                                        run="settle_behavioural" if behavioural else "settle")


if __name__ == "__main__":
    sys.exit(spice.with_cpu_figure(main()))
