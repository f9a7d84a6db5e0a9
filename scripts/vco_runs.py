"""Runs of the oscillator bench (benches/blocks/vco_tb.sp) with its parameters set."""
import re
from pathlib import Path

from fabclk import run, spice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "blocks" / "vco_tb.sp"
FIGURES = ("freq_ghz", "swing_vpp", "tail_v", "vcm_minus_vhalf_mv", "cm_error_mv", "idd_ma")


def deck_text(corner, params, mismatch=False, seed=None):
    text = run.compose(BENCH, corner, mismatch)
    for name, value in params.items():
        text, count = re.subn(rf"(\.param\b[^\n]*\b{name}=)\S+", rf"\g<1>{value}", text)
        if count != 1:
            raise ValueError(f"bench has no single .param {name}")
    if seed is not None:
        # the kit's mismatch draws (agauss) follow the simulator seed
        text = text.replace("\n.control\n", f"\n.option seed={int(seed)}\n\n.control\n", 1)
    return text


def parse(log):
    figures = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match and match.group(1) in FIGURES:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise spice.SimulationError(f"bench printed no {', '.join(missing)}")
    return figures


def measure(corner, folder, mismatch=False, seed=None, **params):
    text = deck_text(corner, params, mismatch, seed)
    return parse(spice.run(text, folder, "vco_tb"))
