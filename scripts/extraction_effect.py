"""Extraction's effect on the oscillator: python3 -m scripts.extraction_effect [--corners C ...].

Runs the core bench's deck on the schematic and on the extracted core and bank (from
`signoff extract signoff/vco.toml`, in build/extracted) and writes doc/extraction.md.
"""
import argparse
import json
import re
from pathlib import Path

import numpy as np

from fabclk import bands, core, measure, oscillator, spice

ROOT = Path(__file__).resolve().parent.parent
DRAWN = ("vco_core", "cap_bank")
ENDS = bands.ENDS_V
TAP_POINTS = (0.33, 0.37, 0.78, 0.82)
TAPS = (0.35, 0.80)
GAIN_BANDS = (8, 15)
GAIN_VTUNE = 0.575
MERGED_SECTION = "## Merged extracted netlists"


def netlist(corner, folder, source):
    """Header and cells of the core deck, with the drawn cells schematic or extracted."""
    header, cells = oscillator.local_files(corner, folder, oscillator.CELLS)
    if source == "extracted":
        text = "".join((ROOT / "blocks" / f"{cell}.sp").read_text() + "\n"
                       for cell in oscillator.CELLS if cell not in DRAWN)
        for cell in DRAWN:
            path = ROOT / "build" / "extracted" / f"{cell}.spice"
            if not path.exists():
                raise FileNotFoundError(f"{path} is missing: run signoff extract signoff/vco.toml")
            text += path.read_text() + "\n"
        cells.write_text(text)
    return header, cells


def subcircuit_lines(path, name):
    """Element lines of .subckt NAME in PATH, continuations joined, in lower case."""
    text = re.sub(r"\n\+", " ", Path(path).read_text().lower())
    inside, found = False, []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = words[1] == name
        elif words[0] == ".ends":
            inside = False
        elif inside and not words[0].startswith("*"):
            found.append(words)
    if not found:
        raise ValueError(f"{path} holds no .subckt {name}")
    return found


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


def farads(word):
    """A SPICE capacitance (12.3f, 1.2e-15) in farads; garbled text raises ValueError."""
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnua]?)f?", word)
    if not found:
        raise ValueError(f"unreadable capacitance {word!r}")
    return float(found.group(1)) * SCALE.get(found.group(2), 1.0)


def tank_capacitance(path, cell):
    """Femtofarads of the plain capacitors of CELL in PATH that touch tankp and tankn."""
    total = {"tankp": 0.0, "tankn": 0.0}
    for words in subcircuit_lines(path, cell):
        if words[0][0] != "c" or len(words) < 4:
            continue
        for node in total:
            if node in words[1:3]:
                total[node] += farads(words[3]) * 1e15
    return total


def gain_devices(path):
    """Names of the core's transistors with the gate on tankn and a channel end on tankp, by type."""
    found = {"nmos": [], "pmos": []}
    for words in subcircuit_lines(path, "vco_core"):
        if words[0][0] not in "xm" or len(words) < 6:
            continue
        model = next((word for word in words[5:] if word.startswith("sg13_lv_")), None)
        if model is None:
            continue
        # an extracted finger may name its drain and source either way round
        if words[2] == "tankn" and "tankp" in (words[1], words[3]):
            found[model[-4:]].append(words[0])
    if not found["nmos"] or not found["pmos"]:
        raise ValueError(f"no cross-coupled nmos and pmos found in {path}")
    return found


def gain_deck(header, cells, band):
    """Small-signal start-up gain of the core on its tank at BAND, from the core bench's deck."""
    text = core.deck(header, cells, [(band, bands.PRESET_TRIM, GAIN_VTUNE)], stop=1e-9, window=1e-9)
    body = text[:text.index(".control")]
    devices = gain_devices(cells)
    sums = {kind: " + ".join(f"@n.xcore.{name}.nsg13_lv_{kind}[gm]" for name in names)
            for kind, names in devices.items()}
    return body + "\n".join([
        "iinj tankn tankp dc 0 ac 1",
        ".control",
        "set num_threads=1",
        "op",
        f"let gmn = {sums['nmos']}",
        f"let gmp = {sums['pmos']}",
        "let gactive = (gmn + gmp)/2",
        "set gactive = $&gactive",
        "ac lin 601 5e9 8e9",
        "let ydiff = 1/(v(tankp) - v(tankn))",
        "let yim = imag(ydiff)",
        "let yre = real(ydiff)",
        "meas ac fres when yim=0",
        "meas ac gnet find yre when yim=0",
        "let startup_gain = $gactive/(gnet + $gactive)",
        "echo startup_gain = $&startup_gain",
        ".endc",
        ".end",
    ]) + "\n"


