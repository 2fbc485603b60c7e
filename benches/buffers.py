#!/usr/bin/env python3
"""obuf and obufi driven by starved-tap edges into their phase loads: skew, delay, input load and power."""

import functools
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from propel import bench, measure, spice  # noqa: E402

FREF = 500e6
START = 0.3e-9
CYCLES = 2
DISABLED_CYCLES = 1.5
# band 1 near vcal puts a cell near T/12 at 500 MHz
BAND = (1, 0)
VCTRL = 0.85
PHASE_LOAD = 50e-15
LANES = 4
BUFFERS = 12


def tap(name, period, vdd, rising):
    """A tap as the line makes it: two line cells in a row on linebias, the second loaded by a third, so the
    buffer sees a starved cell's own rising or falling edge. The tap rises or falls near START."""
    low, high = ("0", "{vdd}") if rising else ("{vdd}", "0")
    cells = [f"{name}_in", f"{name}_mid", name, f"{name}_next"]
    lines = [f"v{name} {name}_src 0 pulse({low} {high} {START - 0.3e-9:.4g} 40p 40p {period / 2 - 40e-12:.6g} {period:.6g})",
             f"r{name} {name}_src {name}_in 100"]
    for index in range(3):
        lines.append(f"x{name}{index} {cells[index]} {cells[index + 1]} vss band0 band1 vbn vbp vdd vss endcell")
    return lines


def phase_loads(even, odd, lanes, name):
    """50 fF and the FLD's flip-flop D pin on each phase, and the lanes' interpolators on both.

    Each lane takes the pair as its p0 and p1. The first lane selects them and the others select other taps."""
    lines = []
    for node in (even, odd):
        lines += [f"c{node} {node} vss {PHASE_LOAD:g}",
                  f"xfld{node} vss {node} vss vss vdd vdd fldq{node} fldqb{node} sky130_fd_sc_hd__dfxbp_1"]
    for lane in range(lanes):
        select = ("vss", "vss", "vss") if lane == 0 else ("vdd", "vss", "vss") if lane & 1 else ("vss", "vdd", "vss")
        phases = [even, odd] + ["vss"] * 10
        weights = ["vdd"] * 4 + ["vss"] * 4
        lines += [f"xlane{name}{lane} {' '.join(phases)} {' '.join(select)} {' '.join(select)} {' '.join(weights)} "
                  f"vdd lane{name}{lane} vdd vss interp", f"cout{name}{lane} lane{name}{lane} vss {PHASE_LOAD:g}"]
    return lines


def testbench(corner, period):
    stop = START + (CYCLES + DISABLED_CYCLES) * period
    disable = START + CYCLES * period + period / 4
    lines = [f".param vdd={corner.vdd}", "vss vss 0 0", "vdd vdd 0 {vdd}",
             f"vvctrl vctrl 0 {VCTRL}", "xlinebias vctrl vdd vbn vbp icp vdd vss linebias",
             "xicp icp icp vss vss sky130_fd_pr__nfet_01v8 L=4 W=32 ad=9.28 as=9.28 pd=64.58 ps=64.58",
             f"vband0 band0_src 0 {{{BAND[0]}*vdd}}", "rband0 band0_src band0 100",
             f"vband1 band1_src 0 {{{BAND[1]}*vdd}}", "rband1 band1_src band1 100",
             "ven en_src 0 {vdd}", "ren en_src en 100",
             f"venlate enlate_src 0 pwl(0 {{vdd}} {disable:.6g} {{vdd}} {disable + 100e-12:.6g} 0)",
             "renlate enlate_src enlate 100"]

    # timing pair with every lane, disabled for the last cycles
    lines += tap("teven", period, corner.vdd, True) + tap("todd", period, corner.vdd, False)
    lines += ["vsenseeven teven ineven 0", "vsenseodd todd inodd 0",
              "vsupplyeven supplyeven 0 {vdd}", "vsupplyodd supplyodd 0 {vdd}",
              "xeven ineven enlate peven supplyeven vss obuf", "xodd inodd enlate podd supplyodd vss obufi"]
    lines += phase_loads("peven", "podd", LANES, "timing")

    # power pair with the one lane of the power budget
    lines += tap("seven", period, corner.vdd, True) + tap("sodd", period, corner.vdd, False)
    lines += ["vpowereven powereven 0 {vdd}", "vpowerodd powerodd 0 {vdd}",
              "xpeven seven en qeven powereven vss obuf", "xpodd sodd en qodd powerodd vss obufi"]
    lines += phase_loads("qeven", "qodd", 1, "power")

    vectors = ["v(ineven)", "v(inodd)", "v(peven)", "v(podd)", "i(vsenseeven)", "i(vsenseodd)",
               "i(vsupplyeven)", "i(vsupplyodd)", "i(vpowereven)", "i(vpowerodd)", "v(xeven.a)", "v(xodd.a)"]
    # a 20 ps step moved the skew by 1 ps, 10 ps is within 0.3 ps of a 2 ps step
    lines += [".options method=trap klu", f".tran 10p {stop:.6g}", ".control", "run",
              f"wrdata buffers.txt {' '.join(vectors)}", ".endc"]
    return lines


