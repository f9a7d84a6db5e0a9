"""Closed-loop settling bench: python3 -m fabclk.loop [--corner C] [--out DIR] [--behavioural B ...] [--stage model]."""
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from fabclk import measure, spice

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_PERIOD = 5e-9
DIVIDE = 32
STEPS_PER_CYCLE = 50
LEAF_CELLS = ["bias", "vco_core", "cap_bank", "coil", "trim_sense", "comparator", "refbuf", "pfd",
              "lock_sense", "cp", "lpf", "div_cml2", "cml2cmos", "tspc_div2", "outbuf"]
LEVELS = ["vco", "div16", "pll"]

# preset band, and the vtune for 6.4 ghz with the gain there, from the whole deck's free runs
PRESETS = {
    "typical": dict(band=9, trim=16, vtune=0.6564, kvco_mhz_per_v=-260),
    "slow": dict(band=8, trim=16, vtune=0.6631, kvco_mhz_per_v=-250),
    "fast": dict(band=9, trim=16, vtune=0.64, kvco_mhz_per_v=-290),
}

# behavioural stand-ins used while the loop was first closed
BEHAVIOURAL = {
    "vco": ("behavioural/vco.sp", ["vco_core", "cap_bank", "coil", "trim_sense"]),
    "dividers": ("behavioural/dividers.sp", ["div_cml2", "cml2cmos", "tspc_div2"]),
    "pfd": ("behavioural/pfd.sp", ["pfd", "refbuf"]),
    "cp": ("behavioural/cp.sp", ["cp"]),
    "lpf": ("behavioural/lpf.sp", ["lpf"]),
    "bias": ("behavioural/bias.sp", ["bias"]),
    "misc": ("behavioural/misc.sp", ["lock_sense", "comparator", "outbuf"]),
}


class Setup:
    def __init__(self, corner, folder, header_path, netlist_path, vdd, includes):
        self.corner = corner
        self.folder = Path(folder)
        self.header_path = header_path
        self.netlist_path = netlist_path
        self.vdd = vdd
        self.includes = includes
        self.hints = []
        self.klu = True
        self.cpu_seconds = 0.0


def code_sources(name, width, code, vdd):
    lines = []
    for bit in reversed(range(width)):
        level = vdd if (code >> bit) & 1 else 0
        lines.append(f"v{name}{bit} {name}{bit}_src 0 {level}")
        lines.append(f"r{name}{bit} {name}{bit}_src {name}{bit} 100")
    return lines


def bias_hints(setup):
    """Operating point of the bias alone, as .nodeset lines for the whole deck.

    The whole deck's operating point can stall on the bandgap at the slow corner,
    so the bias's own solution is handed to it as a starting guess.
    """
    deck_text = "\n".join([
        "bias operating point",
        f".include {setup.header_path}",
        f".include {setup.netlist_path}",
        f".include {spice.STDCELLS}",
        f"vsupply vdd 0 {setup.vdd}",
        "xbias vdd 0 vdd ib_vco ib_cp ib_cml ib_cmp bias",
        "xvco ib_vco ib_vco vdd vdd sg13_lv_pmos w=50u l=0.26u",
        "xcp ib_cp ib_cp vdd vdd sg13_lv_pmos w=48u l=1u ng=8",
        "xcml ib_cml ib_cml 0 0 sg13_lv_nmos w=4u l=0.26u",
        *[f"xcmp{index} ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=2u" for index in range(3)],
        ".control",
        "set num_threads=1",
        "op",
        "print all",
        ".endc",
        ".end",
    ]) + "\n"
    text = spice.run(deck_text, setup.folder, "bias_op")
    hints = []
    for line in text.splitlines():
        found = re.match(r"\s*(?:v\()?xbias\.([\w.]+)\)?\s*=\s*([-+0-9.eE]+)\s*$", line)
        if found:
            hints.append(f"v(xpll.xbias.{found.group(1)})={float(found.group(2)):.5f}")
    if not hints:
        raise measure.WaveformError("the bias operating point printed no internal node")
    return hints


