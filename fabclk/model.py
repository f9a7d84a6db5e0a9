import numpy as np
from scipy import linalg, optimize, signal

SCAN = np.logspace(2, 11, 1801)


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
