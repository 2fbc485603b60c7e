"""What every command bench shares: its corner, rate, run folder and printed figures."""

import argparse
import os
import sys
from pathlib import Path

from . import kit


def arguments(description, rate=True):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", help="corner from the limits file (default: signoff's, else tt)")
    if rate:
        parser.add_argument("--fref-mhz", type=float, help="reference frequency (default: signoff's, else 500)")
    parser.add_argument("--seed", type=int, help="mismatch sample (default: signoff's, else none)")
    parser.add_argument("--workdir", help="run folder (default: $SIGNOFF_DIR, else build/NAME/CORNER)")
    return parser


def setup(name, options):
    """(corner, fref in Hz or None, seed or None, run folder) from the options and signoff's variables."""
    corner = kit.corner(options.corner)
    fref = None
    if hasattr(options, "fref_mhz"):
        mhz = options.fref_mhz or float(os.environ.get("SIGNOFF_FREF_MHZ", 500))
        if not 300 <= mhz <= 700:
            raise SystemExit(f"{name}: a reference of {mhz} MHz is outside what the line is built for")
        fref = mhz * 1e6
    seed = options.seed if options.seed is not None else int(os.environ["SIGNOFF_SEED"]) if os.environ.get("SIGNOFF_SEED") else None
    if options.workdir:
        folder = Path(options.workdir)
    elif "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        parts = [corner.name] + ([f"{fref / 1e6:g}MHz"] if fref else []) + ([f"seed{seed}"] if seed else [])
        folder = kit.ROOT / "build" / name / "_".join(parts)
    folder.mkdir(parents=True, exist_ok=True)
    return corner, fref, seed, folder


def figure(name, value):
    """Print one figure as signoff reads it."""
    print(f"{name} = {value:.6g}", flush=True)


def note(folder, text):
    """A line for the bench's own log, kept out of the figures on stdout."""
    with open(Path(folder) / "bench.log", "a") as stream:
        stream.write(text.rstrip() + "\n")
    print(text, file=sys.stderr, flush=True)
