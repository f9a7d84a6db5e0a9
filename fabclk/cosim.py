"""Deck lines that put the logic (rtl/, through d_cosim and Verilator) into an ngspice deck."""
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = ROOT / "rtl" / "pll_logic_pkg.sv"

# the wrapper's vectors, first bit first (d_cosim maps its first node to the vector's top bit)
INPUTS = ["clk_logic", "rst_n", "tap100m", "phase_ok", "trim_high", "vtune_high", "vtune_low",
          "reg_write", *[f"reg_addr{bit}" for bit in range(3, -1, -1)],
          *[f"reg_wdata{bit}" for bit in range(7, -1, -1)]]
OUTPUTS = [*[f"band{bit}" for bit in range(3, -1, -1)], *[f"trim{bit}" for bit in range(4, -1, -1)],
           "en", "hold", "pump_en", "bias_settle", "locked", *[f"reg_rdata{bit}" for bit in range(7, -1, -1)]]

# pins of the pll level that the logic reads and drives
ANALOG_OUTPUTS = ["clk_logic", "tap100m", "phase_ok", "trim_high", "vtune_high", "vtune_low"]
ANALOG_INPUTS = ["band3", "band2", "band1", "band0", "trim4", "trim3", "trim2", "trim1", "trim0",
                 "en", "hold", "pump_en", "bias_settle"]
BENCH_INPUTS = ["rst_n", "reg_write", *[f"reg_addr{bit}" for bit in range(4)],
                *[f"reg_wdata{bit}" for bit in range(8)]]

ADDRESS = dict(control=0x0, trim_preset=0x1, band_preset=0x2, band_force=0x3, bias_wait=0x4,
               trim_settle=0x5, band_window=0x6, fine_window=0x7, status=0x8, trim_result=0x9,
               band_result=0xA, loss_count=0xB, state=0xC)
CONTROL_FALLBACK = 0x01
CONTROL_BYPASS = 0x02
CONTROL_BAND_FORCE = 0x04
CONTROL_RESTART = 0x08

# clk_logic period, and the write strobe's length: a strobe of 1.5 periods covers
# one rising edge or two, whatever the phase of the divided clock
CLOCK_PERIOD = 10e-9
STROBE = 15e-9
SETUP = 2e-9
EDGE = 100e-12

# bridge delays: a flop's clock-to-output on the way out, a gate on the way in
OUTPUT_DELAY = 100e-12
INPUT_DELAY = 20e-12
SOURCE_OHMS = 200
CONTROL_OHMS = 1000


class CosimError(RuntimeError):
    pass


@dataclass(frozen=True)
class Write:
    time: float
    address: int
    data: int


def timings(path=PACKAGE):
    """The logic's default timings: every `localparam int NAME = value;` of the package."""
    found = dict(re.findall(r"localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;", Path(path).read_text()))
    if not found:
        raise CosimError(f"{path}: no localparam int lines")
    return {name: int(value) for name, value in found.items()}


def build(folder):
    """Build the d_cosim library from rtl/ into FOLDER and return its path."""
    folder = Path(folder).resolve()
    result = subprocess.run(["make", "-s", "-C", str(ROOT), "cosim", f"COSIM_DIR={folder}"],
                            capture_output=True, text=True)
    library = folder / "pll_logic.so"
    if result.returncode != 0 or not library.exists():
        raise CosimError(f"building the d_cosim library failed: {result.stdout[-2000:]} {result.stderr[-2000:]}")
    return library


def write_schedule(start, values, spacing=20e-9):
    """One write every SPACING from START, for VALUES given as (register name, data) pairs."""
    return [Write(start + index * spacing, ADDRESS[name], data) for index, (name, data) in enumerate(values)]


def calibration_bypass(start, trim=None, band=None, release=None):
    """Writes for a whole-deck run: preset codes where they differ from the reset values,
    the calibration bypass, then the shortest bias wait.

    The bias wait is written last, at RELEASE if given. The sequencer leaves BIAS on the
    clk_logic edge after the one that takes that write, so the hold opens and the pump
    starts between one and two clk_logic periods after the strobe rises.
    """
    reset = timings()
    trim = reset["TRIM_PRESET"] if trim is None else trim
    band = reset["BAND_PRESET"] if band is None else band
    values = []
    if trim != reset["TRIM_PRESET"]:
        values.append(("trim_preset", trim))
    if band != reset["BAND_PRESET"]:
        values.append(("band_preset", band))
    values.append(("control", CONTROL_BYPASS))
    writes = write_schedule(start, values)
    last = writes[-1].time + 20e-9
    if release is not None:
        if release < last:
            raise CosimError(f"release at {release:.3e} s comes before the preset writes end at {last:.3e} s")
        last = release
    return writes + [Write(last, ADDRESS["bias_wait"], 1)]


