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
EDGES = {"fast_edge": ("fl_fast", 2 / 3), "slow_edge": ("fl_slow", 4 / 3),
         "early_edge": ("early", 12 / 13), "late_edge": ("late", 12 / 11)}
COARSE = (0.60, 0.80, 1.00, 1.20, 1.40)
BRACKET = 0.012
FIRST_EDGE = 1e-9
CYCLES = 5
SETTLED = 0.75

# lin edges counted from 1: the first two are discarded, flags are read after the fourth, cleared by rst and read
# again after the fifth
DISCARDED = (1, 2)
READ = 4
READ_AGAIN = 5

STAND_IN = """.subckt obuf in en out vdd vss
xan x in vss vss sky130_fd_pr__nfet_01v8 L=0.23 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xap x in vdd vdd sky130_fd_pr__pfet_01v8 L=0.23 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn out x vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp out x vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4.5 ad=1.305 as=1.305 pd=9.58 ps=9.58
.ends obuf
.subckt obufi in en out vdd vss
xan x in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xap x in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn y x vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbp y x vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.7 ad=0.493 as=0.493 pd=3.98 ps=3.98
xcn out y vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp out y vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4.5 ad=1.305 as=1.305 pd=9.58 ps=9.58
.ends obufi
"""


def expected(ratio):
    return {"fl_fast": ratio < 2 / 3, "fl_slow": ratio > 4 / 3, "early": ratio < 12 / 13, "late": ratio > 12 / 11}


def points():
    near = [ideal + side * BRACKET for _, ideal in EDGES.values() for side in (-1, 1)]
    return sorted(set(COARSE) | {round(value, 4) for value in near})


def buffers_ready():
    if "SIGNOFF_NETLIST" in os.environ:
        return True
    return all((kit.ROOT / "spice" / f"{name}.sp").exists() for name in ("obuf", "obufi"))


def source(name, node, start, period, inverted=False):
    low, high = ("{vdd}", "0") if inverted else ("0", "{vdd}")
    return (f"v{name} {node}_src 0 pulse({low} {high} {start:.6g} 40p 40p {period / 2 - 40e-12:.6g} {period:.6g})\n"
            f"r{name} {node}_src {node} 100")


def testbench(period, delay, stand_in):
    lines = [STAND_IN] if stand_in else []
    lines.append("vdd vdd 0 {vdd}")

    # reference and taps, as a line that starts quiet
    lines.append(source("lin", "lin", FIRST_EDGE, period))
    for tap in range(1, 13):
        phase = tap % 12
        inverted = tap % 2 == 1
        lines.append(source(f"t{tap}", f"t{tap}", FIRST_EDGE + tap * delay / 12, period, inverted))
        lines.append(f"xbuf{tap} t{tap} vdd p{phase} vdd 0 {'obufi' if inverted else 'obuf'}")
        lines.append(f"cp{phase} p{phase} 0 50f")
    lines.append(source("t13", "t13", FIRST_EDGE + 13 * delay / 12, period, inverted=True))

    # en rises before the first edge, rst pulses between the read and the next edge
    clear = FIRST_EDGE + (READ - 1 + 0.8) * period
    lines.append("ven en_src 0 pwl(0 0 0.3n 0 0.34n {vdd})")
    lines.append("ren en_src en 100")
    lines.append(f"vrst rst_src 0 pwl(0 0 {clear:.6g} 0 {clear + 40e-12:.6g} {{vdd}} "
                 f"{clear + 0.1 * period:.6g} {{vdd}} {clear + 0.1 * period + 40e-12:.6g} 0)")
    lines.append("rrst rst_src rst 100")

    phases = " ".join(f"p{k}" for k in range(12))
    lines.append(f"xfld lin {phases} t13 en rst {' '.join(FLAGS)} vdd 0 fld")
    lines += [f"c{flag} {flag} 0 5f" for flag in FLAGS]

    stop = FIRST_EDGE + (CYCLES - 1 + 0.95) * period
    lines += [".options method=trap", f".tran {period / 50:.4g} {stop:.6g}", ".control", "run",
              "wrdata flags v(lin) " + " ".join(f"v({flag})" for flag in FLAGS), ".endc"]
    return "\n".join(lines)


