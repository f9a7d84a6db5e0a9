"""Trimmed against fallback at every corner: python3 -m scripts.two_mode [--report REPORT] [--fallback-dj JSON...].

Reads a signoff run (report.json and the bench logs in its folder) and the model bench's
noise_by_source.csv, and writes doc/two_mode.md and doc/plots/phase_noise_by_source.png.
"""
import argparse
import json
import os
import re
import subprocess
import sys
import textwrap
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from fabclk import characterise  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("typical", "slow", "fast")
MODES = ("trimmed", "fallback")

# (label, unit, bench, figure trimmed, figure fallback, source)
ROWS = (
    ("tank common-mode error", "mV", "phase_noise", "cm_error_trimmed_mv", "cm_error_preset_mv",
     "trim balance of the oscillator, read at the trimmed and preset codes"),
    ("phase noise at 100 kHz", "dBc/Hz", "phase_noise", "phase_noise_trimmed_dbc", "phase_noise_fallback_dbc",
     "free-running oscillator, estimate"),
    ("phase noise at 1 MHz", "dBc/Hz", "phase_noise", "phase_noise_trimmed_1mhz_dbc",
     "phase_noise_fallback_1mhz_dbc", "free-running oscillator, estimate"),
    ("integrated jitter, 10 kHz to 100 MHz", "ps rms", "model", "jitter_trimmed_ps", "jitter_fallback_ps",
     "model on measured blocks, estimate"),
    ("lock time from reset", "us", "model", "lock_time_trimmed_us", "lock_time_fallback_us", "model"),
    ("deterministic jitter", "ps pp", "lockstep", "dj_pp_ps", "dj_pp_fallback_ps",
     "ten reference cycles on transistors"),
)
LABELS = dict(oscillator_flicker="oscillator flicker", oscillator_thermal="oscillator thermal", pump="pump",
              r1="filter r1", r3="filter r3", reference="reference (assumed)",
              dividers="dividers (assumed budget, not simulated)",
              buffer="output buffer (assumed budget, not simulated)")
COLOURS = dict(oscillator_flicker="tab:red", oscillator_thermal="tab:orange", pump="tab:blue", r1="tab:green",
               r3="tab:olive", reference="tab:purple", dividers="tab:grey", buffer="tab:brown")


class Missing(Exception):
    pass


def printed(log, name):
    """The value a bench printed as 'name = value', exactly once."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, flags=re.MULTILINE)
    if len(found) != 1:
        raise Missing(f"{name} printed {len(found)} times")
    return float(found[0])


class Run:
    """A signoff run folder: its report and each bench's log at each corner."""

    def __init__(self, report, need_report=True):
        path = Path(report)
        self.report_path = path / "report.json" if path.is_dir() else path
        self.folder = self.report_path.parent
        self.report = {}
        if need_report:
            try:
                self.report = json.loads(self.report_path.read_text())
            except (OSError, ValueError) as error:
                raise Missing(f"{self.report_path}: {error}") from error
        self.logs = {}

    def log(self, bench, corner):
        if (bench, corner) not in self.logs:
            path = self.folder / "spec" / bench / corner / "command.log"
            try:
                self.logs[bench, corner] = path.read_text()
            except OSError as error:
                raise Missing(f"{bench} at {corner}: {error}") from error
        return self.logs[bench, corner]

    def figure(self, bench, name, corner):
        try:
            return printed(self.log(bench, corner), name)
        except Missing as error:
            raise Missing(f"{bench}.{name} at {corner}: {error}") from error

    def failure(self, bench, corner):
        """signoff's note on a run of BENCH at CORNER that exited with an error, or None."""
        pattern = re.compile(rf"at {re.escape(corner)}, the command of bench {re.escape(bench)} exited with \d+: ([^;]*)")
        for note in self.report.get("checks", {}).get("spec", {}).get("notes", []):
            found = pattern.search(note)
            if found:
                return re.sub(r"\S*/(build/signoff/)", r"\1", found.group(1)).rstrip(":")
        return None

    def spectra(self, corner):
        path = self.folder / "spec" / "model" / corner / characterise.SPECTRA_FILE
        return read_spectra(path)


