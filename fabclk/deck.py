"""Whole-deck netlist of the pll level, shared by the loop and lockstep benches."""
import copy
import os
import re
from pathlib import Path

import numpy as np

from fabclk import cosim, measure, spice
from fabclk.runs import write_in

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_PERIOD = 5e-9
DIVIDE = 32
LEAF_CELLS = ["bias", "vco_core", "tail_filter", "cap_bank", "coil", "trim_sense", "comparator", "refbuf", "pfd",
              "lock_sense", "cp", "lpf", "div_cml2", "cml2cmos", "tspc_div2", "outbuf", "decoupling"]
LEVELS = ["vco", "div16", "pll"]

# the whole deck, into which the script writes what changes from run to run after the places below
DECK = ROOT / "benches" / "pll" / "pll_tb.sp"
INCLUDES_PLACE = "* includes"
SUPPLY_PLACE = "* supply"
REFERENCE_PLACE = "* reference through its source impedance"
PRESET_PLACE = "* preset of the filter through 1 kohm"
LOGIC_PLACE = "* logic"
START_PLACE = "* start state"
RUN_PLACE = "* run"
# fixed lines of the deck that a run may leave out, and the transient's lines that an operating point replaces
TANK_START = ".ic v(xpll.tankp)=0.55 v(xpll.tankn)=0.45"
KLU = ".options klu"
TRANSIENT = ["save $probes", "tran 1p $stop 0 $maxstep", "wrdata waves.txt $probes", "rusage all"]

# package lead of every supply and ground pin, as in the deck
LEAD_OHMS = 0.3
LEAD_HENRIES = 0.5e-9

# supply and ground of the fabric and logic loads outside the pll level
LOAD_SUPPLY = "vdd_loads"
LOAD_GROUND = "vss_loads"

# the logic's clock is the reference divided by 2, so its outputs change on the reference's
# edges; the reference keeps one phase until RETIME, after the band preset has been loaded
# whatever the run, and moves to the run's own phase after it
REFERENCE_START = 1e-9
RETIME = 45e-9
LOGIC_RESET = 1e-9
# the bridges hold every pin low for the first 0.1 ns, before the logic's reset values arrive,
# so the pins are read from this time on
PINS_VALID = 1e-9
RESET_BAND = cosim.timings()["BAND_PRESET"]
RESET_TRIM = cosim.timings()["TRIM_PRESET"]

# the reset value of the bias wait ends BIAS this long after the reset, under the bypass
DEFAULT_CLOSE = cosim.timings()["BIAS_WAIT_CYCLES"] * cosim.CLOCK_PERIOD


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
        self.start_state = False
        self.cpu_seconds = 0.0
        self.analysis_seconds = 0.0
        self.steps = 0
        self.library = None


def logic_library(setup):
    """The d_cosim library of the logic, built from rtl/ into the run folder once."""
    if setup.library is None:
        setup.library = cosim.build(setup.folder / "cosim")
    return setup.library


def transistor_setup(corner, folder):
    """Header and every leaf cell as transistors, for a run outside signoff."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "blocks" / f"{cell}.sp").read_text() + "\n" for cell in LEAF_CELLS))
    header = folder / "header.spice"
    header.write_text(spice.header(corner))
    includes = [str(ROOT / "blocks" / f"{level}.sp") for level in LEVELS]
    return Setup(corner, folder, header, netlist, spice.CORNER_CONDITIONS[corner][0], includes)


def signoff_setup():
    folder = Path(os.environ["SIGNOFF_DIR"])
    includes = [str(ROOT / "blocks" / f"{level}.sp") for level in LEVELS]
    return Setup(os.environ["SIGNOFF_CORNER"], folder, os.environ["SIGNOFF_HEADER"],
                 os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]), includes)


def bias_hints(setup):
    """Operating point of the bias alone, as .nodeset lines for the whole deck.

    The bias alone needs gmin stepping, so its own solution is handed to the whole
    deck as a starting guess.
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


BUFFERED_CLOCKS = ("clk_div", "fb_tap")


def operating_point_hints(setup, vpreset, band=RESET_BAND, trim=RESET_TRIM):
    """Every node of the pll level at the whole deck's operating point, as .nodeset lines.

    From every node of a solution at another vpreset, KLU converges without stepping. The
    logic's pins sit on sources, for the logic at their reset values, where the transient's .ic
    puts them. The benches start from the set state instead, which needs no such solution.
    """
    return solve_operating_point(setup, vpreset, band, trim, setup.hints)


