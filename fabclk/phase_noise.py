"""Free-running oscillator phase noise, trimmed and at the preset code: python3 -m fabclk.phase_noise [--corner C]."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from fabclk import measure, oscillator_noise, spice
from fabclk.free_run import PRESET_TRIM, TRIM_CODES
from fabclk.runs import Usage

ROOT = Path(__file__).resolve().parent.parent
OFFSETS = {"": 100e3, "_1mhz": 1e6}


def trim_gain(trimmed_dbc, fallback_dbc):
    """How much lower the trimmed phase noise is than the fallback's, dB."""
    values = np.array([trimmed_dbc, fallback_dbc], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values > 0):
        raise ValueError("phase noise must be a finite figure in dBc/Hz")
    return float(fallback_dbc - trimmed_dbc)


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
    print(oscillator_noise.source_note(found, setup))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for line in usage.lines():
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(spice.with_cpu_figure(main()))
