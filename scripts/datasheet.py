"""Datasheet: python3 -m scripts.datasheet [--signoff build/signoff] [--out doc/datasheet.md]

Renders doc/datasheet.in.md with the figures of one sign-off run of signoff/pll.toml and
signoff/vco.toml, read from their report.json and spec/values.csv and from the logs of the
benches without corners.
"""
import argparse
import csv
import json
import math
import re
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from fabclk import characterise, model
from scripts import extraction_effect

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("pll", "vco")
MARKER = re.compile(r"^<!-- generated: (\w+) -->$")

# figure sources: benches that run no transistors, figures that are noise estimates, and
# benches that close the loop around a behavioural oscillator fitted to the transistor one
OWN_SOURCE = {"model": "model", "logic": "RTL", "flow": "routed logic"}
ESTIMATES = {"phase_noise", "model.jitter_trimmed_ps", "model.jitter_fallback_ps"}
FITTED = {"loop", "pump"}
# figures of a bench's deck that runs no drawn cell and no oscillator
SCHEMATIC_FIGURES = {"pump.static_phase_error_taps_ps"}

# block testbench figures at typical (schematic), one instance each, with the count in pll
BLOCK_POWER = [
    ("bias", 0.24, 1, "benches/blocks/bias_tb.sp"),
    ("vco_core", 1.9, 1, "benches/blocks/vco_tb.sp"),
    ("comparator", 0.052, 3, "benches/blocks/comparator_tb.sp"),
    ("refbuf", 0.026, 1, "benches/blocks/refbuf_tb.sp"),
    ("pfd", 0.087, 1, "benches/blocks/pfd_tb.sp"),
    ("lock_sense", 0.081, 1, "benches/blocks/lock_sense_tb.sp"),
    ("cp", 1.28, 1, "benches/blocks/cp_tb.sp"),
    ("div_cml2", 1.75, 1, "benches/blocks/div_cml2_tb.sp"),
    ("tspc_div2", 0.17, 1, "benches/blocks/tspc_tb.sp"),
    ("outbuf", 1.36, 1, "benches/blocks/outbuf_tb.sp"),
]
POWER_ROW = "power_analog"

# the flow bench's figure for the routed logic's area, and its part in signoff/pending
FLOW_AREA = "flow.design_area_um2"
FLOW_PART = "flow"
LOGIC_COLD_STARTS = (("cold_start_trim", "trimmed"), ("cold_start_fallback", "fallback"))

# rows of the oscillator noise table, each gap given as the pair of figures it takes apart
OSCILLATOR_NOISE = [
    ("phase noise at 100 kHz, estimate", "dBc/Hz", "phase_noise_trimmed_dbc"),
    ("Leeson limit at 100 kHz", "dBc/Hz", "leeson_100khz_dbc"),
    ("gap at 100 kHz", "dB", ("phase_noise_trimmed_dbc", "leeson_100khz_dbc")),
    ("phase noise at 1 MHz, estimate", "dBc/Hz", "phase_noise_trimmed_1mhz_dbc"),
    ("Leeson limit at 1 MHz", "dBc/Hz", "leeson_1mhz_dbc"),
    ("gap at 1 MHz", "dB", ("phase_noise_trimmed_1mhz_dbc", "leeson_1mhz_dbc")),
    ("figure of merit at 1 MHz, estimate", "dB", "figure_of_merit_1mhz_db"),
    ("swing, differential", "V peak", "swing_peak_v"),
    ("oscillator power", "mW", "oscillator_power_mw"),
]
JITTER_LABELS = dict(oscillator_flicker="oscillator flicker", oscillator_thermal="oscillator thermal", pump="pump",
                     r1="filter R1", r3="filter R3", reference="reference, assumed",
                     dividers="dividers, assumed budget", buffer="output buffer, assumed budget")
JITTER_MODES = ("trimmed", "fallback")