def levels(data, edges, edge, period, vdd):
    """Flag levels read SETTLED of a period after lin edge number `edge` (from 1), or just before the next edge."""
    if edges.size < edge:
        raise measure.MeasureError(f"lin has {edges.size} rising edges, fewer than {edge}")
    when = edges[edge - 1] + SETTLED * period
    return {flag: bool(np.interp(when, data["time"], data[flag]) > vdd / 2) for flag in FLAGS}


def cleared(data, edges, period, vdd):
    when = edges[READ - 1] + 0.97 * period
    return not any(np.interp(when, data["time"], data[flag]) > vdd / 2 for flag in FLAGS)


def edge_of(results, flag):
    """Mid-point between the two adjacent sweep points where the flag changes; it must change exactly once."""
    ratios = sorted(results)
    values = [results[ratio][flag] for ratio in ratios]
    changes = [index for index in range(len(values) - 1) if values[index] != values[index + 1]]
    if len(changes) != 1:
        raise measure.MeasureError(f"{flag} changes {len(changes)} times across the sweep, not once")
    index = changes[0]
    return (ratios[index] + ratios[index + 1]) / 2


def main():
    parser = bench.arguments(__doc__, rate=False)
    parser.add_argument("--fref-mhz", dest="rate_mhz", type=float,
                        help="sweep one reference frequency (default: 400 and 600 MHz)")
    options = parser.parse_args()
    corner, _, _, folder = bench.setup("fld", options)
    rate = options.rate_mhz or (float(os.environ["SIGNOFF_FREF_MHZ"]) if os.environ.get("SIGNOFF_FREF_MHZ") else None)
    rates = [rate] if rate else list(RATES_MHZ)
    stand_in = not buffers_ready()
    blocks = ["fld"] if stand_in else ["fld", "obuf", "obufi"]
    if stand_in:
        bench.note(folder, "obuf: stand-in two- and three-inverter buffers, spice/obuf.sp or obufi.sp is missing")

    cpu_total = 0.0
    wrong = 0
    discard_errors = 0
    measured = {name: [] for name in EDGES}
    for mhz in rates:
        period = 1e-6 / mhz
        results = {}
        for ratio in points():
            name = f"fld_{mhz:g}_{ratio:.4f}".replace(".", "p")
            deck = spice.deck(f"fld at {mhz:g} MHz, D = {ratio:.4f} T", corner,
                              testbench(period, ratio * period, stand_in), blocks=blocks)
            _, _, cpu = spice.run(deck, folder, name)
            cpu_total += cpu
            data = spice.wrdata(folder / "flags", ["lin", *FLAGS])
            edges = measure.crossings(data["time"], data["lin"], corner.vdd / 2, "rise")
            early_flags = [levels(data, edges, edge, period, corner.vdd) for edge in DISCARDED]
            first = levels(data, edges, READ, period, corner.vdd)
            again = levels(data, edges, READ_AGAIN, period, corner.vdd)
            want = expected(ratio)
            discard_ok = not any(any(state.values()) for state in early_flags)
            good = first == want and again == want and discard_ok and cleared(data, edges, period, corner.vdd)
            wrong += not good
            discard_errors += not discard_ok
            results[ratio] = first
            shown = " ".join(f"{flag}={int(first[flag])}" for flag in FLAGS)
            bench.note(folder, f"point: {mhz:g} MHz D/T {ratio:.4f} {shown}{'' if good else ' WRONG'}")
        for figure, (flag, ideal) in EDGES.items():
            try:
                value = edge_of(results, flag)
            except measure.MeasureError as error:
                bench.figure("wrong_flags", wrong)
                raise SystemExit(f"fld: {mhz:g} MHz: {error}")
            measured[figure].append(value)
            bench.note(folder, f"{figure}: {mhz:g} MHz {value:.4f} (ideal {ideal:.4f}, step {BRACKET * 2:.3f})")

    bench.figure("wrong_flags", wrong)
    bench.figure("discard_errors", discard_errors)
    for figure, (_, ideal) in EDGES.items():
        bench.figure(figure, max(measured[figure], key=lambda value: abs(value - ideal)))
    bench.note(folder, f"cpu_s: {cpu_total:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (kit.KitError, spice.SimulationError, measure.MeasureError) as error:
        raise SystemExit(f"fld: {error}")
