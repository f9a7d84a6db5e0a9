import re
import resource
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from fabclk import bands, measure, oscillator, oscillator_noise, spice
from fabclk.free_run import (PRESET_BAND, PRESET_TRIM, TARGET, WINDOW_CENTRE, crossings, simulate_oscillator,
                             trim_balance)
from fabclk.oscillator_noise import oscillator_phase_noise
from fabclk.runs import Usage, echoed, plain_deck, run

REFERENCE_PERIOD = 5e-9
# the vctrl points of the small-signal deck's sweep, in its order
PUMP_POINTS = (0.35, 0.45, 0.575, 0.70, 0.80)
SENSE_OHMS = 1.0
# least skew between the two pump runs of the static offset
SEPARATION = 3e-12
# a 36 mv band step at the 300 mhz/v gain near the upper tap moves the lock point 0.12 v, so a
# neighbour can only come nearer the window centre once the preset band's point is 0.06 v off
NEIGHBOUR_DISTANCE = 0.05
BOLTZMANN = 1.380649e-23
ROOT = Path(__file__).resolve().parent.parent
SMALL_SIGNAL_DECK = ROOT / "benches" / "model" / "small_signal_tb.sp"
PUMP_PULSE_DECK = ROOT / "benches" / "model" / "pump_pulses_tb.sp"
CLOCK_PLACE = "* feedback clock"
VCTRL_PLACE = "* vctrl held at the lock point"
HINTS_PLACE = "* bias hints"


# small-signal blocks

def small_signal_deck(setup):
    return plain_deck(setup, SMALL_SIGNAL_DECK)


def small_signal(setup, usage):
    for stale in ("pump_noise.raw", "filter.txt"):
        (setup.folder / stale).unlink(missing_ok=True)
    log = run(setup, small_signal_deck(setup), "small_signal", usage)
    names = ["ib_vco_a", "ib_cml_a"] + [f"pump_{side}_{index}" for index in range(len(PUMP_POINTS))
                                        for side in ("up", "dn")]
    figures = echoed(log, names)
    plots = measure.read_raw(setup.folder / "pump_noise.raw")
    if len(plots) != len(PUMP_POINTS):
        raise measure.WaveformError(f"{len(plots)} pump noise plots for {len(PUMP_POINTS)} points")
    frequency = plots[0][1]["frequency"]
    noise = np.array([vectors["onoise_spectrum"] for _, vectors in plots]) / SENSE_OHMS ** 2
    hints = []
    for line in log.splitlines():
        found = re.match(r"\s*(?:v\()?xbias\.([\w.]+)\)?\s*=\s*([-+0-9.eE]+)\s*$", line)
        if found:
            hints.append(f"v(xbias.{found.group(1)})={float(found.group(2)):.5f}")
    if not hints:
        raise measure.WaveformError("the bias operating point printed no internal node")
    columns = np.loadtxt(setup.folder / "filter.txt", ndmin=2)
    if columns.shape[1] != 8 or not all(np.array_equal(columns[:, 0], columns[:, 2 * k]) for k in range(1, 4)):
        raise measure.WaveformError("filter.txt does not hold four vectors on one frequency axis")
    return dict(
        ib_vco=abs(figures["ib_vco_a"]), ib_cml=abs(figures["ib_cml_a"]),
        pump_up=np.array([figures[f"pump_up_{index}"] for index in range(len(PUMP_POINTS))]),
        pump_dn=np.array([figures[f"pump_dn_{index}"] for index in range(len(PUMP_POINTS))]),
        pump_noise_frequency=frequency, pump_noise=noise,
        filter_frequency=columns[:, 0], filter_impedance=columns[:, 1] + 1j * columns[:, 3],
        filter_node=columns[:, 5] + 1j * columns[:, 7], bias_hints=hints)


def at_lock(points, values, vlock):
    """Pump figures at the lock point, linearly between the measured vctrl points."""
    return np.array([np.interp(vlock, points, column) for column in np.atleast_2d(values).T]).squeeze()


