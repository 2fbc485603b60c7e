#!/usr/bin/env python3
"""One interpolator lane stepped from p0 through p1 to p2: position times, INL and mean step."""

import functools
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from propel import bench, measure, spice  # noqa: E402

START = 0.5e-9
CYCLES_PER_STATE = 2
SETTLE_CYCLES = 2
CODE_EDGE = 100e-12
CODE_AT = 0.42
# idle phases that switch, for their input load; the other idle phases are held low, because a switch
# that is off passes nothing of its input to the lane
LOADS = (4, 5)
OUT_LOAD = 50e-15
PHASE_LOAD = 50e-15
# the phases the lane selects come from their buffers, each fed by a line cell on linebias
BUFFERED = (0, 1, 2)
BAND = (1, 0)
VCTRL = 0.85
# a cell of about T/12 at 500 MHz, so a tap driven this much early crosses near its phase time
CELL_LEAD = 2e-9 / 12


def states():
    """(even select, odd select, odd weight, position) for each held code, p0 to p1, then p1 to p2.

    Position 8 is held twice: the even select moves from p0 to p2 only while the even tap has no weight."""
    codes = [(0, 0, weight, weight) for weight in range(9)]
    codes.append((1, 0, 8, 8))
    codes += [(1, 0, weight, 16 - weight) for weight in range(7, -1, -1)]
    return codes


def levels(code):
    """Logic level of every code pin for one state."""
    even, odd, weight, _ = code
    pins = {}
    for bit in range(3):
        pins[f"sele{bit}"] = (even >> bit) & 1
        pins[f"selo{bit}"] = (odd >> bit) & 1
    for line in range(8):
        pins[f"w{line}"] = int(line < weight)
    return pins


def code_sources(codes, period, vdd):
    """A PWL source through 100 ohm for every code pin, changing in the quiet part of a cycle."""
    pins = list(levels(codes[0]))
    lines = []
    for pin in pins:
        value = levels(codes[0])[pin] * vdd
        points = [(0.0, value)]
        for index, code in enumerate(codes[1:], start=1):
            new = levels(code)[pin] * vdd
            if new != value:
                change = START + (SETTLE_CYCLES + index * CYCLES_PER_STATE + CODE_AT) * period
                points += [(change, value), (change + CODE_EDGE, new)]
                value = new
        text = " ".join(f"{time:.6g} {level:g}" for time, level in points)
        lines += [f"v{pin} {pin}_src 0 pwl({text})", f"r{pin} {pin}_src {pin} 100"]
    return lines


def testbench(corner, period, codes):
    stop = START + (SETTLE_CYCLES + len(codes) * CYCLES_PER_STATE) * period
    lines = [f".param vdd={corner.vdd}", "vss vss 0 0", "vlane vdd 0 {vdd}", "ven en_src 0 {vdd}", "ren en_src en 100"]

    # twelve phases a twelfth of a period apart
    # a buffered phase comes from a line cell loaded by a second one, and its buffer (obufi for odd phases)
    # into 50 fF, on their own supply so the lane's power stays apart
    lines += ["vcells vcells 0 {vdd}", f"vvctrl vctrl 0 {VCTRL}", "xlinebias vctrl vcells vbn vbp icp vcells vss linebias",
              "xicp icp icp vss vss sky130_fd_pr__nfet_01v8 L=4 W=32 ad=9.28 as=9.28 pd=64.58 ps=64.58",
              f"vband0 band0_src 0 {{{BAND[0]}*vdd}}", "rband0 band0_src band0 100",
              f"vband1 band1_src 0 {{{BAND[1]}*vdd}}", "rband1 band1_src band1 100"]
    for phase in range(12):
        delay = START + phase * period / 12
        if phase not in BUFFERED + LOADS:
            lines.append(f"vp{phase} p{phase} 0 0")
            continue
        if phase not in BUFFERED:
            lines += [f"vp{phase} p{phase}_src 0 pulse(0 {{vdd}} {delay:.6g} 40p 40p {period / 2 - 40e-12:.6g} {period:.6g})",
                      f"rp{phase} p{phase}_src p{phase} 100"]
            continue
        inverted = phase % 2 == 1
        low, high = ("0", "{vdd}") if inverted else ("{vdd}", "0")
        early = delay - CELL_LEAD
        nodes = [f"c{phase}in", f"tap{phase}", f"c{phase}next"]
        lines += [f"vp{phase} p{phase}_src 0 pulse({low} {high} {early:.6g} 40p 40p {period / 2 - 40e-12:.6g} {period:.6g})",
                  f"rp{phase} p{phase}_src {nodes[0]} 100"]
        for index in range(2):
            lines.append(f"xc{phase}{index} {nodes[index]} {nodes[index + 1]} vss band0 band1 vbn vbp vcells vss endcell")
        lines += [f"xb{phase} tap{phase} vcells p{phase} vcells vss {'obufi' if inverted else 'obuf'}",
                  f"cp{phase} p{phase} vss {PHASE_LOAD:g}"]

    lines += code_sources(codes, period, corner.vdd)
    phases = " ".join(f"p{phase}" for phase in range(12))
    weights = " ".join(f"w{line}" for line in range(8))
    lines += [f"xlane {phases} sele0 sele1 sele2 selo0 selo1 selo2 {weights} en out vdd vss interp",
              f"cout out vss {OUT_LOAD:g}"]
    # a 20 ps step moved the INL by 0.3 ps and saved a fifth of the time, 10 ps is within 0.03 ps of a 5 ps step
    lines += [".options method=trap klu", f".tran 10p {stop:.6g}", ".control", "run",
              f"wrdata interp.txt v(p0) v(out) i(vlane) {' '.join(f'v(p{phase}_src) v(p{phase})' for phase in LOADS)} "
              + " ".join(f"v(p{phase})" for phase in BUFFERED), ".endc"]
    return lines


