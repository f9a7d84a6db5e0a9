"""Pump bench: python3 -m fabclk.pump [--corner C] [--out DIR] [--open-loop | --taps]."""
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from fabclk import characterise, loop, measure, spice

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_PERIOD = 5e-9
DIVIDE = 32
TARGET = DIVIDE / REFERENCE_PERIOD
CELLS = ["bias", "vco_core", "tail_filter", "cap_bank", "coil", "trim_sense", "refbuf", "pfd", "lock_sense", "cp", "lpf",
         "div_cml2"]

# the oscillator alone locks about 45 mV below the whole deck's preset, which carries more tank load
OSCILLATOR_OFFSET = -0.045
OSCILLATOR_STEP = 0.05
OSCILLATOR_ROUNDS = 3
PILOT_CYCLES = 8
PILOTS = 2
MEASURE_CYCLES = 24
CLOSED_LOOP_STEP = 50e-12
# reference placement that starts the pilot run within about 10 ps of the nominal offset
CLOSED_LOOP_LEAD = {"typical": -111e-12, "slow": -140e-12, "fast": -102e-12}
# pump current times R1, 600 uA and 4.5 kohm; the bias holds the product over corners
PUMP_TIMES_R1 = 2.7
# tank common mode of the oscillator run at each corner, for samples that skip that run
TANK_COMMON = {"typical": 0.441, "slow": 0.454, "fast": 0.438}
OPEN_LOOP_TIME = 125e-9
OPEN_LOOP_WINDOW = (65e-9, 125e-9)
SKEW_STEP = 3e-12
OPEN_LOOP_LEAD = -64e-12
# the filter's window taps, 7 and 16 of its 24 equal segments of the supply
WINDOW_TAPS = {"low": 7 / 24, "high": 16 / 24}
# reference cycles at each of the two skews, of which the last two are read; the first cycle
# after the operating point carries about 2 fC more than its settled charge, the second up to
# 0.5 fC, and the first after the change of skew up to 1 fC
TAP_CYCLES = (4, 3)
TAP_SEPARATION = 20e-12
# reference placement that puts the skews read about the zero-charge skew
TAP_LEAD = {"typical": -107e-12, "slow": -135e-12, "fast": -87e-12}
# a loose step limit with a tight truncation-error bound puts the points on the pump's edges
TAP_STEP = 200e-12
TAP_TRTOL = 1


class Setup:
    def __init__(self, corner, folder, header_path, netlist_path, vdd):
        self.corner = corner
        self.folder = Path(folder)
        self.header_path = header_path
        self.netlist_path = netlist_path
        self.vdd = vdd
        self.cpu_seconds = 0.0
        self.steps = 0


