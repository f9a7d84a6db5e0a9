"""Free-running oscillator phase noise, trimmed and at the preset code: python3 -m fabclk.phase_noise [--corner C]."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from fabclk import characterise, measure, spice

ROOT = Path(__file__).resolve().parent.parent
OFFSET = 100e3


def trim_gain(trimmed_dbc, fallback_dbc):
    """How much lower the trimmed phase noise is than the fallback's, dB."""
    values = np.array([trimmed_dbc, fallback_dbc], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values > 0):
        raise ValueError("phase noise must be a finite figure in dBc/Hz")
    return float(fallback_dbc - trimmed_dbc)


def bench(setup, usage):
    corner = setup.corner
    band = characterise.PRESET_BAND[corner]
    errors, trimmed = characterise.trim_balance(setup, band, usage)

    # the oscillator runs at the window centre of the preset band, near 6.4 GHz
    codes = [trimmed] if trimmed == characterise.PRESET_TRIM else [trimmed, characterise.PRESET_TRIM]
    sensitivities = characterise.isf_run(setup, band, characterise.WINDOW_CENTRE, codes, usage)
    noise = {}
    for code, sensitivity in sensitivities.items():
        white, flicker = characterise.device_noise(setup, band, characterise.WINDOW_CENTRE, code,
                                                   sensitivity.samples, 1 / sensitivity.period, usage)
        level, _ = characterise.oscillator_phase_noise(sensitivity, white, flicker, [OFFSET])
        noise[code] = float(level[0])
    figures = dict(trimmed_code=trimmed, cm_error_preset_mv=float(np.interp(characterise.PRESET_TRIM,
                                                                          characterise.TRIM_CODES, errors)) * 1e3,
                   phase_noise_trimmed_dbc=noise[trimmed],
                   phase_noise_fallback_dbc=noise[characterise.PRESET_TRIM])
    figures["trim_gain_db"] = trim_gain(figures["phase_noise_trimmed_dbc"], figures["phase_noise_fallback_dbc"])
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
    usage = characterise.Usage()
    try:
        figures = bench(setup, usage)
    except (spice.SimulationError, measure.WaveformError, ValueError) as error:
        print(f"phase_noise bench failed: {error}", file=sys.stderr)
        return 1
    print("note: phase noise at 100 kHz is an estimate from simulated impulse sensitivities and device "
          ".noise at the cycle's bias points")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for line in usage.lines():
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
