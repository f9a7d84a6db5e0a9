"""Oscillator at the crossings: untrimmed balance against the trim range, and the bands bench.

python3 -m scripts.crossings_vco [--bands] [--corners slow_cold fast_hot]
"""
import argparse
import sys
from pathlib import Path

from fabclk import bands, oscillator

ROOT = Path(__file__).resolve().parent.parent
CROSSINGS = ("slow_cold", "fast_hot")
CODES = (0, 16, 31)
RUN_CODES = (0, 1, 15, 16, 17, 30, 31)
# comparator offset, which the range must reach past zero on either side
COMPARATOR_MV = 8.0


def trim_margin(errors):
    """Least margin in mV by which codes 0 and 31 reach past the comparator offset around zero.

    ERRORS maps trim codes 0, 16 and 31 to the balance error in mV; a higher code lowers it.
    """
    missing = [code for code in CODES if code not in errors]
    if missing:
        raise ValueError(f"no balance error for codes {missing}")
    if not errors[0] > errors[16] > errors[31]:
        raise ValueError("the balance error does not fall with the trim code")
    return min(errors[0] - COMPARATOR_MV, -COMPARATOR_MV - errors[31])


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--bands", action="store_true", help="also run the bands bench at each crossing")
    parser.add_argument("--corners", nargs="+", default=list(CROSSINGS), choices=list(oscillator.spice.CORNER_LIBS))
    args = parser.parse_args(argv)
    failed = False
    for corner in args.corners:
        folder = (ROOT / "build" / "runs" / f"crossings_{corner}").resolve()
        header, netlist = oscillator.local_files(corner, folder)
        vdd = oscillator.spice.CORNER_CONDITIONS[corner][0]
        middle = sum(bands.taps(vdd)) / 2
        points = oscillator.run_points(folder / "trim", header, netlist,
                                       [(bands.PRESET_BAND, code, middle) for code in RUN_CODES],
                                       stop=oscillator.SENSE_STOP, window=oscillator.SENSE_WINDOW)
        errors = {point["trim"]: point["balance_mv"] for point in points}
        margin = trim_margin(errors)
        failed |= margin < 0
        for point in points:
            print(f"{corner} code {point['trim']}: balance_mv = {point['balance_mv']:.2f} sense_mv = {point['sense_mv']:.2f}"
                  f" freq_ghz = {point['freq_ghz']:.4f} swing_vpp = {point['swing_vpp']:.3f}"
                  f" tail_v = {point['tail_v']:.3f} cpu_s = {point['cpu_s']:.1f}", flush=True)
        steps = [abs(errors[low] - errors[high]) for low, high in ((0, 1), (15, 16), (16, 17), (30, 31))]
        print(f"{corner} trim_margin_mv = {margin:.2f}", flush=True)
        print(f"{corner} step_max_mv = {max(steps):.2f}", flush=True)
        if args.bands:
            status = bands.main(["--corner", corner, "--out", str(folder / "bands")])
            failed |= status != 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