def startup_gain(folder, header, cells, band):
    text = spice.run(gain_deck(header, cells, band), folder, f"gain_band{band}")
    found = re.findall(r"^startup_gain = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise measure.WaveformError(f"band {band}: the start-up deck printed no gain")
    return float(found[0])


def corner_figures(corner, source, folder):
    header, cells = netlist(corner, folder, source)
    settled, = core.run(folder / "settle", header, cells, [(bands.PRESET_BAND, bands.PRESET_TRIM, 0.575)],
                        **core.SETTLE_RUN)
    points = [(band, bands.PRESET_TRIM, vtune) for band in bands.BANDS for vtune in ENDS]
    points += [(bands.PRESET_BAND, bands.PRESET_TRIM, vtune) for vtune in TAP_POINTS]
    results = core.run(folder / "codes", header, cells, points, initial=dict(tail=settled["tail_v"]),
                       **core.BAND_RUN)
    ends = {(p["band"], p["vpreset_v"]): p["freq_ghz"] for p in results[:len(bands.BANDS) * 2]}
    low = [ends.get((band, ENDS[0])) for band in bands.BANDS]
    high = [ends.get((band, ENDS[1])) for band in bands.BANDS]
    if None in low or None in high:
        raise measure.WaveformError(f"{corner} {source}: a band end did not land on its vtune")
    taps = results[len(bands.BANDS) * 2:]
    kvco = [1000 * (taps[index + 1]["freq_ghz"] - taps[index]["freq_ghz"])
            / (taps[index + 1]["vtune_v"] - taps[index]["vtune_v"]) for index in (0, 2)]
    curves = {band: [(ENDS[0], low[band]), (ENDS[1], high[band])] for band in bands.BANDS}
    return dict(low=low, high=high, kvco=kvco, margin=bands.cover_margin(curves),
                gain={band: startup_gain(folder, header, cells, band) for band in GAIN_BANDS}
                if corner == "slow" else {})


def report(figures, corners, path):
    lines = [
        "# Extraction's effect on the oscillator",
        "",
        "Generated by scripts/extraction_effect.py (`make extraction-effect`), which runs the core bench's",
        "deck (the core and bank with the coil model and the loads outside the drawn cells) on the",
        "schematic and on the core and bank extracted with capacitance only by `signoff extract`.",
        "",
        "## Tank capacitance added by extraction",
        "",
        "| net | fF |",
        "|---|---|",
    ]
    added = tank_capacitance(ROOT / "build" / "extracted" / "vco_core.spice", "vco_core")
    bank = tank_capacitance(ROOT / "build" / "extracted" / "cap_bank.spice", "cap_bank")
    lines += [f"| {node} | {added[node] + bank[node]:.1f} |" for node in ("tankp", "tankn")]
    lines += ["", "## Band frequencies at trim code 16", ""]
    for corner in corners:
        schematic, extracted = figures[corner]["schematic"], figures[corner]["extracted"]
        lines += [f"### {corner}", "", "| band | schematic 0.30 V (GHz) | extracted 0.30 V (GHz) | shift (MHz) "
                  "| schematic 0.85 V (GHz) | extracted 0.85 V (GHz) | shift (MHz) |", "|---|---|---|---|---|---|---|"]
        for band in bands.BANDS:
            lines.append(
                f"| {band} | {schematic['low'][band]:.4f} | {extracted['low'][band]:.4f} "
                f"| {1000 * (extracted['low'][band] - schematic['low'][band]):+.1f} "
                f"| {schematic['high'][band]:.4f} | {extracted['high'][band]:.4f} "
                f"| {1000 * (extracted['high'][band] - schematic['high'][band]):+.1f} |")
        lines.append("")
    lines += ["## Gain at the taps and cover margin, band 8", "",
              "| corner | netlist | Kvco at 0.35 V (MHz/V) | Kvco at 0.80 V (MHz/V) | cover margin (MHz) |",
              "|---|---|---|---|---|"]
    for corner in corners:
        for source in ("schematic", "extracted"):
            item = figures[corner][source]
            lines.append(f"| {corner} | {source} | {item['kvco'][0]:.0f} | {item['kvco'][1]:.0f} "
                         f"| {item['margin']:.1f} |")
    if "slow" in corners:
        lines += ["", "## Start-up gain at slow", "",
                  f"Small-signal loop gain at resonance, vtune {GAIN_VTUNE} V, trim code 16.", "",
                  "| band | schematic | extracted |", "|---|---|---|"]
        for band in GAIN_BANDS:
            lines.append(f"| {band} | {figures['slow']['schematic']['gain'][band]:.2f} "
                         f"| {figures['slow']['extracted']['gain'][band]:.2f} |")
    # the merged netlists' section comes from scripts/merged_extraction.py and is kept
    old = path.read_text() if path.exists() else ""
    kept = old[old.index(MERGED_SECTION):] if MERGED_SECTION in old else ""
    path.write_text("\n".join(lines) + "\n" + ("\n" + kept if kept else ""))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", nargs="*", default=["typical", "slow", "fast"],
                        help="corners to run; the report takes every corner run so far")
    parser.add_argument("--out", default=str(ROOT / "doc" / "extraction.md"))
    args = parser.parse_args(argv)
    runs = ROOT / "build" / "runs"
    for corner in args.corners:
        figures = {source: corner_figures(corner, source, runs / f"extraction_{corner}_{source}")
                   for source in ("schematic", "extracted")}
        (runs / f"extraction_{corner}.json").write_text(json.dumps(figures))
    corners = [corner for corner in ("typical", "slow", "fast") if (runs / f"extraction_{corner}.json").exists()]
    figures = {corner: json.loads((runs / f"extraction_{corner}.json").read_text()) for corner in corners}
    for corner in corners:
        for source in figures[corner].values():
            source["gain"] = {int(band): gain for band, gain in source["gain"].items()}
    report(figures, corners, Path(args.out))


if __name__ == "__main__":
    main()