def fit_filter(frequency, impedance, node):
    """R1, C1, C2, R3 and C3 of the third-order filter that best match the measured transimpedance
    to vtune and impedance at vctrl. The transimpedance alone leaves one of the five undetermined."""
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    node = np.asarray(node, dtype=complex)
    if (frequency.size < 10 or frequency.shape != impedance.shape or frequency.shape != node.shape
            or not np.all(np.isfinite(impedance)) or not np.all(np.isfinite(node))):
        raise measure.WaveformError("the filter's impedances are missing or garbled")
    s = 2j * np.pi * frequency

    def model_of(values):
        r1, c1, c2, r3, c3 = np.exp(values)
        vctrl = 1 / (s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / (r3 + 1 / (s * c3)))
        return vctrl / (1 + s * r3 * c3), vctrl

    def residual(values):
        tune, vctrl = model_of(values)
        ratio = np.concatenate([np.log(tune / impedance), np.log(vctrl / node)])
        return np.concatenate([ratio.real, ratio.imag])

    # start from the low-frequency capacitance and the plan's values
    total = np.abs(1 / (s[0] * impedance[0]))
    start = np.log([12.5e3, 0.9 * total, 0.02 * total, 1e3, 0.07 * total])
    with np.errstate(all="ignore"):
        fit = optimize.least_squares(residual, start, method="lm", xtol=1e-12, ftol=1e-12, max_nfev=4000)
    error = np.max(np.abs(np.exp(residual(fit.x)) - 1))
    r1, c1, c2, r3, c3 = np.exp(fit.x)
    return dict(r1=r1, c1=c1, c2=c2, r3=r3, c3=c3, fit_error=float(error))



def tuning_ramps(setup, bands, trim, usage, settle=8e-9, hold=3e-9, ramp=24e-9, low=0.30, high=0.85,
                 name="tuning"):
    band_steps = []
    vtune_points = [(0.0, low)]
    segments = []
    start = 0.0
    for index, band in enumerate(bands):
        wait = settle if index == 0 else hold
        band_steps.append((start, band))
        ramp_start = start + wait
        vtune_points += [(ramp_start, low), (ramp_start + ramp, high), (ramp_start + ramp + 50e-12, low)]
        segments.append((band, ramp_start, ramp_start + ramp))
        start = ramp_start + ramp + 50e-12
    time, waves = simulate_oscillator(
        setup, name, usage, ["tankp", "tankn", "vtune"], band_steps=band_steps,
        trim_steps=[(0.0, trim)], vtune_points=vtune_points, stop=start, steps_per_cycle=50)
    edges = crossings(time, waves)
    curves = {}
    for band, begin, end in segments:
        # the first half nanosecond of each ramp is left out while vtune's rc catches up
        inside = edges[(edges > begin + 0.5e-9) & (edges < end)]
        if inside.size < 40:
            raise measure.WaveformError(f"band {band}: {inside.size} cycles on the ramp")
        middles = (inside[1:] + inside[:-1]) / 2
        frequency = 1 / np.diff(inside)
        vtune = np.interp(middles, time, waves["vtune"])
        curves[band] = (vtune, frequency)
    return curves


def lock_search(setup, preset_band, trim, usage, tried=()):
    """Tuning curves and lock point, starting from the preset band.

    A neighbouring band can reach the target nearer the window centre only when the preset
    band's lock point lies more than a band step times the smallest gain away from it, so the
    neighbour on that side is ramped only then.
    """
    curves = tuning_ramps(setup, [preset_band], trim, usage)
    vtune, frequency = curves[preset_band]
    if not frequency.min() <= TARGET <= frequency.max():
        # a preset band that misses the target wholly gives way to the band on the target's side
        step = -1 if frequency.max() < TARGET else 1
        if not 0 <= preset_band + step <= 15 or preset_band + step in tried:
            raise measure.WaveformError(f"no band reaches {TARGET / 1e9:.2f} GHz on its ramp next to band {preset_band}")
        return lock_search(setup, preset_band + step, trim, usage, tried=[*tried, preset_band])
    band, vlock, fit = lock_point(curves)
    if abs(vlock - WINDOW_CENTRE) > NEIGHBOUR_DISTANCE:
        # a higher code lowers the frequency, and the gain is negative
        neighbour = preset_band + (1 if vlock > WINDOW_CENTRE else -1)
        if 0 <= neighbour <= 15:
            curves.update(tuning_ramps(setup, [neighbour], trim, usage, name="tuning_neighbour"))
            band, vlock, fit = lock_point(curves)
    return curves, band, vlock, fit


