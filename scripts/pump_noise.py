"""The pump's noise from the small-signal deck alone, and its share of the phase noise on a loop of the
corner's preset lock point and gain.

python3 -m scripts.pump_noise [--corners typical slow fast] [--out DIR]
"""
import argparse
from pathlib import Path

import numpy as np

from fabclk import characterise, deck, loop, model
from fabclk.free_run import TARGET
from fabclk.runs import Usage

ROOT = Path(__file__).resolve().parent.parent
SPOTS = (1e4, 1e5, 1e6, 5e6)


def pump_figures(corner, folder):
    setup = deck.transistor_setup(corner, folder)
    usage = Usage()
    small = characterise.small_signal(setup, usage)
    preset = loop.PRESETS[corner]
    vlock = preset["vtune"]
    frequency = small["pump_noise_frequency"]
    noise = characterise.at_lock(characterise.PUMP_POINTS, small["pump_noise"], vlock)
    found, pulses = characterise.measure_loop(setup, usage, oscillator=dict(
        kvco=abs(preset["kvco_mhz_per_v"]) * 1e6, vlock=vlock))
    spectrum = characterise.SPECTRUM
    pump = characterise.pump_source(spectrum, frequency, noise, pulses["overlap"] * found.fref)
    phase = model.output_noise(found, spectrum, dict(pump=pump))["pump"]
    figures = dict(overlap_ps=pulses["overlap"] * 1e12, bandwidth_mhz=found.bandwidth() / 1e6,
                   pump_jitter_ps=model.rms_jitter(spectrum, phase, TARGET) * 1e12)
    for spot in SPOTS:
        figures[f"pump_noise_{spot:.0e}_pa"] = float(np.sqrt(np.interp(spot, frequency, noise))) * 1e12
        figures[f"pump_phase_{spot:.0e}_dbc"] = float(model.dbc_from_psd(np.interp(spot, spectrum, phase)))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", nargs="+", default=["typical", "slow", "fast"])
    parser.add_argument("--out", default=str(ROOT / "build" / "runs" / "pump_noise"))
    args = parser.parse_args(argv)
    for corner in args.corners:
        for name, value in pump_figures(corner, Path(args.out) / corner).items():
            print(f"{corner} {name} = {value:.4g}")


if __name__ == "__main__":
    main()