def charge(time, current, start, end):
    window = (time >= start) & (time <= end)
    if np.count_nonzero(window) < 3:
        raise measure.MeasureError(f"too few samples between {start:.4g} and {end:.4g} s")
    return float(np.trapezoid(current[window], time[window]))


def edge_time(time, value, vdd, edge):
    """10 to 90 % time of the first edge of that direction."""
    low = measure.crossings(time, value, 0.1 * vdd, edge)
    high = measure.crossings(time, value, 0.9 * vdd, edge)
    if low.size == 0 or high.size == 0:
        raise measure.MeasureError(f"no {edge} edge to time")
    return float(abs(high[0] - low[0]))


def main():
    options = bench.arguments(__doc__, rate=False).parse_args()
    corner, _, _, folder = bench.setup("buffers", options)
    period = 1 / FREF
    note = functools.partial(bench.note, folder)

    deck = spice.deck(f"propel buffers at {corner.name}", corner, "\n".join(testbench(corner, period)),
                      blocks=["obuf", "obufi", "interp", "endcell", "linebias"])
    spice.run(deck, folder, "buffers")

    names = ["ineven", "inodd", "peven", "podd", "senseeven", "senseodd", "supplyeven", "supplyodd",
             "powereven", "powerodd", "aeven", "aodd"]
    data = spice.wrdata(folder / "buffers.txt", names)
    time, vdd = data["time"], corner.vdd
    level = vdd / 2
    note(f"tap edges (10-90 %): rising {edge_time(time, data['ineven'], vdd, 'rise') * 1e12:.1f} ps, "
         f"falling {edge_time(time, data['inodd'], vdd, 'fall') * 1e12:.1f} ps")

    # delays over the enabled cycles, the first one dropped
    enabled = START + CYCLES * period
    even_in = measure.crossings(time, data["ineven"], level, "rise")
    odd_in = measure.crossings(time, data["inodd"], level, "fall")
    even_in, odd_in = even_in[(even_in > START + period) & (even_in < enabled)], odd_in[(odd_in > START + period) & (odd_in < enabled)]
    _, even_delay = measure.delays(even_in, measure.crossings(time, data["peven"], level, "rise"))
    _, odd_delay = measure.delays(odd_in, measure.crossings(time, data["podd"], level, "rise"))
    if even_delay.size != CYCLES - 1 or odd_delay.size != CYCLES - 1:
        raise measure.MeasureError(f"{even_delay.size} obuf and {odd_delay.size} obufi delays, {CYCLES - 1} expected")
    note(f"delay: obuf {np.mean(even_delay) * 1e12:.2f} ps, obufi {np.mean(odd_delay) * 1e12:.2f} ps")
    note("delay by cycle, ps: obuf " + " ".join(f"{value * 1e12:.2f}" for value in even_delay)
         + ", obufi " + " ".join(f"{value * 1e12:.2f}" for value in odd_delay))

    # input load from the charge a full edge draws, rising and falling
    loads = []
    for name in ("even", "odd"):
        first = START + period
        rising = charge(time, data[f"sense{name}"], first - 0.1e-9, first + period / 2 - 0.1e-9)
        falling = charge(time, data[f"sense{name}"], first + period / 2 - 0.1e-9, first + period - 0.1e-9)
        loads.append((abs(rising) + abs(falling)) / 2 / vdd)
    note(f"input load: obuf {loads[0] * 1e15:.2f} fF, obufi {loads[1] * 1e15:.2f} fF")

    # power over whole cycles after the first
    span = (START + period, START + CYCLES * period)
    powers = [-charge(time, data[f"power{name}"], *span) / (span[1] - span[0]) * vdd for name in ("even", "odd")]
    four_lane = [-charge(time, data[f"supply{name}"], *span) / (span[1] - span[0]) * vdd for name in ("even", "odd")]
    note(f"power at {FREF / 1e6:g} MHz, one lane: obuf {powers[0] * 1e6:.1f} uW, obufi {powers[1] * 1e6:.1f} uW")
    note(f"twelve buffers with {LANES} lanes: {BUFFERS / 2 * sum(four_lane) * 1e3:.3f} mW")

    # disabled: outputs low and no edge past the input stage
    quiet = time > START + (CYCLES + 0.75) * period
    for name, node in (("obuf", "peven"), ("obufi", "podd")):
        if np.max(data[node][quiet]) > 0.1 * vdd:
            raise SystemExit(f"buffers: {name} output is not held low with en low")
        internal = data["aeven" if name == "obuf" else "aodd"][quiet]
        if np.min(internal) < 0.9 * vdd:
            raise SystemExit(f"buffers: {name} input stage still toggles with en low")
    note("en low: both outputs held low, input stages quiet")

    bench.figure("skew_ps", (np.mean(odd_delay) - np.mean(even_delay)) * 1e12)
    bench.figure("delay_ps", np.mean(even_delay) * 1e12)
    bench.figure("input_ff", max(loads) * 1e15)
    bench.figure("power_mw", BUFFERS / 2 * sum(powers) * 1e3)
    bench.report_cpu(folder)


if __name__ == "__main__":
    bench.run("buffers", main, ["skew_ps", "delay_ps"])