def whole_deck_lines(library, vdd, release=None, trim=None, band=None, reset_release=1e-9, pins=None):
    """The logic for a whole-deck run, under the calibration bypass with the given presets.

    With the reset values of the presets (trim 16, band 8) the hold opens between 51 and
    61 ns when RELEASE is left out, or 10 to 20 ns after RELEASE.
    """
    writes = calibration_bypass(reset_release + 2 * CLOCK_PERIOD, trim, band, release)
    return logic_lines(library, vdd, writes, reset_release, pins=pins)


def _pwl(points, name, node, vdd):
    text = " ".join(f"{time:.6e} {level * vdd:.4g}" for time, level in points)
    return [f"v{name} {node}_src 0 pwl({text})", f"r{name} {node}_src {node} {CONTROL_OHMS}"]


def _levels(changes, initial):
    """PWL points from (time, level) changes, each a ramp of EDGE."""
    points = [(0.0, initial)]
    level = initial
    for time, new in sorted(changes):
        if new == level:
            continue
        points += [(time, level), (time + EDGE, new)]
        level = new
    return points


def bench_sources(writes, reset_release, vdd, prefix, strobe=STROBE, setup=SETUP, period=CLOCK_PERIOD):
    """Sources with real edges for the reset and the register write port.

    A deck whose clk_logic edges are known can use a strobe shorter than a period
    that covers one edge, and so write once a cycle. PERIOD is that of the clock
    which takes the writes.
    """
    for first, second in zip(writes, writes[1:]):
        if second.time < first.time + strobe + 2 * setup - 1e-12:
            raise CosimError(f"writes at {first.time:.3e} and {second.time:.3e} s overlap")
    waves = {"rst_n": [(reset_release, 1)], "reg_write": []}
    waves.update({f"reg_addr{bit}": [] for bit in range(4)})
    waves.update({f"reg_wdata{bit}": [] for bit in range(8)})
    for write in writes:
        # the register block stays in reset for two edges after rst_n rises
        if write.time < reset_release + 2 * period:
            raise CosimError(f"write at {write.time:.3e} s comes within two cycles of the reset release")
        waves["reg_write"] += [(write.time, 1), (write.time + strobe, 0)]
        for bit in range(4):
            waves[f"reg_addr{bit}"].append((write.time - setup, (write.address >> bit) & 1))
        for bit in range(8):
            waves[f"reg_wdata{bit}"].append((write.time - setup, (write.data >> bit) & 1))
    lines = []
    for name in BENCH_INPUTS:
        lines += _pwl(_levels(waves[name], 0), f"{prefix}_{name}", f"{prefix}_{name}", vdd)
    return lines


def logic_lines(library, vdd, writes, reset_release=1e-9, prefix="logic", pins=None, strobe=STROBE,
                setup=SETUP, period=CLOCK_PERIOD):
    """Deck lines for the logic: bridges from the pll's outputs, d_cosim, and bridges into its inputs.

    PINS maps each pll pin name to the deck's node (default: the pin's own name).
    The pll's outputs should keep their kit-buffer loads in the deck, since a bridge
    draws no current.
    """
    pins = pins or {}
    node = {name: pins.get(name, name) for name in ANALOG_OUTPUTS + ANALOG_INPUTS}
    digital = {name: f"{prefix}_d_{name}" for name in INPUTS + OUTPUTS}
    threshold = vdd / 2
    lines = [
        f".model {prefix}_adc adc_bridge(in_low={threshold:.4g} in_high={threshold:.4g}"
        f" rise_delay={INPUT_DELAY:.3e} fall_delay={INPUT_DELAY:.3e})",
        f".model {prefix}_dac dac_bridge(out_low=0 out_high={vdd:.4g} out_undef={threshold:.4g}"
        f" t_rise={EDGE:.3e} t_fall={EDGE:.3e})",
        f'.model {prefix}_model d_cosim(simulation="{Path(library).resolve()}" delay={OUTPUT_DELAY:.3e})',
    ]
    lines += bench_sources(writes, reset_release, vdd, prefix, strobe, setup, period)
    for name in BENCH_INPUTS:
        lines.append(f"a{prefix}_in_{name} [{prefix}_{name}] [{digital[name]}] {prefix}_adc")
    for name in ANALOG_OUTPUTS:
        lines.append(f"a{prefix}_in_{name} [{node[name]}] [{digital[name]}] {prefix}_adc")
    lines.append(f"a{prefix} [{' '.join(digital[name] for name in INPUTS)}]"
                 f" [{' '.join(digital[name] for name in OUTPUTS)}] {prefix}_model")
    for name in ANALOG_INPUTS:
        lines.append(f"a{prefix}_out_{name} [{digital[name]}] [{prefix}_{name}_drive] {prefix}_dac")
        lines.append(f"r{prefix}_{name} {prefix}_{name}_drive {node[name]} {SOURCE_OHMS}")
    return lines
