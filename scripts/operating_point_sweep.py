"""The whole deck's operating point on KLU from the bias hints, over corners and vpreset.

python3 -m scripts.operating_point_sweep [--corners typical slow fast] [--vpreset 0.45 0.5 ...] [--free-run-ns 10]

With --free-run-ns the hints of the first corner's loop preset start a free run of the whole
deck on KLU, and the run fails when ngspice had to fall back to the default solver.
"""
import argparse
import re
import sys
import time
from pathlib import Path

from fabclk import deck, measure, spice
from fabclk.loop import PRESETS, STEPS_PER_CYCLE

ROOT = Path(__file__).resolve().parent.parent
VPRESETS = (0.45, 0.50, 0.55, 0.60, 0.65, 0.70, 0.75, 0.80)
STEPPING = re.compile(r"(Note|Warning): (Starting (dynamic gmin|true gmin|source)|Dynamic gmin|True gmin|"
                      r"[Ss]ource stepping|Transient op)")


def stepping(log):
    """The gmin and source stepping that ngspice reported, in a few words."""
    found = [line.split(":", 1)[1].strip() for line in log.read_text().splitlines() if STEPPING.match(line)]
    return ", ".join(found) if found else "direct"


def sweep(corner, vpresets, out):
    setup = deck.transistor_setup(corner, out / corner)
    setup.hints = deck.bias_hints(setup)
    preset = PRESETS[corner]
    failures = 0
    results = {}
    for vpreset in vpresets:
        start = time.monotonic()
        try:
            hints = deck.operating_point_hints(setup, vpreset, preset["band"], preset["trim"])
        except (spice.SimulationError, measure.WaveformError) as error:
            failures += 1
            print(f"{corner} vpreset {vpreset:.3f} V: failed ({str(error)[-160:]})", flush=True)
            continue
        values = dict(hint.removeprefix("v(").split(")=") for hint in hints)
        results[vpreset] = hints
        print(f"{corner} vpreset {vpreset:.3f} V: {len(hints)} nodes, vtune {float(values['xpll.vtune']):.4f} V, "
              f"{time.monotonic() - start:.1f} s wall, {stepping(setup.folder / 'operating_point.log')}", flush=True)
    return failures, setup, results


def free_run(setup, hints, vpreset, stop):
    preset = PRESETS[setup.corner]
    setup.hints = setup.hints + hints
    text = spice.run(deck.deck(setup, vpreset=vpreset, ref_delay=1e-9, release=2 * stop, stop=stop,
                               probes=["xpll.tankp", "xpll.tankn"], band=preset["band"], trim=preset["trim"],
                               steps_per_cycle=STEPS_PER_CYCLE, title="pll free run on klu"),
                     setup.folder, "free_run")
    if "Using KLU" not in text:
        raise spice.SimulationError("the free run did not use KLU")
    cost = deck.usage(text, "free_run")
    print(f"{setup.corner} free run of {stop * 1e9:.0f} ns at vpreset {vpreset:.3f} V on KLU: "
          f"{cost['points']:.0f} steps, {cost['seconds']:.1f} s of transient analysis, "
          f"{stepping(setup.folder / 'free_run.log')}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=["typical", "slow", "fast"])
    parser.add_argument("--vpreset", nargs="+", type=float, default=list(VPRESETS))
    parser.add_argument("--free-run-ns", type=float, default=0)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "runs" / "operating_point_sweep")
    args = parser.parse_args(argv)
    failures = 0
    for corner in args.corners:
        failed, setup, results = sweep(corner, args.vpreset, args.out)
        failures += failed
        if args.free_run_ns and corner == args.corners[0]:
            vpreset = PRESETS[corner]["vtune"]
            if vpreset not in results:
                failed, _, results = sweep(corner, [vpreset], args.out)
                failures += failed
            if vpreset in results:
                try:
                    free_run(setup, results[vpreset], vpreset, args.free_run_ns * 1e-9)
                except spice.SimulationError as error:
                    failures += 1
                    print(f"{corner} free run failed: {str(error)[-200:]}", flush=True)
    print(f"{failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
