"""What every command bench shares: its corner, rate, run folder and printed figures."""

import argparse
import math
import os
import sys
import traceback
from pathlib import Path

from . import kit

FOLDER = None
PRINTED = {}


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
    global FOLDER
    FOLDER = folder
    return corner, fref, seed, folder


def figure(name, value):
    """Print one figure as signoff reads it. A value that is not a finite number is refused."""
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"figure {name} is not a number: {value!r}") from error
    if not math.isfinite(number):
        raise ValueError(f"figure {name} is {number}, not a finite number")
    PRINTED[name] = number
    print(f"{name} = {number:.6g}", flush=True)


def note(folder, text):
    """A line for the bench's own log, kept out of the figures on stdout."""
    with open(Path(folder) / "bench.log", "a") as stream:
        stream.write(text.rstrip() + "\n")
    print(text, file=sys.stderr, flush=True)


def cpu_seconds():
    """CPU seconds of this process and of every simulator child it has waited for."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def report_cpu(folder=None):
    """Print cpu_s, the simulators' and the bench's own CPU time so far, and log it."""
    seconds = cpu_seconds()
    if folder or FOLDER:
        with open(Path(folder or FOLDER) / "bench.log", "a") as stream:
            stream.write(f"cpu time: {seconds:.1f} s\n")
    figure("cpu_s", seconds)
    return seconds


def fail(name, reason):
    """End the bench non-zero, with the reason in bench.log and on stderr."""
    text = f"{name}: {reason}"
    if FOLDER is not None:
        with open(Path(FOLDER) / "bench.log", "a") as stream:
            stream.write(text.rstrip() + "\n")
    print(text, file=sys.stderr, flush=True)
    raise SystemExit(1)


def run(name, body, figures=()):
    """Run a bench's main function. Any error, or a figure in `figures` that was never printed, ends the
    bench non-zero with its reason in bench.log and on stderr; cpu_s is printed either way."""
    try:
        body()
    except SystemExit as error:
        if error.code in (None, 0):
            pass
        else:
            reason = error.code if isinstance(error.code, str) else f"stopped with exit code {error.code}"
            _cpu_quietly()
            fail(name, reason.removeprefix(f"{name}: "))
    except KeyboardInterrupt:
        fail(name, "interrupted")
    except Exception as error:
        _cpu_quietly()
        if FOLDER is not None:
            with open(Path(FOLDER) / "bench.log", "a") as stream:
                stream.write(traceback.format_exc())
        fail(name, f"{type(error).__name__}: {error}")
    missing = [figure_name for figure_name in figures if figure_name not in PRINTED]
    if "cpu_s" not in PRINTED:
        report_cpu()
    if missing:
        fail(name, f"ended without the figures {', '.join(missing)}")


def _cpu_quietly():
    if "cpu_s" not in PRINTED:
        try:
            report_cpu()
        except OSError:
            pass
