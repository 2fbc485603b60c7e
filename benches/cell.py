#!/usr/bin/env python3
"""Block bench of the line at one corner: bias pole, edge skew, rings against the line, gain, supply."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import bands  # noqa: E402
from propel import bench, kit, measure, spice, tuning  # noqa: E402

FREF = 500e6
SLOW_FREF = 400e6
POINTS = (0.5, None, 1.2)
LINE_CYCLES = 3
SKIP_CYCLES = 1.5
RING_WINDOW = 4.5e-9
RING_SETTLE = 1.0e-9
STEP = 20e-12
SUPPLY_STEP = 0.02
HOLD_OPEN = 1.5e-9
SUPPLY_AT_CYCLES = 4
SUPPLY_CYCLES = 9
SECTION_TAPS = ["lin", "t3", "t6", "t9", "t12"]
CELL_TAPS = ["lin"] + [f"t{k}" for k in range(1, 13)]
FAR = 1.0
TRIM_CODES = (0, 7, 8, 9, 15)


def pulse(name, low, high, delay, width, period):
    return f"v{name} {name}_src 0 pulse({low} {high} {delay:.5g} 50p 50p {width:.5g} {period:.5g})"


def testbench(corner, band, vcal):
    """The line as the bands bench loads it, with ring pins and the reference as pulses that the control
    block moves, and vctrl either from a source (with an AC part) or held on the loop filter."""
    period = 1 / FREF
    lines = bands.testbench(corner, band=band, vctrl=None, reference=False, rings=False)

    # reference, parked until a run moves it
    lines.append(pulse("ref", 0, "{vdd}", FAR, period / 2 - 40e-12, period).replace("50p 50p", "40p 40p"))
    lines.append("rref ref_src lout 100")
    for section in range(4):
        lines.append(pulse(f"ring{section}", 0, "{vdd}", FAR, RING_WINDOW - 50e-12, FAR))
        lines.append(f"rring{section} ring{section}_src ring{section} 100")

    # vctrl from a source through a switch onto the loop filter, so it can be held
    lines.append(f"vvctrl vctrl_src 0 dc {vcal} ac 0")
    lines.append(pulse("hold", "{vdd}", "{vdd}", FAR, FAR, 2 * FAR))
    lines.append("rhold hold_src hold 100")
    lines.append("xhold vctrl_src hold vctrl 0 sky130_fd_pr__nfet_01v8 L=0.15 W=20 ad=5.8 as=5.8 pd=40.58 ps=40.58")
    lines.append("xholdp vctrl_src holdb vctrl vdd_line sky130_fd_pr__pfet_01v8 L=0.15 W=20 ad=5.8 as=5.8 pd=40.58 ps=40.58")
    lines.append("xholdi holdb hold 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42")
    lines.append("xholdip holdb hold vdd_line vdd_line sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26")
    lines.append("xlf vctrl 0 lf")
    return lines


def control(corner, vcal, slow_vctrl=None):
    period = 1 / FREF
    lines = [".options method=trap", ".control", 
             "op", "print v(vbn) v(vbp) v(vctrl) i(vline)",
             "alter vvctrl ac = 1", "ac dec 20 1e5 1e10",
             "let gainn = vdb(vbn)[0] - 3", "let gainp = vdb(vbp)[0] - 3",
             "meas ac pole_vbn when vdb(vbn) = gainn fall = 1",
             "meas ac pole_vbp when vdb(vbp) = gainp fall = 1",
             "alter vvctrl ac = 0", "destroy all"]

    # running line at three control points
    stop = (LINE_CYCLES + SKIP_CYCLES) * period
    for index, point in enumerate(POINTS):
        point = vcal if point is None else point
        lines += [f"alter vvctrl dc = {point:.4f}",
                  f"alter @vref[pulse] = [ 0 {corner.vdd} {period / 4:.5g} 40p 40p {period / 2 - 40e-12:.5g} {period:.5g} ]",
                  f"tran {STEP:.3g} {stop:.5g}",
                  f"wrdata line{index}.txt " + " ".join(f"v({tap})" for tap in CELL_TAPS) + " i(vline)",
                  "destroy all"]

    # each section rings alone in turn, the one after it held
    lines.append(f"alter @vref[pulse] = [ 0 {corner.vdd} {FAR} 40p 40p {period / 2:.5g} {period:.5g} ]")
    for index, point in enumerate(POINTS):
        point = vcal if point is None else point
        lines.append(f"alter vvctrl dc = {point:.4f}")
        for section in range(4):
            start = 0.2e-9 + section * RING_WINDOW
            lines.append(f"alter @vring{section}[pulse] = [ 0 {corner.vdd} {start:.5g} 50p 50p "
                         f"{RING_WINDOW - 0.1e-9:.5g} {FAR} ]")
        lines += [f"tran {STEP:.3g} {0.2e-9 + 4 * RING_WINDOW:.5g}",
                  f"wrdata ring{index}.txt v(rout0) v(rout1) v(rout2) v(rout3)", "destroy all"]
    for section in range(4):
        lines.append(f"alter @vring{section}[pulse] = [ 0 {corner.vdd} {FAR} 50p 50p {RING_WINDOW:.5g} {FAR} ]")

    # every section at one trim code, running line at vcal
    lines += [f"alter vvctrl dc = {vcal:.4f}",
              f"alter @vref[pulse] = [ 0 {corner.vdd} {period / 4:.5g} 40p 40p {period / 2 - 40e-12:.5g} {period:.5g} ]"]
    for code in TRIM_CODES:
        for section in range(4):
            for bit in range(4):
                lines.append(f"alter vs{section}trim{bit} dc = {corner.vdd if code >> bit & 1 else 0}")
        lines += [f"tran {STEP:.3g} {stop:.5g}", f"wrdata trim{code}.txt v(lin) v(t4) v(t8) v(t12)", "destroy all"]
    for section in range(4):
        for bit in range(4):
            lines.append(f"alter vs{section}trim{bit} dc = {corner.vdd if bit == 3 else 0}")
    lines.append(f"alter @vref[pulse] = [ 0 {corner.vdd} {FAR} 40p 40p {period / 2:.5g} {period:.5g} ]")

    # supply step at the slow rate, vctrl held on the loop filter
    if slow_vctrl is not None:
        slow = 1 / SLOW_FREF
        step_at = SUPPLY_AT_CYCLES * slow
        lines += [f"alter vvctrl dc = {slow_vctrl:.4f}",
                  f"alter @vref[pulse] = [ 0 {corner.vdd} {slow / 4:.5g} 40p 40p {slow / 2 - 40e-12:.5g} {slow:.5g} ]",
                  f"alter @vhold[pulse] = [ {corner.vdd} 0 {HOLD_OPEN:.5g} 50p 50p {FAR} {2 * FAR} ]",
                  f"alter @vline[pulse] = [ {corner.vdd} {corner.vdd * (1 + SUPPLY_STEP):.5g} {step_at:.5g} 100p 100p "
                  f"{FAR} {2 * FAR} ]",
                  f"tran {STEP:.3g} {SUPPLY_CYCLES * slow + slow / 4:.5g}",
                  "wrdata supply.txt v(lin) v(t12) v(vctrl)"]
    lines.append(".endc")
    return lines


def cell_delays(data, level, start):
    """Each cell's delay for a rising and a falling output, averaged over the edges after start."""
    time = data["time"]
    rise, fall = [], []
    for before, after in zip(CELL_TAPS[:-1], CELL_TAPS[1:]):
        found = {}
        for edge, output in (("fall", "rise"), ("rise", "fall")):
            origin = measure.crossings(time, data[before], level, edge)
            origin = origin[origin > start]
            _, delay = measure.delays(origin, measure.crossings(time, data[after], level, output))
            if delay.size < 2:
                raise measure.MeasureError(f"{after}: only {delay.size} {output} edges after {before}")
            found[output] = float(np.mean(delay))
        rise.append(found["rise"])
        fall.append(found["fall"])
    return np.array(rise), np.array(fall)