def deck_hints(setup, vpreset):
    """Operating point of the whole deck with the default solver, as .nodeset lines.

    KLU fails the whole deck's operating point at typical (gmin and source stepping
    both stall on the bandgap), while the default solver finds it. Handing every
    node of that solution to the KLU deck as a starting guess leaves the solution
    itself unchanged.
    """
    text = deck(setup, vpreset=vpreset, ref_delay=1e-9, release=1e-6, stop=1e-9, probes=["xpll.fb"])
    head, _, _ = text.partition(".control")
    head = head.replace(".options klu\n", "")
    forced = {"xpll.tankp", "xpll.tankn", "xpll.vctrl", "xpll.vtune", "xpll.xlpf.zero"}
    op_text = head + "\n".join([".control", "set num_threads=1", "op", "print all", ".endc", ".end"]) + "\n"
    log = spice.run(op_text, setup.folder, "deck_op")
    hints = []
    for line in log.splitlines():
        found = re.match(r"\s*([a-z][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        # KLU refuses a nodeset on a node that only rppd segments touch (the window ladder)
        if found and found.group(1) not in forced and not found.group(1).startswith("n.") \
                and not re.fullmatch(r"xpll\.xlpf\.t\d+", found.group(1)):
            hints.append(f"v({found.group(1)})={float(found.group(2)):.6f}")
    if len(hints) < 100:
        raise measure.WaveformError(f"the whole deck's operating point printed only {len(hints)} nodes")
    return hints


def deck(setup, vpreset, ref_delay, release, stop, probes):
    vdd = setup.vdd
    preset = PRESETS[setup.corner]
    ramp = 50e-12
    lines = [
        "pll loop settling",
        f".include {setup.header_path}",
        f".include {setup.netlist_path}",
        *[f".include {path}" for path in setup.includes],
        f".include {spice.STDCELLS}",
        "",
        "* supply through the package",
        f"vsupply supply 0 {vdd}",
        "rsupply supply supply_r 0.3",
        "lsupply supply_r vdd 0.5n",
        "",
        "* reference through its source impedance",
        f"vref ref_src 0 pulse(0 {vdd} {ref_delay:.6e} 100p 100p {REFERENCE_PERIOD / 2 - 100e-12:.6e} {REFERENCE_PERIOD:.6e})",
        "rref ref_src ref_in 50",
        "",
        "* preset codes and voltages",
        *code_sources("band", 4, preset["band"], vdd),
        *code_sources("trim", 5, preset["trim"], vdd),
        f"vpreset preset_src 0 {vpreset:.6f}",
        "rpreset preset_src vpreset 1k",
        f"ven en_src 0 {vdd}",
        "ren en_src en 100",
        f"vhold hold_src 0 pwl(0 {vdd} {release:.6e} {vdd} {release + ramp:.6e} 0)",
        "rhold hold_src hold 100",
        f"vpump pump_src 0 pwl(0 0 {release:.6e} 0 {release + ramp:.6e} {vdd})",
        "rpump pump_src pump_en 100",
        "",
        "xpll vdd 0 ref_in clk3g2 clk1g6 vpreset band3 band2 band1 band0 trim4 trim3 trim2 trim1 trim0",
        "+ en hold pump_en phase_ok trim_high vtune_high vtune_low tap100m clk_logic pll",
        "",
        "* fabric and logic loads",
        "xfabric3 fabric3 clk3g2 vdd 0 sg13g2_buf_8",
        "xfabric1 fabric1 clk1g6 vdd 0 sg13g2_buf_8",
        "xwire3 clk3g2 0 cparasitic c=50f",
        "xwire1 clk1g6 0 cparasitic c=50f",
        *[f"xlogic{index} logic{index} {net} vdd 0 sg13g2_buf_1"
          for index, net in enumerate(["phase_ok", "trim_high", "vtune_high", "vtune_low", "tap100m", "clk_logic"])],
        "",
        f".ic v(xpll.tankp)=0.55 v(xpll.tankn)=0.45 v(xpll.vctrl)={vpreset:.6f} v(xpll.vtune)={vpreset:.6f}",
        f"+ v(xpll.xlpf.zero)={vpreset:.6f}",
        *[f".nodeset {hint}" for hint in setup.hints],
        *([".options klu"] if setup.klu else []),
        ".control",
        "set num_threads=1",
        "save " + " ".join(f"v({probe})" for probe in probes),
        f"tran 1p {stop:.6e} 0 {1 / (DIVIDE / REFERENCE_PERIOD) / STEPS_PER_CYCLE:.6e}",
        "wrdata waves.txt " + " ".join(f"v({probe})" for probe in probes),
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(setup, name, **kwargs):
    probes = ["xpll.ref", "xpll.fb", "xpll.vtune"]
    text = spice.run(deck(setup, probes=probes, **kwargs), setup.folder, name)
    (setup.folder / "waves.txt").rename(setup.folder / f"{name}.txt")
    time, waves = measure.load_columns(setup.folder / f"{name}.txt", ["ref", "fb", "vtune"])
    usage = {}
    for key, pattern in (("points", r"Transient timepoints\s*=\s*(\d+)"),
                         ("seconds", r"Transient analysis time\s*=\s*([0-9.eE+-]+)")):
        found = re.search(pattern, text)
        if not found:
            raise measure.WaveformError(f"{name}: ngspice printed no '{pattern}'")
        usage[key] = float(found.group(1))
    setup.cpu_seconds += usage["seconds"]
    return time, waves, usage


def free_running(setup, vpreset, stop, ref_delay=1e-9):
    """Feedback edges with the hold closed and the pump off, and the reference path's delay."""
    time, waves, usage = simulate(setup, f"hold_{vpreset:.4f}", vpreset=vpreset, ref_delay=ref_delay,
                                  release=2 * stop, stop=stop)
    edges = measure.rising_edges(time, waves["fb"], setup.vdd / 2)
    settled = edges[edges > stop / 2]
    reference = measure.rising_edges(time, waves["ref"], setup.vdd / 2)
    if settled.size < 3 or reference.size < 2:
        raise measure.WaveformError(f"free-running run at {vpreset:.4f} V gave too few edges")
    ref_path = float(np.mean(np.mod(reference - ref_delay, REFERENCE_PERIOD)))
    return settled, measure.frequency(settled) * DIVIDE, ref_path


def solve_preset(setup, hold_time, tolerance_ppm=30, runs=4):
    """Free-running runs until vpreset gives 6.4 ghz within the tolerance.

    A frequency error left at release sets a tail of its own, about 0.2 ps of
    drift per 30 ppm at 300 ns in the linear model, so the tolerance is tight.
    """
    target = DIVIDE / REFERENCE_PERIOD
    preset = PRESETS[setup.corner]
    tried = []
    vpreset = preset["vtune"]
    for attempt in range(runs):
        edges, measured, ref_path = free_running(setup, vpreset, hold_time)
        tried.append((vpreset, measured))
        error_ppm = (measured / target - 1) * 1e6
        if abs(error_ppm) <= tolerance_ppm or attempt == runs - 1:
            break
        if len(tried) == 1:
            gain = preset["kvco_mhz_per_v"] * 1e6
        else:
            (v_first, f_first), (v_second, f_second) = tried[-2:]
            gain = (f_second - f_first) / (v_second - v_first)
        vpreset = float(np.clip(vpreset + (target - measured) / gain, 0.2, 1.0))
    return vpreset, edges, ref_path, error_ppm, len(tried)


def settle(setup, settle_time, step, hold_time=30e-9):
    vpreset, edges, ref_path, error_ppm, runs = solve_preset(setup, hold_time)
    report = dict(vpreset_v=vpreset, preset_error_ppm=error_ppm, preset_runs=runs,
                  reference_path_ps=ref_path * 1e12)

    # place the reference so that fb minus ref starts at the step
    release = hold_time + REFERENCE_PERIOD / 4
    ref_delay = float(np.mod(edges[-1] - step - ref_path, REFERENCE_PERIOD))
    stop = release + settle_time
    time, waves, usage = simulate(setup, "settle", vpreset=vpreset, ref_delay=ref_delay,
                                  release=release, stop=stop)
    reference = measure.rising_edges(time, waves["ref"], setup.vdd / 2)
    feedback = measure.rising_edges(time, waves["fb"], setup.vdd / 2)
    closed = reference[reference > release]
    errors = measure.phase_errors(closed, feedback, REFERENCE_PERIOD)
    worst, mean, drift = measure.settled_statistics(closed, feedback, REFERENCE_PERIOD)
    report.update(
        initial_error_ps=errors[0] * 1e12,
        phase_error_ps=worst * 1e12,
        error_mean_ps=mean * 1e12,
        drift_ps=drift * 1e12,
        lock_drift_ps=abs(drift) * 1e12,
        final_vtune_v=cycle_mean(time, waves["vtune"], closed[-1]),
        settle_cpu_s=usage["seconds"],
        settle_steps=usage["points"],
        cpu_s_per_kstep=usage["seconds"] / usage["points"] * 1e3,
        total_cpu_s=setup.cpu_seconds,
    )
    np.savetxt(setup.folder / "phase_error.txt", np.column_stack([closed, errors]),
               header="reference edge (s), feedback minus reference (s)")
    return report


def cycle_mean(time, voltage, edge):
    """Time average of VOLTAGE over the reference period that ends at EDGE.

    vtune carries the tank's common mode at twice the oscillator frequency, so its
    last sample says little about where the loop sits.
    """
    inside = (time >= edge - REFERENCE_PERIOD) & (time <= edge)
    if np.count_nonzero(inside) < 2:
        raise measure.WaveformError("too few samples in the last reference period")
    return float(np.trapezoid(voltage[inside], time[inside]) / np.ptp(time[inside]))


def local_setup(corner, folder, behavioural):
    """Header and cells for a run outside signoff, with some blocks behavioural."""
    folder = Path(folder).resolve()
    replaced = set()
    includes = []
    for name in behavioural:
        path, cells = BEHAVIOURAL[name]
        includes.append(str(ROOT / path))
        replaced.update(cells)
    cells = [cell for cell in LEAF_CELLS if cell not in replaced]
    netlist = folder / "cells.spice"
    folder.mkdir(parents=True, exist_ok=True)
    netlist.write_text("".join((ROOT / "blocks" / f"{cell}.sp").read_text() + "\n" for cell in cells))
    header = folder / "header.spice"
    header.write_text(spice.header(corner))
    levels = [level for level in LEVELS if not (level == "vco" and "vco" in behavioural)
              and not (level == "div16" and "dividers" in behavioural)]
    includes += [str(ROOT / "blocks" / f"{level}.sp") for level in levels]
    return Setup(corner, folder, header, netlist, spice.CORNER_CONDITIONS[corner][0], includes)


def signoff_setup():
    folder = Path(os.environ["SIGNOFF_DIR"])
    includes = [str(ROOT / "blocks" / f"{level}.sp") for level in LEVELS]
    return Setup(os.environ["SIGNOFF_CORNER"], folder, os.environ["SIGNOFF_HEADER"],
                 os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]), includes)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical", choices=list(spice.CORNER_LIBS))
    parser.add_argument("--out")
    parser.add_argument("--behavioural", nargs="*", default=[], choices=list(BEHAVIOURAL))
    parser.add_argument("--settle-ns", type=float, default=300)
    parser.add_argument("--step-ps", type=float, default=100)
    parser.add_argument("--solver", choices=["klu", "default"], default="klu")
    parser.add_argument("--stage", choices=("loop", "model"), default="loop")
    args = parser.parse_args(argv)
    if "SIGNOFF_DIR" in os.environ and not args.out:
        setup = signoff_setup()
    else:
        setup = local_setup(args.corner, args.out or ROOT / "build" / "runs" / f"{args.stage}_{args.corner}",
                            args.behavioural)
    setup.klu = args.solver == "klu"
    if args.stage == "model":
        from fabclk import characterise
        return characterise.model_stage(setup)
    try:
        if "bias" not in args.behavioural:
            setup.hints = bias_hints(setup)
        if setup.klu:
            setup.hints = deck_hints(setup, PRESETS[setup.corner]["vtune"])
        report = settle(setup, args.settle_ns * 1e-9, args.step_ps * 1e-12)
    except (spice.SimulationError, measure.WaveformError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in report.items():
        print(f"{name} = {value:.6g}")
    if not args.behavioural:
        from fabclk import characterise
        # settle() releases the loop a quarter period after its 30 ns hold
        return characterise.agreement_stage(setup, args.step_ps * 1e-12, 30e-9 + REFERENCE_PERIOD / 4)
    return 0


if __name__ == "__main__":
    sys.exit(main())
