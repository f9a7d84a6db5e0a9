"""Short whole-deck run with the logic: oscillator frequency by window, en, the release and the pull.

python3 -m scripts.cosim_probe [--corner C] [--out DIR] [--stop-ns 30] [--release-ns N] [--ref-delay-ns D]
"""
import argparse
import sys
from pathlib import Path

import numpy as np

from fabclk import cosim, deck, measure, spice
from fabclk.loop import PRESETS, STEPS_PER_CYCLE

ROOT = Path(__file__).resolve().parent.parent
PROBES = ["xpll.ref", "xpll.fb", "xpll.vtune", "xpll.tankp", "xpll.tankn", "logic_en", "hold", "pump_en",
          "bias_settle"]
WINDOW = 5e-9


def probe(setup, stop, release, ref_delay):
    preset = PRESETS[setup.corner]
    time, waves, cost = deck.simulate(setup, "probe", PROBES, vpreset=preset["vtune"], ref_delay=ref_delay,
                                      release=release, stop=stop, band=preset["band"], trim=preset["trim"],
                                      steps_per_cycle=STEPS_PER_CYCLE, title="pll whole deck with the logic",
                                      logic="cosim")
    vdd = setup.vdd
    tank = measure.rising_edges(time, waves["tankp"] - waves["tankn"], 0.0)
    figures = dict(logic_en_ns=measure.rising_edges(time, waves["logic_en"], vdd / 2)[0] * 1e9)
    for start in np.arange(0, stop - WINDOW / 2, WINDOW):
        inside = tank[(tank >= start) & (tank <= start + WINDOW)]
        figures[f"tank_ghz_{start * 1e9:.0f}ns"] = measure.frequency(inside) / 1e9
    late = tank[tank >= stop - 15e-9]
    figures["tank_ghz_last_15ns"] = measure.frequency(late) / 1e9
    if release is None or release >= stop:
        measure.check_held(time, waves["hold"], waves["pump_en"], vdd, deck.PINS_VALID)
        measure.check_high(time, waves["bias_settle"], deck.PINS_VALID, vdd, "bias_settle")
    else:
        opened = measure.release_time(time, waves["hold"], waves["pump_en"], vdd, deck.PINS_VALID)
        measure.check_high(time, waves["logic_en"], opened, vdd, "the logic's en")
        figures["release_ns"] = opened * 1e9
        figures["release_after_write_ns"] = (opened - release) * 1e9
        settled = measure.rising_edges(time, vdd - waves["bias_settle"], vdd / 2)
        settled = settled[settled > deck.PINS_VALID]
        if settled.size != 1:
            raise measure.WaveformError(f"expected one fall of bias_settle, got {settled.size}")
        figures["settle_minus_release_ps"] = (settled[0] - opened) * 1e12
        reference = measure.rising_edges(time, waves["ref"], vdd / 2)
        feedback = measure.rising_edges(time, waves["fb"], vdd / 2)
        closed = reference[reference > opened]
        errors = measure.phase_errors(closed, feedback, deck.REFERENCE_PERIOD)
        figures["first_error_ps"] = errors[0] * 1e12
        figures["last_error_ps"] = errors[-1] * 1e12
        figures["vtune_at_release_v"] = float(np.interp(opened, time, waves["vtune"]))
        figures["vtune_at_stop_v"] = float(waves["vtune"][-1])
    figures.update(steps=cost["points"], cpu_s=cost["seconds"], cpu_ms_per_step=cost["seconds"] / cost["points"] * 1e3)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical", choices=list(spice.CORNER_LIBS))
    parser.add_argument("--out")
    parser.add_argument("--stop-ns", type=float, default=30)
    parser.add_argument("--release-ns", type=float)
    parser.add_argument("--ref-delay-ns", type=float, default=deck.REFERENCE_START * 1e9)
    args = parser.parse_args(argv)
    setup = deck.transistor_setup(args.corner, args.out or ROOT / "build" / "runs" / f"cosim_probe_{args.corner}")
    preset = PRESETS[args.corner]
    release = None if args.release_ns is None else args.release_ns * 1e-9
    try:
        setup.hints = deck.bias_hints(setup)
        setup.hints += deck.operating_point_hints(setup, preset["vtune"])
        figures = probe(setup, args.stop_ns * 1e-9, release, args.ref_delay_ns * 1e-9)
    except (spice.SimulationError, measure.WaveformError, cosim.CosimError) as error:
        print(f"cosim probe failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
