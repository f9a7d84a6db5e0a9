"""Trim bench: the logic's trim search through d_cosim on the oscillator, trim_sense and comparator.

python3 -m fabclk.trim [--corner C] [--seed N] [--out DIR]
"""
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from fabclk import cosim, measure, spice
from fabclk.loop import PRESETS

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["bias", "vco_core", "tail_filter", "cap_bank", "coil", "trim_sense", "comparator", "div_cml2", "cml2cmos"]
CLOCK_PERIOD = cosim.CLOCK_PERIOD
FIRST_EDGE = 3e-9
RESET_RELEASE = 1e-9
OSCILLATOR = 6.4e9
# the common mode reads within 0.02 mv of its value at 32 steps a cycle; only frequency needs more
STEPS_PER_CYCLE = 12
TRIM_BITS = 5
# ngspice drops trtol to 1 when a deck holds XSPICE devices, which holds the tank to about
# 32 steps a cycle whatever the maximum step; xtrtol puts back the default of 7
XSPICE_TRTOL = 7

# writes start on the first edge after the reset synchroniser lets go
FIRST_WRITE_EDGE = 2
# The reset and the writes run on a 2 ns clock and the search on the logic's own 10 ns,
# which sets the sense filter's settling. The preset code stands from the start, so only the
# oscillator's start-up must be over by the first strobe of the search.
WRITE_PERIOD = 2e-9
# the tank's common mode follows a code change within a nanosecond; only vcm is slow
MEASURE_AFTER = 2e-9
MEASURE_LENGTH = 4e-9
SETTLE_TIME_CONSTANTS = 2
RESET_BAND = cosim.timings()["BAND_PRESET"]


class Setup:
    def __init__(self, corner, folder, header, netlist, vdd, seed):
        self.corner = corner
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.seed = seed


def local_header(corner):
    return spice.header(corner, mismatch=True)


def preamble(setup, title):
    return [
        title,
        f".include {setup.header}",
        f".include {setup.netlist}",
        f".include {ROOT / 'blocks' / 'vco.sp'}",
        f".include {spice.STDCELLS}",
        f".option seed={setup.seed}",
        # some mismatch seeds leave an rppd internal node singular at the first step
        ".option rshunt=1e12",
    ]


def bias_loads():
    """The bias outputs' loads that the trim bench does not simulate: the pump's mirror and
    the other two comparators' diodes."""
    return [
        "xloadcp ib_cp ib_cp vdd vdd sg13_lv_pmos w=48u l=1u ng=8",
        "xloadcmp1 ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=2u",
        "xloadcmp2 ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=2u",
    ]


def sense_time_constant(setup):
    """Time for vcm to cover 63 % of a step of the tank common mode, with the comparator's input load."""
    tail = 0.87
    lines = preamble(setup, "trim_sense time constant") + [
        f"vsupply vdd 0 {setup.vdd}",
        "vtank tank 0 pwl(0 0.44 1n 0.44 1.01n 0.45)",
        f"vtail tail 0 {tail}",
        "xsense tank tank tail 0 vcm vhalf trim_sense",
        "vstrobe strobe 0 0",
        "iref vdd ib_cmp 10u",
        "xcmp vdd 0 vcm vhalf strobe out ib_cmp comparator",
        ".control",
        "set num_threads=1",
        "tran 5p 60n 0 5p",
        "meas tran v_start find v(vcm) at=0.99n",
        "meas tran v_end find v(vcm) at=60n",
        "let v_63 = v_start + 0.632 * (v_end - v_start)",
        "meas tran t_63 when v(vcm)=v_63 rise=1",
        "let tau_ns = (t_63 - 1.01e-9) * 1e9",
        "echo tau_ns = $&tau_ns",
        ".endc",
        ".end",
    ]
    text = spice.run("\n".join(lines) + "\n", setup.folder, "sense_tau")
    found = re.search(r"^tau_ns = ([-+0-9.eE]+)\s*$", text, re.M)
    if not found:
        raise measure.WaveformError("the time-constant run printed no tau_ns")
    tau = float(found.group(1)) * 1e-9
    if not 0.1e-9 < tau < 50e-9:
        raise measure.WaveformError(f"sense time constant {tau:.3e} s is not credible")
    return tau


