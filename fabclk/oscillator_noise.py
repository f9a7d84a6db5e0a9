import fcntl
import hashlib
import os
import pickle
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import optimize

from fabclk import bands, free_run, measure
from fabclk.free_run import (PRESET_BAND, PRESET_TRIM, ROOT, TARGET, TRIM_CODES, WINDOW_CENTRE, crossings,
                             simulate_oscillator)
from fabclk.runs import run

KICK_CHARGE = 20e-15
KICKS_TANK = 14
KICKS_TAIL = 6
KICK_SPACING = 8
# the kick record at 100 steps a cycle gives the phase noise at 100 khz within 0.12 db of 200 steps,
# well inside the fit's own spread, at half the cpu
ISF_STEPS_PER_CYCLE = 100
# the levels take their means from the pushing run and move by under 0.01 db when the kick fit's
# harmonics change, so the kicks run five cycles apart at 50 steps a cycle, and the pushing run,
# which reads a difference of two frequencies, at 36
KICK_RUN = dict(steps_per_cycle=50, spacing=5, after=3e-9, push_steps=36)
BIAS_POINTS = 8
HELD_NODES = ("tankp", "tankn", "tail")
SENSE_OHMS = 1.0
BIAS_POINT_DECK = ROOT / "benches" / "oscillator" / "bias_points_tb.sp"
CACHE = ROOT / "build" / "oscillator_noise"


def kick_plan(start, period, tank=KICKS_TANK, tail=KICKS_TAIL, spacing=KICK_SPACING):
    """Kick times: tank kicks step through the cycle by 1/tank of a period, then the tail kicks."""
    kicks = []
    time = start
    for count, node in ((tank, "tankp"), (tail, "tail")):
        for _ in range(count):
            kicks.append((node, time))
            time += spacing * period + period / count
    return kicks, time


def kick_responses(edges, kicks, record_start, fast=0.2e-9, slow=2.0e-9):
    """Final shift of the edge times for each kick, from one record of rising tank crossings.

    The record is fitted by a smooth trend, an alternate-cycle term (the divider loads the two
    tank sides in turn) and, for each kick, a step with a fast and a slow recovery. The time
    constants are refined by least squares, because the slow one is set by the tail mirror.
    """
    edges = np.asarray(edges, dtype=float)
    use = edges > record_start
    if np.count_nonzero(use) < 4 * len(kicks) + 20:
        raise measure.WaveformError("too few cycles in the kick record")
    edges = edges[use]
    index = np.arange(edges.size, dtype=float)
    scaled = index / index[-1]
    times = np.array([time for _, time in kicks])

    def columns(taus):
        trend = [scaled ** power for power in range(4)] + [(-1.0) ** index]
        trend += [np.exp(-(edges - edges[0]) / tau) for tau in (taus[1], taus[1] / 2)]
        steps = []
        for time in times:
            on = (edges > time).astype(float)
            delay = np.clip(edges - time, 0, None)
            steps += [on, on * (1 - np.exp(-delay / taus[0])), on * (1 - np.exp(-delay / taus[1]))]
        return np.array(trend + steps).T, len(trend)

    def solve(taus):
        matrix, offset = columns(taus)
        solution, *_ = np.linalg.lstsq(matrix, edges, rcond=None)
        residual = edges - matrix @ solution
        return solution[offset:].reshape(len(times), 3).sum(axis=1), float(np.sqrt(np.mean(residual ** 2)))

    best = optimize.minimize(lambda logs: solve(np.exp(logs))[1], np.log([fast, slow]), method="Nelder-Mead",
                             options=dict(xatol=1e-3, fatol=1e-18, maxiter=200))
    shifts, rms = solve(np.exp(best.x))
    return shifts, rms, np.exp(best.x)


def largest_gap(phases):
    """Largest gap between phases around the cycle (rad)."""
    ordered = np.sort(np.asarray(phases, dtype=float) % (2 * np.pi))
    return float(np.max(np.diff(np.append(ordered, ordered[0] + 2 * np.pi))))