def section_delays(rise, fall):
    """Delay of each section for one edge, both edge senses averaged, from the cells' own delays."""
    both = (rise + fall) / 2
    return both.reshape(4, 3).sum(axis=1)


def ring_halves(data, level):
    """Half period of each section's ring inside its own window."""
    halves = []
    for section in range(4):
        start = 0.2e-9 + section * RING_WINDOW + RING_SETTLE
        edges = measure.crossings(data["time"], data[f"rout{section}"], level, "rise")
        edges = edges[(edges > start) & (edges < start - RING_SETTLE + RING_WINDOW - 0.1e-9)]
        if edges.size < 2:
            raise measure.MeasureError(f"section {section} gave {edges.size} ring edges in its window")
        halves.append((edges[-1] - edges[0]) / (edges.size - 1) / 2)
    return np.array(halves)


def supply_delay(data, level, low, high):
    lin = measure.crossings(data["time"], data["lin"], level, "rise")
    t12 = measure.crossings(data["time"], data["t12"], level, "rise")
    result = []
    for start, end in (low, high):
        origin = lin[(lin > start) & (lin < end)]
        _, delay = measure.delays(origin, t12)
        if delay.size < 2:
            raise measure.MeasureError(f"only {delay.size} line delays between {start:.3g} and {end:.3g} s")
        result.append(float(np.mean(delay)))
    return result


