"""Free-running oscillator runs through the loop filter, batched in one ngspice process.

    from fabclk import oscillator
    header, netlist = oscillator.local_files("typical", folder)   # or $SIGNOFF_HEADER, $SIGNOFF_NETLIST
    points = oscillator.sweep(folder, header, netlist, band=9, trim=16, vtunes=[0.33, 0.55, 0.76])
    kvco_mhz_per_v = oscillator.gain(points)
"""
import re
from pathlib import Path

import numpy as np

from fabclk import measure, spice

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["vco_core", "tail_filter", "cap_bank", "coil", "trim_sense", "lpf", "div_cml2", "cml2cmos"]
PROBES = ["tankp", "tankn", "vtune", "tail", "vcm", "vhalf"]
TARGET_HZ = 6.4e9
STEPS_PER_CYCLE = 50

# frequency and vtune settle within 8 ns of the start-up kick; vcm needs about 25 ns
STOP = 10e-9
WINDOW = 2e-9
SENSE_STOP = 25e-9
SENSE_WINDOW = 3e-9


def local_files(corner, folder, cells=CELLS):
    """Header and cell netlist for a run outside signoff, in FOLDER; returns both paths."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.header(corner))
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "blocks" / f"{cell}.sp").read_text() + "\n" for cell in cells))
    return header, netlist


def code_lines(name, width, parameter):
    lines = []
    for bit in reversed(range(width)):
        level = f"{{vdd*(floor({parameter}/{2 ** bit})-2*floor({parameter}/{2 ** (bit + 1)}))}}"
        lines.append(f"v{name}{bit} {name}{bit}_in 0 dc {level}")
        lines.append(f"xb{name}{bit} {name}{bit} {name}{bit}_in vdig 0 sg13g2_buf_1")
    return lines


def deck(header, netlist, points, stop, window, ibias, initial=None):
    band, trim, vpreset = points[0]
    lines = [
        "oscillator free runs through the loop filter",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'blocks' / 'vco.sp'}",
        f".include {spice.STDCELLS}",
        f".param band={band} trim={trim} vset={vpreset:.6f} ibias={ibias:.6g}",
        "",
        "* supplies",
        "vsup vsup 0 dc {vdd}",
        "rsup vsup vsup1 0.3",
        "lsup vsup1 vdda 0.5n",
        "vsupd vsupd 0 dc {vdd}",
        "rsupd vsupd vsupd1 0.3",
        "lsupd vsupd1 vddd 0.5n",
        "vdig vdig 0 dc {vdd}",
        "",
        "* bias currents",
        "iib ib_vco 0 dc {ibias}",
        "iibc vddd ib_cml dc 100u",
        "",
        "* filter with its hold switch closed to vpreset",
        "vpre preset_src 0 dc {vset}",
        "rpre preset_src vpreset 1k",
        "vhold hold_src 0 dc {vdd}",
        "rhold hold_src hold 100",
        "xlpf vdda 0 vctrl vtune vpreset hold vlow vhigh lpf",
        "xwctrl vctrl 0 cparasitic c=20f",
        "xwtune vtune 0 cparasitic c=30f",
        "",
        "* control bits through kit buffers",
        "ven en_in 0 dc {vdd}",
        "xben en en_in vdig 0 sg13g2_buf_1",
        *code_lines("band", 4, "band"),
        *code_lines("trim", 5, "trim"),
        "",
        "vsettle settle_in 0 dc 0",
        "xbsettle bias_settle settle_in vdig 0 sg13g2_buf_1",
        "",
        "xvco vdda 0 vtune ib_vco trim4 trim3 trim2 trim1 trim0 band3 band2 band1 band0 en tankp tankn tail vcm vhalf bias_settle vco",
        "",
        "* divider load",
        "xwlp tankp 0 cparasitic c=5f",
        "xwln tankn 0 cparasitic c=5f",
        "xdiv vddd 0 tankp tankn divp divn ib_cml div_cml2",
        "xwdp divp 0 cparasitic c=5f",
        "xwdn divn 0 cparasitic c=5f",
        "xconv vddd 0 divp divn clk3g2 cml2cmos",
        "xwclk clk3g2 0 cparasitic c=10f",
        "xload clk3g2_out clk3g2 vdig 0 sg13g2_buf_1",
        "",
        "* start-up kick, and the filter preloaded to vpreset",
        ".ic v(tankp)=0.55 v(tankn)=0.45 v(vctrl)={vset} v(vtune)={vset} v(xlpf.zero)={vset}",
        *[f".ic v({node})={volts:.4f}" for node, volts in (initial or {}).items()],
        "",
        ".option rshunt=1e12",
        ".options klu",
        "",
    ]
    return "\n".join(lines + control(points, PROBES, stop, window)) + "\n"


def control(points, probes, stop, window):
    """The .control block: one transient a (band, trim, vset) point, each written to pointN.txt."""
    step = 1 / TARGET_HZ / STEPS_PER_CYCLE
    saved = " ".join(f"v({probe})" for probe in probes)
    lines = [".control", "set num_threads=1"]
    for index, (band, trim, vpreset) in enumerate(points):
        if index:
            lines += [f"alterparam band={band}", f"alterparam trim={trim}",
                      f"alterparam vset={vpreset:.6f}", "reset"]
        lines += [
            f"save {saved}",
            f"tran {step:.6e} {stop:.6e} {stop - window:.6e} {step:.6e}",
            "rusage trantime traniter tranpoints",
            f"wrdata point{index}.txt {saved}",
            "destroy all",
        ]
    return lines + [".endc", ".end"]


def cycle_mean(time, values, start, stop):
    """Mean of VALUES from START to STOP by the trapezoid rule, the ends interpolated."""
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]])
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def cycle_ripple(time, values, edges):
    """Largest peak-to-peak of VALUES within one cycle between consecutive EDGES."""
    worst = 0.0
    for start, stop in zip(edges, edges[1:]):
        inside = values[(time >= start) & (time <= stop)]
        if inside.size < 2:
            raise measure.WaveformError("a cycle holds fewer than two samples")
        worst = max(worst, float(np.ptp(inside)))
    return worst


def figures(time, waves):
    """Figures of one point from its waveforms (a dict of PROBES on one time axis)."""
    missing = [probe for probe in ("tankp", "tankn", "vtune", "tail") if probe not in waves]
    if missing:
        raise measure.WaveformError(f"no waveform for {', '.join(missing)}")
    short = [probe for probe, values in waves.items() if len(values) != len(time)]
    if short:
        raise measure.WaveformError(f"{', '.join(short)} and the time axis differ in length")
    vdiff = waves["tankp"] - waves["tankn"]
    edges = measure.rising_edges(time, vdiff, 0.0)
    if edges.size < 4:
        raise measure.WaveformError(f"{edges.size} rising crossings, the oscillator is not running")
    first, last = edges[0], edges[-1]
    whole = (time >= first) & (time <= last)

    def mean(values):
        return cycle_mean(time, values, first, last)

    common = (waves["tankp"] + waves["tankn"]) / 2
    result = dict(
        freq_ghz=float(measure.frequency(edges)) / 1e9,
        vtune_v=mean(waves["vtune"]),
        ripple_mv=1e3 * cycle_ripple(time, waves["vtune"], edges),
        swing_vpp=float(np.ptp(vdiff[whole])),
        tail_v=mean(waves["tail"]),
        balance_mv=1e3 * mean(common - waves["tail"] / 2),
    )
    if "vcm" in waves and "vhalf" in waves:
        result.update(vcm_v=mean(waves["vcm"]), vhalf_v=mean(waves["vhalf"]),
                      sense_mv=1e3 * mean(waves["vcm"] - waves["vhalf"]),
                      vcm_ripple_mv=1e3 * cycle_ripple(time, waves["vcm"], edges))
    return result


def usage(log, count):
    """Transient analysis time and time points of each of COUNT runs, in log order."""
    seconds = [float(value) for value in re.findall(r"Transient analysis time\s*=\s*([0-9.eE+-]+)", log)]
    steps = [int(value) for value in re.findall(r"Transient timepoints\s*=\s*(\d+)", log)]
    if len(seconds) != count or len(steps) != count:
        raise spice.SimulationError(f"ngspice reported the usage of {len(seconds)} of {count} runs")
    return list(zip(seconds, steps))


def run_points(folder, header, netlist, points, stop=STOP, window=WINDOW, ibias=100e-6, initial=None,
               name="oscillator"):
    """Free-run the oscillator at each (band, trim, vpreset) of POINTS in one ngspice process.

    HEADER and NETLIST are model lines and cells as signoff gives them in $SIGNOFF_HEADER
    and $SIGNOFF_NETLIST; the netlist must hold every cell of CELLS. Each point is its own
    transient of STOP seconds from a start-up kick, with the hold switch of the lpf closed
    to vpreset through 1 kohm, and is read over its last WINDOW seconds. Loading the kit's
    libraries is the costly part of a process, so pass every point in one call. INITIAL maps
    nodes (tail, vcm, vhalf) to start voltages, which should come from a settled run of the
    same corner (settled(point)); a 5 ns run then lands within about 6 MHz of its final frequency.

    Returns one dict a point, in order, with:
      band, trim, vpreset_v   the point as asked
      freq_ghz                fit to the rising zero crossings of tankp - tankn
      vtune_v                 vtune at the varactor, averaged over whole cycles
      ripple_mv               largest peak-to-peak of vtune within one cycle (the 2f ripple)
      swing_vpp               peak-to-peak of tankp - tankn
      tail_v                  tail node, averaged over whole cycles
      vcm_v, vhalf_v          trim sense outputs, averaged over whole cycles
      sense_mv                vcm - vhalf, averaged over whole cycles (needs STOP of SENSE_STOP)
      vcm_ripple_mv           largest peak-to-peak of vcm within one cycle
      balance_mv              (tankp + tankn)/2 - tail/2, averaged over whole cycles
      cpu_s, steps            ngspice's transient analysis time and time points
    Whole cycles run from the first to the last rising crossing in the window. A failed
    run or a missing or garbled waveform raises spice.SimulationError or measure.WaveformError.
    """
    points = [(int(band), int(trim), float(vpreset)) for band, trim, vpreset in points]
    if not points:
        raise ValueError("no points to run")
    for band, trim, _ in points:
        if not (0 <= band < 16 and 0 <= trim < 32):
            raise ValueError(f"band {band} or trim {trim} out of range")
    return execute(folder, deck(header, netlist, points, stop, window, ibias, initial), points, PROBES, name)


def execute(folder, text, points, probes, name):
    """Run a deck whose control block came from control(), and read its points."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("point*.txt"):
        old.unlink()
    log = spice.run(text, folder, name)
    costs = usage(log, len(points))
    results = []
    for index, (band, trim, vpreset) in enumerate(points):
        time, waves = measure.load_columns(folder / f"point{index}.txt", probes)
        result = dict(band=band, trim=trim, vpreset_v=vpreset)
        result.update(figures(time, waves))
        result.update(cpu_s=costs[index][0], steps=costs[index][1])
        results.append(result)
    return results


def settled(point):
    """Start voltages for run_points(initial=...) from a settled point."""
    return dict(tail=point["tail_v"], vcm=point["vcm_v"], vhalf=point["vhalf_v"])


def sweep(folder, header, netlist, band, trim, vtunes, **options):
    """run_points at one band and trim code over a list of vpreset values."""
    return run_points(folder, header, netlist, [(band, trim, vtune) for vtune in vtunes], **options)


def gain(points):
    """Kvco in MHz/V between the first and last of POINTS, from averaged vtune."""
    if len(points) < 2:
        raise ValueError("need two points or more")
    first, last = points[0], points[-1]
    if abs(last["vtune_v"] - first["vtune_v"]) < 1e-3:
        raise ValueError("the points sit at the same vtune")
    return 1e3 * (last["freq_ghz"] - first["freq_ghz"]) / (last["vtune_v"] - first["vtune_v"])
