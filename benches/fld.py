#!/usr/bin/env python3
"""False-lock detector against line delay: flags, window edges and the start-up discard."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from propel import bench, kit, measure, spice  # noqa: E402

RATES_MHZ = (400, 600)
FLAGS = ("fl_fast", "fl_slow", "early", "late")
# flag, ideal D/T and the distance of the sweep points either side; the fast edge rests on the falling edge of p9
# and so on its duty cycle, and gets a wider guard. Points outside JUDGED only place the fast and slow edges.
EDGES = {"fast_edge": ("fl_fast", 2 / 3, 0.04), "slow_edge": ("fl_slow", 4 / 3, 0.02),
         "early_edge": ("early", 12 / 13, 0.012), "late_edge": ("late", 12 / 11, 0.012)}
COARSE = (0.58, 0.80, 1.00, 1.20)
JUDGED = (0.7, 1.3)
HALVINGS = 2
FIRST_EDGE = 1e-9
CYCLES = 6
SETTLED = 0.75

# lin edges counted from 1: the first two are discarded, flags are read after the fourth, must stay low while rst
# is held across the fifth, and are read again after the sixth
DISCARDED = (1, 2)
READ = 4
HELD = 5
READ_AGAIN = 6


def expected(ratio):
    return {"fl_fast": ratio < 2 / 3, "fl_slow": ratio > 4 / 3, "early": ratio < 12 / 13, "late": ratio > 12 / 11}


def points():
    near = [ideal + side * guard for _, ideal, guard in EDGES.values() for side in (-1, 1)]
    return sorted(set(COARSE) | {round(value, 4) for value in near})


def source(name, node, start, period, inverted=False):
    low, high = ("{vdd}", "0") if inverted else ("0", "{vdd}")
    return (f"v{name} {node}_src 0 pulse({low} {high} {start:.6g} 40p 40p {period / 2 - 40e-12:.6g} {period:.6g})\n"
            f"r{name} {node}_src {node} 100")


def testbench(period, delay):
    lines = ["vdd vdd 0 {vdd}"]

    # reference and taps, as a line that starts quiet
    lines.append(source("lin", "lin", FIRST_EDGE, period))
    for tap in range(1, 13):
        phase = tap % 12
        inverted = tap % 2 == 1
        lines.append(source(f"t{tap}", f"t{tap}", FIRST_EDGE + tap * delay / 12, period, inverted))
        lines.append(f"xbuf{tap} t{tap} vdd p{phase} vdd 0 {'obufi' if inverted else 'obuf'}")
        lines.append(f"cp{phase} p{phase} 0 50f")
    lines.append(source("t13", "t13", FIRST_EDGE + 13 * delay / 12, period, inverted=True))

    # en rises before the first edge, rst is held for one period from just after the read
    clear = FIRST_EDGE + (READ - 1 + 0.8) * period
    lines.append("ven en_src 0 pwl(0 0 0.3n 0 0.34n {vdd})")
    lines.append("ren en_src en 100")
    lines.append(f"vrst rst_src 0 pwl(0 0 {clear:.6g} 0 {clear + 40e-12:.6g} {{vdd}} "
                 f"{clear + period:.6g} {{vdd}} {clear + period + 40e-12:.6g} 0)")
    lines.append("rrst rst_src rst 100")

    phases = " ".join(f"p{k}" for k in range(12))
    lines.append(f"xfld lin {phases} t13 en rst {' '.join(FLAGS)} vdd 0 fld")
    lines += [f"c{flag} {flag} 0 5f" for flag in FLAGS]

    stop = FIRST_EDGE + (CYCLES - 1 + 0.95) * period
    lines += [".options method=trap", f".tran {period / 50:.4g} {stop:.6g}", ".control", "run",
              "wrdata flags v(lin) " + " ".join(f"v({flag})" for flag in FLAGS), ".endc"]
    return "\n".join(lines)


def levels(data, edges, edge, period, vdd):
    """Flags three quarters of a period after lin edge number `edge`, counted from 1."""
    if edges.size < edge:
        raise measure.MeasureError(f"lin has {edges.size} rising edges, fewer than {edge}")
    when = edges[edge - 1] + SETTLED * period
    found = {}
    for flag in FLAGS:
        level = float(np.interp(when, data["time"], data[flag]))
        if 0.1 * vdd < level < 0.9 * vdd:
            raise measure.MeasureError(f"{flag} is at {level:.3f} V after lin edge {edge}, not a logic level")
        found[flag] = level > vdd / 2
    return found


def bracket(results, flag):
    """The two adjacent sweep points where the flag changes; it must change exactly once."""
    ratios = sorted(results)
    values = [results[ratio][flag] for ratio in ratios]
    changes = [index for index in range(len(values) - 1) if values[index] != values[index + 1]]
    if len(changes) != 1:
        raise measure.MeasureError(f"{flag} changes {len(changes)} times across the sweep, not once")
    return ratios[changes[0]], ratios[changes[0] + 1]


class Sweep:
    def __init__(self, corner, folder):
        self.corner = corner
        self.folder = folder
        self.cpu = 0.0

    def point(self, mhz, ratio, judged=True):
        """Flags after the read edge, and whether every check at this point agrees with the window."""
        period = 1e-6 / mhz
        name = f"fld_{mhz:g}_{ratio:.4f}".replace(".", "p")
        deck = spice.deck(f"fld at {mhz:g} MHz, D = {ratio:.4f} T", self.corner,
                          testbench(period, ratio * period), blocks=["fld", "obuf", "obufi"])
        _, _, cpu = spice.run(deck, self.folder, name)
        self.cpu += cpu
        vdd = self.corner.vdd
        data = spice.wrdata(self.folder / "flags", ["lin", *FLAGS])
        edges = measure.crossings(data["time"], data["lin"], vdd / 2, "rise")
        discard_ok = not any(any(levels(data, edges, edge, period, vdd).values()) for edge in DISCARDED)
        first = levels(data, edges, READ, period, vdd)
        again = levels(data, edges, READ_AGAIN, period, vdd)
        want = expected(ratio)
        held = not any(levels(data, edges, HELD, period, vdd).values())
        good = first == want and again == want and discard_ok and held
        shown = " ".join(f"{flag}={int(first[flag])}" for flag in FLAGS)
        verdict = ("" if good else " WRONG") if judged else ("" if good else " (not judged)")
        bench.note(self.folder, f"point: {mhz:g} MHz D/T {ratio:.4f} {shown}{verdict}")
        return first, good, discard_ok


def main():
    parser = bench.arguments(__doc__, rate=False)
    parser.add_argument("--fref-mhz", dest="rate_mhz", type=float,
                        help="sweep one reference frequency (default: 400 and 600 MHz)")
    options = parser.parse_args()
    corner, _, _, folder = bench.setup("fld", options)
    rate = options.rate_mhz or (float(os.environ["SIGNOFF_FREF_MHZ"]) if os.environ.get("SIGNOFF_FREF_MHZ") else None)
    rates = [rate] if rate else list(RATES_MHZ)
    sweep = Sweep(corner, folder)

    wrong = 0
    discard_errors = 0
    measured = {name: [] for name in EDGES}
    for mhz in rates:
        results = {}
        for ratio in points():
            judged = JUDGED[0] <= ratio <= JUDGED[1]
            results[ratio], good, discard_ok = sweep.point(mhz, ratio, judged)
            wrong += judged and not good
            discard_errors += not discard_ok

        # halve each bracket; these points lie inside the guard band and only place the edge
        for figure, (flag, ideal, _) in EDGES.items():
            try:
                low, high = bracket(results, flag)
            except measure.MeasureError as error:
                bench.figure("wrong_flags", wrong)
                raise SystemExit(f"fld: {mhz:g} MHz: {error}")
            for _ in range(HALVINGS):
                middle = round((low + high) / 2, 5)
                flags, _, _ = sweep.point(mhz, middle, judged=False)
                if flags[flag] == results[low][flag]:
                    low = middle
                else:
                    high = middle
                results[middle] = flags
            measured[figure].append((low + high) / 2)
            bench.note(folder, f"{figure}: {mhz:g} MHz {(low + high) / 2:.4f} (ideal {ideal:.4f}, "
                               f"resolution {high - low:.4f})")

    bench.figure("wrong_flags", wrong)
    bench.figure("discard_errors", discard_errors)
    for figure, (_, ideal, _) in EDGES.items():
        bench.figure(figure, max(measured[figure], key=lambda value: abs(value - ideal)))
    bench.note(folder, f"cpu_s: {sweep.cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (kit.KitError, spice.SimulationError, measure.MeasureError) as error:
        raise SystemExit(f"fld: {error}")