def kick_phases(edges, kicks, period):
    """Phase of each kick in the cycle (rad), 0 at the rising crossing of tankp - tankn."""
    phases = []
    for _, time in kicks:
        before = edges[edges <= time]
        if before.size == 0:
            raise measure.WaveformError("a kick comes before the first crossing")
        phases.append(2 * np.pi * ((time + 2.5e-12 - before[-1]) / period % 1.0))
    return np.array(phases)


class FourierSeries:
    """A real Fourier series in the phase of the cycle, fitted through samples."""

    def __init__(self, phases, values, order):
        phases = np.asarray(phases, dtype=float)
        if phases.size < 2 * order + 1:
            raise measure.WaveformError(f"{phases.size} samples for a Fourier fit of order {order}")
        self.order = order
        self.coefficients, *_ = np.linalg.lstsq(self._columns(phases), np.asarray(values, dtype=float), rcond=None)

    def _columns(self, phases):
        columns = [np.ones_like(phases)]
        for harmonic in range(1, self.order + 1):
            columns += [np.cos(harmonic * phases), np.sin(harmonic * phases)]
        return np.array(columns).T

    def __call__(self, phases):
        phases = np.asarray(phases, dtype=float)
        return self._columns(phases.ravel()) @ self.coefficients


@dataclass
class Sensitivity:
    tank: object
    tail: object
    period: float
    samples: dict
    fit_rms: float
    taus: tuple
    kick_means: tuple = (np.nan, np.nan)

    def use_means(self, tank, tail):
        """Replace the kick fit's means (rad/C) by measured ones, keeping the fit's for the record."""
        self.kick_means = (float(self.tank.coefficients[0]), float(self.tail.coefficients[0]))
        self.tank.coefficients[0] = tank
        self.tail.coefficients[0] = tail


def isf_run(setup, band, vtune, codes, usage, settle=9e-9, after=6e-9, spacing=KICK_SPACING,
            steps_per_cycle=ISF_STEPS_PER_CYCLE, frequencies=None, push_steps=50):
    """Impulse sensitivities at each trim code: the harmonics from one transient of charge kicks, the
    means from a run of DC currents, and the bias points of the cycle. The pushing run also gives the
    swing and supply current at each code."""
    periods = {code: kick_period((frequencies or {}).get(code, TARGET), steps_per_cycle) for code in codes}
    plans, stop = isf_plans(codes, settle, after, spacing, periods)
    trim_steps = [(begin, code) for code, begin, _ in plans]
    all_kicks = [kick for _, _, kicks in plans for kick in kicks]
    time, waves = simulate_oscillator(
        setup, "isf", usage, ["tankp", "tankn", "tail"], band_steps=[(0.0, band)], trim_steps=trim_steps,
        vtune_points=[(0.0, vtune)], stop=stop, steps_per_cycle=steps_per_cycle, kicks=all_kicks)
    sensitivities = analyse_isf(time, waves, plans, stop)
    means, points = pushing_run(setup, band, vtune, codes, usage, steps_per_cycle=push_steps)
    for code, sensitivity in sensitivities.items():
        sensitivity.use_means(means[code]["tankp"], means[code]["tail"])
    return sensitivities, points


# the kick record cannot tell a long slow recovery from a larger step, and the mean of the sensitivity
# follows that choice, so the mean comes from the frequency under a dc current instead
PUSH_CURRENT = 50e-6
PUSH_NODES = ("tankp", "tail")


def push_plans(codes, settle=9e-9, dwell=9e-9, window=3e-9, current=PUSH_CURRENT, nodes=PUSH_NODES):
    """Trim steps, current waveforms and frequency windows of the pushing run.

    After each code settles, a dc current of either sign is held at each of NODES in turn (tankp
    and then the tail node), and the frequency is read over the last WINDOW of each dwell."""
    trim_steps = []
    levels = {node: [] for node in nodes}
    windows = []
    time = 0.0
    for code in codes:
        trim_steps.append((time, code))
        time += settle
        for node in nodes:
            for sign in (1, -1):
                levels[node].append((time, sign * current))
                time += dwell
                windows.append((code, node, sign, time - window, time))
            levels[node].append((time, 0.0))
    injections = []
    for node, steps in levels.items():
        points = [(0.0, 0.0)]
        for when, level in steps:
            points += [(when, points[-1][1]), (when + 50e-12, level)]
        injections.append((node, points))
    return trim_steps, injections, windows, time