def spur_dbc(time, vtune, kvco, first_edge, cycles=20):
    """Reference sideband from the fref component of vtune over whole reference cycles.

    The window is the CYCLES reference periods that end at the last whole period after
    FIRST_EDGE; the sideband is 20 log10(|kvco| A1 / (2 fref)), with kvco in Hz/V.
    """
    time = np.asarray(time, dtype=float)
    vtune = np.asarray(vtune, dtype=float)
    if time.shape != vtune.shape or time.size < 2:
        raise measure.WaveformError("time and vtune must be equal vectors of two samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(vtune))):
        raise measure.WaveformError("non-finite samples in vtune")
    if np.any(np.diff(time) <= 0):
        raise measure.WaveformError("time does not increase")
    if not np.isfinite(kvco) or kvco == 0:
        raise measure.WaveformError("the oscillator gain must be finite and non-zero")
    whole = int(np.floor((time[-1] - first_edge) / REFERENCE_PERIOD))
    if whole < cycles or first_edge < time[0]:
        raise measure.WaveformError(f"{max(whole, 0)} whole reference cycles, fewer than the {cycles} needed")
    start = first_edge + (whole - cycles) * REFERENCE_PERIOD
    points = cycles * 200
    grid = start + np.arange(points) * (cycles * REFERENCE_PERIOD / points)
    samples = np.interp(grid, time, vtune)
    phasor = np.exp(-2j * np.pi * (grid - start) / REFERENCE_PERIOD)
    amplitude = 2 * abs(np.mean(samples * phasor))
    if amplitude == 0:
        raise measure.WaveformError("vtune has no component at the reference frequency")
    return 20 * np.log10(abs(kvco) * amplitude / (2 / REFERENCE_PERIOD)), amplitude


def fit_oscillator(vtunes, frequencies, target=TARGET):
    """Lock point and gain from frequencies at three or more vtune values, by a quadratic fit."""
    vtunes, frequencies = measure.tuning_points(vtunes, frequencies, 3)
    centre = float(np.mean(vtunes))
    curve = np.polyfit(vtunes - centre, frequencies, 2)
    slope = np.polyder(curve)
    roots = np.roots(curve - np.array([0, 0, target]))
    low, high = vtunes.min() - 0.1, vtunes.max() + 0.1
    real = [root.real + centre for root in roots if abs(root.imag) < 1e-12 and low <= root.real + centre <= high]
    if real:
        lock = min(real, key=lambda value: abs(value - centre))
        gain = float(np.polyval(slope, lock - centre))
    else:
        # three points a few ppm apart can bend the parabola away from the target; a line does not
        line = np.polyfit(vtunes, frequencies, 1)
        lock, gain = (target - line[1]) / line[0], float(line[0])
        if not low <= lock <= high:
            raise measure.WaveformError(f"the oscillator does not reach {target / 1e9:.3f} GHz near the vtune values run")
    # coefficients of f(v) about v = 0, for the behavioural oscillator
    expanded = np.polyfit(vtunes, frequencies, 2)
    return float(lock), gain, expanded


def code_sources(name, width, code, vdd):
    lines = []
    for bit in reversed(range(width)):
        lines.append(f"v{name}{bit} {name}{bit} 0 {vdd if (code >> bit) & 1 else 0}")
    return lines


def common_lines(setup, title):
    return [
        title,
        f".include {setup.header_path}",
        f".include {setup.netlist_path}",
        f".include {ROOT / 'blocks' / 'vco.sp'}",
        f".include {spice.STDCELLS}",
        "",
        "* supply through the package",
        f"vsupply supply 0 {setup.vdd}",
        "rsupply supply supply_r 0.3",
        "lsupply supply_r vdd 0.5n",
    ]


def run_deck(setup, lines, name):
    """Run a KLU deck, and once more on the default solver if KLU misses the operating point.

    Under some mismatch samples KLU stalls on the bandgap's operating point, which the
    default solver finds; the transient is the same on either solver.
    """
    text = "\n".join(lines) + "\n"
    try:
        return spice.run(text, setup.folder, name)
    except spice.SimulationError as error:
        if "operating point" not in str(error) or ".options klu" not in text:
            raise
    return spice.run(text.replace(".options klu\n", ""), setup.folder, name)


def usage(setup, text, name):
    found = {}
    for key, pattern in (("points", r"Transient timepoints\s*=\s*(\d+)"),
                         ("seconds", r"Transient analysis time\s*=\s*([0-9.eE+-]+)")):
        match = re.search(pattern, text)
        if not match:
            raise measure.WaveformError(f"{name}: ngspice printed no '{pattern}'")
        found[key] = float(match.group(1))
    setup.cpu_seconds += found["seconds"]
    setup.steps += int(found["points"])
    return found


def oscillator(setup, rounds=OSCILLATOR_ROUNDS):
    """Lock point and gain of the transistor oscillator, from three vtune values about the preset.

    The oscillator on the bias block can sit tens of MHz away from the bands bench's
    preset, so when the three points do not reach 6.4 GHz they move by the line
    through them and run again, at most ROUNDS times in all.
    """
    preset = loop.PRESETS[setup.corner]
    centre = preset["vtune"] + OSCILLATOR_OFFSET
    for attempt in range(rounds):
        vtunes = [centre + OSCILLATOR_STEP * offset for offset in (-1, 0, 1)]
        frequencies, commons = oscillator_points(setup, vtunes, f"oscillator{attempt}" if attempt else "oscillator")
        try:
            lock, gain, curve = fit_oscillator(vtunes, frequencies)
        except measure.WaveformError:
            if attempt == rounds - 1:
                raise
            slope, intercept = np.polyfit(vtunes, frequencies, 1)
            if slope == 0:
                raise
            centre = float(np.clip((TARGET - intercept) / slope, 0.2, 1.0))
            continue
        return dict(vtunes=vtunes, frequencies=frequencies, lock=lock, gain=gain, curve=curve,
                    tank_common=commons[1], oscillator_rounds=attempt + 1)


def oscillator_points(setup, vtunes, name):
    """Frequency and tank common mode of the transistor oscillator at each of VTUNES."""
    preset = loop.PRESETS[setup.corner]
    lines = common_lines(setup, "oscillator gain at the lock point")
    lines += ["", "* preset codes", *code_sources("band", 4, preset["band"], setup.vdd),
              *code_sources("trim", 5, preset["trim"], setup.vdd), "vsettle settle 0 0"]
    probes = []
    for index, vtune in enumerate(vtunes):
        lines += [
            "",
            f"* oscillator {index}, with its divider load",
            f"vtune{index} vtune{index} 0 {vtune:.6f}",
            f"xbias{index} vdd 0 vdd ib_vco{index} ib_cp{index} ib_cml{index} ib_cmp{index} bias",
            *bias_hints(f"xbias{index}"),
            f"xcp{index} ib_cp{index} ib_cp{index} vdd vdd sg13_lv_pmos w=48u l=1u ng=8",
            f"xcmp{index} ib_cmp{index} ib_cmp{index} 0 0 sg13_lv_nmos w=6u l=2u",
            f"xvco{index} vdd 0 vtune{index} ib_vco{index} trim4 trim3 trim2 trim1 trim0 band3 band2 band1 band0 vdd",
            f"+ tankp{index} tankn{index} tail{index} vcm{index} vhalf{index} settle vco",
            f"xdiv{index} vdd 0 tankp{index} tankn{index} half_p{index} half_n{index} ib_cml{index} div_cml2",
            f"xwp{index} half_p{index} 0 cparasitic c=10f",
            f"xwn{index} half_n{index} 0 cparasitic c=10f",
            f".ic v(tankp{index})=0.55 v(tankn{index})=0.45",
        ]
        probes += [f"v(tankp{index},tankn{index})", f"v(tankp{index})", f"v(tankn{index})"]
    stop = 6e-9
    lines += [
        ".options klu",
        ".control",
        "set num_threads=1",
        f"tran 1p {stop:.3e} 0 {1 / TARGET / 50:.6e}",
        "wrdata oscillator.txt " + " ".join(probes),
        "rusage all",
        ".endc",
        ".end",
    ]
    text = run_deck(setup, lines, name)
    usage(setup, text, name)
    names = [f"{kind}{index}" for index in range(3) for kind in ("diff", "p", "n")]
    (setup.folder / "oscillator.txt").replace(setup.folder / f"{name}.txt")
    time, waves = measure.load_columns(setup.folder / f"{name}.txt", names)
    frequencies = []
    commons = []
    for index in range(3):
        edges = measure.rising_edges(time, waves[f"diff{index}"], 0.0)
        edges = edges[edges > stop / 2]
        if edges.size < 10:
            raise measure.WaveformError(f"oscillator {index} gave {edges.size} edges in the second half of the run")
        frequencies.append(measure.frequency(edges))
        window = time > edges[0]
        commons.append(float(np.mean((waves[f"p{index}"][window] + waves[f"n{index}"][window]) / 2)))
    return frequencies, commons


def bias_hints(instance):
    """Starting guesses for the bandgap, whose operating point can stall in gmin stepping."""
    guesses = dict(bandgap_gate=0.69, diode_a=0.70, diode_b=0.70, ptat=0.65, amp_mirror=0.69,
                   nbias=0.38, pbias=0.63, sink_gate=0.39)
    return [".nodeset " + " ".join(f"v({instance}.{node})={value}" for node, value in guesses.items())]


def pump_lines(setup, vctrl_net):
    """Reference path, pfd, pump and their loads as at the pll level."""
    return [
        "",
        "* bias",
        "xbias vdd 0 vdd ib_vco ib_cp ib_cml ib_cmp bias",
        *bias_hints("xbias"),
        "xcml ib_cml ib_cml 0 0 sg13_lv_nmos w=4u l=0.26u",
        "xcmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=6u l=2u",   # the three comparators' bias diodes
        "",
        "* reference through its source impedance",
        f"vref ref_src 0 pulse(0 {setup.vdd} {{tref}} 100p 100p {REFERENCE_PERIOD / 2 - 100e-12:.4e} {REFERENCE_PERIOD:.4e})",
        "rref ref_src ref_in 50",
        "xref vdd 0 ref_in ref refbuf",
        "",
        "* pfd and pump, pfd up into the pump's dn as at the pll level",
        "xpfd vdd 0 ref fb up upb dn dnb pfd",
        "xbsettle settle 0 vdd 0 sg13g2_buf_1",
        f"xcp vdd 0 dn dnb up upb {vctrl_net} ib_cp vdd settle cp",
        "",
        "* lock detector's input stages, logic clock and tap as at the pll level",
        "* the detector's flops sit behind its delay lines and would double the deck's cost",
        "xrefdelay vdd 0 ref ref_late lock_sense_delay",
        "xfbdelay vdd 0 fb fb_late lock_sense_delay",
        "xquiet quiet up dn vdd 0 sg13g2_nor2_1",
        "xreffall ref_fall ref vdd 0 sg13g2_inv_1",
        "xrefbuf ref_logic ref vdd 0 sg13g2_buf_1",
        "xlogic vdd 0 ref_logic clk_logic clk_logicb tspc_div2",
        "xfbtap fb_tap fb_in vdd 0 sg13g2_buf_1",
        "xtap vdd 0 fb_tap tap tapb tspc_div2",
        "",
        "* wire loads",
        "xwref ref 0 cparasitic c=20f",
        "xwfb fb 0 cparasitic c=20f",
        "xwup up 0 cparasitic c=5f",
        "xwdn dn 0 cparasitic c=5f",
        "xwupb upb 0 cparasitic c=5f",
        "xwdnb dnb 0 cparasitic c=5f",
        "xwlogic clk_logic 0 cparasitic c=30f",
    ]


def filter_lines(setup, osc):
    """Filter with the hold released, loaded by the oscillator core's varactor."""
    return [
        "",
        "* filter, hold released",
        f"vpreset vpreset 0 {osc['lock']:.6f}",
        "vhold hold 0 0",
        "xlpf vdd 0 vctrl vtune vpreset hold vlow vhigh lpf",
        "xwtune vtune 0 cparasitic c=30f",
        "xwctrl vctrl 0 cparasitic c=20f",
        "",
        "* oscillator core as the varactor load, tank held at its oscillating common mode",
        *code_sources("trim", 5, loop.PRESETS[setup.corner]["trim"], setup.vdd),
        f"vtankp tankp 0 {osc['tank_common']:.4f}",
        f"vtankn tankn 0 {osc['tank_common']:.4f}",
        "xcore vdd 0 tankp tankn tail vtune ib_vco trim4 trim3 trim2 trim1 trim0 0 ib_vco vco_core",
    ]


def settled_offset(time, vctrl, zero, reference, feedback, cycles=8, period=REFERENCE_PERIOD,
                   pump_times_r1=PUMP_TIMES_R1):
    """Offset the loop settles to, from its last CYCLES whole reference cycles.

    The mean drop across R1 over a cycle is R1 times the net pump charge of that cycle
    over the period, and the net charge is the pump current times the distance of the
    cycle's phase error from the settled offset, so the error less that distance
    estimates the offset. A positive error sinks charge from vctrl.
    """
    time, vctrl, zero = (np.asarray(wave, dtype=float) for wave in (time, vctrl, zero))
    if not time.shape == vctrl.shape == zero.shape or time.size < 2 or not np.all(np.isfinite(vctrl - zero)):
        raise measure.WaveformError("vctrl and the filter's zero node are missing or garbled")
    drop = vctrl - zero
    if cycles < 2 or cycles % 2:
        raise ValueError("cycles must be an even count of two or more")
    reference = np.asarray(reference, dtype=float)
    reference = reference[reference <= time[-1]]
    if reference.size < cycles + 1 or reference[-cycles - 1] < time[0]:
        raise measure.WaveformError(f"{max(reference.size - 1, 0)} whole reference cycles, fewer than the {cycles} needed")
    edges = reference[-cycles - 1:]
    errors = measure.phase_errors(edges[:-1], feedback, period)
    cumulative = np.concatenate([[0.0], np.cumsum(np.diff(time) * (drop[1:] + drop[:-1]) / 2)])
    drops = np.diff(np.interp(edges, time, cumulative)) / np.diff(edges)
    distances = -drops * period / pump_times_r1
    return float(np.mean(errors - distances))


def closed_deck(setup, osc, cycles, tref, name):
    """Pfd, pump, filter and varactor around a behavioural oscillator of the measured curve."""
    lock = osc["lock"]
    quadratic, linear, constant = osc["curve"]
    stop = cycles * REFERENCE_PERIOD
    lines = common_lines(setup, "pump bench, closed loop")
    lines += pump_lines(setup, "vctrl")
    lines += filter_lines(setup, osc)
    lines += [
        "",
        "* behavioural oscillator and divider, phase in feedback cycles",
        f"bfrequency 0 phase i = ({constant:.9e} + {linear:.9e} * v(vtune) + {quadratic:.9e} * v(vtune) * v(vtune)) / {DIVIDE}",
        "cphase phase 0 1",
        f"bfeedback fb_src 0 v = {setup.vdd / 2} * (1 + tanh(40 * sin(2 * pi * v(phase))))",
        "rfb fb_src fb_in 50",
        "xfbbuf fb fb_in vdd 0 sg13g2_buf_4",
        "",
        # the first feedback edge leaves the divider a quarter period in, and the reference
        # edge is placed to meet it at the pfd pins
        f".ic v(phase)=-0.25 v(vctrl)={lock:.6f} v(xlpf.zero)={lock:.6f} v(vtune)={lock:.6f}",
        # the pfd's flop outputs are dynamic, so the operating point would leave them mid-rail;
        # the dummy is left to the operating point, because an .ic on it saturates the buffer's
        # output stage, whose recovery kicks vtune
        f".ic v(xpfd.yup)={setup.vdd} v(xpfd.ydn)={setup.vdd}",
        f".param tref={tref:.4e}",
        ".options klu",
        ".control",
        "set num_threads=1",
        f"tran 1p {stop:.4e} 0 {CLOSED_LOOP_STEP:.3e}",
        f"wrdata {name}.txt v(ref) v(fb) v(vtune) v(vctrl) v(xlpf.zero)",
        "rusage all",
        ".endc",
        ".end",
    ]
    text = run_deck(setup, lines, name)
    usage(setup, text, name)
    time, waves = measure.load_columns(setup.folder / f"{name}.txt", ["ref", "fb", "vtune", "vctrl", "zero"])
    reference = measure.rising_edges(time, waves["ref"], setup.vdd / 2)
    feedback = measure.rising_edges(time, waves["fb"], setup.vdd / 2)
    return time, waves, reference, feedback


def closed_loop(setup, osc):
    """Static offset and spur of the closed loop, started at the offset it settles to.

    Short pilot runs, the first from the nominal placement and each from the last one's
    estimate, find the settled offset, and the measured run starts there, so its last
    20 cycles sit on the settled offset rather than on the loop's slow pole. The
    estimate from a start far off lies short of the offset, hence the second pilot.
    """
    tref = REFERENCE_PERIOD / 4 + CLOSED_LOOP_LEAD[setup.corner]
    for pilot in range(PILOTS):
        time, waves, reference, feedback = closed_deck(setup, osc, PILOT_CYCLES, tref, f"pilot{pilot}")
        estimate = settled_offset(time, waves["vctrl"], waves["zero"], reference, feedback, cycles=4)
        # the first edge's error follows the reference placement alone, before the pump acts
        shift = estimate - measure.phase_errors(reference[:1], feedback, REFERENCE_PERIOD)[0]
        if abs(shift) > REFERENCE_PERIOD / 20:
            raise measure.WaveformError(f"pilot {pilot} settles {shift * 1e12:.1f} ps from its start")
        tref -= shift

    time, waves, reference, feedback = closed_deck(setup, osc, MEASURE_CYCLES, tref, "closed")
    worst, mean, drift = measure.settled_statistics(reference[1:], feedback, REFERENCE_PERIOD)
    spur, amplitude = spur_dbc(time, waves["vtune"], osc["gain"], reference[0])
    return dict(static_phase_error_ps=abs(mean) * 1e12, offset_ps=mean * 1e12, offset_drift_ps=drift * 1e12,
                pilot_offset_ps=estimate * 1e12, spur_dbc=spur, ripple_uv=amplitude * 1e6,
                final_vtune_v=loop.cycle_mean(time, waves["vtune"], reference[-1]))


def preset_oscillator(corner):
    """The corner's nominal oscillator as a straight line, for a mismatch sample.

    The static offset does not depend on the oscillator's gain, and the lock point
    moves by about 20 mV under mismatch, so a sample skips the oscillator run.
    """
    preset = loop.PRESETS[corner]
    lock = preset["vtune"] + OSCILLATOR_OFFSET
    gain = preset["kvco_mhz_per_v"] * 1e6
    return dict(lock=lock, gain=gain, curve=np.array([0.0, gain, TARGET - gain * lock]),
                tank_common=TANK_COMMON[corner])


def open_loop(setup, osc):
    """Zero-charge skew of pfd and pump with vctrl held at the lock point.

    The feedback period is SKEW_STEP longer than the reference's, so the skew moves
    through a few picoseconds over the window, and a straight line through the
    charge of each cycle against its skew gives the zero and the pump current.
    """
    lines = common_lines(setup, "pump bench, open loop")
    lines += pump_lines(setup, "vctrl")
    period = REFERENCE_PERIOD + SKEW_STEP
    lines += [
        "",
        "* vctrl held at the lock point, so its current is the pump's net charge",
        f"vctrl vctrl 0 {osc['lock']:.6f}",
        "xwctrl vctrl 0 cparasitic c=20f",
        "",
        "* feedback from a kit buffer as at the pll level",
        f"vfb fb_src 0 pulse(0 {setup.vdd} {REFERENCE_PERIOD:.4e} 30p 30p {period / 2 - 30e-12:.6e} {period:.6e})",
        "rfb fb_src fb_in 50",
        "xfbbuf fb fb_in vdd 0 sg13g2_buf_4",
        f".param tref={REFERENCE_PERIOD + OPEN_LOOP_LEAD:.4e}",
        ".options klu",
        ".control",
        "set num_threads=1",
        f"tran 1p {OPEN_LOOP_TIME:.4e} 0 10p",
        "wrdata open.txt v(ref) v(fb) i(vctrl)",
        "rusage all",
        ".endc",
        ".end",
    ]
    text = run_deck(setup, lines, "open")
    usage(setup, text, "open")
    time, waves = measure.load_columns(setup.folder / "open.txt", ["ref", "fb", "current"])
    reference = measure.rising_edges(time, waves["ref"], setup.vdd / 2)
    feedback = measure.rising_edges(time, waves["fb"], setup.vdd / 2)
    zero, current, skews = charge_fit(time, waves["current"], reference, feedback, OPEN_LOOP_WINDOW)
    return dict(zero_charge_skew_ps=zero * 1e12, pump_current_ua=current * 1e6,
                skew_low_ps=skews.min() * 1e12, skew_high_ps=skews.max() * 1e12)


def window_taps(vdd):
    """vctrl at each of the filter's window taps, which divide the supply."""
    return {name: share * vdd for name, share in WINDOW_TAPS.items()}


def tap_feedback(skews, vdd, edge=30e-12):
    """PWL points of a feedback clock whose Kth rising edge lies SKEWS[K] after the Kth reference period."""
    points = [(0.0, 0.0)]
    for index, skew in enumerate(skews):
        rise = (index + 1) * REFERENCE_PERIOD + skew
        fall = rise + REFERENCE_PERIOD / 2
        points += [(rise, 0.0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0.0)]
    if any(later <= earlier for (earlier, _), (later, _) in zip(points[1:], points[2:])):
        raise ValueError("the feedback edges overlap")
    return points


def tap_balance(setup, lead=None):
    """Zero-charge skew of pfd and pump with vctrl held at each window tap, in one deck.

    The loop may settle anywhere inside the window, so the pump's balance is read at both
    taps. Each tap has its own operating point and transient, on the same circuit and so
    the same mismatch. The feedback edge sits at one skew for TAP_CYCLES[0] cycles and
    TAP_SEPARATION later for TAP_CYCLES[1] more, and the zero lies on the line through the net
    charge of the last two cycles at each skew. The logic clock's flop loads alternate
    reference edges differently, so every figure covers a pair of cycles.
    """
    taps = window_taps(setup.vdd)
    lead = TAP_LEAD[setup.corner] if lead is None else lead
    first, second = TAP_CYCLES
    skews = [0.0] * first + [TAP_SEPARATION] * second
    stop = (len(skews) + 1) * REFERENCE_PERIOD
    feedback = " ".join(f"{time:.6e} {value:.4g}" for time, value in tap_feedback(skews, setup.vdd))
    lines = common_lines(setup, "pump bench, balance at the window taps")
    lines += pump_lines(setup, "vctrl")
    lines += [
        "",
        "* vctrl held at a tap, so its current is the pump's net charge",
        f"vctrl vctrl 0 {min(taps.values()):.6f}",
        "xwctrl vctrl 0 cparasitic c=20f",
        "",
        "* feedback from a kit buffer as at the pll level",
        f"vfb fb_src 0 pwl({feedback})",
        "rfb fb_src fb_in 50",
        "xfbbuf fb fb_in vdd 0 sg13g2_buf_4",
        "",
        # the pfd's flops are dynamic, so the operating point would leave them mid-rail
        f".ic v(xpfd.yup)={setup.vdd} v(xpfd.ydn)={setup.vdd}",
        f".param tref={REFERENCE_PERIOD + lead:.4e}",
        f".options klu trtol={TAP_TRTOL}",
        ".control",
        "set num_threads=1",
    ]
    for name, vctrl in taps.items():
        lines += [f"alter vctrl = {vctrl:.6f}", f"tran 1p {stop:.4e} 0 {TAP_STEP:.3e}",
                  f"wrdata tap_{name}.txt v(ref) v(fb) i(vctrl)"]
    lines += ["rusage all", ".endc", ".end"]
    text = run_deck(setup, lines, "taps")
    usage(setup, text, "taps")
    found = {}
    for name, vctrl in taps.items():
        time, waves = measure.load_columns(setup.folder / f"tap_{name}.txt", ["ref", "fb", "current"])
        reference = measure.rising_edges(time, waves["ref"], setup.vdd / 2)
        feedback_edges = measure.rising_edges(time, waves["fb"], setup.vdd / 2)
        points = [pair_charge(time, waves["current"], reference, feedback_edges, index)
                  for index in (first - 2, first + second - 2)]
        zero, current = characterise.zero_charge_skew(*points)
        found[name] = dict(vctrl=vctrl, zero=zero, current=current)
    return found


def pair_charge(time, current, reference, feedback, index, period=REFERENCE_PERIOD):
    """Mean skew and mean net charge into vctrl of reference cycles INDEX and INDEX + 1.

    A cycle runs from half a period before its reference edge to half a period after it.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 2 or not np.all(np.isfinite(current)):
        raise measure.WaveformError("the pump current is missing or garbled")
    reference = np.asarray(reference, dtype=float)
    if reference.size < index + 2 or reference[index] - period / 2 < time[0] or reference[index + 1] + period / 2 > time[-1]:
        raise measure.WaveformError(f"reference cycles {index} and {index + 1} are not both inside the run")
    edges = reference[index:index + 2]
    skews = measure.phase_errors(edges, feedback, period)
    return float(np.mean(skews)), float(np.mean(cycle_charges(time, current, edges, period)))


def cycle_charges(time, current, edges, period):
    """Charge of CURRENT over each cycle from half a period before an edge to half a period after it."""
    cumulative = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    return np.diff(np.interp(np.append(edges - period / 2, edges[-1] + period / 2), time, cumulative))


def tap_report(found):
    """Figures of tap_balance: each tap's zero-charge skew and charge slope, and the larger magnitude."""
    report = {}
    for name, tap in found.items():
        report[f"tap_{name}_vctrl_v"] = tap["vctrl"]
        report[f"tap_{name}_offset_ps"] = tap["zero"] * 1e12
        report[f"tap_{name}_pump_current_ua"] = tap["current"] * 1e6
    report["static_phase_error_taps_ps"] = max(abs(tap["zero"]) for tap in found.values()) * 1e12
    return report


def charge_fit(time, current, reference, feedback, window, period=REFERENCE_PERIOD):
    """Zero-charge skew and pump current from the net charge of each reference cycle.

    CURRENT is the current into the filter (positive: sourced). Each cycle runs from
    half a period before its reference edge to half a period after it. A later
    feedback edge widens the pfd's up pulse, which drives the pump's sink, so the
    charge falls by the pump current for each second of skew.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 2 or not np.all(np.isfinite(current)):
        raise measure.WaveformError("the pump current is missing or garbled")
    reference = np.asarray(reference, dtype=float)
    start, stop = window
    inside = (reference - period / 2 >= max(start, time[0])) & (reference + period / 2 <= min(stop, time[-1]))
    edges = reference[inside]
    if edges.size < 4:
        raise measure.WaveformError(f"{edges.size} whole reference cycles in the window, fewer than four")
    skews = measure.phase_errors(edges, feedback, period)
    charges = cycle_charges(time, current, edges, period)
    if np.ptp(skews) < 1e-12:
        raise measure.WaveformError("the skew did not move across the window")
    slope, offset = np.polyfit(skews, charges, 1)
    if slope >= 0:
        raise measure.WaveformError("the charge does not fall as the feedback edge comes later")
    return -offset / slope, -slope, skews


def local_setup(corner, folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "blocks" / f"{cell}.sp").read_text() + "\n"
                               for cell in CELLS + ["tspc_div2"]))
    header = folder / "header.spice"
    header.write_text(spice.header(corner))
    return Setup(corner, folder, header, netlist, spice.CORNER_CONDITIONS[corner][0])


def signoff_setup():
    return Setup(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                 os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical", choices=list(spice.CORNER_LIBS))
    parser.add_argument("--out")
    parser.add_argument("--open-loop", action="store_true", help="the open-loop zero-charge skew in place of the closed loop")
    parser.add_argument("--taps", action="store_true", help="the balance at the window taps alone")
    args = parser.parse_args(argv)
    if "SIGNOFF_DIR" in os.environ and not args.out:
        setup = signoff_setup()
    else:
        setup = local_setup(args.corner, args.out or ROOT / "build" / "runs" / f"pump_{args.corner}")
    # signoff sets a seed for every run, so a mismatch sample is told by the models in its header
    sample = "mismatch" in Path(setup.header_path).read_text().lower()
    try:
        if args.taps:
            report = tap_report(tap_balance(setup))
        elif sample:
            result = closed_loop(setup, preset_oscillator(setup.corner))
            report = {key: result[key] for key in ("static_phase_error_ps", "offset_ps", "offset_drift_ps",
                                                   "pilot_offset_ps")}
            report.update(tap_report(tap_balance(setup)))
        else:
            osc = oscillator(setup)
            report = dict(lock_vtune_v=osc["lock"], kvco_mhz_per_v=osc["gain"] / 1e6,
                          tank_common_v=osc["tank_common"], oscillator_rounds=osc["oscillator_rounds"])
            report.update(open_loop(setup, osc) if args.open_loop else closed_loop(setup, osc))
            report.update(tap_report(tap_balance(setup)))
        report.update(cpu_s=setup.cpu_seconds, steps=setup.steps)
    except (spice.SimulationError, measure.WaveformError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in report.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(spice.with_cpu_figure(main()))
