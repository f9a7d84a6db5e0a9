"""Run a bench deck at one corner: python3 -m fabclk.run DECK [--corner C] [--out DIR]."""
import argparse
import sys
from pathlib import Path

from fabclk import spice

ROOT = Path(__file__).resolve().parent.parent


def compose(deck_path, corner, mismatch=False):
    lines = Path(deck_path).read_text().splitlines()
    # keep the title line first, as ngspice reads it as a comment
    return "\n".join([lines[0], spice.header(corner, mismatch)] + lines[1:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default="typical", choices=list(spice.CORNER_LIBS))
    parser.add_argument("--out")
    parser.add_argument("--mismatch", action="store_true")
    args = parser.parse_args(argv)
    out = Path(args.out or ROOT / "build" / "runs" / f"{Path(args.deck).stem}_{args.corner}")
    text = spice.run(compose(args.deck, args.corner, args.mismatch), out, Path(args.deck).stem)
    sys.stdout.write(text)


if __name__ == "__main__":
    main()