def analyse_pushing(edges, windows, current=PUSH_CURRENT):
    """Mean sensitivity (rad/C) of each node at each code, 2 pi times the frequency change a coulomb
    a second: a dc current I moves the phase at the rate mean(gamma) I."""
    edges = np.asarray(edges, dtype=float)
    frequency = {}
    for code, node, sign, start, stop in windows:
        inside = edges[(edges >= start) & (edges <= stop)]
        if inside.size < 8:
            raise measure.WaveformError(f"trim code {code}: {inside.size} cycles in the {node} pushing window")
        frequency[code, node, sign] = (inside.size - 1) / (inside[-1] - inside[0])
    means = {}
    for code, node, sign, _, _ in windows:
        if sign > 0:
            change = frequency[code, node, 1] - frequency[code, node, -1]
            means.setdefault(code, {})[node] = float(2 * np.pi * change / (2 * current))
    return means


def quiet_windows(trim_steps, settle=9e-9, window=3e-9):
    """(code, start, stop) of the last WINDOW of each code's settling, before any current is pushed."""
    return [(code, time + settle - window, time + settle) for time, code in trim_steps]


def operating_point(time, waves, edges, start, stop):
    """Swing (V, the fundamental's amplitude of tankp - tankn) and mean supply current (A) over the
    whole cycles between START and STOP."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 4:
        raise measure.WaveformError(f"{inside.size} cycles between {start:.3e} and {stop:.3e} s")
    first, last = inside[0], inside[-1]
    frequency = (inside.size - 1) / (last - first)
    points = np.concatenate([[first], time[(time > first) & (time < last)], [last]])
    difference = np.interp(points, time, waves["tankp"] - waves["tankn"])
    supply = np.interp(points, time, waves["supply"])
    phase = 2 * np.pi * frequency * (points - first)
    cosine = np.trapezoid(difference * np.cos(phase), points)
    sine = np.trapezoid(difference * np.sin(phase), points)
    span = last - first
    return float(2 * np.hypot(cosine, sine) / span), float(np.trapezoid(supply, points) / span)


def pushing_run(setup, band, vtune, codes, usage, steps_per_cycle=50, nodes=PUSH_NODES, name="pushing", settle=9e-9):
    """Mean sensitivities at each code (analyse_pushing), and the swing and supply current at each
    code (operating_point) over the end of its settling."""
    trim_steps, injections, windows, stop = push_plans(codes, settle=settle, nodes=nodes)
    time, waves = simulate_oscillator(
        setup, name, usage, ["tankp", "tankn", "supply"], band_steps=[(0.0, band)], trim_steps=trim_steps,
        vtune_points=[(0.0, vtune)], stop=stop, steps_per_cycle=steps_per_cycle, injections=injections)
    edges = crossings(time, waves)
    points = {code: operating_point(time, waves, edges, start, end)
              for code, start, end in quiet_windows(trim_steps, settle)}
    return analyse_pushing(edges, windows), points


# the tail's pushing still moves 9 ns into each dwell, so a tap run holds its currents off for as long
# as the window centre's run takes to reach the tail, after the code step and the two tankp dwells.
# started at 9 ns, the tail read 4 % stronger at the window centre (side run at typical, schematic)
TAP_SETTLE = 27e-9


def tap_pushing(setup, band, code, usage, steps_per_cycle):
    """Mean tail sensitivity (rad/C) at CODE with vtune at each window tap.

    Each tap has a short run of its own that starts from its operating point. vtune reaches the
    varactor through 1 kohm into about 5 pF, and a step between the taps would drift the frequency
    for some 35 ns."""
    means = {}
    names = []
    for vtune, place in zip(bands.taps(setup.vdd), ("lower", "upper")):
        names.append(f"pushing_{place}_tap")
        found, _ = pushing_run(setup, band, vtune, [code], usage, steps_per_cycle, nodes=("tail",), name=names[-1],
                               settle=TAP_SETTLE)
        means[vtune] = found[code]["tail"]
    usage.merge(names, "pushing_taps")
    return means


def kick_period(frequency, steps_per_cycle, measured_steps=50):
    """Period of the kick run from a frequency read at MEASURED_STEPS a cycle. Trapezoidal integration
    lowers the frequency by (2 pi / steps)^2 / 12, and the kicks must step through the run's own cycle."""
    warp = ((2 * np.pi / measured_steps) ** 2 - (2 * np.pi / steps_per_cycle) ** 2) / 12
    return (1 - warp) / frequency