def gain_vtunes(taps, centre, vlock, step=bands.SLOPE_STEP_V):
    """vtune of the static points, a pair about each tap, the window centre and the lock point."""
    return [vtune + sign * step for vtune in (*taps, centre, vlock) for sign in (-1, 1)]


def pair_gain(first, second):
    """Gain in Hz/V between two static points (oscillator.run_points results)."""
    values = [first["vtune_v"], first["freq_ghz"], second["vtune_v"], second["freq_ghz"]]
    if not np.all(np.isfinite(values)):
        raise measure.WaveformError("a static oscillator point is not finite")
    if abs(second["vtune_v"] - first["vtune_v"]) < 5e-3:
        raise measure.WaveformError("a pair of static points sits at one vtune")
    return 1e9 * (second["freq_ghz"] - first["freq_ghz"]) / (second["vtune_v"] - first["vtune_v"])


def static_gains(points, centre, target=TARGET):
    """Gain magnitudes at the taps, the window centre and the lock point, the lock point itself and
    the frequency error at the centre, from the four pairs of points that gain_vtunes lists."""
    if len(points) != 8:
        raise measure.WaveformError(f"{len(points)} static oscillator points, 8 expected")
    gains = np.array([pair_gain(points[index], points[index + 1]) for index in range(0, 8, 2)])
    if np.any(gains == 0) or np.any(np.sign(gains) != np.sign(gains[0])):
        raise measure.WaveformError("the oscillator gain changes sign inside the window")
    first = points[6]
    vlock = first["vtune_v"] + (target - 1e9 * first["freq_ghz"]) / gains[3]
    middle = points[4]
    preset = 1e9 * middle["freq_ghz"] + gains[2] * (centre - middle["vtune_v"]) - target
    return dict(kvco_taps=np.abs(gains[:2]), kvco_mid=abs(gains[2]), kvco=abs(gains[3]), vlock=float(vlock),
                preset_error=float(preset))


def oscillator_gains(setup, band, trim, vlock, ib_vco, usage):
    """Static oscillator points at the band holding 6.4 GHz, as the bands bench runs them.

    The tuning ramps stop about 0.11 V short of their source at the varactor, because the 1 kohm
    feed and the 3.75 pF bypass lag the 23 mV/ns ramp, so their fit is extrapolated at the upper tap
    and its slope is poor near both ends. Each point here is its own settled free run instead. The
    bias block's measured ib_vco feeds the tail mirror, and a lock point that leaves its pair is run
    once more about the new point.
    """
    taps = bands.taps(setup.vdd)
    points = []
    for attempt in range(2):
        vtunes = gain_vtunes(taps, WINDOW_CENTRE, vlock)
        if attempt:
            vtunes = vtunes[6:]
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        results = oscillator.run_points(setup.folder / f"gain_{attempt}", setup.header_path, setup.netlist_path,
                                        [(band, trim, vtune) for vtune in vtunes], ibias=ib_vco,
                                        name=f"gain_{attempt}")
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        usage.runs.append(dict(name=f"gain_{attempt}", cpu=after.ru_utime + after.ru_stime - before.ru_utime
                               - before.ru_stime, transient=sum(point["cpu_s"] for point in results),
                               points=sum(point["steps"] for point in results)))
        points = results if not attempt else points[:6] + results
        found = static_gains(points, WINDOW_CENTRE)
        if abs(found["vlock"] - vlock) <= bands.SLOPE_STEP_V:
            break
        vlock = found["vlock"]
    else:
        raise measure.WaveformError(f"the static lock point moved again, to {found['vlock']:.3f} V")
    found["taps"] = taps
    return found


def tuning_fit(vtune, frequency, degree=5):
    if vtune.size < 4 * degree:
        raise measure.WaveformError("too few cycles for the tuning fit")
    return np.polynomial.Polynomial.fit(vtune, frequency, degree)