AREA_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd", "rhigh", "rsil"}
KIT_LEF = Path("/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
DRAWN = ("vco_core", "cap_bank", "tail_filter")

TIMING_MEANINGS = {
    "BIAS_WAIT_CYCLES": "BIAS, reset value of BIAS_WAIT",
    "TRIM_BITS": "trim decisions",
    "TRIM_SETTLE_CYCLES": "reset value of TRIM_SETTLE",
    "BAND_SETTLE_CYCLES": "wait after a band change before a window",
    "BAND_COARSE_DECISIONS": "coarse band decisions",
    "BAND_WINDOW_CYCLES": "coarse window, reset value of BAND_WINDOW times WINDOW_UNIT_CYCLES",
    "BAND_FINE_WINDOW_CYCLES": "fine window, reset value of FINE_WINDOW times WINDOW_UNIT_CYCLES",
    "CLOSE_CYCLES": "CLOSE",
    "LOCK_CYCLES": "consecutive good cycles for lock",
    "LOSS_WINDOW_CYCLES": "loss-of-lock window",
    "LOSS_MISSES": "misses in that window for loss of lock",
    "VTUNE_OUT_CYCLES": "vtune outside the window before a band step",
    "WINDOW_UNIT_CYCLES": "unit of BAND_WINDOW and FINE_WINDOW",
    "TRIM_PRESET": "reset value of TRIM_PRESET",
    "BAND_PRESET": "reset value of BAND_PRESET and BAND_FORCE",
    "TAP_COUNT_BITS": "width of the tap counter",
}

# register fields: register, bits, field, access, reset (a literal, or from the package's timings), meaning
REGISTER_FIELDS = [
    ("CONTROL", "0", "fallback", "read, write", 0, "mode bit: 0 trim, 1 fallback"),
    ("CONTROL", "1", "bypass", "read, write", 0, "calibration bypass, BIAS straight to CLOSE with the preset codes"),
    ("CONTROL", "2", "band override", "read, write", 0, "BAND_FORCE replaces the band search and the band steps"),
    ("CONTROL", "3", "restart", "write", 0, "returns the sequencer to BIAS and keeps the registers, reads as 0"),
    ("TRIM_PRESET", "4:0", "preset trim code", "read, write", lambda t: t["TRIM_PRESET"],
     "trim code in BIAS, in fallback mode, under the bypass and after a failed trim search"),
    ("BAND_PRESET", "3:0", "preset band code", "read, write", lambda t: t["BAND_PRESET"],
     "band code in BIAS and TRIM and under the bypass"),
    ("BAND_FORCE", "3:0", "band override code", "read, write", lambda t: t["BAND_PRESET"],
     "band code while the band override is set"),
    ("BIAS_WAIT", "7:0", "bias wait", "read, write", lambda t: t["BIAS_WAIT_CYCLES"], "cycles of BIAS"),
    ("TRIM_SETTLE", "7:0", "trim settling", "read, write", lambda t: t["TRIM_SETTLE_CYCLES"],
     "cycles from a trim code change to its decision"),
    ("BAND_WINDOW", "7:0", "coarse window", "read, write",
     lambda t: t["BAND_WINDOW_CYCLES"] // t["WINDOW_UNIT_CYCLES"], "coarse band-count window, in units of 8 cycles"),
    ("FINE_WINDOW", "7:0", "fine window", "read, write",
     lambda t: t["BAND_FINE_WINDOW_CYCLES"] // t["WINDOW_UNIT_CYCLES"], "fine band-count window, in units of 8 cycles"),
    ("STATUS", "0", "locked", "read", 0, "sequencer in LOCKED"),
    ("STATUS", "1", "trim_fail", "read", 0, "the trim search found no code, cleared by a restart or a new search"),
    ("STATUS", "2", "band_fail", "read", 0,
     "the target lies outside the bank, or a band step ran past code 0 or 15, cleared by a restart or a new search"),
    ("STATUS", "3", "vtune warning", "read", 0, "vtune outside the window while locked, live"),
    ("STATUS", "4", "vtune_high", "read", "live", "window comparator, vctrl above the 0.80 V tap"),
    ("STATUS", "5", "vtune_low", "read", "live", "window comparator, vctrl below the 0.35 V tap"),
    ("TRIM_RESULT", "4:0", "trim code", "read", lambda t: t["TRIM_PRESET"], "trim code in use"),
    ("BAND_RESULT", "3:0", "band code", "read", lambda t: t["BAND_PRESET"], "band code in use"),
    ("LOSS_COUNT", "7:0", "losses of lock", "read", 0,
     "losses of lock since reset, saturating at 255, cleared only by reset"),
    ("STATE", "2:0", "sequencer state", "read", 0,
     "RESET 0, BIAS 1, TRIM 2, BAND 3, CLOSE 4, LOCKWAIT 5, LOCKED 6"),
]


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    config: str
    name: str
    figure: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    about: str = ""
    stretch: bool = False
    samples: int = 0
    own: bool = False
    corners: tuple = ()

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    def margin(self, value):
        """Signed distance inside the limit, in the row's unit; negative when missed."""
        found = [value - self.minimum] if self.minimum is not None else []
        found += [self.maximum - value] if self.maximum is not None else []
        return min(found) if found else 0.0

    def limit(self):
        parts = []
        if self.minimum is not None and self.maximum is not None:
            parts.append(f"{self.minimum:g} to {self.maximum:g}")
        elif self.minimum is not None:
            parts.append(f"at least {self.minimum:g}")
        elif self.maximum is not None:
            parts.append(f"at most {self.maximum:g}")
        return " ".join(parts + [self.unit]).strip() or "none"


@dataclass
class Config:
    name: str
    settings: dict
    rows: list = field(default_factory=list)


def load_toml(path, root):
    """A configuration with its included files merged, lists of tables added up."""
    settings = tomllib.loads(Path(path).read_text())
    merged = {}
    for included in [settings.pop("include")] if "include" in settings else []:
        merged = load_toml(root / included, root)
    for key, value in settings.items():
        if isinstance(value, list) and isinstance(merged.get(key), list):
            merged[key] = merged[key] + value
        else:
            merged[key] = value
    return merged


def load_config(root, name):
    path = root / "signoff" / f"{name}.toml"
    settings = load_toml(path, root)
    own = {entry["name"] for entry in tomllib.loads(path.read_text()).get("spec", [])}
    config = Config(name, settings)
    every = [corner["name"] for corner in settings.get("corner", [])]
    for entry in settings.get("spec", []):
        # a row with samples and no corners of its own runs at typical alone
        corners = entry.get("corners") or (every[:1] if entry.get("samples") else every)
        config.rows.append(Row(name, entry["name"], entry["figure"], entry.get("min"), entry.get("max"),
                               entry.get("unit", ""), entry.get("about", ""), entry.get("stretch", False),
                               entry.get("samples", 0), entry["name"] in own, tuple(corners)))
    return config


def required(path, hint=""):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing{hint}")
    return path


def pending_entries(root):
    """{key: reason} of signoff/pending, as signoff reads it: first word, then the rest."""
    lines = required(root / "signoff" / "pending").read_text().splitlines()
    entries = [line.split(None, 1) + [""] for line in lines if line.strip() and not line.lstrip().startswith("#")]
    return {entry[0]: entry[1].strip() for entry in entries}


def not_built(reason):
    return "not built yet" in reason


def short_reason(reason):
    """The reason up to its first comma, semicolon or parenthesis."""
    return re.split(r",\s|;\s|\s\(", reason, maxsplit=1)[0].strip()


def read_report(folder):
    path = required(folder / "report.json", f": run signoff run signoff/{folder.name}.toml")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is no JSON: {error}") from None
    if not isinstance(report, dict) or "figures" not in report or "checks" not in report:
        raise DatasheetError(f"{path} holds no figures or checks")
    return report


def read_values(folder):
    """{row: [(where, value)]} of spec/values.csv."""
    path = required(folder / "spec" / "values.csv")
    found = {}
    with open(path, newline="") as stream:
        table = csv.DictReader(stream)
        if not {"row", "where", "value"} <= set(table.fieldnames or ()):
            raise DatasheetError(f"{path} has no row, where and value columns")
        for entry in table:
            try:
                value = float(entry["value"])
            except ValueError:
                raise DatasheetError(f"{path}: {entry['row']} at {entry['where']} reads {entry['value']!r}") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}: {entry['row']} at {entry['where']} is not finite")
            found.setdefault(entry["row"], []).append((entry["where"], value))
    return found


def spec_items(report):
    return {item["name"]: item for item in report["checks"].get("spec", {}).get("items", [])}


def unmeasured(report, row):
    """signoff's reason for a stretch row that it leaves without a figure, or None."""
    prefix = f"stretch row {row.name}, not measured: "
    for note in report["checks"].get("spec", {}).get("notes", []):
        if note.startswith(prefix):
            return re.sub(r"\S*/(build/signoff/)", r"\1", note[len(prefix):].split(":; see ")[0])
    return None


def drawn_cells(config):
    library = config.settings.get("library", {})
    if library.get("layout"):
        return set(library.get("cells", []))
    return {entry["name"] for entry in config.settings.get("cell", []) if entry.get("layout")}


def deck_cells(path, known):
    """Library cells that a deck instantiates."""
    cells = (instance_cell(line.split()) for line in Path(path).read_text().lower().splitlines())
    return {cell for cell in cells if cell in known}


def bench_cells(config, bench, root):
    entries = {entry["name"]: entry for entry in config.settings.get("bench", [])}
    if bench not in entries:
        raise DatasheetError(f"signoff/{config.name}.toml has no bench {bench}")
    entry = entries[bench]
    cells = entry.get("cell", [])
    cells = {cells} if isinstance(cells, str) else set(cells)
    if entry.get("deck"):
        cells |= deck_cells(root / entry["deck"], set(config.settings.get("library", {}).get("cells", [])))
    return cells


def source(config, row, root):
    """model, RTL or routed logic for benches without transistors, else extracted where the
    bench simulates a drawn cell and schematic where it does not."""
    bench = row.bench
    if row.figure in SCHEMATIC_FIGURES:
        return "schematic"
    if bench in OWN_SOURCE:
        kind = OWN_SOURCE[bench]
    else:
        kind = "extracted" if bench_cells(config, bench, root) & drawn_cells(config) else "schematic"
    if bench in FITTED:
        kind += ", behavioural oscillator"
    if bench in ESTIMATES or row.figure in ESTIMATES:
        kind += ", estimate"
    return kind


def corner_names(config):
    return [corner["name"] for corner in config.settings.get("corner", [])]


@dataclass
class Result:
    row: Row
    source: str
    by_corner: dict = field(default_factory=dict)
    samples: dict = field(default_factory=dict)
    worst: float = None
    status: str = ""


def judge(config, row, report, values, pending, root):
    """The row's worst figure per corner, its signoff worst and status."""
    key = f"{config.name}:spec:{row.name}"
    figure = report["figures"].get(f"spec.{row.name}")
    found = values.get(row.name, [])
    if (figure is None and f"spec.{row.name}.schematic" not in report["figures"]) or not found:
        if key in pending and not_built(pending[key]):
            return Result(row, OWN_SOURCE.get(row.bench, ""), status="not built")
        reason = unmeasured(report, row)
        if row.stretch and reason:
            result = Result(row, source(config, row, root), status=f"stretch, not measured: {reason}")
            for where, value in found:
                corner = where.split()[0]
                result.samples[corner] = result.samples.get(corner, 0) + 1
                result.by_corner[corner] = value
            return result
        raise DatasheetError(f"{config.name}: row {row.name} has no figure in the report")
    result = Result(row, source(config, row, root))
    if figure is None:
        figure, result.source = report["figures"][f"spec.{row.name}.schematic"], "schematic"
    for where, value in found:
        corner = where.split()[0]
        result.samples[corner] = result.samples.get(corner, 0) + 1
        if corner not in result.by_corner or row.margin(value) < row.margin(result.by_corner[corner]):
            result.by_corner[corner] = value
    result.worst = figure
    if row.stretch:
        result.status = "stretch, " + ("met" if row.margin(figure) >= 0 else "missed")
        return result
    item = spec_items(report).get(row.name)
    if item is None:
        raise DatasheetError(f"{config.name}: the report's spec check has no item {row.name}")
    if item["status"] == "pass":
        result.status = "met"
    elif key in pending:
        result.status = f"unmet, pending: {short_reason(pending[key])}"
    else:
        result.status = "unmet"
    return result


def number(value, sign=""):
    """Four significant figures, never in exponent form."""
    text = f"{value:{sign}.4g}"
    return f"{value:{sign}.0f}" if "e" in text else text


def rows_table(results, corners):
    lines = ["| Row | Meaning | Limit | " + " | ".join(corners) + " | Margin | Status | Bench | Source |",
             "|---" * (len(corners) + 7) + "|"]
    for result in results:
        row = result.row
        cells = []
        for corner in corners:
            if corner not in result.by_corner:
                if corner in row.corners and result.status == "not built":
                    cells.append("not built")
                elif corner in row.corners and "not measured" in result.status:
                    cells.append("not measured")
                else:
                    cells.append("")
                continue
            count = result.samples[corner]
            cells.append(number(result.by_corner[corner]) + (f", worst of {count}" if count > 1 else ""))
        margin = ""
        if result.worst is not None and (row.minimum is not None or row.maximum is not None):
            margin = f"{number(row.margin(result.worst), '+')} {row.unit}".strip()
        name = row.name + (" (own)" if row.own else "") + (f" ({row.config})" if row.config != "pll" else "")
        lines.append(f"| {name} | {row.about} | {row.limit()} | " + " | ".join(cells)
                     + f" | {margin} | {result.status} | {row.bench} | {result.source} |")
    return lines


def checks_table(reports):
    lines = ["| Configuration | Check | Status | Items passed |", "|---|---|---|---|"]
    for name, report in reports.items():
        for check, result in report["checks"].items():
            items = result.get("items", [])
            passed = sum(item["status"] == "pass" for item in items)
            lines.append(f"| {name} | {check} | {result['status']} | {passed} of {len(items)} |")
    return lines


def git_commit(root):
    if not (root / ".git").exists():
        return None
    commit = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True)
    if commit.returncode:
        raise DatasheetError(f"git could not read the commit of {root}: {commit.stderr.strip()}")
    dirty = subprocess.run(["git", "--no-optional-locks", "-C", str(root), "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    return commit.stdout.strip() + (" with local changes" if dirty else "")


def provenance(signoff, reports, template, root):
    checkout = signoff.resolve().parent.parent
    commit = git_commit(checkout)
    runs = " and ".join(f"signoff/{name}.toml (SIGNOFF {report['verdict']})" for name, report in reports.items())
    versions = " and ".join(sorted({f"signoff {report.get('version', 'of unknown version')}" for report in reports.values()}))
    where = f"at commit {commit}" if commit else "in a checkout with no git history"
    template = Path(template).resolve()
    shown = template.relative_to(root.resolve()) if template.is_relative_to(root.resolve()) else template
    return [f"Generated by scripts/datasheet.py (`make datasheet`) from {shown} and the sign-off runs of "
            f"{runs} with {versions} {where}, whose reports were read from {signoff}. "
            "Edit the template and rerun the generator rather than editing this file."]


def corners_table(config):
    lines = ["| Corner | Process | Supply (V) | Temperature (C) | Resistors | Capacitors | Bipolars |",
             "|---|---|---|---|---|---|---|"]
    for corner in config.settings.get("corner", []):
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | "
                     + " | ".join(corner.get(part, "typical") for part in ("res", "cap", "hbt")) + " |")
    return lines


def power_table(results):
    result = results[POWER_ROW]
    if "typical" not in result.by_corner:
        raise DatasheetError(f"row {POWER_ROW} has no figure at typical")
    lines = ["| Block | Instances | Power each (mW) | Power (mW) | Testbench |", "|---|---|---|---|---|"]
    total = 0.0
    for block, power, count, bench in BLOCK_POWER:
        total += power * count
        lines.append(f"| {block} | {count} | {number(power)} | {number(power * count)} | {bench} |")
    lines.append(f"| sum of the block testbenches (schematic) | | | {number(total)} | |")
    lines.append(f"| whole IP in lock, row {POWER_ROW} (extracted) | | | {number(result.by_corner['typical'])} "
                 "| lockstep bench |")
    return lines


def kit_cell_areas(path=KIT_LEF):
    text = required(path).read_text()
    return {name.lower(): float(width) * float(height) for name, width, height in
            re.findall(r"MACRO (\S+)\s.*?SIZE ([0-9.]+) BY ([0-9.]+)", text, re.S)}


def parameter(words, name, block, constants):
    for word in words:
        if word.startswith(name + "="):
            value = word.split("=", 1)[1]
            value = constants.get(value.strip("{}"), value) if value.startswith("{") else value
            if not re.fullmatch(r"[0-9.]+u?", value):
                raise DatasheetError(f"{block}: {words[0]} has {name}={value}, which is no plain length")
            return float(value.rstrip("u"))
    raise DatasheetError(f"{block}: {words[0]} has no {name}")


def instance_cell(words):
    """The subcircuit of an instance line, past any inline comment, or None for other lines."""
    if "$" in words:
        words = words[:words.index("$")]
    names = [word for word in words if "=" not in word]
    return names[-1] if len(names) > 1 and names[0].startswith("x") else None


def device_area(block, root, kit_cells, seen=()):
    """um2 of capacitor plates and of other devices in a block's schematic: w times l of each
    capacitor, resistor and transistor, kit cells at their LEF size, sub-blocks counted through."""
    if block in seen:
        raise DatasheetError(f"{block} instantiates itself")
    path = root / "blocks" / f"{block}.sp"
    constants = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", path.read_text().lower(), re.MULTILINE))
    plates = other = 0.0
    for words in extraction_effect.subcircuit_lines(path, block):
        cell = instance_cell(words)
        if cell is None:
            continue
        if cell in AREA_DEVICES:
            area = parameter(words, "w", block, constants) * parameter(words, "l", block, constants)
            plates, other = (plates + area, other) if cell == "cap_cmim" else (plates, other + area)
        elif cell in kit_cells:
            other += kit_cells[cell]
        elif (root / "blocks" / f"{cell}.sp").is_file():
            inner = device_area(cell, root, kit_cells, (*seen, block))
            plates, other = plates + inner[0], other + inner[1]
    return plates, other


def instances(block, root, counts=None, times=1):
    """{leaf cell: instances} under block, with the levels above the leaves expanded."""
    counts = {} if counts is None else counts
    for words in extraction_effect.subcircuit_lines(root / "blocks" / f"{block}.sp", block):
        cell = instance_cell(words)
        if cell is None:
            continue
        if cell in ("vco", "div16"):
            instances(cell, root, counts, times)
        elif (root / "blocks" / f"{cell}.sp").is_file() or cell.startswith("sg13g2_"):
            counts[cell] = counts.get(cell, 0) + times
    return counts


def bench_log(signoff, bench):
    """What a bench without corners printed in the pll run, and the log's path."""
    logs = sorted((signoff / "pll" / "spec" / bench).glob("*/command.log"))
    if len(logs) != 1:
        raise DatasheetError(f"{len(logs)} runs of bench {bench} under {signoff / 'pll' / 'spec'}, not one")
    return logs[0].read_text(), logs[0]


def flow_figure(signoff, pending):
    """The routed logic's area as the flow bench printed it, or None while the flow is not built."""
    if FLOW_PART in pending and not_built(pending[FLOW_PART]):
        return None
    bench, _, name = FLOW_AREA.partition(".")
    text, path = bench_log(signoff, bench)
    found = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise DatasheetError(f"{path} prints {name} {len(found)} times, not once")
    return float(found[0])


def corner_figure(signoff, bench, name, corner):
    """A figure that a bench printed once at CORNER in the pll run."""
    path = signoff / "pll" / "spec" / bench / corner / "command.log"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing, so {bench}.{name} at {corner} can't be read")
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", path.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise DatasheetError(f"{path} prints {name} {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise DatasheetError(f"{path}: {name} reads {found[0]!r}") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{path}: {name} is not finite")
    return value


def oscillator_noise_table(signoff, corners):
    """The trimmed phase-noise estimate beside the tank's Leeson limit and the gap between them, at
    every corner, from the phase_noise bench's logs."""
    lines = ["| Figure | Unit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for label, unit, figure in OSCILLATOR_NOISE:
        cells = []
        for corner in corners:
            if isinstance(figure, tuple):
                estimate, limit = (corner_figure(signoff, "phase_noise", name, corner) for name in figure)
                cells.append(number(estimate - limit, "+"))
            else:
                cells.append(number(corner_figure(signoff, "phase_noise", figure, corner)))
        lines.append(f"| {label} | {unit} | " + " | ".join(cells) + " |")
    return lines


def jitter_sources_table(signoff, corners):
    """Each source's share of the model bench's integrated jitter in both modes at every corner."""
    lines = ["| Source | " + " | ".join(f"{corner} {mode}" for corner in corners for mode in JITTER_MODES) + " |",
             "|---|" + "---|" * (len(corners) * len(JITTER_MODES))]
    rows = [(JITTER_LABELS.get(source, source.replace("_", " ")), f"_{source}") for source in characterise.SOURCES]
    for label, part in rows + [("total, in quadrature", "")]:
        cells = [number(corner_figure(signoff, "model", f"jitter_{mode}{part}_ps", corner))
                 for corner in corners for mode in JITTER_MODES]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return lines


def logic_lock_table(signoff):
    """Cycles from reset to lock in the logic bench's cold starts."""
    text, path = bench_log(signoff, "logic")
    lines = ["| Logic bench case | Mode | Cycles to lock | Time to lock (us) |", "|---|---|---|---|"]
    for case, mode in LOGIC_COLD_STARTS:
        found = re.findall(rf"^case {case}: pass \(lock after (\d+) cycles", text, re.MULTILINE)
        if len(found) != 1:
            raise DatasheetError(f"{path} gives no passing lock of case {case}")
        cycles = int(found[0])
        lines.append(f"| {case} | {mode} | {cycles} | {number(cycles * model.LOGIC_PERIOD * 1e6)} |")
    return lines


def area_table(root, signoff, reports, pending):
    """Areas of the drawn cells from their layouts, the kit cells from the LEF, the logic from its
    flow, and every other block estimated from its schematic's devices."""
    kit_cells = kit_cell_areas()
    figures = reports["vco"]["figures"]
    drawn = {}
    for cell in DRAWN:
        if f"{cell}.area_um2" not in figures:
            raise DatasheetError(f"the vco report has no figure {cell}.area_um2")
        drawn[cell] = figures[f"{cell}.area_um2"]

    ratio = sum(drawn.values()) / sum(sum(device_area(cell, root, kit_cells)) for cell in drawn)

    lines = ["| Block | Instances | Capacitor plates (um2) | Other devices (um2) | Area (um2) | Source |",
             "|---|---|---|---|---|---|"]
    total = 0.0
    for cell, count in sorted(instances("pll", root).items(), key=lambda pair: pair[0].startswith("sg13g2_")):
        if cell == "coil":
            lines.append(f"| {cell} | {count} | | | not estimated | pi model, no geometry |")
            continue
        plates, other = (0.0, kit_cells[cell]) if cell in kit_cells else device_area(cell, root, kit_cells)
        plates, other = plates * count, other * count
        if cell in drawn:
            area, words = drawn[cell] * count, "layout"
        elif cell in kit_cells:
            area, words = other, "kit cell, LEF size"
        else:
            area, words = plates + other * ratio, "estimate"
        total += area
        lines.append(f"| {cell} | {count} | {plates:,.0f} | {other:,.0f} | {area:,.0f} | {words} |")
    logic = flow_figure(signoff, pending)
    if logic is None:
        lines.append("| logic | 1 | | | not built | OpenROAD flow |")
    else:
        total += logic
        lines.append(f"| logic | 1 | | | {logic:,.0f} | OpenROAD flow, routed |")
    left_out = "the coil" + (" and the logic" if logic is None else "")
    lines.append(f"| total, without {left_out} | | | | {total:,.0f} | |")
    lines += ["", f"An estimate is the block's capacitor plate area plus {ratio:.2f} times the area of its other "
              "devices, which is the ratio of layout area to device area of the drawn vco_core, cap_bank and tail_filter together."]
    return lines


def timings_table(root):
    """Every `localparam int` of the logic package, with its meaning."""
    text = (root / "rtl" / "pll_logic_pkg.sv").read_text()
    found = re.findall(r"^\s*localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;", text, re.MULTILINE)
    unknown = [name for name, _ in found if name not in TIMING_MEANINGS]
    if unknown or not found:
        raise DatasheetError(f"the logic package has timings with no meaning here: {', '.join(unknown) or 'none found'}")
    return ["| Timing | Default | Meaning |", "|---|---|---|"] + [
        f"| {name} | {value} | {TIMING_MEANINGS[name]} |" for name, value in found]


def registers_table(root):
    """The register fields, with addresses from the logic package and resets from its timings."""
    text = (root / "rtl" / "pll_logic_pkg.sv").read_text()
    addresses = {name: int(value, 16) for name, value in
                 re.findall(r"localparam\s+logic\s*\[3:0\]\s*ADDR_(\w+)\s*=\s*4'h([0-9A-Fa-f])\s*;", text)}
    timings = {name: int(value) for name, value in re.findall(r"localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;", text)}
    listed = {field[0] for field in REGISTER_FIELDS}
    if set(addresses) != listed:
        raise DatasheetError(f"the logic package's registers {sorted(addresses)} differ from the datasheet's {sorted(listed)}")
    lines = ["| Address | Register | Bits | Width | Field | Access | Reset | Meaning |", "|---|---|---|---|---|---|---|---|"]
    for register, bits, name, access, reset, meaning in sorted(REGISTER_FIELDS, key=lambda field: addresses[field[0]]):
        value = reset(timings) if callable(reset) else reset
        high, _, low = bits.partition(":")
        width = int(high) - int(low or high) + 1
        lines.append(f"| 0x{addresses[register]:X} | {register} | {bits} | {width} | {name} | {access} | {value} | {meaning} |")
    return lines


def startup_table(root, results):
    timings = model.logic_timings((root / "rtl" / "pll_logic_pkg.sv").read_text())
    lines = ["| Mode | Cycles to CLOSE | Time to CLOSE (us) | "
             + " | ".join(f"lock time at {corner} (us)" for corner in ("typical", "slow", "fast")) + " |",
             "|---|---|---|---|---|---|"]
    for mode, trimmed in (("trimmed", True), ("fallback", False)):
        cycles = model.sequencer_cycles(timings, trimmed)
        lock = results.get(f"lock_time_{mode}")
        if lock is None:
            raise DatasheetError(f"there is no row lock_time_{mode}")
        times = [number(lock.by_corner[corner]) if corner in lock.by_corner else "" for corner in ("typical", "slow", "fast")]
        lines.append(f"| {mode} | {cycles} | {number(cycles * model.LOGIC_PERIOD * 1e6)} | " + " | ".join(times) + " |")
    return lines


def render(root, signoff, template):
    pending = pending_entries(root)
    configs = {name: load_config(root, name) for name in CONFIGS}
    reports = {name: read_report(signoff / name) for name in CONFIGS}
    values = {name: read_values(signoff / name) for name in CONFIGS}
    corners = corner_names(configs["pll"])
    ordered = []
    for name in CONFIGS:
        for row in configs[name].rows:
            ordered.append(judge(configs[name], row, reports[name], values[name], pending, root))
    results = {result.row.name: result for result in ordered}
    binding = [result for result in ordered if not result.row.stretch]
    stretch = [result for result in ordered if result.row.stretch]

    sections = {
        "provenance": lambda: provenance(signoff, reports, template, root),
        "corners": lambda: corners_table(configs["pll"]),
        "rows": lambda: rows_table(binding, corners),
        "stretch": lambda: rows_table(stretch, corners),
        "power": lambda: power_table(results),
        "area": lambda: area_table(root, signoff, reports, pending),
        "startup": lambda: startup_table(root, results),
        "checks": lambda: checks_table(reports),
        "timings": lambda: timings_table(root),
        "registers": lambda: registers_table(root),
        "logic_lock": lambda: logic_lock_table(signoff),
        "oscillator_noise": lambda: oscillator_noise_table(signoff, corners),
        "jitter_sources": lambda: jitter_sources_table(signoff, corners),
    }
    lines = []
    for line in Path(template).read_text().splitlines():
        marker = MARKER.match(line.strip())
        if not marker:
            lines.append(line)
        elif marker.group(1) not in sections:
            raise DatasheetError(f"{template}: unknown section {marker.group(1)}")
        else:
            lines += sections[marker.group(1)]()
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(prog="python3 -m scripts.datasheet")
    parser.add_argument("--signoff", default=str(ROOT / "build" / "signoff"), help="folder with pll/ and vco/ reports")
    parser.add_argument("--root", default=str(ROOT), help="project whose signoff/ configurations are read")
    parser.add_argument("--template", default=str(ROOT / "doc" / "datasheet.in.md"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"))
    args = parser.parse_args()
    try:
        text = render(Path(args.root), Path(args.signoff), args.template)
    except DatasheetError as error:
        raise SystemExit(f"datasheet: {error}")
    Path(args.out).write_text(text)


if __name__ == "__main__":
    main()