def isf_plans(codes, settle=9e-9, after=6e-9, spacing=KICK_SPACING, periods=None):
    """Kick plan of each trim code in one transient, and the transient's end."""
    plans = []
    start = 0.0
    for code in codes:
        period = (periods or {}).get(code, 1 / TARGET)
        kicks, end = kick_plan(start + settle, period, spacing=spacing)
        plans.append((code, start, kicks))
        start = end + after
    return plans, start


def analyse_isf(time, waves, plans, stop):
    edges = crossings(time, waves)
    result = {}
    for (code, begin, kicks), end in zip(plans, [plan[1] for plan in plans[1:]] + [stop]):
        record = edges[edges < end]
        first_kick = kicks[0][1]
        quiet = record[(record > first_kick - 1.5e-9) & (record < first_kick)]
        if quiet.size < 4:
            raise measure.WaveformError(f"trim code {code}: no quiet cycles before the kicks")
        local_period = float(np.mean(np.diff(quiet)))
        shifts, rms, taus = kick_responses(record, kicks, first_kick - 1.5e-9)
        phases = kick_phases(record, kicks, local_period)
        sensitivity = -2 * np.pi * shifts / local_period / KICK_CHARGE
        tank = np.array([node == "tankp" for node, _ in kicks])
        for where, count in ((tank, KICKS_TANK), (~tank, KICKS_TAIL)):
            if largest_gap(phases[where]) > 2 * 2 * np.pi / count:
                raise measure.WaveformError(
                    f"trim code {code}: the kicks leave {largest_gap(phases[where]) / 2 / np.pi:.0%} of the cycle "
                    f"unsampled; the kick run's period is {local_period * 1e12:.2f} ps")

        # bias points over the last quiet cycle
        cycle_start = quiet[-2]
        samples = {}
        for node in ("tankp", "tankn", "tail"):
            points = cycle_start + local_period * np.arange(BIAS_POINTS) / BIAS_POINTS
            samples[node] = np.interp(points, time, waves[node])
        result[code] = Sensitivity(
            tank=FourierSeries(phases[tank], sensitivity[tank], 4),
            tail=FourierSeries(phases[~tank], sensitivity[~tank], 2),
            period=local_period, samples=samples, fit_rms=rms, taus=tuple(taus))
    return result



BASEBAND = (1e3, 1e4, 1e5, 1e6, 1e7, 1e8)
# sub-vectors of a device's noise that are flicker: psp's, the resistors' and the bipolars'
FLICKER_PARTS = ("flicker", "1overf", "1overfbe", "1overfbep")


def bias_point_deck(setup, band, vtune, code, held, carrier):
    """The bias-point bench with the corner's header and cells and one point's parameters written in."""
    lines = BIAS_POINT_DECK.read_text().splitlines()
    if lines.count(".control") != 1:
        raise measure.WaveformError(f"{BIAS_POINT_DECK} must hold one .control line")
    values = " ".join(f"held_{node}={held[node]:.5f}" for node in HELD_NODES)
    # a later .param takes precedence over the deck's own defaults
    parameters = f".param band={band} trim={code} vtune={vtune:.4f} carrier={carrier:.6e} {values}"
    control = lines.index(".control")
    return "\n".join([lines[0], f".include {setup.header_path}", f".include {setup.netlist_path}",
                      *lines[1:control], parameters, "", *lines[control:]]) + "\n"