def read_spectra(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise Missing(f"{path}: {error}") from error
    lines = [line for line in text.splitlines() if line and not line.startswith("#")]
    names = lines[0].split(",")
    data = np.array([[float(value) for value in line.split(",")] for line in lines[1:]])
    if data.ndim != 2 or data.shape[1] != len(names) or names[0] != "frequency_hz":
        raise Missing(f"{path}: garbled table")
    columns = dict(zip(names, data.T))
    for mode in MODES:
        for source in characterise.SOURCES:
            if f"{mode}_{source}_dbc" not in columns:
                raise Missing(f"{path}: no column {mode}_{source}_dbc")
    return columns


def fallback_dj(paths):
    """Fallback deterministic jitter (ps) by corner, from the lockstep bench's records of its fallback runs."""
    found = {}
    for path in paths:
        try:
            record = json.loads(Path(path).read_text())
            corner, mode, value = record["corner"], record["mode"], float(record["figures"]["dj_pp_ps"])
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise Missing(f"{path}: {error}") from error
        if mode != "fallback":
            raise Missing(f"{path}: a {mode} run, not a fallback run")
        if corner in found:
            raise Missing(f"{path}: a second fallback run at {corner}")
        found[corner] = value
    return found


def collect(run, corners, dj_files):
    """Every figure of the table, or a list of what is missing.

    A figure of a bench run that signoff reports as failed is None, with the failure kept in
    values["failed"]; any other missing figure fails.
    """
    values = {"failed": {}}
    missing = []
    extra = fallback_dj(dj_files) if dj_files else {}

    def read(key, bench, name, corner):
        try:
            values[key] = run.figure(bench, name, corner)
        except Missing as error:
            reason = run.failure(bench, corner)
            if reason is None:
                missing.append(str(error))
            else:
                values[key] = None
                values["failed"][bench, corner] = reason

    for label, _, bench, trimmed, fallback, _ in ROWS:
        for corner in corners:
            for mode, name in zip(MODES, (trimmed, fallback)):
                if label == "deterministic jitter" and mode == "fallback" and corner in extra:
                    try:
                        values[label, corner, mode] = run.figure(bench, name, corner)
                    except Missing:
                        values[label, corner, mode] = extra[corner]
                    continue
                read((label, corner, mode), bench, name, corner)
    for corner in corners:
        read(("code", corner, "trimmed"), "phase_noise", "trimmed_code", corner)
        read(("gain", corner), "phase_noise", "trim_gain_db", corner)
    if missing:
        raise Missing("; ".join(missing))
    return values


def shown(value, form):
    return "not measured" if value is None else f"{value:{form}}"


def shares(spectra):
    """rms jitter (ps) of each source in each mode over 10 kHz to 100 MHz."""
    from fabclk import model
    frequency = spectra["frequency_hz"]
    return {(mode, source): model.rms_jitter(frequency, model.psd_from_dbc(spectra[f"{mode}_{source}_dbc"]),
                                             characterise.TARGET) * 1e12
            for mode in MODES for source in characterise.SOURCES}


def plot(panels, path, caption):
    figure, axes = plt.subplots(1, len(panels), figsize=(3.6 * len(panels) + 2.4, 5.0), dpi=100, sharey=True,
                                squeeze=False)
    for axis, (corner, spectra) in zip(axes[0], panels.items()):
        frequency = spectra["frequency_hz"]
        for source in characterise.SOURCES:
            for mode, style in zip(MODES, ("-", "--")):
                axis.semilogx(frequency, spectra[f"{mode}_{source}_dbc"], style, color=COLOURS[source],
                              linewidth=1.2, label=LABELS[source] if mode == "trimmed" else None)
        axis.set_xlim(1e4, 1e8)
        axis.set_ylim(-180, -60)
        axis.set_title(corner)
        axis.set_xlabel("offset (Hz)")
        axis.grid(alpha=0.3, which="both")
    axes[0][0].set_ylabel("output phase noise at 6.4 GHz (dBc/Hz)")
    figure.legend(*axes[0][0].get_legend_handles_labels(), loc="lower center", ncol=3, fontsize=7,
                  title="solid trimmed, dashed fallback", title_fontsize=7)
    figure.suptitle("\n".join(textwrap.wrap(caption, 90)), fontsize=8)
    figure.tight_layout(rect=(0, 0.2, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def document(run, corners, values, spectra, plot_path, doc_path, dj_files=()):
    report = run.report
    lines = ["# Trimmed against fallback", "",
             f"Generated by scripts/two_mode.py (`make two-mode`) from the signoff run in "
             f"{os.path.relpath(run.folder.resolve(), ROOT)} "
             f"(verdict {report.get('verdict', 'not given')}, signoff {report.get('version', 'not given')}), "
             f"at commit {commit()}. Do not edit it by hand.", "",
             "The trimmed mode runs the oscillator at the code that the symmetry trim finds, and the fallback mode "
             f"at the preset code {characterise.PRESET_TRIM}. Phase noise and jitter figures are estimates from "
             "simulated sensitivities and device noise (impulse sensitivities from charge kicks and pushing runs, "
             "device .noise at the cycle's bias points), with the reference assumed at -150 dBc/Hz floor and "
             "-135 dBc/Hz at 10 kHz. Unless the run was made with --schematic, signoff simulates the oscillator "
             "core and bank extracted from their layout (capacitance only) and every other block as its "
             "schematic.", "",
             "## Figures", "",
             "| Figure | Unit | " + " | ".join(f"{corner} trimmed | {corner} fallback" for corner in corners)
             + " | Source |",
             "|---|---|" + "---|---|" * len(corners) + "---|"]
    lines.append("| trim code | | " + " | ".join(f"{shown(values['code', corner, 'trimmed'], '.0f')} | "
                                                 f"{characterise.PRESET_TRIM}" for corner in corners)
                 + " | phase_noise bench |")
    for label, unit, bench, _, _, source in ROWS:
        cells = " | ".join(f"{shown(values[label, corner, 'trimmed'], '.4g')} | "
                           f"{shown(values[label, corner, 'fallback'], '.4g')}" for corner in corners)
        lines.append(f"| {label} | {unit} | {cells} | {bench} bench, {source} |")
    if dj_files:
        names = ", ".join(os.path.relpath(Path(path).resolve(), ROOT) for path in dj_files)
        lines += ["", "The sign-off run's lockstep bench runs the trimmed mode only. The fallback mode's deterministic "
                  "jitter comes from the same bench at the preset code (`make lockstep-fallback`), read from "
                  f"{names}."]
    lines += ["", "Row phase_noise_trim_gain (stretch, at least 2 dB) takes the fallback less the trimmed phase "
              "noise at 100 kHz: " + ", ".join(f"{shown(values['gain', corner], '.2f')} dB at {corner}".replace(
                  "not measured dB", "not measured") for corner in corners) + "."]
    for (bench, corner), reason in sorted(values["failed"].items()):
        lines.append(f"The {bench} bench at {corner} gave no figures in this run, because it failed ({reason}), "
                     f"so its cells read not measured.")
    lines.append("")

    lines += ["## Phase noise by source", "",
              "The table gives each source's share of the integrated jitter at 1.6 GHz over 10 kHz to 100 MHz "
              "(ps rms, estimates from simulated sensitivities and device noise). The dividers and the output "
              "buffer are not simulated. Each stands as its budget line of the architecture "
              f"({characterise.DIVIDER_ALLOWANCE * 1e12:.2f} and {characterise.BUFFER_ALLOWANCE * 1e12:.2f} ps), "
              "drawn as a flat line scaled to it.", "",
              "| Source | " + " | ".join(f"{corner} trimmed | {corner} fallback" for corner in spectra) + " |",
              "|---|" + "---|---|" * len(spectra)]
    parts = {corner: shares(table) for corner, table in spectra.items()}
    for source in characterise.SOURCES:
        cells = " | ".join(f"{parts[corner]['trimmed', source]:.3f} | {parts[corner]['fallback', source]:.3f}"
                           for corner in spectra)
        lines.append(f"| {LABELS[source]} | {cells} |")
    picture = os.path.relpath(plot_path, Path(doc_path).resolve().parent)
    lines += ["", f"![Output phase noise by source]({picture})", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--report", default=ROOT / "build" / "signoff" / "pll" / "report.json",
                        help="report.json of a signoff run, or its folder; the bench logs are read from there")
    parser.add_argument("--fallback-dj", metavar="JSON", nargs="+", default=[],
                        help="records of the lockstep bench's fallback runs (make lockstep-fallback), for corners "
                             "whose lockstep log prints no dj_pp_fallback_ps")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--plot-only", action="store_true", help="draw the plot alone, from the model's spectra")
    parser.add_argument("--doc", default=ROOT / "doc" / "two_mode.md")
    parser.add_argument("--plot", default=ROOT / "doc" / "plots" / "phase_noise_by_source.png")
    args = parser.parse_args(argv)
    corners = [corner for corner in args.corners.split(",") if corner]
    plot_path = Path(args.plot).resolve()
    try:
        run = Run(args.report, need_report=not args.plot_only)
        spectra = {corner: run.spectra(corner) for corner in corners}
        values = None if args.plot_only else collect(run, corners, args.fallback_dj)
    except Missing as error:
        print(f"two_mode: missing from the run: {error}", file=sys.stderr)
        return 1
    where = os.path.relpath(run.folder.resolve(), ROOT)
    plot(spectra, plot_path, "Output phase noise by source, estimates from simulated sensitivities and device "
         f"noise; dividers and buffer are assumed budget lines, not simulated ({where})")
    if values is not None:
        Path(args.doc).write_text(document(run, corners, values, spectra, plot_path, args.doc, args.fallback_dj))
    return 0


if __name__ == "__main__":
    sys.exit(main())
