"""The logic alone in ngspice through d_cosim: python3 -m fabclk.cosim_check [--out DIR]."""
import argparse
import sys
from pathlib import Path

import numpy as np

from fabclk import cosim, measure, spice

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
RESET_RELEASE = 5e-9
RELEASE_WRITE = 155e-9
STOP = 1.1e-6
TAP_PERIOD = 10.2e-9
PROBES = ["hold", "pump_en", "en", "bias_settle", "locked", "band3", "band2", "band1", "band0",
          "trim4", "trim3", "trim2", "trim1", "trim0", "clk_logic"]


def deck(library):
    writes = cosim.calibration_bypass(40e-9, trim=21, band=6, release=RELEASE_WRITE)
    lines = [
        "logic alone through d_cosim",
        "",
        "* clocks through their source resistance",
        f"vclk clk_src 0 pulse(0 {VDD} 2n 100p 100p 4.9n 10n)",
        "rclk clk_src clk_logic 50",
        f"vtap tap_src 0 pulse(0 {VDD} 3n 100p 100p {TAP_PERIOD / 2 - 100e-12:.4e} {TAP_PERIOD:.4e})",
        "rtap tap_src tap100m 50",
        "",
        "* comparator and lock_sense levels",
        f"vok ok_src 0 {VDD}",
        "rok ok_src phase_ok 1k",
        "vtrim trim_high 0 0",
        "vhigh vtune_high 0 0",
        "vlow vtune_low 0 0",
        "",
        *cosim.logic_lines(library, VDD, writes, reset_release=RESET_RELEASE),
        "",
        "* loads in place of the pll's kit buffers, and the locked flag for the check",
        *[f"c{name} {name} 0 2f" for name in cosim.ANALOG_INPUTS],
        "alocked [logic_d_locked] [locked] logic_dac",
        ".control",
        "set num_threads=1",
        f"tran 20p {STOP:.3e} 0 20p",
        "wrdata waves.txt " + " ".join(f"v({name})" for name in PROBES),
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", writes


def code(waves, names, index):
    return sum(int(waves[name][index] > VDD / 2) << bit for bit, name in zip(range(len(names) - 1, -1, -1), names))


def check(folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    library = cosim.build(folder / "cosim")
    text, writes = deck(library)
    spice.run(text, folder, "cosim_check")
    time, waves = measure.load_columns(folder / "waves.txt", PROBES)

    clock = measure.rising_edges(time, waves["clk_logic"], VDD / 2)
    release = measure.rising_edges(time, VDD - waves["hold"], VDD / 2)
    pump = measure.rising_edges(time, waves["pump_en"], VDD / 2)
    enable = measure.rising_edges(time, waves["en"], VDD / 2)
    locked = measure.rising_edges(time, waves["locked"], VDD / 2)
    settled = measure.rising_edges(time, VDD - waves["bias_settle"], VDD / 2)
    if release.size != 1 or pump.size != 1 or enable.size != 1 or locked.size != 1 or settled.size != 1:
        raise measure.WaveformError(f"expected one edge each of hold, pump_en, en, locked and bias_settle, got "
                                    f"{release.size}, {pump.size}, {enable.size}, {locked.size}, {settled.size}")
    strobe = writes[-1].time
    taken = clock[clock > strobe][0]
    figures = dict(
        close_after_strobe_ns=(release[0] - strobe) * 1e9,
        close_after_taking_edge_ns=(release[0] - taken) * 1e9,
        pump_minus_hold_ps=(pump[0] - release[0]) * 1e12,
        settle_minus_hold_ps=(settled[0] - release[0]) * 1e12,
        bias_settle_at_reset=int(waves["bias_settle"][int(np.searchsorted(time, 4e-9))] > VDD / 2),
        en_after_reset_ns=(enable[0] - RESET_RELEASE) * 1e9,
        lock_after_close_cycles=(locked[0] - release[0]) / cosim.CLOCK_PERIOD,
        band=code(waves, ["band3", "band2", "band1", "band0"], -1),
        trim=code(waves, ["trim4", "trim3", "trim2", "trim1", "trim0"], -1),
        trim_at_reset=code(waves, ["trim4", "trim3", "trim2", "trim1", "trim0"], int(np.searchsorted(time, 4e-9))),
    )
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build" / "runs" / "cosim_check"))
    args = parser.parse_args(argv)
    try:
        figures = check(args.out)
    except (spice.SimulationError, measure.WaveformError, cosim.CosimError) as error:
        print(f"cosim check failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
