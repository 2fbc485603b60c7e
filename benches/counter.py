#!/usr/bin/env python3
"""Ring counter: a clean 1.6 GHz clock without a miss, and a section ring counted for 64 reference periods."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from propel import bench, measure, spice, tuning  # noqa: E402

BITS = 9
OUTPUTS = [f"q{bit}" for bit in range(BITS)] + ["ovf"]
# an enable change this close to a falling clock edge leaves the gate's count undefined
GUARD = 50e-12
STEPS = 20
FAST_HZ = 1.6e9
# just past 256, so that every stage toggles
FAST_EDGES = 260
# the fastest reference gives the shortest 64 T window
FREF = 600e6
WINDOW = 64
VCTRL = 1.0
BAND = (0, 0)
TRIM = (0, 0, 0, 1)
# a ring's start moves the rails for a few ns, so its period is read after RING_SETTLE periods of ringclk
RING_SETTLE = 5
RING_TAPS = ["rout", "t1", "t2", "t3"]

PIN = "v{0} {0}_src 0 {1}\nr{0} {0}_src {0} 100"


def counter_lines(clock):
    lines = [f"xcounter {clock} en rst {' '.join(OUTPUTS)} vdd 0 counter"]
    lines += [f"c{name} {name} 0 5f" for name in OUTPUTS]
    return lines


def fast_testbench():
    """Edges r_k = start + k/f. en rises and falls a quarter period after an edge, in mid-cycle, so exactly
    FAST_EDGES edges lie inside the window and every one must count."""
    period = 1 / FAST_HZ
    start = 2e-9
    first = 4
    rise = start + first * period - 0.75 * period
    fall = start + (first + FAST_EDGES - 1) * period + 0.25 * period
    stop = fall + 3e-9
    lines = ["vdd vdd 0 {vdd}",
             PIN.format("clk", f"pulse(0 {{vdd}} {start - 20e-12:.6g} 40p 40p {period / 2 - 40e-12:.6g} {period:.6g})"),
             PIN.format("en", f"pwl(0 0 {rise - 20e-12:.6g} 0 {rise + 20e-12:.6g} {{vdd}} "
                              f"{fall - 20e-12:.6g} {{vdd}} {fall + 20e-12:.6g} 0)"),
             PIN.format("rst", "pwl(0 {vdd} 1n {vdd} 1.04n 0)")]
    lines += counter_lines("clk")
    # the count is a logic result, and twenty steps a clock period gave the same counts as fifty
    lines += [".options method=trap klu", f".tran {period / STEPS:.4g} {stop:.6g}", ".control", "run",
              "wrdata fast " + " ".join(f"v({name})" for name in OUTPUTS), ".endc"]
    return "\n".join(lines), stop


def ring_testbench():
    period = 1 / FREF
    lines = ["vdd vdd 0 {vdd}",
             PIN.format("ref", f"pulse(0 {{vdd}} {period / 2:.6g} 40p 40p {period / 2 - 40e-12:.6g} {period:.6g})"),
             PIN.format("rst", "pwl(0 {vdd} 1n {vdd} 1.04n 0)")]

    # window of 64 reference periods, retimed by a flop on the reference
    open_edge = 2
    request_on = (open_edge + 0.5) * period - period / 2
    request_off = request_on + WINDOW * period
    lines.append(PIN.format("request", f"pwl(0 0 {request_on:.6g} 0 {request_on + 40e-12:.6g} {{vdd}} "
                                       f"{request_off:.6g} {{vdd}} {request_off + 40e-12:.6g} 0)"))
    lines.append(PIN.format("clear", "pwl(0 0 1n 0 1.04n {vdd})"))
    lines.append("xwindow ref request clear 0 0 vdd vdd en sky130_fd_sc_hd__dfrtp_1")

    # section 0 ringing, trims at mid code
    lines.append(f"vvctrl vctrl 0 {VCTRL}")
    for name, level in (("band0", BAND[0]), ("band1", BAND[1]),
                        *((f"trim{bit}", value) for bit, value in enumerate(TRIM))):
        lines.append(PIN.format(name, "{vdd}" if level else "0"))
    lines.append("xbias vctrl vdd vbn vbp icp vdd 0 linebias")
    lines.append("xicp icp icp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58")
    lines.append("xsection 0 t1 t2 t3 ring 0 rout band0 band1 trim0 trim1 trim2 trim3 vbn vbp vdd 0 section")

    # ring rises after the operating point, which would otherwise rest at the ring's unstable balance
    lines.append(PIN.format("ring", "pwl(0 0 1n 0 1.04n {vdd})"))

    # in the line each tap also drives a phase buffer and a pfd-sized dummy
    lines += [f"ct{tap} t{tap} 0 5f" for tap in (1, 2, 3)]

    # the line's ring gate with the other three sections idle
    lines.append("xrg1 rga 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94")
    lines.append("xrg2 rgb 0 rga vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94")
    lines.append("xrg3 rgc 0 rgb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94")
    lines.append("xrg4 ringclk rout rgc vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94")
    lines.append("xrg5 ringclk rout 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42")
    for index in (6, 7, 8):
        lines.append(f"xrg{index} ringclk 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 "
                     "pd=1.42 ps=1.42")

    lines += counter_lines("ringclk")
    stop = request_off + 3 * period
    step = 1 / (2 * FREF) / STEPS
    lines += [".options method=trap klu", f".tran {step:.4g} {stop:.6g}", ".control", "run",
              "wrdata ring v(ref) v(en) v(ringclk) " + " ".join(f"v({name})" for name in OUTPUTS + RING_TAPS),
              ".endc"]
    return "\n".join(lines), stop


def count_at(data, when, vdd):
    """Counter value and overflow bit read at a time; every output must sit at a clean logic level."""
    levels = [float(np.interp(when, data["time"], data[name])) for name in OUTPUTS]
    value = measure.logic_value(levels, vdd, BITS + 1)
    return value & (1 << BITS) - 1, bool(value >> BITS)


def main():
    options = bench.arguments(__doc__, rate=False).parse_args()
    corner, _, _, folder = bench.setup("counter", options)
    vdd = corner.vdd

    # clean clock at 1.6 GHz
    text, stop = fast_testbench()
    spice.run(spice.deck("counter at 1.6 GHz", corner, text, blocks=["counter"]), folder, "fast")
    data = spice.wrdata(folder / "fast", OUTPUTS)
    value, overflow = count_at(data, stop - 1e-9, vdd)
    counted = value + (1 << BITS) * overflow
    bench.note(folder, f"fast: {FAST_EDGES} edges at {FAST_HZ / 1e9:g} GHz, read {value} with ovf {int(overflow)}")
    bench.figure("miss_1600", abs(FAST_EDGES - counted))

    # ring over a window of 64 reference periods
    text, stop = ring_testbench()
    deck = spice.deck("counter on a section ring", corner, text, blocks=["counter", "section", "linebias"])
    spice.run(deck, folder, "ring")
    data = spice.wrdata(folder / "ring", ["ref", "en", "ringclk", *OUTPUTS, *RING_TAPS])
    window = measure.crossings(data["time"], data["en"], vdd / 2, "both")
    if window.size != 2:
        raise measure.MeasureError(f"en crosses mid-supply {window.size} times, not twice")
    edges = measure.crossings(data["time"], data["ringclk"], vdd / 2, "rise")
    falling = measure.crossings(data["time"], data["ringclk"], vdd / 2, "fall")
    inside = edges[(edges > window[0]) & (edges < window[1])]
    if inside.size < 3 or edges.size <= RING_SETTLE:
        raise measure.MeasureError(f"only {inside.size} ring edges inside the window")
    settled = max(float(edges[RING_SETTLE]), window[0])
    try:
        ring_period = 2 * tuning.ring_half_period(data["time"], [data[tap] for tap in RING_TAPS], vdd / 2, settled)
    except tuning.TuningError as error:
        raise measure.MeasureError(f"section ring: {error}") from error
    expected = WINDOW / FREF / ring_period

    # the gate opens and closes on falling ringclk edges, so the simulated edges give the exact count; a free
    # ring can put a falling edge within the guard of an enable change, and then either count is right
    possible = measure.gated_counts(edges, falling, window[0], window[1], GUARD)
    value, overflow = count_at(data, stop - 1e-9, vdd)
    exact = min(possible, key=lambda count: abs(count - value))
    if len(possible) > 1:
        bench.note(folder, f"an enable change lies within {GUARD * 1e12:.0f} ps of a ring edge, so the gate may "
                           f"pass {' or '.join(map(str, possible))} edges")
    if overflow:
        raise measure.MeasureError(f"ovf is set after the window, the ring ran at {1e-9 / ring_period:.3f} GHz")
    bench.note(folder, f"ring: period {ring_period * 1e12:.1f} ps, window {(window[1] - window[0]) * 1e9:.3f} ns, "
                       f"64 T over the period {expected:.3f}, edges through the gate {exact}")
    bench.figure("count", value)
    bench.figure("expected", exact)
    bench.figure("count_error", value - exact)
    bench.figure("window_error", value - expected)
    bench.report_cpu(folder)


if __name__ == "__main__":
    bench.run("counter", main, ["miss_1600", "count_error"])