def solve_operating_point(setup, vpreset, band, trim, hints):
    """One plain operating point of the whole deck from HINTS; every node it printed, as hints.

    div16's clock buffer takes cml2cmos's mid-rail level at DC, and at typical KLU found
    no operating point from any seed with it in the deck. The default solver, with the
    outputs of that buffer and the tap flop's hinted to ground, solved it from the bias
    hints at 0.75 V directly and elsewhere only through its slower transient operating point.
    """
    solver = copy.copy(setup)
    solver.hints = hints
    settings = dict(vpreset=vpreset, ref_delay=1e-9, release=1.0, stop=1e-9, probes=[], band=band, trim=trim,
                    title="pll operating point", analysis="op", logic="held")
    try:
        text = spice.run(deck(solver, **settings), setup.folder, "operating_point")
    except spice.SimulationError:
        solver.hints = list(hints) + [f"v(xpll.{node})=0" for node in BUFFERED_CLOCKS]
        text = spice.run(deck(solver, klu=False, **settings), setup.folder, "operating_point")
    refused = rppd_only_nodes([setup.netlist_path, *setup.includes])
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*(?:v\()?([a-z_][\w.]*)\)?\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match and re.fullmatch(r"\w+|xpll\.[\w.]+", match.group(1)) and match.group(1) not in refused:
            found[match.group(1)] = float(match.group(2))
    if len(found) < 50:
        raise measure.WaveformError(f"the whole deck's operating point printed {len(found)} nodes")
    return [f"v({node})={value:.6g}" for node, value in found.items()]


def subcircuits(paths):
    """Ports and elements (name, nodes, model) of every .subckt in PATHS."""
    cells = {}
    current = None
    for path in paths:
        text = re.sub(r"\n\+", " ", Path(path).read_text().lower())
        for line in text.splitlines():
            words = [word for word in re.split(r"[;$]", line)[0].split() if "=" not in word]
            if not words or words[0].startswith("*"):
                continue
            if words[0] == ".subckt":
                current = cells.setdefault(words[1], (words[2:], []))
            elif words[0] == ".ends":
                current = None
            elif current is not None and words[0][0] == "x" and len(words) > 2:
                current[1].append((words[0], words[1:-1], words[-1]))
            elif current is not None and words[0][0] in "rcl" and len(words) > 2:
                current[1].append((words[0], words[1:3], words[0][0]))
    return cells


def rppd_only_nodes(paths, top="pll", path="xpll"):
    """Nodes inside TOP that only the ends of rppd segments touch.

    KLU refuses a .nodeset on such a node ("KLU mode cannot create a new element")
    and stops the run, as on the rungs of the filter's window ladder.
    """
    cells = subcircuits(paths)
    found = set()

    def walk(cell, prefix):
        ports, elements = cells[cell]
        ends = {}
        for name, nodes, model in elements:
            for position, node in enumerate(nodes):
                ends.setdefault(node, []).append(model == "rppd" and position < 2)
            if model in cells:
                walk(model, f"{prefix}.{name}")
        found.update(f"{prefix}.{node}" for node, touches in ends.items() if node not in ports and all(touches))

    walk(top, path)
    return found


def nodeset_lines(hints):
    """One .nodeset a node, the later hint winning."""
    nodes = {}
    for hint in hints:
        nodes[hint.split("=", 1)[0]] = hint
    return [f".nodeset {hint}" for hint in nodes.values()]


# instances of the pll level that the behavioural oscillator and dividers replace
BEHAVIOURAL_INSTANCES = ("xvco", "xcml", "xc2c", "xout", "xdiv")
STAND_IN = ROOT / "behavioural" / "oscillator_feedback.sp"