def positions(time, p0, out, level, period, codes):
    """Delay from p0 to the output's rising crossing in the last cycle of every state.

    Every cycle must hold exactly one rising output edge, or a step has glitched."""
    starts = measure.crossings(time, p0, level, "rise")
    edges = measure.crossings(time, out, level, "rise")
    needed = SETTLE_CYCLES + len(codes) * CYCLES_PER_STATE
    if starts.size < needed:
        raise measure.MeasureError(f"p0 has {starts.size} rising edges, {needed} are needed")
    for cycle in range(1, needed):
        inside = np.count_nonzero((edges >= starts[cycle]) & (edges < starts[cycle] + period))
        if inside != 1:
            raise measure.MeasureError(f"cycle {cycle} holds {inside} rising output edges")
    last = [starts[SETTLE_CYCLES + (index + 1) * CYCLES_PER_STATE - 1] for index in range(len(codes))]
    return measure.following(np.array(last), edges) - np.array(last)


def main():
    options = bench.arguments(__doc__).parse_args()
    corner, fref, _, folder = bench.setup("interp", options)
    period = 1 / fref
    note = functools.partial(bench.note, folder)
    codes = states()

    deck = spice.deck(f"propel interp at {corner.name}", corner, "\n".join(testbench(corner, period, codes)),
                      blocks=["interp", "obuf", "obufi", "endcell", "linebias"])
    spice.run(deck, folder, "interp")

    names = ["p0", "out", "ilane"] + [f"{kind}{phase}" for phase in LOADS for kind in ("source", "phase")]
    names += [f"buffered{phase}" for phase in BUFFERED]
    data = spice.wrdata(folder / "interp.txt", names)
    time = data["time"]
    delay = positions(time, data["p0"], data["out"], corner.vdd / 2, period, codes)
    position = np.array([code[3] for code in codes])
    for code, value in zip(codes, delay):
        note(f"position {code[3]} (even {code[0]}, odd {code[1]}, weight {code[2]}): {value * 1e12:.2f} ps")
    inl, step = measure.inl(position, delay)
    starts = measure.crossings(time, data["buffered0"], corner.vdd / 2, "rise")
    after = [0.0]
    for phase in BUFFERED[1:]:
        _, spacing = measure.delays(starts, measure.crossings(time, data[f"buffered{phase}"], corner.vdd / 2, "rise"))
        after.append(float(np.mean(spacing[1:])))
        note(f"p{phase} after p0: {after[-1] * 1e12:.1f} ps (ideal {phase * period / 12 * 1e12:.1f} ps)")

    # the same positions against the buffered phases' own times, which leaves out the bench's phase placement
    ideal = np.interp(position, [0, 8, 16], after)
    own = delay - ideal
    note(f"positions against the phases' own times: {1e12 * (np.max(own) - np.min(own)) / 2:.2f} ps either way")

    # lane power over whole cycles of the last state
    end = START + (SETTLE_CYCLES + len(codes) * CYCLES_PER_STATE) * period
    window = (time >= end - CYCLES_PER_STATE * period) & (time <= end)
    power = -np.trapezoid(data["ilane"][window], time[window]) / (time[window][-1] - time[window][0]) * corner.vdd
    note(f"lane power: {power * 1e3:.3f} mW at {fref / 1e6:g} MHz")

    # input load of idle phases, from the charge through the source resistors
    for phase in [phase for phase in LOADS if phase not in BUFFERED]:
        current = (data[f"source{phase}"] - data[f"phase{phase}"]) / 100
        drawn = np.trapezoid(np.abs(current[window]), time[window]) / (2 * CYCLES_PER_STATE) / corner.vdd
        note(f"input load of p{phase} (idle): {drawn * 1e15:.2f} fF")

    bench.figure("inl_ps", inl * 1e12)
    bench.figure("step_ps", step * 1e12)
    bench.report_cpu(folder)


if __name__ == "__main__":
    bench.run("lane", main, ["inl_ps"])
