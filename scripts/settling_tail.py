"""Linear model of the settling run: python3 -m scripts.settling_tail [--r1 OHM --c1 F --c2 F ...]."""
import argparse

import numpy as np
from scipy import signal

from fabclk import measure

REFERENCE_PERIOD = 5e-9
FREQUENCY = 6.4e9


def open_loop(kvco, current, r1, c1, c2, third_pole):
    """Loop gain numerator and denominator in s, phase in reference time."""
    total = c1 + c2
    pole = r1 * c1 * c2 / total
    impedance_den = np.polymul([total * pole, total, 0], [1 / (2 * np.pi * third_pole), 1])
    gain = current / REFERENCE_PERIOD * abs(kvco) / FREQUENCY
    return gain * np.array([r1 * c1, 1.0]), np.polymul(impedance_den, [1, 0])


def dynamics(numerator, denominator):
    omega = np.logspace(4, 10, 60000)
    _, response = signal.freqs(numerator, denominator, omega)
    crossing = np.argmin(abs(abs(response) - 1))
    closed = abs(response / (1 + response))
    bandwidth = omega[np.nonzero(closed < 1 / np.sqrt(2))[0][0]]
    return omega[crossing] / (2 * np.pi), 180 + np.angle(response[crossing], deg=True), bandwidth / (2 * np.pi)


def error_response(numerator, denominator, settle, step, frequency_error):
    """fb minus ref at each reference edge after release, for a phase step and a frequency error."""
    error_den = np.polyadd(denominator, np.pad(numerator, (len(denominator) - len(numerator), 0)))
    edges = REFERENCE_PERIOD * np.arange(1, int(round(settle / REFERENCE_PERIOD)) + 1)
    time = np.linspace(0, edges[-1], 20001)
    _, from_step = signal.step((denominator, error_den), T=time)
    # a fractional frequency error moves the feedback edge by -error * t without the loop
    _, from_frequency = signal.step((denominator, np.polymul(error_den, [1, 0])), T=time)
    error = step * from_step - frequency_error * from_frequency
    return edges, np.interp(edges, time, error)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--r1", type=float, default=12.5e3)
    parser.add_argument("--c1", type=float, default=24e-12)
    parser.add_argument("--c2", type=float, default=1e-12)
    parser.add_argument("--current", type=float, default=200e-6)
    parser.add_argument("--third-pole", type=float, default=42e6)
    # magnitudes, since only the loop gain matters here
    parser.add_argument("--kvco-mhz-per-v", type=float, nargs="+", default=[220, 255, 290])
    parser.add_argument("--settle-ns", type=float, default=300)
    parser.add_argument("--step-ps", type=float, default=100)
    parser.add_argument("--frequency-ppm", type=float, default=0)
    args = parser.parse_args(argv)
    print("kvco_mhz_per_v crossover_mhz margin_deg bandwidth_mhz error_mean_ps drift_ps phase_error_ps")
    for kvco in np.array(args.kvco_mhz_per_v) * 1e6:
        numerator, denominator = open_loop(kvco, args.current, args.r1, args.c1, args.c2, args.third_pole)
        crossover, margin, bandwidth = dynamics(numerator, denominator)
        edges, error = error_response(numerator, denominator, args.settle_ns * 1e-9, args.step_ps * 1e-12,
                                      args.frequency_ppm * 1e-6)
        worst, mean, drift = measure.settled_statistics(edges, edges + error, REFERENCE_PERIOD)
        print(f"{kvco / 1e6:.0f} {crossover / 1e6:.2f} {margin:.1f} {bandwidth / 1e6:.2f} "
              f"{mean * 1e12:.2f} {drift * 1e12:.2f} {worst * 1e12:.2f}")


if __name__ == "__main__":
    main()