def lock_point(curves, target=TARGET, centre=WINDOW_CENTRE, window=(0.30, 0.85)):
    """Band whose tuning curve reaches TARGET nearest the window centre, its vtune and its fit."""
    found = []
    for band, (vtune, frequency) in curves.items():
        fit = tuning_fit(vtune, frequency)
        grid = np.linspace(max(window[0], vtune.min()), min(window[1], vtune.max()), 2001)
        values = fit(grid) - target
        change = np.nonzero(np.sign(values[:-1]) != np.sign(values[1:]))[0]
        for index in change:
            point = optimize.brentq(lambda v: fit(v) - target, grid[index], grid[index + 1])
            found.append((abs(point - centre), band, point, fit))
    if not found:
        raise measure.WaveformError(f"no measured band reaches {target / 1e9:.2f} GHz in the window")
    _, band, vtune, fit = min(found, key=lambda item: item[0])
    return band, vtune, fit

# pfd and pump

def pump_pulse_deck(setup, vlock, skew, stop, window, hints=()):
    written = {CLOCK_PLACE: [f"vclk clk_src 0 pulse(0 {setup.vdd} {3.4384e-9 + skew:.6e} 30p 30p 1.22n 2.5n)"],
               VCTRL_PLACE: [f"vctrl vctrl 0 {vlock:.4f}"],
               HINTS_PLACE: [f".nodeset {hint}" for hint in hints]}
    cycles = round(window / REFERENCE_PERIOD)
    return plain_deck(setup, PUMP_PULSE_DECK, written, f".param stop={stop:.4e} cycles={cycles}")


def pump_pulses(setup, vlock, usage, hints=(), skew=-60e-12, stop=25e-9, window=10e-9, name="pump_pulses"):
    """UP and DN widths, the mean skew and the net charge a reference cycle, at a fixed feedback skew.

    With the pump enabled after the first pair of edges, the per-cycle charge settles within
    two cycles of the enable, so the last two of five cycles are read.
    """
    # the dividers load alternate reference edges differently, so every figure covers whole pairs of cycles
    count = round(window / REFERENCE_PERIOD)
    if count % 2 or count > round(stop / REFERENCE_PERIOD) - 3 or not np.isclose(window / REFERENCE_PERIOD, count):
        raise ValueError("the pump window must be an even number of cycles after the first two")
    log = run(setup, pump_pulse_deck(setup, vlock, skew, stop, window, hints), name, usage)
    return echoed(log, ["skew_s", "up_width", "dn_width", "charge_c"])


def static_offset(skew, charge, current):
    """fb - ref at which the net charge is zero, from one skew. The pump's dn takes the pfd's up, so
    a lagging feedback edge (positive skew) pulls charge out of vctrl."""
    if current <= 0:
        raise measure.WaveformError("pump current must be positive")
    skew = (skew + 2.5e-9) % 5e-9 - 2.5e-9
    return skew + charge / current


def zero_charge_skew(first, second):
    """fb - ref at which the net charge is zero, and the charge a second of skew (A), on the line
    through two (skew, charge) points. Near zero the pfd and pump net more charge a ps than the
    pump's dc current, so a line through one skew with the dc current as its slope misplaces it."""
    skews = [(skew + 2.5e-9) % 5e-9 - 2.5e-9 for skew, _ in (first, second)]
    charges = [charge for _, charge in (first, second)]
    if not np.all(np.isfinite(skews + charges)) or abs(skews[1] - skews[0]) < 1e-12:
        raise measure.WaveformError("the two pump runs need distinct, finite skews and charges")
    slope = (charges[1] - charges[0]) / (skews[1] - skews[0])
    if slope >= 0:
        raise measure.WaveformError(f"the charge rises with a lagging feedback edge ({slope * 1e6:.1f} uA)")
    return skews[0] - charges[0] / slope, -slope


