import numpy as np


class WaveformError(ValueError):
    pass


def load_columns(path, names):
    """Read an ngspice wrdata file whose vectors are NAMES, on one time axis."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveformError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise WaveformError(f"{path}: expected {2 * len(names)} columns of data, got {data.shape}")
    time = data[:, 0]
    for index in range(1, len(names)):
        if not np.array_equal(time, data[:, 2 * index]):
            raise WaveformError(f"{path}: the vectors do not share one time axis")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite samples")
    step = np.diff(time)
    if np.any(step < 0) or time[-1] <= time[0]:
        raise WaveformError(f"{path}: time does not increase")
    # wrdata prints nine digits, so steps of a femtosecond or less show as repeats
    keep = np.append(step > 0, True)
    return time[keep], {name: data[keep, 2 * index + 1] for index, name in enumerate(names)}


def rising_edges(time, voltage, level):
    """Times at which VOLTAGE rises through LEVEL, interpolated linearly."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.shape != voltage.shape or time.size < 2:
        raise WaveformError("time and voltage must be equal vectors of two samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise WaveformError("non-finite samples")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time does not increase")
    below = voltage[:-1] < level
    above = voltage[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def phase_errors(reference, feedback, period):
    """Feedback edge minus reference edge, one value per reference edge.

    Each reference edge is paired with the nearest feedback edge, which must lie
    within half a period; a positive value means the feedback edge lags.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size == 0 or feedback.size == 0:
        raise WaveformError("no edges")
    nearest = np.searchsorted(feedback, reference)
    errors = []
    for edge, position in zip(reference, nearest):
        candidates = feedback[max(position - 1, 0):position + 1]
        offset = candidates - edge
        best = offset[np.argmin(np.abs(offset))]
        if abs(best) >= period / 2:
            raise WaveformError(f"no feedback edge within half a period of the reference edge at {edge:.4e} s")
        errors.append(best)
    return np.array(errors)


def settled_error(reference, feedback, period, cycles=20):
    """Largest phase-error magnitude over the last CYCLES reference edges."""
    reference = np.asarray(reference, dtype=float)
    if reference.size < cycles:
        raise WaveformError(f"{reference.size} reference edges, fewer than the {cycles} needed")
    errors = phase_errors(reference[-cycles:], feedback, period)
    return float(np.max(np.abs(errors)))


def settled_statistics(reference, feedback, period, cycles=20):
    """Largest magnitude, mean and drift of the phase error over the last CYCLES reference edges.

    The drift is the mean over the last half of those cycles less the mean over the
    first half, so a positive drift means the feedback edge is moving later.
    """
    reference = np.asarray(reference, dtype=float)
    if cycles < 2 or cycles % 2:
        raise ValueError("cycles must be an even count of two or more")
    if reference.size < cycles:
        raise WaveformError(f"{reference.size} reference edges, fewer than the {cycles} needed")
    errors = phase_errors(reference[-cycles:], feedback, period)
    half = cycles // 2
    drift = np.mean(errors[half:]) - np.mean(errors[:half])
    return float(np.max(np.abs(errors))), float(np.mean(errors)), float(drift)


def release_time(time, hold, pump_en, vdd, start=0.0, skew=1e-9):
    """Time at which hold falls through half the supply, with pump_en rising within SKEW of it.

    Exactly one edge of each is allowed after START, since the logic opens the hold and
    starts the pump on one clock edge and a run closes the loop once.
    """
    opened = rising_edges(time, vdd - np.asarray(hold, dtype=float), vdd / 2)
    started = rising_edges(time, pump_en, vdd / 2)
    opened, started = opened[opened > start], started[started > start]
    if opened.size != 1 or started.size != 1:
        raise WaveformError(f"expected one hold release and one pump start, got {opened.size} and {started.size}")
    if abs(started[0] - opened[0]) > skew:
        raise WaveformError(f"pump_en rose {(started[0] - opened[0]) * 1e9:.3f} ns from the hold release")
    return float(opened[0])


def check_high(time, voltage, at, vdd, name):
    """Raise unless VOLTAGE is above half the supply from AT to the end of the run."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    after = time >= at
    if not np.any(after):
        raise WaveformError(f"{name} is read at {at:.4e} s, after the end of the run")
    if np.min(voltage[after]) < vdd / 2:
        raise WaveformError(f"{name} is low after {at:.4e} s")


def check_held(time, hold, pump_en, vdd, start=0.0):
    """Raise unless hold stays high and pump_en low from START to the end of a free run."""
    opened = rising_edges(time, vdd - np.asarray(hold, dtype=float), vdd / 2)
    started = rising_edges(time, pump_en, vdd / 2)
    opened, started = opened[opened > start], started[started > start]
    if opened.size or started.size or hold[-1] < vdd / 2 or pump_en[-1] > vdd / 2:
        raise WaveformError("the hold opened or the pump started in a free run")


def transition_time(time, voltage, low, high):
    """Mean 20-80 % time (s) of the rising and of the falling edges between LOW and HIGH.

    Each rising crossing of the 20 % level is paired with the next crossing of the 80 % level,
    and the falling edges the same way down; a crossing without its pair is left out.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if not high > low:
        raise ValueError("the high level must lie above the low level")
    lower = low + 0.2 * (high - low)
    upper = low + 0.8 * (high - low)
    times = []
    for start, end in ((rising_edges(time, voltage, lower), rising_edges(time, voltage, upper)),
                       (rising_edges(time, -voltage, -upper), rising_edges(time, -voltage, -lower))):
        widths = []
        for edge in start:
            after = end[end > edge]
            if after.size:
                widths.append(after[0] - edge)
        if not widths:
            raise WaveformError("no whole edge between the 20 and 80 % levels")
        times.append(float(np.mean(widths)))
    return times[0], times[1]


def tuning_points(vtunes, frequencies, least):
    """VTUNES and FREQUENCIES as arrays, checked for a fit through LEAST or more points."""
    vtunes = np.asarray(vtunes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if vtunes.size < least or vtunes.shape != frequencies.shape:
        raise WaveformError(f"the fit needs {least} or more vtune values with a frequency each")
    if not (np.all(np.isfinite(vtunes)) and np.all(np.isfinite(frequencies))):
        raise WaveformError("non-finite oscillator frequencies")
    return vtunes, frequencies


def frequency(edges):
    """Mean frequency from a run of rising edges, by a straight-line fit."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise WaveformError("fewer than three edges")
    slope = np.polyfit(np.arange(edges.size), edges, 1)[0]
    return 1.0 / slope


def read_raw(path):
    """Plots of an ASCII ngspice rawfile, each as (plot name, {vector: values})."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: {error}") from error
    plots = []
    index = 0
    while index < len(lines):
        if not lines[index].startswith("Title:"):
            if lines[index].strip():
                raise WaveformError(f"{path}: line {index + 1} is not a plot header")
            index += 1
            continue
        header = {}
        while index < len(lines) and not lines[index].startswith("Variables:"):
            key, _, value = lines[index].partition(":")
            header[key.strip()] = value.strip()
            index += 1
        try:
            count = int(header["No. Variables"])
            points = int(header["No. Points"])
        except (KeyError, ValueError) as error:
            raise WaveformError(f"{path}: plot header without its sizes") from error
        if "complex" in header.get("Flags", ""):
            raise WaveformError(f"{path}: complex plots are not read")
        names = [lines[index + 1 + row].split()[1] for row in range(count)]
        index += count + 1
        if index >= len(lines) or not lines[index].startswith("Values:"):
            raise WaveformError(f"{path}: no Values section")
        index += 1
        numbers = []
        while index < len(lines) and len(numbers) < count * points:
            fields = lines[index].split()
            if fields:
                try:
                    numbers.append(float(fields[-1]))
                except ValueError as error:
                    raise WaveformError(f"{path}: unreadable value on line {index + 1}") from error
            index += 1
        if len(numbers) != count * points:
            raise WaveformError(f"{path}: {len(numbers)} values for {count} vectors of {points} points")
        data = np.array(numbers).reshape(points, count)
        if not np.all(np.isfinite(data)):
            raise WaveformError(f"{path}: non-finite values")
        plots.append((header.get("Plotname", ""), {name: data[:, column] for column, name in enumerate(names)}))
    if not plots:
        raise WaveformError(f"{path}: no plots")
    return plots
def _edge_vector(edges, least=2):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < least:
        raise WaveformError(f"{edges.size} edges, fewer than the {least} needed")
    if not np.all(np.isfinite(edges)):
        raise WaveformError("non-finite edge times")
    if np.any(np.diff(edges) <= 0):
        raise WaveformError("edge times do not increase")
    return edges


def clock_deviation(edges):
    """Edge times less an ideal clock of the same mean period, started at the first edge."""
    edges = _edge_vector(edges, 3)
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    return edges - edges[0] - period * np.arange(edges.size)


def peak_to_peak_jitter(edges):
    """Peak-to-peak deviation of the edges from an ideal clock of their mean period."""
    return float(np.ptp(clock_deviation(edges)))


def count_failures(reference, feedback, fast, period, ratio):
    """Cycles that count wrongly: a reference cycle without exactly one feedback edge,
    or a feedback period without exactly RATIO edges of the FAST clock.

    Each reference cycle runs from half a period before its edge to half a period
    before the next, so that a feedback edge on either side of it is counted once.
    """
    reference = _edge_vector(reference, 2)
    feedback = np.asarray(feedback, dtype=float)
    fast = np.asarray(fast, dtype=float)
    if not (np.all(np.isfinite(feedback)) and np.all(np.isfinite(fast))):
        raise WaveformError("non-finite edge times")
    failures = 0
    for start, stop in zip(reference[:-1] - period / 2, reference[1:] - period / 2):
        if np.count_nonzero((feedback >= start) & (feedback < stop)) != 1:
            failures += 1
    inside = feedback[(feedback >= reference[0] - period / 2) & (feedback < reference[-1] - period / 2)]
    for start, stop in zip(inside[:-1], inside[1:]):
        if np.count_nonzero((fast >= start) & (fast < stop)) != ratio:
            failures += 1
    return failures


def zero_charge_phase(phase_a, charge_a, phase_b, charge_b):
    """Phase error at which the pump's net charge vanishes, by a straight line through two runs."""
    values = np.array([phase_a, charge_a, phase_b, charge_b], dtype=float)
    if not np.all(np.isfinite(values)):
        raise WaveformError("non-finite phase or charge")
    if phase_a == phase_b or np.sign(charge_a) == np.sign(charge_b):
        raise WaveformError("the two runs do not bracket zero charge")
    return float(phase_a - charge_a * (phase_b - phase_a) / (charge_b - charge_a))


def correction_failures(late_errors, late_charge, early_errors, early_charge):
    """Wrong-sign results of two runs started with the feedback edge late and early.

    The varactor gain is negative, so a late feedback edge must take charge off the
    filter and an early one must add it; and the gap between the two runs' phase
    errors must shrink from their first to their last reference edge.
    """
    late_errors = np.asarray(late_errors, dtype=float)
    early_errors = np.asarray(early_errors, dtype=float)
    if late_errors.size < 2 or late_errors.size != early_errors.size:
        raise WaveformError("the two runs need the same number of phase errors, two or more")
    values = np.concatenate([late_errors, early_errors, [late_charge, early_charge]])
    if not np.all(np.isfinite(values)):
        raise WaveformError("non-finite phase error or charge")
    if late_errors[0] <= early_errors[0]:
        raise WaveformError("the late run does not start behind the early run")
    gap = late_errors - early_errors
    return int(late_charge >= 0) + int(early_charge <= 0) + int(gap[-1] >= gap[0])


def cycle_means(time, signal, edges):
    """Mean of SIGNAL over each interval between consecutive EDGES, by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    edges = _edge_vector(edges, 2)
    if time.shape != signal.shape or time.size < 2:
        raise WaveformError("time and signal must be equal vectors of two samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise WaveformError("non-finite samples")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time does not increase")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise WaveformError("edges lie outside the signal")
    means = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time > start) & (time < stop)
        grid = np.concatenate([[start], time[inside], [stop]])
        values = np.interp(grid, time, signal)
        means.append(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)) / (stop - start))
    return np.array(means)