def settle_cycles(tau):
    """Cycles from a code change to its decision: the comparator reads the strobe one cycle
    before the decision, so the filter gets one cycle less than the setting."""
    return 1 + math.ceil(SETTLE_TIME_CONSTANTS * tau / CLOCK_PERIOD)


def bias_hints(setup):
    lines = preamble(setup, "bias operating point") + [
        f"vsupply vdd 0 {setup.vdd}",
        "xbias vdd 0 vdd ib_vco ib_cp ib_cml ib_cmp bias",
        "xvco ib_vco ib_vco vdd vdd sg13_lv_pmos w=50u l=0.26u",
        "xcml ib_cml ib_cml 0 0 sg13_lv_nmos w=4u l=0.26u",
        "xcmp0 ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=2u",
        *bias_loads(),
        ".control",
        "set num_threads=1",
        "op",
        "print all",
        ".endc",
        ".end",
    ]
    text = spice.run("\n".join(lines) + "\n", setup.folder, "bias_op")
    hints = []
    for line in text.splitlines():
        found = re.match(r"\s*(?:v\()?xbias\.([\w.]+)\)?\s*=\s*([-+0-9.eE]+)\s*$", line)
        if found:
            hints.append(f"v(xbias.{found.group(1)})={float(found.group(2)):.5f}")
    if not hints:
        raise measure.WaveformError("the bias operating point printed no internal node")
    return hints


def schedule(setup, settle):
    """Register writes, one a clk_logic edge once the reset synchroniser has let go, and
    the clock's rising edges up to the search."""
    band = PRESETS[setup.corner]["band"]
    values = [("trim_settle", settle)]
    # the forced code is loaded through the whole bias wait, so band_preset needs no write;
    # the reset band is also the band search's first trial, so it needs no force either
    if band != RESET_BAND:
        values += [("band_force", band), ("control", cosim.CONTROL_BAND_FORCE)]
    values += [("bias_wait", 1)]

    # synchroniser, writes, and the edge after the bias-wait write on which TRIM starts
    edges = [FIRST_EDGE + index * WRITE_PERIOD for index in range(FIRST_WRITE_EDGE + len(values) + 1)]
    writes = [cosim.Write(edge - WRITE_PERIOD / 4, cosim.ADDRESS[name], data)
              for edge, (name, data) in zip(edges[FIRST_WRITE_EDGE:], values)]

    # the first trial is set on the next edge, from which the search clock runs
    search_start = edges[-1] + WRITE_PERIOD
    # a search that reads low down to code 1 checks code 0 for one more bit, which this
    # run leaves out: its last code change then comes too late and the bench fails
    search_end = search_start + TRIM_BITS * settle * CLOCK_PERIOD
    return writes, edges, search_start, search_end


def clock_source(edges, search_start, stop, vdd):
    """clk_logic as a pwl of 100 ps edges: EDGES on the write clock, then the search clock
    from SEARCH_START to STOP."""
    rises = [(edge, WRITE_PERIOD / 2) for edge in edges]
    rises += [(edge, CLOCK_PERIOD / 2) for edge in np.arange(search_start, stop, CLOCK_PERIOD)]
    points = [(0.0, 0.0)]
    for edge, high in rises:
        points += [(edge - 50e-12, 0.0), (edge + 50e-12, vdd), (edge + high - 50e-12, vdd), (edge + high + 50e-12, 0.0)]
    return "vclk clk_src 0 pwl(" + " ".join(f"{time:.6e} {level:.4g}" for time, level in points) + ")"


