"""Free-running oscillator phase noise, trimmed and at the preset code: python3 -m fabclk.phase_noise [--corner C]."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from fabclk import measure, model, oscillator_noise, spice
from fabclk.free_run import PRESET_TRIM, TRIM_CODES
from fabclk.runs import Usage

ROOT = Path(__file__).resolve().parent.parent
OFFSETS = {"": 100e3, "_1mhz": 1e6}
# no bench measures the tank's q, so it is taken as the architecture does: the coil's 11 with the
# bank and varactor losses
TANK_QUALITY = 9.0
COIL_INDUCTANCE = 1.0e-9


def trim_gain(trimmed_dbc, fallback_dbc):
    """How much lower the trimmed phase noise is than the fallback's, dB."""
    values = np.array([trimmed_dbc, fallback_dbc], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values > 0):
        raise ValueError("phase noise must be a finite figure in dBc/Hz")
    return float(fallback_dbc - trimmed_dbc)


def pushing_mhz_per_ma(mean):
    """Frequency pushing in MHz/mA from a mean impulse sensitivity in rad/C."""
    return float(mean / (2 * np.pi) * 1e-9)


def tank_signal_power(swing, carrier, quality=TANK_QUALITY, inductance=COIL_INDUCTANCE):
    """Signal power (W) of a peak differential swing across the tank's parallel resistance Q omega L."""
    if not swing > 0 or not carrier > 0 or not quality > 0 or not inductance > 0:
        raise ValueError("swing, carrier, quality and inductance must be positive")
    return swing ** 2 / (2 * quality * 2 * np.pi * carrier * inductance)


def merit_and_limits(phase_noise_1mhz, swing, power, carrier):
    """Figure of merit at 1 MHz on the dc POWER (W), and Leeson's limit at 1 MHz and 100 kHz with F = 1
    at the same swing (V peak)."""
    limits = model.leeson(np.array([1e6, 100e3]), carrier, TANK_QUALITY, tank_signal_power(swing, carrier))
    return dict(figure_of_merit_1mhz_db=float(model.figure_of_merit(phase_noise_1mhz, 1e6, carrier, power)),
                leeson_1mhz_dbc=float(limits[0]), leeson_100khz_dbc=float(limits[1]))


def figures_of(found):
    modes = dict(trimmed=found.trimmed, fallback=PRESET_TRIM)
    figures = dict(trimmed_code=found.trimmed)
    for mode, code in modes.items():
        figures[f"cm_error_{'preset' if mode == 'fallback' else mode}_mv"] = float(
            np.interp(code, TRIM_CODES, found.trim_errors)) * 1e3
    for mode, code in modes.items():
        sensitivity = found.sensitivities[code]
        levels, parts = oscillator_noise.oscillator_phase_noise(sensitivity, found.noise[code], list(OFFSETS.values()))
        for index, suffix in enumerate(OFFSETS):
            figures[f"phase_noise_{mode}{suffix}_dbc"] = float(levels[index])
            for part in ("flicker", "thermal"):
                figures[f"phase_noise_{mode}{suffix}_{part}_dbc"] = float(10 * np.log10(parts[part][index] / 2))
        figures[f"isf_tank_mean_{mode}_per_pc"] = sensitivity.tank.coefficients[0] * 1e-12
        figures[f"isf_tail_mean_{mode}_per_pc"] = sensitivity.tail.coefficients[0] * 1e-12
        figures[f"isf_tank_kick_mean_{mode}_per_pc"] = sensitivity.kick_means[0] * 1e-12
        figures[f"isf_tail_kick_mean_{mode}_per_pc"] = sensitivity.kick_means[1] * 1e-12
    figures["trim_gain_db"] = trim_gain(figures["phase_noise_trimmed_dbc"], figures["phase_noise_fallback_dbc"])
    figures["trim_gain_1mhz_db"] = trim_gain(figures["phase_noise_trimmed_1mhz_dbc"],
                                             figures["phase_noise_fallback_1mhz_dbc"])

    # pushing by the tail current
    for name, code in (("trimmed", found.trimmed), ("preset", PRESET_TRIM)):
        figures[f"pushing_{name}_mhz_per_ma"] = pushing_mhz_per_ma(found.sensitivities[code].tail.coefficients[0])
    if len(found.tap_means) != 2:
        raise measure.WaveformError(f"the oscillator noise holds pushing at {len(found.tap_means)} taps, not 2")
    for place, vtune in zip(("lower", "upper"), sorted(found.tap_means)):
        figures[f"pushing_{place}_tap_mhz_per_ma"] = pushing_mhz_per_ma(found.tap_means[vtune])

    # against the tank's limit
    if found.trimmed not in found.swing or found.trimmed not in found.power:
        raise measure.WaveformError(f"the oscillator noise holds no swing or power at code {found.trimmed}")
    power = found.power[found.trimmed]
    swing = found.swing[found.trimmed]
    figures.update(oscillator_power_mw=power * 1e3, swing_peak_v=swing)
    figures.update(merit_and_limits(figures["phase_noise_trimmed_1mhz_dbc"], swing, power,
                                  1 / found.sensitivities[found.trimmed].period))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical", choices=list(spice.CORNER_LIBS))
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    from fabclk import loop
    if "SIGNOFF_DIR" in os.environ and not args.out:
        setup = loop.signoff_setup()
    else:
        setup = loop.local_setup(args.corner, args.out or ROOT / "build" / "runs" / f"phase_noise_{args.corner}", [])
    usage = Usage()
    try:
        found = oscillator_noise.shared(setup, usage)
        figures = figures_of(found)
    except (OSError, spice.SimulationError, measure.WaveformError, ValueError) as error:
        print(f"phase_noise bench failed: {error}", file=sys.stderr)
        return 1
    print("note: phase noise at 100 kHz and 1 MHz is an estimate from simulated impulse sensitivities and device "
          ".noise at the cycle's bias points; the sensitivity means come from dc pushing runs (rad/pC)")
    print("note: the common-mode errors are read off the trim balance's five codes, straight between them")
    print("note: pushing is the mean tail sensitivity over 2 pi, in MHz for each mA into the tail node, at the "
          "window centre for the trimmed and preset codes and at the window taps for the trimmed code, where each "
          f"tap's run holds its currents off for {oscillator_noise.TAP_SETTLE * 1e9:.0f} ns, as long as the "
          "centre's run takes to reach the tail")
    print("note: swing_peak_v is the fundamental of tankp - tankn and oscillator_power_mw the oscillator's supply "
          "current times vdd, both over the last 3 ns before the trimmed code's first pushing current")
    print(f"note: the Leeson limits take F = 1, L = {COIL_INDUCTANCE * 1e9:.1f} nH, the tank's Q as "
          f"{TANK_QUALITY:g} (the coil's 11 with the bank and varactor losses, as the architecture takes it, "
          f"since no bench measures it) and the signal power swing^2 / (2 Q omega L)")
    print("note: figure_of_merit_1mhz_db takes the trimmed 1 MHz estimate and oscillator_power_mw")
    print(oscillator_noise.source_note(found, setup))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for line in usage.lines():
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(spice.with_cpu_figure(main()))