@dataclass
class DeviceNoise:
    """Noise current (A^2/Hz) of each device at each bias point (rows) and held node (columns
    tankp, tankn, tail): white at the carrier, and flicker and the rest at the BASEBAND frequencies
    (last axis)."""
    frequency: np.ndarray
    carrier: dict
    flicker: dict
    baseband: dict

    def seen(self, device):
        return np.max(np.maximum(self.carrier[device], (self.flicker[device] + self.baseband[device]).max(axis=2)),
                      axis=0)


def device_noise(setup, band, vtune, code, samples, carrier, usage):
    """Every device's noise seen at each held node and bias point, at the carrier and at baseband.

    Each bias point is its own ngspice process, which holds one point's plots at a time."""
    written = setup.folder / "bias_point.raw"
    plots = []
    for point in range(BIAS_POINTS):
        name = f"bias_points_{code}_{point}"
        written.unlink(missing_ok=True)
        held = {node: samples[node][point] for node in HELD_NODES}
        run(setup, bias_point_deck(setup, band, vtune, code, held, carrier), name, usage)
        target = setup.folder / f"{name}.raw"
        written.rename(target)
        found = measure.read_raw(target)
        if len(found) != 2 * len(HELD_NODES):
            raise measure.WaveformError(f"{name}: {len(found)} noise plots, {2 * len(HELD_NODES)} expected")
        plots += found
    usage.merge([f"bias_points_{code}_{point}" for point in range(BIAS_POINTS)], f"bias_points_{code}")
    return read_device_noise(plots)


def read_device_noise(plots):
    expected = BIAS_POINTS * 3 * 2
    if len(plots) != expected:
        raise measure.WaveformError(f"{len(plots)} noise plots, {expected} expected")
    names = {name for _, vectors in plots for name in vectors}
    devices = device_totals(names)
    shape = (BIAS_POINTS, 3, len(BASEBAND))
    noise = DeviceNoise(np.array(BASEBAND), {device: np.zeros(shape[:2]) for device in devices},
                        {device: np.zeros(shape) for device in devices},
                        {device: np.zeros(shape) for device in devices})
    position = 0
    for point in range(BIAS_POINTS):
        for column in range(3):
            low = plots[position][1]
            high = plots[position + 1][1]
            position += 2
            if ("frequency" not in low or "frequency" not in high
                    or not np.allclose(low["frequency"], BASEBAND, rtol=1e-6) or high["frequency"].size != 2):
                raise measure.WaveformError("a bias-point noise plot has the wrong frequencies")
            for device in devices:
                key = f"onoise_{device}"
                if key not in low or key not in high:
                    continue
                parts = [f"{key}_{part}" for part in FLICKER_PARTS if f"{key}_{part}" in low]
                flicker_low = sum((low[part] for part in parts), np.zeros(len(BASEBAND)))
                flicker_high = sum(high[part][0] for part in parts) if parts else 0.0
                noise.flicker[device][point, column] = flicker_low / SENSE_OHMS ** 2
                noise.baseband[device][point, column] = np.clip(low[key] - flicker_low, 0, None) / SENSE_OHMS ** 2
                noise.carrier[device][point, column] = max(high[key][0] - flicker_high, 0.0) / SENSE_OHMS ** 2
    return noise


def device_totals(names):
    """Devices of the per-device noise totals: an onoise vector whose name extends another's by
    an underscore is one contribution of that device, not a device."""
    names = sorted(name[len("onoise_"):] for name in names
                   if name.startswith("onoise_") and name != "onoise_spectrum")
    if not names:
        raise measure.WaveformError("no per-device noise in the noise plots")
    totals = []
    for name in names:
        if not any(name.startswith(other + "_") for other in totals):
            totals.append(name)
    return totals