def behavioural_level(folder, parameters):
    """The pll level with the oscillator and dividers as one phase integrator driving fb_div.

    The clock outputs then carry no clock and are tied low, and the trim comparator's inputs
    come from a divider with vcm about 18 mV above vhalf, so that its latch never sits balanced.
    Returns the path of the level, written into FOLDER.
    """
    lines = (ROOT / "blocks" / "pll.sp").read_text().splitlines()
    kept = []
    removed = set()
    skipping = False
    for line in lines:
        words = line.split()
        if words and words[0] in BEHAVIOURAL_INSTANCES:
            removed.add(words[0])
            skipping = True
            continue
        if skipping and line.startswith("+"):
            continue
        skipping = False
        if words and words[0] == ".ends":
            values = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
            kept += [
                "* oscillator and dividers, behavioural",
                "xosc vdd_quiet vss_quiet vdd vss vtune ib_vco fb_div oscillator_feedback " + values,
                "xtie3 clk3g2_a vss_quiet vss_quiet rppd w=0.5u l=10u",
                "xtieout3 clk3g2 vss_quiet vss_quiet rppd w=0.5u l=10u",
                "xtieout1 clk1g6 vss_quiet vss_quiet rppd w=0.5u l=10u",
                "xsensetop vdd_quiet vcm vss_quiet rppd w=0.5u l=116u",
                "xsensemid vcm vhalf vss_quiet rppd w=0.5u l=3u",
                "xsensebot vhalf vss_quiet vss_quiet rppd w=0.5u l=75u",
            ]
        kept.append(line)
    if removed != set(BEHAVIOURAL_INSTANCES):
        raise ValueError(f"blocks/pll.sp lacks {', '.join(sorted(set(BEHAVIOURAL_INSTANCES) - removed))}")
    path = Path(folder) / "pll_behavioural.sp"
    path.write_text("\n".join(kept) + "\n")
    return path


def code_sources(name, width, code, vdd):
    lines = []
    for bit in reversed(range(width)):
        level = vdd if (code >> bit) & 1 else 0
        lines.append(f"v{name}{bit} {name}{bit}_src 0 {level}")
        lines.append(f"r{name}{bit} {name}{bit}_src {name}{bit} 100")
    return lines


def held_lines(vdd, band=RESET_BAND, trim=RESET_TRIM):
    """The logic's pins held by sources through 100 ohm as they stand before the release, for the operating point alone.

    Each takes its reset value, except bias_settle, which the logic drops when its bias wait ends.
    The kit-buffer loads of the logic's inputs follow in the deck.
    """
    return [
        *code_sources("band", 4, band, vdd),
        *code_sources("trim", 5, trim, vdd),
        f"ven en_src 0 {vdd}",
        "ren en_src en 100",
        f"vhold hold_src 0 {vdd}",
        "rhold hold_src hold 100",
        "vpump pump_src 0 0",
        "rpump pump_src pump_en 100",
        "vsettle settle_src 0 0",
        "rsettle settle_src bias_settle 100",
    ]


def source_lines(vdd, band, trim, release, ramp=50e-12):
    """The logic's pins on sources through 100 ohm, the hold opening and the pump starting at RELEASE."""
    if release is None:
        return held_lines(vdd, band, trim)
    lines = held_lines(vdd, band, trim)
    lines[lines.index(f"vhold hold_src 0 {vdd}")] = \
        f"vhold hold_src 0 pwl(0 {vdd} {release:.6e} {vdd} {release + ramp:.6e} 0)"
    lines[lines.index("vpump pump_src 0 0")] = f"vpump pump_src 0 pwl(0 0 {release:.6e} 0 {release + ramp:.6e} {vdd})"
    return lines


def reset_levels(vdd):
    """The logic's driven pins at their reset values, en aside."""
    levels = {f"band{bit}": vdd * ((RESET_BAND >> bit) & 1) for bit in range(4)}
    levels.update({f"trim{bit}": vdd * ((RESET_TRIM >> bit) & 1) for bit in range(5)})
    levels.update(hold=vdd, pump_en=0.0, bias_settle=vdd)
    return levels


def reference_lines(vdd, ref_delay, stop):
    """The reference through 50 ohm, its edges at REFERENCE_START until RETIME, at REF_DELAY after it.

    Where the two phases differ, one period is stretched by less than a period.
    """
    edges = list(np.arange(REFERENCE_START, RETIME, REFERENCE_PERIOD))
    later = float(np.mod(ref_delay - REFERENCE_START, REFERENCE_PERIOD))
    if later > 0:
        edges.append(edges[-1] + REFERENCE_PERIOD + later)
    while edges[-1] < stop:
        edges.append(edges[-1] + REFERENCE_PERIOD)
    ramp = 100e-12
    high = REFERENCE_PERIOD / 2 - ramp
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge:.6e} 0", f"{edge + ramp:.6e} {vdd}", f"{edge + ramp + high:.6e} {vdd}",
                   f"{edge + 2 * ramp + high:.6e} 0"]
    return [f"vref ref_src 0 pwl({' '.join(points)})", "rref ref_src ref_in 50"]


