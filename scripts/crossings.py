"""Each block's own testbench at the crossings, held to its budget.

python3 -m scripts.crossings [--corners slow_cold fast_hot] [--benches bias_tb ...]
"""
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from fabclk import run, spice

ROOT = Path(__file__).resolve().parent.parent
CROSSINGS = ("slow_cold", "fast_hot")

# budget of each block, as (figure, lowest, highest); None leaves a side open
BUDGETS = {
    "bias_tb": [("icp_r_v", 2.375, 2.625)],
    "comparator_tb": [(f"decision_plus2mv_{name}", 1, 1) for name in ("trim", "high", "low")]
                     + [(f"decision_minus2mv_{name}", 0, 0) for name in ("trim", "high", "low")],
    "pfd_tb": [("local_gain_min", 0.5, None)],
    "cp_tb": [("equivalent_offset_ps", -5, 5)],
    "lock_sense_tb": [("phase_ok_lag", 0, 0), ("phase_ok_lead", 0, 0), ("phase_ok_aligned", 1, 1)],
    "lpf_tb": [("window_v", 0.4, None)],
    "div_cml2_tb": [("fmax_chain_ghz", 7.5, None), ("conv_duty_pct", 45, 55)],
    "tspc_tb": [("fmax_ghz", 3.8, None)],
    "div16_tb": [("division_ratio", 15.99, 16.01)],
    "outbuf_tb": [("clk3g2_duty_pct", 45, 55), ("clk1g6_duty_pct", 45, 55)],
    "refbuf_tb": [],
}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(log):
    """Every 'name = number' line of a log; a name printed twice keeps its last value."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def judge(bench, found):
    """(figure, value, verdict) for each budget of the bench; a missing figure is a failure."""
    results = []
    for name, low, high in BUDGETS[bench]:
        if name not in found:
            results.append((name, None, "missing"))
            continue
        value = found[name]
        inside = (low is None or value >= low) and (high is None or value <= high)
        results.append((name, value, "met" if inside else "missed"))
    return results


def simulate(bench, corner):
    deck = ROOT / "benches" / "blocks" / f"{bench}.sp"
    folder = ROOT / "build" / "runs" / "crossings" / f"{bench}_{corner}"
    try:
        return figures(spice.run(run.compose(deck, corner), folder, bench))
    except spice.SimulationError as error:
        print(f"{bench} at {corner}: {error}", file=sys.stderr)
        return {}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", nargs="+", default=list(CROSSINGS), choices=list(spice.CORNER_LIBS))
    parser.add_argument("--benches", nargs="+", default=list(BUDGETS), choices=list(BUDGETS))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    points = [(bench, corner) for bench in args.benches for corner in args.corners]
    with ThreadPoolExecutor(args.jobs) as pool:
        outcomes = dict(zip(points, pool.map(lambda point: simulate(*point), points)))

    failed = False
    print("| Testbench | Corner | Figure | Value | Budget |")
    print("|---|---|---|---|---|")
    for (bench, corner), found in outcomes.items():
        if not found:
            failed = True
            print(f"| {bench} | {corner} | run | failed | |")
            continue
        for name, value, verdict in judge(bench, found):
            failed |= verdict != "met"
            shown = "missing" if value is None else f"{value:.4g}"
            print(f"| {bench} | {corner} | {name} | {shown} | {verdict} |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