def pump_offset(setup, vlock, current, usage, hints=(), skew=-60e-12):
    """Static offset and charge slope from two pump runs, the second placed at the first run's estimate,
    or SEPARATION from the first when the estimate lies nearer, since two runs at one skew give no line."""
    first = pump_pulses(setup, vlock, usage, hints, skew=skew)
    estimate = static_offset(first["skew_s"], first["charge_c"], current)
    moved = (first["skew_s"] + 2.5e-9) % 5e-9 - 2.5e-9
    step = estimate - moved
    if abs(step) < SEPARATION:
        step = SEPARATION if step >= 0 else -SEPARATION
    second = pump_pulses(setup, vlock, usage, hints, skew=skew + step, name="pump_pulses_near")
    offset, slope = zero_charge_skew((first["skew_s"], first["charge_c"]), (second["skew_s"], second["charge_c"]))
    overlap = min(second["up_width"], second["dn_width"])
    return dict(offset=offset, slope=slope, overlap=overlap, estimate=estimate)


# the model stage

MODEL_FIGURES = ("bandwidth_mhz", "phase_margin_deg", "jitter_trimmed_ps", "jitter_fallback_ps",
                 "lock_time_trimmed_us", "lock_time_fallback_us", "bandwidth_at_taps_min_mhz",
                 "bandwidth_at_taps_max_mhz", "phase_margin_at_taps_deg")
# the output buffer and dividers are not measured; their lines of the jitter budget are added
DIVIDER_ALLOWANCE = 0.2e-12
BUFFER_ALLOWANCE = 0.15e-12
LOGIC_PACKAGE = ROOT / "rtl" / "pll_logic_pkg.sv"


def measure_blocks(setup, usage):
    corner = setup.corner
    preset_band = PRESET_BAND[corner]
    blocks = dict(corner=corner)

    # the oscillator noise comes first, because its trim sweep sets the trimmed code
    found = oscillator_noise.shared(setup, usage)
    trimmed = found.trimmed
    blocks.update(trim_errors=found.trim_errors, trimmed_code=trimmed, oscillator_noise=found,
                  oscillator={code: (found.sensitivities[code], found.noise[code]) for code in found.codes})

    small = small_signal(setup, usage)
    blocks.update(ib_vco=small["ib_vco"], ib_cml=small["ib_cml"])

    curves, band, ramp_vlock, _ = lock_search(setup, preset_band, trimmed, usage)
    gains = oscillator_gains(setup, band, trimmed, ramp_vlock, small["ib_vco"], usage)
    vlock = gains["vlock"]
    blocks.update(band=band, vlock=vlock, ramp_vlock=ramp_vlock, kvco=gains["kvco"], kvco_taps=gains["kvco_taps"],
                  kvco_mid=gains["kvco_mid"], taps=gains["taps"], preset_error=gains["preset_error"])

    blocks["icp_up"] = float(np.interp(vlock, PUMP_POINTS, small["pump_up"]))
    blocks["icp_dn"] = float(np.interp(vlock, PUMP_POINTS, small["pump_dn"]))
    noise = np.array([np.interp(vlock, PUMP_POINTS, small["pump_noise"][:, column])
                      for column in range(small["pump_noise"].shape[1])])
    blocks.update(pump_noise_frequency=small["pump_noise_frequency"], pump_noise=noise)
    blocks["filter"] = fit_filter(small["filter_frequency"], small["filter_impedance"], small["filter_node"])

    pulses = pump_offset(setup, vlock, (blocks["icp_up"] + blocks["icp_dn"]) / 2, usage, small["bias_hints"])
    blocks["overlap"] = pulses["overlap"]
    blocks["offset"] = pulses["offset"]
    return blocks


def loop_of(blocks, kvco=None, offset=0.0):
    from fabclk import model
    element = blocks["filter"]
    return model.Loop((blocks["icp_up"] + blocks["icp_dn"]) / 2, element["r1"], element["c1"], element["c2"],
                      element["r3"], element["c3"], kvco if kvco is not None else blocks["kvco"], offset=offset)


SPECTRUM = np.logspace(3, 9, 601)
SPECTRA_FILE = "noise_by_source.csv"
SOURCES = ("oscillator_flicker", "oscillator_thermal", "pump", "r1", "r3", "reference", "dividers", "buffer")
ASSUMED = dict(dividers=DIVIDER_ALLOWANCE, buffer=BUFFER_ALLOWANCE)