def oscillator_phase_noise(sensitivity, noise, offsets):
    """Single-sideband phase noise (dBc/Hz) of the free-running oscillator at each offset, an estimate
    from the measured impulse sensitivity and the device noise at the cycle's bias points, and its
    flicker and thermal parts as one-sided phase PSDs (rad^2/Hz).

    Each device's noise at baseband reaches the phase through the mean of its sensitivity times
    its modulation, and its white noise near the carrier's harmonics through the rest of the mean
    square. Flicker and thermal noise of one device are independent and summed as powers."""
    phases = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    gamma = np.array([sensitivity.tank(phases), sensitivity.tank(phases + np.pi), sensitivity.tail(phases)]).T
    flicker = np.zeros(len(noise.frequency))
    thermal = np.zeros(len(noise.frequency))
    for device in noise.carrier:
        seen = noise.seen(device)
        order = np.argsort(seen)[::-1]
        if seen[order[0]] <= 0:
            continue
        # a device between two held nodes shows its current at both, with opposite signs
        if seen[order[1]] > 0.5 * seen[order[0]]:
            first, second = order[0], order[1]
            pairs = [(gamma[:, first] - gamma[:, second], [first, second])]
        else:
            pairs = [(gamma[:, column], [column]) for column in range(3)]
        for weight, columns in pairs:
            carrier = np.mean([noise.carrier[device][:, column] for column in columns], axis=0)
            low = np.mean([noise.flicker[device][:, column] for column in columns], axis=0)
            rest = np.mean([noise.baseband[device][:, column] for column in columns], axis=0)
            mean_square = np.mean(weight ** 2 * carrier) - np.mean(weight * np.sqrt(carrier)) ** 2
            flicker += np.mean(weight[:, None] * np.sqrt(low), axis=0) ** 2
            thermal += np.mean(weight[:, None] * np.sqrt(rest), axis=0) ** 2 + mean_square
    offsets = np.asarray(offsets, dtype=float)
    scale = (2 * np.pi * offsets) ** 2
    parts = dict(flicker=loglog(noise.frequency, flicker, offsets) / scale,
                 thermal=loglog(noise.frequency, thermal, offsets) / scale)
    return 10 * np.log10((parts["flicker"] + parts["thermal"]) / 2), parts


def loglog(frequency, values, at):
    """VALUES at AT, straight between the samples on log-log axes and along the end slopes beyond."""
    logs = np.log(np.clip(values, 1e-300, None))
    where = np.log(at)
    axis = np.log(frequency)
    inside = np.interp(where, axis, logs)
    below = logs[0] + (where - axis[0]) * (logs[1] - logs[0]) / (axis[1] - axis[0])
    above = logs[-1] + (where - axis[-1]) * (logs[-1] - logs[-2]) / (axis[-1] - axis[-2])
    return np.exp(np.where(where < axis[0], below, np.where(where > axis[-1], above, inside)))



# one characterisation a corner, shared by the model and phase_noise benches

@dataclass
class OscillatorNoise:
    """Trim sweep, impulse sensitivities and device noise of the free-running oscillator at one
    band and vtune, for the trimmed and preset codes, and the run folder that computed them."""
    corner: str
    band: int
    vtune: float
    trimmed: int
    trim_errors: np.ndarray
    trim_frequencies: np.ndarray
    sensitivities: dict
    noise: dict
    folder: str
    runs: list = field(default_factory=list)
    swing: dict = field(default_factory=dict)
    power: dict = field(default_factory=dict)
    tap_means: dict = field(default_factory=dict)

    @property
    def codes(self):
        return list(self.sensitivities)