def pulse_reference(vdd, ref_delay):
    """The reference through 50 ohm, its first edge at REF_DELAY."""
    return [f"vref ref_src 0 pulse(0 {vdd} {ref_delay:.6e} 100p 100p {REFERENCE_PERIOD / 2 - 100e-12:.6e} {REFERENCE_PERIOD:.6e})",
            "rref ref_src ref_in 50"]


def logic_lines(library, vdd, band, trim, release, stop):
    """The logic through d_cosim, with en from a source.

    RELEASE is the time of the bias-wait write, after which the hold opens on the
    second clk_logic edge; a run without a release leaves the write out. The kit-buffer
    loads of the logic's inputs follow in the deck.
    """
    if release is None and stop >= DEFAULT_CLOSE:
        raise cosim.CosimError(f"a run of {stop:.3e} s without a release would close on the default bias wait")
    writes = cosim.calibration_bypass(LOGIC_RESET + 2 * cosim.CLOCK_PERIOD, trim, band, release)
    if release is None:
        writes = writes[:-1]
    # the logic holds en low until about 26 ns, and the oscillator, noiseless in a transient,
    # does not start from a dead tank, so en comes from a source and the logic's own en
    # drives a kit-buffer load, checked high at the release
    return [
        *cosim.logic_lines(library, vdd, writes, reset_release=LOGIC_RESET, pins={"en": "logic_en"}),
        f"ven en_src 0 {vdd}",
        "ren en_src en 100",
        f"xlogicen logic_en_load logic_en {LOAD_SUPPLY} {LOAD_GROUND} sg13g2_buf_1",
    ]


TSPC_STAGES = ("xdiv.xstage1", "xdiv.xstage2", "xdiv.xstage3", "xdiv.xstage4", "xtap", "xlogic")
LOCK_FLOPS = ("xlock.xrefsample", "xlock.xfbsample", "xlock.xretime")


def set_state(vdd):
    """.ic values that put every divider, flop and latch of the pll level in one set state at the operating point.

    At DC the clocks of these stages sit still or at mid-rail, which leaves the dynamic nodes to
    leakage and the latches balanced, so each is forced here and released at the first time point.
    cml2cmos's self-biased input is pulled low, so clk3g2_a and div16's clock start high, the first
    stage holds q low and every later stage and flop sees its clock low. ngspice ignores an .ic on a
    node that does not exist, so every name must be an inner net of its instance.
    """
    low = vdd - 0.4
    # xout.div_m at 0 V has clk1g6 rise just before each feedback edge, the parity with the larger
    # static phase at typical, so the bench reports the worse of the two the chip can power up in
    levels = {"xcml.master_p": low, "xcml.master_n": vdd, "xc2c.first": 0.0, "xout.div_m": 0.0}
    for stage in TSPC_STAGES:
        clock_high = stage == "xdiv.xstage1"
        levels.update({f"{stage}.q": 0.0, f"{stage}.first": 0.0 if clock_high else vdd, f"{stage}.second": vdd})
    for flop in LOCK_FLOPS:
        levels.update({f"{flop}.net5": 0.0, f"{flop}.net2": vdd})
    levels.update({"xlock.xretime.net6": vdd, "xlock.xretime.net4": 0.0})
    return [f"v(xpll.{node})={level:.4g}" for node, level in levels.items()]


def vector(probe):
    """An ngspice vector for a probe: a node name, or a current such as i(vvdd)."""
    return probe if "(" in probe else f"v({probe})"


def probe_name(probe):
    """Column name of a probe: the node's last name, or i_SOURCE for a current."""
    if probe.startswith("i("):
        return "i_" + probe[2:-1]
    return probe.split(".")[-1]


def leave_out(lines, fixed):
    """The deck's lines without the fixed lines FIXED, which must stand in it once and in that order."""
    if fixed[0] not in lines:
        raise measure.WaveformError(f"{DECK} must hold the line '{fixed[0]}'")
    start = lines.index(fixed[0])
    if lines[start:start + len(fixed)] != fixed or lines.count(fixed[0]) != 1:
        raise measure.WaveformError(f"{DECK} must hold the lines '{' | '.join(fixed)}' once")
    return lines[:start] + lines[start + len(fixed):]