def pump_source(frequency, noise_frequency, noise, duty):
    """The pump's noise current PSD (A^2/Hz) at FREQUENCY, straight between the deck's points on log axes,
    weighted by DUTY, the share of the reference period in which up and dn both conduct."""
    return np.exp(np.interp(np.log(frequency), np.log(noise_frequency), np.log(noise))) * duty


def output_spectra(blocks, loop, code, frequency=SPECTRUM):
    """Each source's one-sided phase PSD at the oscillator (rad^2/Hz at 6.4 GHz), an estimate from
    simulated sensitivities and device noise. The dividers and the output buffer are not simulated:
    each is a flat line, through the divider's path and at the output, scaled to its budget line."""
    from fabclk import model
    temperature = spice.CORNER_CONDITIONS[blocks["corner"]][1] + 273.15
    duty = blocks["overlap"] * loop.fref
    pump = pump_source(frequency, blocks["pump_noise_frequency"], blocks["pump_noise"], duty)
    sensitivity, noise = blocks["oscillator"][code]
    _, oscillator = oscillator_phase_noise(sensitivity, noise, frequency)
    flat = np.ones(frequency.size)
    sources = dict(oscillator_flicker=oscillator["flicker"], oscillator_thermal=oscillator["thermal"],
                   pump=pump, r1=4 * BOLTZMANN * temperature * loop.r1 * flat,
                   r3=4 * BOLTZMANN * temperature * loop.r3 * flat,
                   reference=model.psd_from_dbc(model.reference_noise(frequency)), dividers=flat)
    spectra = model.output_noise(loop, frequency, sources, through=dict(
        oscillator_flicker="oscillator", oscillator_thermal="oscillator", dividers="divider"))
    spectra["buffer"] = flat
    for name, allowance in ASSUMED.items():
        spectra[name] = spectra[name] * (allowance / model.rms_jitter(frequency, spectra[name], TARGET)) ** 2
    return spectra


def jitter(blocks, loop, code, frequency=SPECTRUM):
    """rms jitter (s) at 1.6 GHz over 10 kHz to 100 MHz, an estimate from simulated sensitivities and
    device noise, each source's share, and each source's spectrum."""
    from fabclk import model
    spectra = output_spectra(blocks, loop, code, frequency)
    shares = {name: model.rms_jitter(frequency, spectra[name], TARGET) for name in SOURCES}
    return float(np.sqrt(sum(value ** 2 for value in shares.values()))), shares, spectra


def write_spectra(path, frequency, spectra, codes):
    """Output phase noise by source and mode, dBc/Hz at 6.4 GHz."""
    from fabclk import model
    columns = [f"{mode}_{name}_dbc" for mode in spectra for name in SOURCES]
    lines = ["# output phase noise by source at 6.4 GHz (dBc/Hz), estimates from simulated sensitivities and "
             "device noise; dividers and buffer are assumed budget lines, not simulated",
             "# codes " + ", ".join(f"{mode} {code}" for mode, code in codes.items()),
             ",".join(["frequency_hz"] + columns)]
    values = np.array([model.dbc_from_psd(spectra[mode][name]) for mode in spectra for name in SOURCES])
    for index, value in enumerate(frequency):
        lines.append(",".join([f"{value:.6e}"] + [f"{level:.3f}" for level in values[:, index]]))
    Path(path).write_text("\n".join(lines) + "\n")