def measure_oscillator(setup, usage):
    """Trim sweep at the preset band and window centre, then kicks, pushing and bias points at the
    trimmed and preset codes, each kick plan placed on the frequency that the sweep read at its code,
    and the tail's pushing at the window taps at the trimmed code."""
    band = PRESET_BAND[setup.corner]
    first = len(usage.runs)
    errors, trimmed, measured = free_run.trim_sweep(setup, band, usage)
    codes = list(dict.fromkeys([trimmed, PRESET_TRIM]))
    frequencies = {code: float(np.interp(code, TRIM_CODES, measured)) for code in codes}
    sensitivities, points = isf_run(setup, band, WINDOW_CENTRE, codes, usage, frequencies=frequencies, **KICK_RUN)
    tap_means = tap_pushing(setup, band, trimmed, usage, KICK_RUN["push_steps"])
    noise = {code: device_noise(setup, band, WINDOW_CENTRE, code, sensitivity.samples, 1 / sensitivity.period, usage)
             for code, sensitivity in sensitivities.items()}
    return OscillatorNoise(setup.corner, band, WINDOW_CENTRE, trimmed, errors, measured, sensitivities, noise,
                           str(setup.folder), [dict(entry) for entry in usage.runs[first:]],
                           swing={code: swing for code, (swing, _) in points.items()},
                           power={code: setup.vdd * current for code, (_, current) in points.items()},
                           tap_means=tap_means)


def cache_key(setup):
    """Hash of what the oscillator noise depends on: corner, supply, models, cells and the code and
    decks that run it. Comment lines of the netlist are left out, as signoff names the bench there."""
    digest = hashlib.sha256()
    cells = "\n".join(line for line in Path(setup.netlist_path).read_text().splitlines() if not line.startswith("*"))
    sources = [Path(__file__).parent / f"{name}.py" for name in ("free_run", "oscillator_noise", "runs", "measure",
                                                                  "spice")]
    taps = " ".join(f"{vtune:.6g}" for vtune in bands.taps(setup.vdd))
    texts = [setup.corner, f"{setup.vdd:.6g}", taps, Path(setup.header_path).read_text(), cells,
             free_run.VCO_LEVEL.read_text(), free_run.DECK.read_text(),
             BIAS_POINT_DECK.read_text(), *(path.read_text() for path in sources)]
    for text in texts:
        digest.update(text.encode())
        digest.update(b"\0")
    return digest.hexdigest()[:24]


def shared(setup, usage):
    """The corner's oscillator noise, computed here or read from a bench run that computed it.

    The first bench to take the lock computes and stores the result, and a bench that waited on the
    lock reads it. A stored result that can't be read fails the bench."""
    folder = CACHE / cache_key(setup)
    folder.mkdir(parents=True, exist_ok=True)
    stored = folder / "result.pickle"
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if stored.exists():
            try:
                with open(stored, "rb") as stream:
                    result = pickle.load(stream)
            except (pickle.UnpicklingError, EOFError, AttributeError, ImportError) as error:
                raise measure.WaveformError(f"the stored oscillator noise {stored} can't be read: {error}") from error
            if not isinstance(result, OscillatorNoise) or result.corner != setup.corner:
                raise measure.WaveformError(f"{stored} does not hold the oscillator noise at {setup.corner}")
            return result
        result = measure_oscillator(setup, usage)
        # written whole and then renamed, so that a bench killed here leaves nothing half written
        partial = folder / f"result.{os.getpid()}.partial"
        with open(partial, "wb") as stream:
            pickle.dump(result, stream)
        os.replace(partial, stored)
    return result


def source_note(result, setup):
    where = "this run" if Path(result.folder) == Path(setup.folder) else f"the run in {result.folder}"
    taps = " and ".join(f"{vtune:.3f}" for vtune in sorted(result.tap_means))
    taps = f", and the tail's pushing at vtune {taps} V, code {result.trimmed}" if taps else ""
    return (f"note: the oscillator noise (trim sweep, kicks, pushing and bias points at band {result.band}, "
            f"vtune {result.vtune:.3f} V, codes {', '.join(str(code) for code in result.codes)}{taps}) was "
            f"computed by {where}")