def deck(setup, library, hints, settle, steps_per_cycle=STEPS_PER_CYCLE, xtrtol=XSPICE_TRTOL):
    vdd = setup.vdd
    preset = PRESETS[setup.corner]
    writes, edges, search_start, search_end = schedule(setup, settle)
    stop = search_end + MEASURE_AFTER + MEASURE_LENGTH
    step = 1 / OSCILLATOR / steps_per_cycle
    probes = ["tankp", "tankn", "tail", "vcm", "vhalf", "trim_high",
              "trim4", "trim3", "trim2", "trim1", "trim0", "clk_logic"]
    pins = dict(en="logic_en", hold="logic_hold", pump_en="logic_pump_en", tap100m="tap100m",
                phase_ok="phase_ok", vtune_high="vtune_high", vtune_low="vtune_low")
    lines = preamble(setup, "trim search through the logic") + [
        f"vsupply vdd 0 {vdd}",
        "",
        "* logic clock through its source impedance; it strobes the comparator",
        clock_source(edges, search_start, stop, vdd),
        "rclk clk_src strobe 50",
        "xwclk strobe 0 cparasitic c=30f",
        "xbclk clk_logic strobe vdd 0 sg13g2_buf_1",
        "",
        "* bias and oscillator enabled from the start, at the preset operating point",
        f"ven en_src 0 {vdd}",
        "ren en_src en 100",
        "xben en_a en vdd 0 sg13g2_buf_1",
        f"vtune tune_src 0 {preset['vtune']}",
        "rtune tune_src vtune 1k",
        "xctune vtune 0 cap_cmim w=25.8u l=25.8u",
        "xbias vdd 0 en_a ib_vco ib_cp ib_cml ib_cmp bias",
        *bias_loads(),
        "",
        "* logic inputs that the trim search leaves alone",
        *[f"v{name} {name} 0 0" for name in ("tap100m", "phase_ok", "vtune_high", "vtune_low")],
        *[f"c{name} {name} 0 2f" for name in ("logic_en", "logic_hold", "logic_pump_en")],
        "",
        "* codes from the logic through kit buffers",
        *[f"xb{name} {name}_a {name} vdd 0 sg13g2_buf_1" for name in
          ("band3", "band2", "band1", "band0", "trim4", "trim3", "trim2", "trim1", "trim0", "bias_settle")],
        "",
        "xvco vdd 0 vtune ib_vco trim4_a trim3_a trim2_a trim1_a trim0_a band3_a band2_a band1_a band0_a",
        "+ en_a tankp tankn tail vcm vhalf bias_settle_a vco",
        "xcml vdd 0 tankp tankn half_p half_n ib_cml div_cml2",
        "xc2c vdd 0 half_p half_n clk3g2 cml2cmos",
        "xwc2c clk3g2 0 cparasitic c=15f",
        "xnext next clk3g2 vdd 0 sg13g2_buf_1",
        "",
        "* trim comparator, strobed by the logic clock, into the logic through a kit buffer",
        "xctrim vdd 0 vcm vhalf strobe trim_high_a ib_cmp comparator",
        "xbtrim trim_high trim_high_a vdd 0 sg13g2_buf_1",
        "xltrim trim_high_load trim_high vdd 0 sg13g2_buf_1",
        "",
        *cosim.logic_lines(library, vdd, writes, reset_release=RESET_RELEASE, pins=pins,
                           strobe=WRITE_PERIOD / 2, setup=WRITE_PERIOD / 4, period=WRITE_PERIOD),
        "",
        ".ic v(tankp)=0.55 v(tankn)=0.45",
        *[f".nodeset {hint}" for hint in hints],
        ".options klu" + (f" xtrtol={xtrtol}" if xtrtol else ""),
        ".control",
        "set num_threads=1",
        "save " + " ".join(f"v({probe})" for probe in probes),
        f"tran 1p {stop:.6e} 0 {step:.6e}",
        "wrdata waves.txt " + " ".join(f"v({probe})" for probe in probes),
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", probes, search_start, stop


def whole_cycles(time, tankp, tankn, start, stop):
    """Indices of the samples between the first and last rising zero crossing of the
    differential tank voltage inside START to STOP."""
    crossings = measure.rising_edges(time, tankp - tankn, 0.0)
    inside = crossings[(crossings >= start) & (crossings <= stop)]
    if inside.size < 20:
        raise measure.WaveformError(f"only {inside.size} oscillation cycles in the measurement window")
    return inside[0], inside[-1]


def mean_over(time, values, start, stop):
    """Time average of VALUES from START to STOP, trapezoidal, on the simulator's own steps."""
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 3:
        raise measure.WaveformError("too few samples to average")
    return float(np.trapezoid(values[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


def code_at(time, waves, names, when, vdd):
    index = int(np.searchsorted(time, when))
    if index >= time.size:
        raise measure.WaveformError("the code is read after the end of the run")
    return sum(int(waves[name][index] > vdd / 2) << bit
               for bit, name in zip(range(len(names) - 1, -1, -1), names))


def trim_run(setup, steps_per_cycle=STEPS_PER_CYCLE, xtrtol=XSPICE_TRTOL):
    folder = setup.folder
    tau = sense_time_constant(setup)
    settle = settle_cycles(tau)
    library = cosim.build(folder / "cosim")
    hints = bias_hints(setup)
    text, probes, search_start, stop = deck(setup, library, hints, settle, steps_per_cycle, xtrtol)
    log = spice.run(text, folder, "trim")
    time, waves = measure.load_columns(folder / "waves.txt", probes)
    if time[-1] < stop * 0.999:
        raise measure.WaveformError(f"the run ended at {time[-1]:.4e} s, before {stop:.4e} s")

    # the code is read on the trim buffers' outputs; the window starts after its last change
    trim_names = ["trim4", "trim3", "trim2", "trim1", "trim0"]
    bits = np.array([waves[name] > setup.vdd / 2 for name in trim_names])
    code_trace = sum(bits[index].astype(int) << (4 - index) for index in range(5))
    changes = time[1:][np.diff(code_trace) != 0]
    last_change = changes[-1] if changes.size else 0.0
    start = max(last_change + MEASURE_AFTER, stop - MEASURE_LENGTH)
    if stop - start < MEASURE_LENGTH / 2:
        raise measure.WaveformError(f"the trim code changed at {last_change:.4e} s, too late to measure")
    first, last = whole_cycles(time, waves["tankp"], waves["tankn"], start, stop)
    common = (waves["tankp"] + waves["tankn"]) / 2
    balance = mean_over(time, common - waves["tail"] / 2, first, last)
    code = code_at(time, waves, trim_names, stop - 1e-12, setup.vdd)

    usage = {}
    for key, pattern in (("points", r"Transient timepoints\s*=\s*(\d+)"),
                         ("iterations", r"Transient iterations\s*=\s*(\d+)"),
                         ("seconds", r"Transient analysis time\s*=\s*([0-9.eE+-]+)")):
        found = re.search(pattern, log)
        if not found:
            raise measure.WaveformError(f"ngspice printed no '{pattern}'")
        usage[key] = float(found.group(1))
    return dict(
        cm_error_mv=abs(balance) * 1e3,
        cm_error_signed_mv=balance * 1e3,
        trim_code=code,
        sense_tau_ns=tau * 1e9,
        trim_settle_cycles=settle,
        search_ns=(last_change - search_start) * 1e9 if changes.size else 0.0,
        transient_steps=usage["points"],
        transient_iterations=usage["iterations"],
        transient_cpu_s=usage["seconds"],
    )


def signoff_setup():
    return Setup(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                 os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]),
                 int(os.environ.get("SIGNOFF_SEED") or 1))


def local_setup(corner, seed, folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "blocks" / f"{cell}.sp").read_text() + "\n" for cell in CELLS))
    header = folder / "header.spice"
    header.write_text(local_header(corner))
    return Setup(corner, folder, header, netlist, spice.CORNER_CONDITIONS[corner][0], seed)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical", choices=list(spice.CORNER_LIBS))
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out")
    parser.add_argument("--steps-per-cycle", type=int, default=STEPS_PER_CYCLE)
    parser.add_argument("--xtrtol", type=int, default=XSPICE_TRTOL)
    args = parser.parse_args(argv)
    if "SIGNOFF_DIR" in os.environ and not args.out:
        setup = signoff_setup()
    else:
        setup = local_setup(args.corner, args.seed,
                            args.out or ROOT / "build" / "runs" / f"trim_{args.corner}_seed{args.seed}")
    try:
        figures = trim_run(setup, args.steps_per_cycle, args.xtrtol)
    except (spice.SimulationError, measure.WaveformError, cosim.CosimError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(spice.with_cpu_figure(main()))