def slow_point(corner, folder, band, vcal, note, netlists=None):
    """vctrl where band reaches the slow rate's period, from a short sweep of that band."""
    table = bands.curves(corner, folder / "slow", bands=[band], points=np.array([0.5, vcal, 1.2]), log=note,
                         name="slow", netlists=netlists)
    vctrl, delay = table[band]
    target = 1 / SLOW_FREF
    if not delay.min() <= target <= delay.max():
        raise measure.MeasureError(f"band {band} spans {delay.min() * 1e9:.3f} to {delay.max() * 1e9:.3f} ns, "
                                   f"not {target * 1e9:.3f} ns")
    return float(np.interp(target, delay[::-1], vctrl[::-1])), table.cpu


def main():
    parser = bench.arguments("Line bias pole, edge skew, rings against the line, gain and supply at one corner.",
                             rate=False)
    parser.add_argument("--band", type=int, default=1, help="band of the running line (default 1)")
    parser.add_argument("--slow-band", type=int, default=0, help="band for the slow-rate supply step (default 0)")
    parser.add_argument("--no-supply", action="store_true", help="skip the supply step")
    parser.add_argument("--netlists", help="folder with private section, endcell, linebias and line netlists")
    options = parser.parse_args()
    corner, _, seed, folder = bench.setup("cell", options)
    note = lambda text: bench.note(folder, text)  # noqa: E731
    vcal = bands.vcal(corner)
    level = corner.vdd / 2
    cpu = 0.0
    power = None

    try:
        slow_vctrl = None
        if not options.no_supply:
            slow_vctrl, spent = slow_point(corner, folder, options.slow_band, vcal, note, options.netlists)
            cpu += spent
            note(f"slow rate: band {options.slow_band} reaches {SLOW_FREF / 1e6:g} MHz at vctrl {slow_vctrl:.3f} V")
        body = [f".include {kit.ROOT / 'spice' / 'line.sp'}"] + testbench(corner, options.band, vcal) \
            + control(corner, vcal, slow_vctrl)
        deck = spice.deck(f"propel line block at {corner.name}", corner, "\n".join(body),
                          blocks=bands.blocks() + ["lf"], seed=seed)
        _, values, spent = spice.run(bands.private_netlists(deck, options.netlists), folder, "cell", minutes=30)
        cpu += spent

        # bias pole
        poles = [values.get("pole_vbn"), values.get("pole_vbp")]
        if any(pole is None for pole in poles):
            raise measure.MeasureError("vbn or vbp did not fall 3 dB below its low-frequency gain by 10 GHz")
        note(f"bias pole: vbn {poles[0] / 1e6:.1f} MHz, vbp {poles[1] / 1e6:.1f} MHz (band {options.band}, vcal {vcal} V)")

        # running line
        period = 1 / FREF
        points = [vcal if point is None else point for point in POINTS]
        sections, delays, skews = [], [], []
        for index, point in enumerate(points):
            data = spice.wrdata(folder / f"line{index}.txt", CELL_TAPS + ["iline"])
            rise, fall = cell_delays(data, level, SKIP_CYCLES * period)
            sections.append(section_delays(rise, fall))
            delays.append(sections[-1].sum())
            skews.append(tuning.edge_skew(rise, fall))
            first = [tuning.edge_skew(rise[index::3], fall[index::3]) for index in range(3)]
            note(f"vctrl {point:.3f} V: D {delays[-1] * 1e12:.1f} ps, sections "
                 + " ".join(f"{value * 1e12:.1f}" for value in sections[-1])
                 + f" ps, worst |tr - tf| {skews[-1] * 1e12:.2f} ps (first cells {first[0] * 1e12:.2f} ps, "
                 f"second {first[1] * 1e12:.2f} ps, third {first[2] * 1e12:.2f} ps)")
            note(f"vctrl {point:.3f} V: cell rise - fall (ps) "
                 + " ".join(f"{(r - f) * 1e12:+.1f}" for r, f in zip(rise, fall)))
            if point == vcal:
                window = data["time"] > SKIP_CYCLES * period
                power = -np.mean(data["iline"][window]) * corner.vdd
                note(f"line and linebias power at {FREF / 1e6:g} MHz: {power * 1e3:.3f} mW")
        delays = np.array(delays)

        # rings one at a time
        halves = []
        for index, point in enumerate(points):
            halves.append(ring_halves(spice.wrdata(folder / f"ring{index}.txt", [f"rout{s}" for s in range(4)]), level))
            ratio = halves[-1] / sections[index]
            note(f"vctrl {point:.3f} V: ring half period over section delay " + " ".join(f"{value:.4f}" for value in ratio))
        match, spread = tuning.ring_match(halves, sections)
        ring_line = 4 * np.array([h.mean() for h in halves])
        note(f"tuning over the window: line {delays.max() / delays.min() - 1:.1%}, rings {ring_line.max() / ring_line.min() - 1:.1%}")

        trims = []
        for code in TRIM_CODES:
            data = spice.wrdata(folder / f"trim{code}.txt", ["lin", "t4", "t8", "t12"])
            trims.append(bands.line_delay(data, level, SKIP_CYCLES * period)[0])
        trim_step, trim_largest, trim_low, trim_high, trim_monotonic = tuning.trim_steps(TRIM_CODES, trims)
        note("trim codes " + " ".join(f"{code}: {delay * 1e12:.1f} ps" for code, delay in zip(TRIM_CODES, trims))
             + f" (band {options.band}, vcal)")
        note(f"trim step {trim_step:.2%} of D (largest {trim_largest:.2%}), code 0 {trim_low:+.2%}, "
             f"code 15 {trim_high:+.2%}, {'monotonic' if trim_monotonic else 'not monotonic'}")

        gain_ratio = tuning.end_gain_ratio(points, delays, vcal)
        note("gain dD/dvctrl (ns/V): " + " ".join(f"{value * 1e9:.3f}" for value in tuning.gains(points, delays)))

        sensitivity = None
        if slow_vctrl is not None:
            slow = 1 / SLOW_FREF
            data = spice.wrdata(folder / "supply.txt", ["lin", "t12", "vctrl"])
            step_at = SUPPLY_AT_CYCLES * slow
            before, after = supply_delay(data, level, (HOLD_OPEN + slow, step_at),
                                         (step_at + 1.5 * slow, SUPPLY_CYCLES * slow))
            held = np.interp([step_at - 0.1e-9, data["time"][-1]], data["time"], data["vctrl"])
            note(f"supply step {SUPPLY_STEP:.0%}: D {before * 1e12:.1f} to {after * 1e12:.1f} ps, "
                 f"held vctrl {held[0]:.4f} to {held[1]:.4f} V")
            sensitivity = tuning.supply_sensitivity(before, after, corner.vdd, corner.vdd * (1 + SUPPLY_STEP))
    except (spice.SimulationError, measure.MeasureError, tuning.TuningError, kit.KitError) as error:
        raise SystemExit(f"cell: {error}")

    bench.figure("pole_mhz", min(poles) / 1e6)
    bench.figure("edge_skew_ps", max(skews) * 1e12)
    bench.figure("ring_match_pct", 100 * match)
    bench.figure("ring_spread_pct", 100 * spread)
    bench.figure("gain_end_ratio", gain_ratio)
    bench.figure("power_mw", power * 1e3)
    bench.figure("trim_step_pct", 100 * trim_step)
    bench.figure("trim_step_largest_pct", 100 * trim_largest)
    bench.figure("trim_low_pct", 100 * trim_low)
    bench.figure("trim_high_pct", 100 * trim_high)
    bench.figure("trim_monotonic", int(trim_monotonic))
    if sensitivity is not None:
        bench.figure("supply_sensitivity", abs(sensitivity))
    bench.figure("cpu_s", cpu)


if __name__ == "__main__":
    main()