def deck(setup, vpreset, ref_delay, release, stop, probes, band, trim,
         steps_per_cycle=50, title="pll whole deck", klu=True, analysis="tran", logic="sources",
         tank_start=True, max_step=None):
    """The whole deck, benches/pll/pll_tb.sp, with the run's title, includes, supply, reference, preset,
    logic drive, start state, probes, stop time and step limit written in.

    The preset, the stop time and the step limit are written as text, not through a .param: ngspice
    writes a .param's value into the line with 16 digits and reads it back from them, which moved 32 of
    150 presets of six decimals in their last bit against the same value written out (0.307491 V among
    them), and the step of 64 a cycle, 2.441406e-12 s. The corners' supplies come through unchanged.

    tank_start=False leaves out the deck's .ic on the tank, klu=False its .options klu, and
    analysis="op" runs op and print all in place of the transient's save, tran, wrdata and rusage.
    """
    if logic not in ("sources", "cosim", "held"):
        raise ValueError(f"unknown logic drive {logic!r}")
    if analysis not in ("tran", "op"):
        raise ValueError(f"unknown analysis {analysis!r}")
    vdd = setup.vdd
    step = max_step or REFERENCE_PERIOD / DIVIDE / steps_per_cycle
    lines = DECK.read_text().splitlines()
    lines[0] = title
    if logic == "cosim":
        reference = reference_lines(vdd, ref_delay, stop)
        drive = logic_lines(logic_library(setup), vdd, band, trim, release, stop)
    else:
        reference = pulse_reference(vdd, ref_delay)
        drive = source_lines(vdd, band, trim, release) if logic == "sources" else held_lines(vdd, band, trim)
    start = [
        *(["* the bridges stay low at the operating point and take the logic's reset values 0.1 ns in,",
           "* so the pins are set to those values for the operating point",
           ".ic " + " ".join(f"v({pin})={level:.4g}" for pin, level in reset_levels(vdd).items())]
          if logic == "cosim" else []),
        *([".ic " + " ".join(set_state(vdd))] if setup.start_state else []),
        *nodeset_lines(setup.hints),
    ]
    written = {
        INCLUDES_PLACE: [f".include {setup.header_path}", f".include {setup.netlist_path}",
                         *[f".include {path}" for path in setup.includes]],
        SUPPLY_PLACE: [f".param vdd={vdd}"],
        REFERENCE_PLACE: reference,
        PRESET_PLACE: [f"vpreset preset_src 0 {vpreset:.6f}"],
        LOGIC_PLACE: drive,
        START_PLACE: start,
        RUN_PLACE: ["set probes = ( " + " ".join(vector(probe) for probe in probes) + " )",
                    f'set stop = "{stop:.6e}"', f'set maxstep = "{step:.6e}"'] if analysis == "tran" else [],
    }
    for place, text in written.items():
        write_in(lines, place, text, DECK)
    if not tank_start:
        lines = leave_out(lines, [TANK_START])
    if not klu:
        lines = leave_out(lines, [KLU])
    if analysis == "op":
        kept = leave_out(lines, TRANSIENT)
        at = lines.index(TRANSIENT[0])
        lines = kept[:at] + ["op", "print all"] + kept[at:]
    return "\n".join(lines) + "\n"


def usage(text, name):
    """Transient time points and CPU seconds that ngspice printed."""
    figures = {}
    for key, pattern in (("points", r"Transient timepoints\s*=\s*(\d+)"),
                         ("seconds", r"Transient analysis time\s*=\s*([0-9.eE+-]+)")):
        found = re.search(pattern, text)
        if not found:
            raise measure.WaveformError(f"{name}: ngspice printed no '{pattern}'")
        figures[key] = float(found.group(1))
    # the whole analysis, the transient's operating point with it
    found = re.search(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", text)
    figures["total"] = float(found.group(1)) if found else figures["seconds"]
    return figures


def simulate(setup, name, probes, **kwargs):
    """Run one whole deck; return its time axis, the probed waves by name, and its usage.

    Without the set state, a transient operating point that fails with KLU is solved once
    more without it, since both solvers give the same waveforms. A run from the set state
    converges in one try, and a failure there is reported as it stands.
    """
    try:
        text = spice.run(deck(setup, probes=probes, **kwargs), setup.folder, name)
    except spice.SimulationError as error:
        if setup.start_state or not kwargs.get("klu", True) or "Transient op failed" not in str(error):
            raise
        text = spice.run(deck(setup, probes=probes, **dict(kwargs, klu=False)), setup.folder, name)
    path = setup.folder / f"{name}.txt"
    (setup.folder / "waves.txt").replace(path)
    names = [probe_name(probe) for probe in probes]
    time, waves = measure.load_columns(path, names)
    cost = usage(text, name)
    setup.cpu_seconds += cost["seconds"]
    setup.analysis_seconds += cost["total"]
    setup.steps += int(cost["points"])
    return time, waves, cost
