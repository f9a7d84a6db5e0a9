import re

import numpy as np
from scipy import linalg, optimize, signal

SCAN = np.logspace(2, 11, 1801)
BOLTZMANN = 1.380649e-23
LOGIC_PERIOD = 10e-9


class Loop:
    """fabclk.model.Loop(icp, r1, c1, c2, r3, c3, kvco, divide=32, fref=200e6, offset=0.0)

    SI units. kvco is the oscillator gain magnitude in Hz/V and offset is the pump's static
    phase offset in s. Phase errors are feedback minus reference at the PFD, in seconds,
    positive when the feedback edge lags, as fabclk.measure.phase_errors gives them.
    The filter is R1 in series with C1 and C2 from vctrl to ground, then R3 to vtune and C3.
    """

    def __init__(self, icp, r1, c1, c2, r3, c3, kvco, divide=32, fref=200e6, offset=0.0):
        values = dict(icp=icp, r1=r1, c1=c1, kvco=kvco, divide=divide, fref=fref)
        for name, value in values.items():
            if not (np.isfinite(value) and value > 0):
                raise ValueError(f"{name} must be positive and finite, got {value}")
        for name, value in dict(c2=c2, r3=r3, c3=c3).items():
            if not (np.isfinite(value) and value >= 0):
                raise ValueError(f"{name} must be zero or positive, got {value}")
        if not np.isfinite(offset):
            raise ValueError(f"offset must be finite, got {offset}")
        self.icp, self.r1, self.c1, self.c2, self.r3, self.c3 = icp, r1, c1, c2, r3, c3
        self.kvco, self.divide, self.fref, self.offset = kvco, divide, fref, offset

    def __repr__(self):
        return (f"Loop(icp={self.icp:.4g}, r1={self.r1:.4g}, c1={self.c1:.4g}, c2={self.c2:.4g}, "
                f"r3={self.r3:.4g}, c3={self.c3:.4g}, kvco={self.kvco:.4g}, divide={self.divide}, "
                f"fref={self.fref:.4g}, offset={self.offset:.4g})")

    @property
    def gain(self):
        """Icp Kvco / N, so that the loop gain is gain Zt(s) / s."""
        return self.icp * self.kvco / self.divide

    def _filter_polynomial(self):
        """D(s) in Zt(s) = (1 + s R1 C1) / (s D(s)), highest power first."""
        tau1 = self.r1 * self.c1
        tau3 = self.r3 * self.c3
        return np.array([self.c2 * tau1 * tau3,
                         self.c2 * (tau1 + tau3) + self.c1 * tau3 + self.c3 * tau1,
                         self.c1 + self.c2 + self.c3])

    def transimpedance(self, frequency):
        """vtune over the pump current, ohm."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return (1 + s * self.r1 * self.c1) / (s * np.polyval(self._filter_polynomial(), s))

    def open_loop(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return self.gain * self.transimpedance(frequency) / s

    def closed_loop(self, frequency):
        """Feedback phase over reference phase (the output phase over N times the reference's)."""
        gain = self.open_loop(frequency)
        return gain / (1 + gain)

    def error_transfer(self, frequency):
        return 1 / (1 + self.open_loop(frequency))

    def crossover(self):
        return _first_fall(lambda f: np.abs(self.open_loop(f)), 1.0)

    def bandwidth(self):
        return _first_fall(lambda f: np.abs(self.closed_loop(f)), 1 / np.sqrt(2))

    def phase_margin(self):
        # the filter's phase starts at -90 deg and never wraps below, so it unwraps safely
        crossover = self.crossover()
        frequency = np.append(SCAN[SCAN < crossover], crossover)
        phase = np.unwrap(np.angle(self.transimpedance(frequency)))
        return float(90 + np.degrees(phase[-1]))

    def _natural(self):
        return np.sqrt(self.gain / np.polyval(self._filter_polynomial(), 0))

    def _denominator(self):
        """s^2 D(s) + gain (1 + s R1 C1), highest power first."""
        tail = np.array([0.0, 0.0, 0.0, self.gain * self.r1 * self.c1, self.gain])
        return np.append(self._filter_polynomial(), [0.0, 0.0]) + tail

    def _response(self, numerator, time):
        """Inverse Laplace transform of numerator / denominator at each time (zero before 0)."""
        time = np.asarray(time, dtype=float)
        if not np.all(np.isfinite(time)):
            raise ValueError("time must be finite")
        scale = self._natural()
        numerator = _scaled(np.asarray(numerator, dtype=float), scale)
        denominator = _scaled(self._denominator(), scale)
        numerator, denominator = _trim(numerator), _trim(denominator)
        if numerator.size >= denominator.size:
            raise ValueError("response is not strictly proper")
        numerator, denominator = numerator / denominator[0], denominator / denominator[0]
        a, b, c, _ = signal.tf2ss(numerator, denominator)
        normal = np.clip(time, 0, None).ravel() * scale
        poles, vectors = linalg.eig(a)
        if np.linalg.cond(vectors) < 1e6:
            residues = (c @ vectors)[0] * np.linalg.solve(vectors, b)[:, 0]
            values = scale * np.real(np.exp(np.outer(normal, poles)) @ residues)
        else:
            # repeated poles: fall back to the matrix exponential
            states = linalg.expm(a[None, :, :] * normal[:, None, None]) @ b
            values = scale * (c @ states)[:, 0, 0]
        return np.where(time.ravel() < 0, 0.0, values).reshape(time.shape)

    def phase_step(self, time, step):
        """fb - ref (s) after the reference edges move `step` s earlier at time 0.

        The error jumps from offset to offset + step and settles back to offset.
        """
        unit = self._response(np.append(self._filter_polynomial(), 0.0), time)
        return self.offset + step * unit

    def frequency_step(self, time, step_hz):
        """fb - ref (s) after the oscillator's free-running frequency steps by step_hz at time 0."""
        scale = -step_hz / (self.divide * self.fref)
        return self.offset + scale * self._response(self._filter_polynomial(), time)


def leeson(offset, carrier, quality, power, noise_factor=1.0, flicker_corner=0.0, temperature=300.0):
    """Single-sideband phase noise in dBc/Hz at OFFSET from CARRIER (Hz), POWER in W."""
    offset = np.asarray(offset, dtype=float)
    if np.any(offset <= 0) or quality <= 0 or power <= 0 or noise_factor < 1:
        raise ValueError("offset, quality and power must be positive and the noise factor at least 1")
    floor = 2 * noise_factor * BOLTZMANN * temperature / power
    resonator = 1 + (carrier / (2 * quality * offset)) ** 2
    return 10 * np.log10(floor * resonator * (1 + flicker_corner / offset))


def figure_of_merit(phase_noise_dbc, offset, carrier, power):
    """Oscillator figure of merit in dB from its phase noise at OFFSET, POWER in W."""
    if offset <= 0 or carrier <= 0 or power <= 0:
        raise ValueError("offset, carrier and power must be positive")
    return -phase_noise_dbc + 20 * np.log10(carrier / offset) - 10 * np.log10(power / 1e-3)


def psd_from_dbc(phase_noise_dbc):
    """One-sided phase PSD in rad^2/Hz from single-sideband phase noise."""
    return 2 * 10 ** (np.asarray(phase_noise_dbc, dtype=float) / 10)


def dbc_from_psd(psd):
    return 10 * np.log10(np.asarray(psd, dtype=float) / 2)


def reference_noise(frequency, floor_dbc=-150.0, at_10khz_dbc=-135.0):
    """Assumed reference phase noise in dBc/Hz: a 1/f slope through the 10 kHz figure onto the floor."""
    frequency = np.asarray(frequency, dtype=float)
    floor = 10 ** (floor_dbc / 10)
    slope = 10 ** (at_10khz_dbc / 10) - floor
    if slope <= 0:
        raise ValueError("the 10 kHz figure must lie above the floor")
    return 10 * np.log10(floor + slope * 1e4 / frequency)


def integrate_psd(frequency, psd, low, high):
    """Integral of PSD from LOW to HIGH, exact for a power law between samples."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.shape != psd.shape or frequency.size < 2:
        raise ValueError("frequency and psd must be equal vectors of two samples or more")
    if not (np.all(np.isfinite(psd)) and np.all(psd > 0) and np.all(np.diff(frequency) > 0)
            and frequency[0] > 0):
        raise ValueError("psd must be positive and finite on rising positive frequencies")
    if not frequency[0] <= low < high <= frequency[-1]:
        raise ValueError(f"{low:.3g}-{high:.3g} Hz lies outside the samples")
    points = np.unique(np.concatenate([[low, high], frequency[(frequency > low) & (frequency < high)]]))
    values = np.exp(np.interp(np.log(points), np.log(frequency), np.log(psd)))
    ratio = points[1:] / points[:-1]
    exponent = np.log(values[1:] / values[:-1]) / np.log(ratio)
    plus = exponent + 1
    safe = np.where(np.abs(plus) < 1e-9, 1.0, plus)
    pieces = np.where(np.abs(plus) < 1e-9, values[:-1] * points[:-1] * np.log(ratio),
                      values[:-1] * points[:-1] * (ratio ** plus - 1) / safe)
    return float(np.sum(pieces))


def rms_jitter(frequency, psd, carrier, low=10e3, high=100e6):
    """rms jitter in s of a one-sided phase PSD (rad^2/Hz) at CARRIER, over LOW to HIGH."""
    return np.sqrt(integrate_psd(frequency, psd, low, high)) / (2 * np.pi * carrier)


def noise_transfers(loop, frequency):
    """Transfer of each loop noise source to the oscillator's output phase (rad).

    Units of the sources: reference and divider phase in rad at the PFD, pump current in A,
    R1 and R3 voltages in V, oscillator phase in rad.
    """
    frequency = np.asarray(frequency, dtype=float)
    s = 2j * np.pi * frequency
    gain = loop.open_loop(frequency)
    closed = gain / (1 + gain)
    oscillator = 2 * np.pi * loop.kvco / s / (1 + gain)
    branch = loop.r1 + 1 / (s * loop.c1)
    if loop.c3 > 0:
        rest = 1 / (s * loop.c2 + 1 / branch)
        r3 = (1 / (s * loop.c3)) / (rest + loop.r3 + 1 / (s * loop.c3))
    else:
        r3 = np.zeros_like(s)
    return dict(
        reference=loop.divide * closed,
        divider=loop.divide * closed,
        pump=loop.divide * closed * 2 * np.pi / loop.icp,
        r1=oscillator * loop.transimpedance(frequency) / branch,
        r3=oscillator * r3,
        oscillator=1 / (1 + gain),
    )


def output_noise(loop, frequency, sources, through=None):
    """Each source's one-sided phase PSD at the oscillator (rad^2/Hz), from the source PSDs.
    THROUGH names the transfer of a source whose own name is not one."""
    transfers = noise_transfers(loop, frequency)
    paths = {name: (through or {}).get(name, name) for name in sources}
    unknown = {name for name, path in paths.items() if path not in transfers}
    if unknown:
        raise ValueError(f"unknown noise sources: {sorted(unknown)}")
    return {name: np.abs(transfers[paths[name]]) ** 2 * np.asarray(psd, dtype=float)
            for name, psd in sources.items()}


def settling_time(loop, phase_error, frequency_error=0.0, tolerance=30e-12, horizon=40e-6, resolution=1e-9):
    """Time after which |fb - ref| stays within TOLERANCE, from a start PHASE_ERROR (s) and
    an oscillator FREQUENCY_ERROR (Hz) when the loop closes."""
    if abs(loop.offset) >= tolerance:
        raise ValueError("the static offset alone exceeds the tolerance")
    time = np.arange(0, horizon + resolution / 2, resolution)
    error = (loop.phase_step(time, phase_error - loop.offset) + loop.frequency_step(time, frequency_error)
             - loop.offset)
    outside = np.nonzero(np.abs(error) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == time.size - 1:
        raise ValueError(f"still outside {tolerance * 1e12:.0f} ps after {horizon * 1e6:.0f} us")
    return float(time[outside[-1] + 1])


TIMING_NAMES = ("BIAS_WAIT_CYCLES", "TRIM_BITS", "TRIM_SETTLE_CYCLES", "BAND_SETTLE_CYCLES",
                "BAND_COARSE_DECISIONS", "BAND_WINDOW_CYCLES", "BAND_FINE_WINDOW_CYCLES", "CLOSE_CYCLES",
                "LOCK_CYCLES")
RESET_CYCLES = 3
TRIM_ENTRY_CYCLES = 2
BAND_ENTRY_CYCLES = 2
FINE_WINDOWS = 2


def logic_timings(text):
    """The sequencer's timings from the logic package's 'localparam int NAME = value;' lines."""
    found = {}
    for name, value in re.findall(r"^\s*localparam\s+int\s+(\w+)\s*=\s*([^;]*);", text, flags=re.MULTILINE):
        if not re.fullmatch(r"\s*\d+\s*", value):
            raise ValueError(f"localparam {name} = {value.strip()} is not a plain count")
        found[name] = int(value)
    missing = [name for name in TIMING_NAMES if name not in found]
    if missing:
        raise ValueError(f"the logic package defines no {', '.join(missing)}")
    return {name: found[name] for name in TIMING_NAMES}


def sequencer_cycles(timings, trimmed):
    """clk_logic cycles from the release of the reset to the end of CLOSE."""
    t = timings
    trim = TRIM_ENTRY_CYCLES + (t["TRIM_BITS"] * t["TRIM_SETTLE_CYCLES"] if trimmed else 0)
    band = (BAND_ENTRY_CYCLES
            + t["BAND_COARSE_DECISIONS"] * (t["BAND_SETTLE_CYCLES"] + t["BAND_WINDOW_CYCLES"] + 1)
            + FINE_WINDOWS * (t["BAND_SETTLE_CYCLES"] + t["BAND_FINE_WINDOW_CYCLES"] + 1))
    return RESET_CYCLES + t["BIAS_WAIT_CYCLES"] + trim + band + t["CLOSE_CYCLES"]


def lock_time(loop, timings, trimmed, frequency_error, tolerance=30e-12, period=LOGIC_PERIOD):
    """Time from the release of the reset until LOCKED: the sequence to CLOSE, the loop's settling
    within TOLERANCE for the worse sign of a half-period phase error at CLOSE, then LOCK_CYCLES
    of phase_ok."""
    half = 0.5 / loop.fref
    settle = max(settling_time(loop, sign * half * (1 - 1e-6), frequency_error, tolerance)
                 for sign in (1, -1))
    return (sequencer_cycles(timings, trimmed) + timings["LOCK_CYCLES"]) * period + settle


def _scaled(coefficients, scale):
    """Coefficients of P(scale p) from those of P(s), highest power first."""
    powers = np.arange(coefficients.size - 1, -1, -1)
    return coefficients * scale ** powers


def _trim(coefficients):
    nonzero = np.nonzero(coefficients)[0]
    if nonzero.size == 0:
        raise ValueError("zero polynomial")
    return coefficients[nonzero[0]:]


def _first_fall(magnitude, level):
    """Lowest frequency at which MAGNITUDE falls through LEVEL, on the scan grid then by root finding."""
    values = magnitude(SCAN)
    below = np.nonzero((values[:-1] >= level) & (values[1:] < level))[0]
    if values[0] < level or below.size == 0:
        raise ValueError(f"no fall through {level:.4g} between {SCAN[0]:.0e} and {SCAN[-1]:.0e} Hz")
    low, high = SCAN[below[0]], SCAN[below[0] + 1]
    return float(optimize.brentq(lambda f: magnitude(f) - level, low, high, xtol=1e-6, rtol=1e-12))