def model_figures(blocks, timings):
    from fabclk import model
    loop = loop_of(blocks, offset=blocks["offset"])
    trimmed = blocks["trimmed_code"]
    figures = dict(bandwidth_mhz=loop.bandwidth() / 1e6, phase_margin_deg=loop.phase_margin())
    shares = {}
    spectra = {}
    for mode, code in (("trimmed", trimmed), ("fallback", PRESET_TRIM)):
        total, shares[mode], spectra[mode] = jitter(blocks, loop, code)
        figures[f"jitter_{mode}_ps"] = total * 1e12
    for mode, flag in (("trimmed", True), ("fallback", False)):
        figures[f"lock_time_{mode}_us"] = model.lock_time(loop, timings, flag, blocks["preset_error"]) * 1e6
    taps = [loop_of(blocks, kvco=gain, offset=loop.offset) for gain in blocks["kvco_taps"]]
    bandwidths = [tap.bandwidth() / 1e6 for tap in taps]
    figures.update(bandwidth_at_taps_min_mhz=min(bandwidths), bandwidth_at_taps_max_mhz=max(bandwidths),
                   phase_margin_at_taps_deg=min(tap.phase_margin() for tap in taps))
    details = dict(lock_band=blocks["band"], vlock_v=blocks["vlock"], ramp_vlock_v=blocks["ramp_vlock"],
                   kvco_mhz_per_v=blocks["kvco"] / 1e6, kvco_mid_mhz_per_v=blocks["kvco_mid"] / 1e6,
                   tap_low_v=blocks["taps"][0], tap_high_v=blocks["taps"][1],
                   kvco_tap_low_mhz_per_v=blocks["kvco_taps"][0] / 1e6,
                   kvco_tap_high_mhz_per_v=blocks["kvco_taps"][1] / 1e6,
                   bandwidth_tap_low_mhz=bandwidths[0], bandwidth_tap_high_mhz=bandwidths[1],
                   icp_up_ua=blocks["icp_up"] * 1e6, icp_dn_ua=blocks["icp_dn"] * 1e6,
                   r1_kohm=loop.r1 / 1e3, c1_pf=loop.c1 * 1e12, c2_pf=loop.c2 * 1e12, r3_kohm=loop.r3 / 1e3,
                   c3_pf=loop.c3 * 1e12, filter_fit_error_pct=blocks["filter"]["fit_error"] * 100,
                   overlap_ps=blocks["overlap"] * 1e12, trimmed_code=trimmed,
                   preset_error_mhz=blocks["preset_error"] / 1e6, offset_ps=loop.offset * 1e12,
                   close_trimmed_cycles=model.sequencer_cycles(timings, True),
                   close_fallback_cycles=model.sequencer_cycles(timings, False),
                   settling_us=max(model.settling_time(loop, sign * 0.5 / loop.fref * (1 - 1e-6),
                                                       blocks["preset_error"]) for sign in (1, -1)) * 1e6)
    for mode, values in shares.items():
        oscillator = np.hypot(values["oscillator_flicker"], values["oscillator_thermal"])
        for name, value in {**values, "oscillator": oscillator}.items():
            details[f"jitter_{mode}_{name}_ps"] = value * 1e12
        for name, value in values.items():
            details[f"jitter_{mode}_{name}_pct"] = 100 * value ** 2 / sum(part ** 2 for part in values.values())
    return figures, details, spectra


def measure_loop(setup, usage, oscillator=None):
    """The loop's parameters alone (pump, filter, gain at the lock point and the static offset), and
    the figures of the two pump runs that place the offset.

    OSCILLATOR, a dict of kvco (Hz/V, magnitude) and vlock (V), stands for the oscillator runs
    when the caller has fitted the oscillator itself.
    """
    corner = setup.corner
    small = small_signal(setup, usage)
    if oscillator is None:
        _, trimmed = trim_balance(setup, PRESET_BAND[corner], usage)
        _, band, ramp_vlock, _ = lock_search(setup, PRESET_BAND[corner], trimmed, usage)
        gains = oscillator_gains(setup, band, trimmed, ramp_vlock, small["ib_vco"], usage)
    else:
        gains = oscillator
    vlock = gains["vlock"]
    icp = (np.interp(vlock, PUMP_POINTS, small["pump_up"]) + np.interp(vlock, PUMP_POINTS, small["pump_dn"])) / 2
    pulses = pump_offset(setup, vlock, icp, usage, small["bias_hints"])
    blocks = dict(icp_up=icp, icp_dn=icp, kvco=gains["kvco"],
                  filter=fit_filter(small["filter_frequency"], small["filter_impedance"], small["filter_node"]))
    return loop_of(blocks, offset=pulses["offset"]), pulses


