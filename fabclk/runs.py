import re
import resource
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from fabclk import measure, spice


@dataclass
class Usage:
    """ngspice time of every run: the process's own CPU, the analyses' time and the transient's time
    and time points as ngspice prints them."""
    runs: list = field(default_factory=list)

    def add(self, name, text, process_seconds):
        figures = {}
        for key, pattern in (("analysis", r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)"),
                             ("transient", r"Transient analysis time\s*=\s*([0-9.eE+-]+)"),
                             ("points", r"Transient timepoints\s*=\s*(\d+)")):
            found = re.findall(pattern, text)
            if not found:
                raise measure.WaveformError(f"{name}: ngspice printed no usage line '{pattern}'")
            figures[key] = float(found[-1])
        self.runs.append(dict(name=name, cpu=process_seconds, **figures))

    def merge(self, names, name):
        """Replace the runs NAMES by one run NAME holding their sums."""
        parts = [entry for entry in self.runs if entry["name"] in names]
        if len(parts) != len(names):
            raise measure.WaveformError(f"{len(parts)} of {len(names)} runs to merge into {name}")
        self.runs = [entry for entry in self.runs if entry["name"] not in names]
        self.runs.append(dict(name=name, **{key: sum(entry[key] for entry in parts)
                                            for key in ("cpu", "analysis", "transient", "points")}))

    @property
    def seconds(self):
        return sum(entry["cpu"] for entry in self.runs)

    @property
    def points(self):
        return int(sum(entry["points"] for entry in self.runs))

    def lines(self):
        lines = []
        for entry in self.runs:
            lines += [f"cpu_{entry['name']}_s = {entry['cpu']:.4g}",
                      f"transient_{entry['name']}_s = {entry['transient']:.4g}",
                      f"time_points_{entry['name']} = {int(entry['points'])}"]
        return lines + [f"ngspice_cpu_s = {self.seconds:.4g}", f"ngspice_time_points = {self.points}"]


def preamble(setup, title, includes=()):
    return [title, f".include {setup.header_path}", f".include {setup.netlist_path}",
            *[f".include {path}" for path in includes], f".include {spice.STDCELLS}", ""]


def supply(name, vdd):
    return [f"vsup_{name} sup_{name} 0 {vdd}", f"rsup_{name} sup_{name} supr_{name} 0.3",
            f"lsup_{name} supr_{name} vdd_{name} 0.5n"]


def write_in(lines, place, written, path):
    """WRITTEN inserted into the lines of the deck at PATH after the line PLACE and the comments that follow it."""
    if lines.count(place) != 1:
        raise measure.WaveformError(f"{path} must hold the line '{place}' once")
    end = lines.index(place) + 1
    while end < len(lines) and lines[end].startswith("*"):
        end += 1
    lines[end:end] = written


def plain_deck(setup, path, written=None, parameters=None):
    """The plain deck at PATH with the corner's header and cells included after its title, PARAMETERS as
    a later .param line over its defaults, and the lines of WRITTEN below each of its marked comments."""
    lines = Path(path).read_text().splitlines()
    for place, block in (written or {}).items():
        write_in(lines, place, block, path)

    # a later .param takes precedence over the deck's own defaults
    if parameters:
        defaults = [index for index, line in enumerate(lines) if line.startswith(".param")]
        if not defaults:
            raise measure.WaveformError(f"{path} has no .param line of defaults")
        lines.insert(defaults[0] + 1, parameters)
    return "\n".join([lines[0], f".include {setup.header_path}", f".include {setup.netlist_path}", *lines[1:]]) + "\n"


def run(setup, text, name, usage):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = spice.run(text, setup.folder, name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    usage.add(name, log, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime)
    return log


def echoed(log, names):
    """Figures printed as 'name = value' by the deck; every one must be there exactly once."""
    figures = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, flags=re.MULTILINE)
        if len(found) != 1:
            raise measure.WaveformError(f"ngspice printed {name} {len(found)} times")
        try:
            figures[name] = float(found[0])
        except ValueError as error:
            raise measure.WaveformError(f"{name} = {found[0]} is not a number") from error
        if not np.isfinite(figures[name]):
            raise measure.WaveformError(f"{name} is not finite")
    return figures