def step_error(reference, errors, step, release, loop):
    """Largest gap between the measured fb - ref after release and the model's phase-step response,
    as a percentage of the step. The model starts at STEP and settles to its static offset."""
    reference = np.asarray(reference, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if reference.size < 10 or reference.shape != errors.shape or not np.all(np.isfinite(errors)):
        raise measure.WaveformError("the settling run's phase errors are missing or garbled")
    if step == 0:
        raise ValueError("the step must not be zero")
    after = reference >= release
    if np.count_nonzero(after) < 10:
        raise measure.WaveformError("fewer than ten reference edges after release")
    predicted = loop.phase_step(reference[after] - release, step - loop.offset)
    return float(np.max(np.abs(errors[after] - predicted)) / abs(step) * 100)


DIVIDER_NOTE = (f"note: divider and output buffer jitter are not measured; the architecture's budget lines of "
                f"{DIVIDER_ALLOWANCE * 1e12:.2f} ps (reference and dividers) and {BUFFER_ALLOWANCE * 1e12:.2f} ps "
                f"(output buffer) are assumed, added in quadrature, and drawn as flat lines scaled to them")
ESTIMATE_NOTE = ("note: jitter and phase noise are estimates from simulated impulse sensitivities and device "
                 ".noise at the cycle's bias points, with the reference assumed at -150 dBc/Hz floor and "
                 "-135 dBc/Hz at 10 kHz")


def model_stage(setup):
    from fabclk import model
    usage = Usage()
    try:
        timings = model.logic_timings(LOGIC_PACKAGE.read_text())
        blocks = measure_blocks(setup, usage)
        figures, details, spectra = model_figures(blocks, timings)
        write_spectra(setup.folder / SPECTRA_FILE, SPECTRUM, spectra,
                      dict(trimmed=blocks["trimmed_code"], fallback=PRESET_TRIM))
    except (OSError, spice.SimulationError, measure.WaveformError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    print(ESTIMATE_NOTE)
    print(oscillator_noise.source_note(blocks["oscillator_noise"], setup))
    print(f"note: output phase noise by source in both modes is written to {SPECTRA_FILE} in the run folder")
    print(DIVIDER_NOTE)
    print("note: lock time is the logic's sequence to CLOSE from its package's timings, the model's settling "
          "within 30 ps from a half-period error at CLOSE, and LOCK_CYCLES of phase_ok")
    for name, value in {**details, **figures}.items():
        print(f"{name} = {value:.6g}")
    for line in usage.lines():
        print(line)
    return 0


def agreement_stage(setup, step, release, oscillator=None, run="settle"):
    usage = Usage()
    try:
        data = np.loadtxt(setup.folder / "phase_error.txt", ndmin=2)
        if data.shape[1] != 2:
            raise measure.WaveformError("phase_error.txt must hold two columns")
        loop, pulses = measure_loop(setup, usage, oscillator)
        error = step_error(data[:, 0], data[:, 1], step, release, loop)
    except (OSError, spice.SimulationError, measure.WaveformError, ValueError) as failure:
        print(f"model comparison failed: {failure}", file=sys.stderr)
        return 1
    source = "the loop bench's own oscillator fit" if oscillator else "the model's oscillator runs"
    print(f"note: step_error_pct compares the model's phase-step response with the {run} run; "
          f"the model's oscillator gain comes from {source}")
    print(f"model_kvco_mhz_per_v = {loop.kvco / 1e6:.6g}")
    print(f"model_bandwidth_mhz = {loop.bandwidth() / 1e6:.6g}")
    print(f"model_offset_ps = {loop.offset * 1e12:.6g}")
    print(f"model_offset_one_skew_ps = {pulses['estimate'] * 1e12:.6g}")
    print(f"model_charge_slope_ua = {pulses['slope'] * 1e6:.6g}")
    print(f"model_icp_ua = {loop.icp * 1e6:.6g}")
    print(f"step_error_pct = {error:.6g}")
    print(f"model_cpu_s = {usage.seconds:.4g}")
    print(f"model_time_points = {usage.points}")
    return 0
