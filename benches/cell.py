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
LINE_CYCLES = 2.25
SKIP_CYCLES = 1.0
STEP = 20e-12
COARSE_STEP = 40e-12
SUPPLY_STEP = 0.02
HOLD_OPEN = 1.5e-9
SUPPLY_AT_CYCLES = 3.0
SUPPLY_CYCLES = 6.25

# each ring runs on its own from the operating point, so every section starts from the same rail state
# the ring error grows steadily as the current falls, so the two ends of the window bound it
RING_POINTS = (0, 2)
RING_START = 0.1e-9

# a ring's start moves the rails, which follow it for a few ns, so the window opens only after
# RING_SETTLE_PERIODS periods of rout and then holds RING_MEASURED_PERIODS; a ring period is at most half
# the line delay, which bounds the run
RING_SETTLE_PERIODS = 5
RING_MEASURED_PERIODS = 2
RING_LENGTH = 0.5 * (RING_SETTLE_PERIODS + RING_MEASURED_PERIODS + 0.75)
RING_MARGIN = 0.2e-9

# the fastest band's rings at the top of the window run in the window of the running band's ring at 1.2 V,
# which is slower, so it holds more of their periods
TOP_BAND = 3
TOP_POINT = 2

# code 8 is the running line at vcal, cut to the length of a trim run, which ends when the second lin edge
# after half a period has reached t12
TRIM_CODES = (7, 8, 9)
TRIM_MARGIN = 0.2e-9

# the slow sweep only places the supply step near D = T, so the first edge through the line will do
SLOW_PERIODS = 2.0
CELL_TAPS = ["lin"] + [f"t{k}" for k in range(1, 13)]
FAR = 1.0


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
        lines.append(pulse(f"ring{section}", 0, "{vdd}", FAR, FAR, FAR))
        lines.append(f"rring{section} ring{section}_src ring{section} 100")

    # vctrl from a source through a switch onto the loop filter, so it can be held
    lines.append(f"vvctrl vctrl_src 0 dc {vcal} ac 0")
    lines.append(pulse("hold", "{vdd}", "{vdd}", FAR, FAR, 2 * FAR))
    lines.append("rhold hold_src hold 100")
    lines.append("xhold vctrl_src hold vctrl 0 sky130_fd_pr__nfet_01v8 L=0.15 W=20 ad=5.8 as=5.8 pd=40.58 ps=40.58")
    lines.append("xholdp vctrl_src holdb vctrl vdd_line sky130_fd_pr__pfet_01v8 L=0.15 W=20 ad=5.8 as=5.8 pd=40.58 ps=40.58")
    lines.append("xholdi holdb hold 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42")
    lines.append("xholdip holdb hold vdd_line vdd_line sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26")
    # the filter's band decode and switch wells run from the loop supply, as in the IP, not from the stepped line supply
    lines.append("vloop vdd_loop 0 {vdd}")
    lines.append("xlf vctrl band0 band1 vdd_loop 0 lf")
    return lines


def ring_taps(section):
    return [f"rout{section}"] + [f"t{3 * section + k}" for k in (1, 2, 3)]


def ring_run(corner, section, period, stop, name):
    """ngspice lines that ring one section from the operating point until stop and write its taps to name.txt.

    The quiet reference is parked at the level that leaves the held input already low, because the weak hold
    pull-down would otherwise flip the rest of the line during the first nanoseconds of the ring."""
    parked = corner.vdd if section % 2 else 0
    return [f"alter @vref[pulse] = [ {parked} {parked} {FAR} 40p 40p {period / 2:.5g} {period:.5g} ]",
            f"alter @vring{section}[pulse] = [ 0 {corner.vdd} {RING_START:.5g} 50p 50p {FAR} {FAR} ]",
            f"tran {STEP:.3g} {stop}",
            f"wrdata {name}.txt " + " ".join(f"v({tap})" for tap in ring_taps(section)),
            "destroy all",
            f"alter @vring{section}[pulse] = [ 0 {corner.vdd} {FAR} 50p 50p {FAR} {FAR} ]"]


def reference(corner, period, delay=None):
    delay = period / 4 if delay is None else delay
    return f"alter @vref[pulse] = [ 0 {corner.vdd} {delay:.5g} 40p 40p {period / 2 - 40e-12:.5g} {period:.5g} ]"


def slow_sweep(corner, band, points):
    """Band at the slow rate at vcal and at the end of the window that the slow period lies towards, then
    vctrl where its delay is the slow period, found by ngspice itself so that the supply step can follow in
    the same run. Each delay follows the first falling edge of lin through t4 and t8 to t12."""
    slow = 1 / SLOW_FREF
    level = corner.vdd / 2
    low, centre, high = points

    def delay(name):
        found = [f"tran {COARSE_STEP:.3g} {SLOW_PERIODS * slow:.5g}"] + follow(level, 0)
        return found + [f"set {name} = \"$&lined\"", "destroy all"]

    # the delay falls as vctrl rises
    lines = [f"alter vband0 dc = {corner.vdd if band & 1 else 0}",
             f"alter vband1 dc = {corner.vdd if band & 2 else 0}", reference(corner, slow),
             f"alter vvctrl dc = {centre:.4f}"] + delay("slowmid")
    lines += ["let slowmid = $slowmid", f"let slowt = {slow:.6g}",
              "if slowmid > slowt", f"  let slowend = {high:.4f}", "else", f"  let slowend = {low:.4f}", "end",
              "alter vvctrl dc = $&slowend"] + delay("slowfar")
    lines += ["let slowfar = $slowfar", "let slowv = 0",
              "if (slowmid > slowt) & (slowt >= slowfar)",
              f"  let slowv = {centre:.4f} + (slowend - {centre:.4f}) * (slowmid - slowt) / (slowmid - slowfar)",
              "end",
              "if (slowmid <= slowt) & (slowfar >= slowt)",
              f"  let slowv = {centre:.4f} + (slowend - {centre:.4f}) * (slowt - slowmid) / (slowfar - slowmid)",
              "end",
              "print slowmid slowfar slowend slowv"]
    return lines


def follow(level, start):
    """ngspice lines that leave in lined the delay of the first falling lin edge after start, followed
    through t4 and t8 to t12."""
    lines = [f"meas tran edge0 when v(lin) = {level} fall = 1 td = {start:.5g}"]
    for before, tap in ((0, 4), (4, 8), (8, 12)):
        lines.append(f"meas tran edge{tap} when v(t{tap}) = {level} fall = 1 td = $&edge{before}")
    return lines + ["let lined = edge12 - edge0"]


def control(corner, vcal, band, slow_band=None):
    period = 1 / FREF
    points = [vcal if point is None else point for point in POINTS]
    # the whole line's operating point always ends in gmin stepping, so every run goes there at once
    lines = [".options method=trap klu noopiter", ".control",
             "alter vvctrl ac = 1", "ac dec 20 1e5 1e10",
             # rails read against vctrl itself, because the hold switch and the filter on vctrl divide the source
             "let railn = vdb(vbn) - vdb(vctrl)", "let railp = vdb(vbp) - vdb(vctrl)",
             "let gainn = railn[0] - 3", "let gainp = railp[0] - 3",
             "meas ac pole_vbn when railn = gainn fall = 1",
             "meas ac pole_vbp when railp = gainp fall = 1",
             "alter vvctrl ac = 0", "destroy all"]

    # running line at three control points
    stop = (LINE_CYCLES + SKIP_CYCLES) * period
    for index, point in enumerate(points):
        lines += [f"alter vvctrl dc = {point:.4f}", reference(corner, period),
                  f"tran {STEP:.3g} {stop:.5g}",
                  f"wrdata line{index}.txt " + " ".join(f"v({tap})" for tap in CELL_TAPS) + " i(vline)"]
        lines += follow(corner.vdd / 2, SKIP_CYCLES * period)
        if index in RING_POINTS:
            lines += [f"let ringstop{index} = {RING_START + RING_MARGIN:.5g} + {RING_LENGTH} * lined",
                      f"print ringstop{index}", f"set ringstop{index} = \"$&ringstop{index}\""]
        else:
            lines += [f"let trimstop = {1.3 * period + TRIM_MARGIN:.5g} + lined", "print trimstop",
                      "set trimstop = \"$&trimstop\""]
        lines.append("destroy all")

    # each section rings alone, the one after it held
    for index in RING_POINTS:
        lines.append(f"alter vvctrl dc = {points[index]:.4f}")
        for section in range(4):
            lines += ring_run(corner, section, period, f"$ringstop{index}", f"ring{index}_{section}")

    # the fastest band's rings at the top of the window, trims at mid code
    lines += [f"alter vband0 dc = {corner.vdd if TOP_BAND & 1 else 0}",
              f"alter vband1 dc = {corner.vdd if TOP_BAND & 2 else 0}",
              f"alter vvctrl dc = {points[TOP_POINT]:.4f}"]
    for section in range(4):
        lines += ring_run(corner, section, period, f"$ringstop{TOP_POINT}", f"top_{section}")
    lines += [f"alter vband0 dc = {corner.vdd if band & 1 else 0}",
              f"alter vband1 dc = {corner.vdd if band & 2 else 0}"]

    # every section at one trim code, running line at vcal
    lines += [f"alter vvctrl dc = {vcal:.4f}", reference(corner, period)]
    for code in TRIM_CODES:
        if code == tuning.TRIM_MID:
            continue
        for section in range(4):
            for bit in range(4):
                lines.append(f"alter vs{section}trim{bit} dc = {corner.vdd if code >> bit & 1 else 0}")
        lines += [f"tran {STEP:.3g} $trimstop",
                  f"wrdata trim{code}.txt v(lin) v(t4) v(t8) v(t12)", "destroy all"]
    for section in range(4):
        for bit in range(4):
            lines.append(f"alter vs{section}trim{bit} dc = {corner.vdd if bit == 3 else 0}")
    lines.append(reference(corner, period, FAR))

    # supply step at the slow rate, vctrl held on the loop filter
    if slow_band is not None:
        slow = 1 / SLOW_FREF
        step_at = SUPPLY_AT_CYCLES * slow
        lines += slow_sweep(corner, slow_band, points)
        lines += ["if slowv > 0",
                  "  alter vvctrl dc = $&slowv",
                  "  " + reference(corner, slow),
                  f"  alter @vhold[pulse] = [ {corner.vdd} 0 {HOLD_OPEN:.5g} 50p 50p {FAR} {2 * FAR} ]",
                  f"  alter @vline[pulse] = [ {corner.vdd} {corner.vdd * (1 + SUPPLY_STEP):.5g} {step_at:.5g} "
                  f"100p 100p {FAR} {2 * FAR} ]",
                  f"  tran {COARSE_STEP:.3g} {SUPPLY_CYCLES * slow + slow / 4:.5g}",
                  "  wrdata supply.txt v(lin) v(t4) v(t8) v(t12) v(vctrl)",
                  "end"]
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


def settled_start(time, rout, level):
    """Time of the rising rout edge RING_SETTLE_PERIODS periods after the ring's first one."""
    edges = measure.crossings(time, rout, level, "rise")
    edges = edges[edges > RING_START]
    if edges.size <= RING_SETTLE_PERIODS + 1:
        raise tuning.TuningError(f"only {edges.size} rising rout edges, so the ring stopped or the run ends "
                                 f"within {RING_SETTLE_PERIODS} periods of its start")
    return float(edges[RING_SETTLE_PERIODS]) - 1e-12


def ring_halves(folder, name, level, stop):
    """Half period of each section's ring, from its own run."""
    halves = []
    for section in range(4):
        taps = ring_taps(section)
        data = spice.wrdata(folder / f"{name}_{section}.txt", taps, stop=stop)
        try:
            start = settled_start(data["time"], data[taps[0]], level)
            halves.append(tuning.ring_half_period(data["time"], [data[tap] for tap in taps], level, start))
        except tuning.TuningError as error:
            raise measure.MeasureError(f"section {section} in the {name} rings: {error}") from error
    return np.array(halves)


def supply_delay(data, level, *windows):
    """Line delay in each (start, end) window: every lin edge after start is followed through t4 and t8 to
    t12, and kept if t12 crosses before end. The two senses are averaged apart, so a window holding more
    edges of one sense is not biased by the cells' rise-fall difference."""
    result = []
    for start, end in windows:
        senses = []
        for edge in ("rise", "fall"):
            origin = measure.crossings(data["time"], data["lin"], level, edge)
            origin = origin[origin > start]
            following = origin
            for tap in ("t4", "t8", "t12"):
                following = measure.following(following, measure.crossings(data["time"], data[tap], level, edge))
            delay = (following - origin)[np.isfinite(following) & (following < end)]
            if delay.size == 0:
                raise measure.MeasureError(f"no {edge} edge of lin between {start:.3g} and {end:.3g} s reached t12")
            senses.append(float(np.mean(delay)))
        result.append(float(np.mean(senses)))
    return result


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
    power = None
    try:
        measured = run(options, corner, vcal, level, note, folder, seed)
    except (spice.SimulationError, measure.MeasureError, tuning.TuningError, kit.KitError) as error:
        bench.report_cpu(folder)
        raise SystemExit(f"cell: {error}")
    for name, value in measured.items():
        bench.figure(name, value)
    bench.report_cpu(folder)


def run(options, corner, vcal, level, note, folder, seed):
    """Every figure of the bench from one ngspice run, as {name: value}."""
    slow_band = None if options.no_supply else options.slow_band
    body = [f".include {kit.ROOT / 'spice' / 'line.sp'}"] + testbench(corner, options.band, vcal) \
        + control(corner, vcal, options.band, slow_band)
    deck = spice.deck(f"propel line block at {corner.name}", corner, "\n".join(body),
                      blocks=bands.blocks() + ["lf"], seed=seed)
    _, values, _ = spice.run(bands.private_netlists(deck, options.netlists), folder, "cell", minutes=30)
    figures = {}

    # bias pole
    poles = [values.get("pole_vbn"), values.get("pole_vbp")]
    if any(pole is None for pole in poles):
        raise measure.MeasureError("vbn or vbp did not fall 3 dB below its low-frequency gain by 10 GHz")
    note(f"bias pole: vbn {poles[0] / 1e6:.1f} MHz, vbp {poles[1] / 1e6:.1f} MHz (band {options.band}, vcal {vcal} V)")
    figures["pole_mhz"] = min(poles) / 1e6

    # running line
    period = 1 / FREF
    points = [vcal if point is None else point for point in POINTS]
    line_stop = (LINE_CYCLES + SKIP_CYCLES) * period
    sections, delays, skews = [], [], []
    for index, point in enumerate(points):
        data = spice.wrdata(folder / f"line{index}.txt", CELL_TAPS + ["iline"], stop=line_stop)
        rise, fall = cell_delays(data, level, SKIP_CYCLES * period)
        sections.append(section_delays(rise, fall))
        delays.append(sections[-1].sum())
        skews.append(tuning.edge_skew(rise, fall))
        first = [tuning.edge_skew(rise[cell::3], fall[cell::3]) for cell in range(3)]
        note(f"vctrl {point:.3f} V: D {delays[-1] * 1e12:.1f} ps, sections "
             + " ".join(f"{value * 1e12:.1f}" for value in sections[-1])
             + f" ps, worst |tr - tf| {skews[-1] * 1e12:.2f} ps (first cells {first[0] * 1e12:.2f} ps, "
             f"second {first[1] * 1e12:.2f} ps, third {first[2] * 1e12:.2f} ps)")
        note(f"vctrl {point:.3f} V: cell rise - fall (ps) "
             + " ".join(f"{(r - f) * 1e12:+.1f}" for r, f in zip(rise, fall)))
        if index == 1:
            window = data["time"] > SKIP_CYCLES * period
            figures["power_mw"] = -np.mean(data["iline"][window]) * corner.vdd * 1e3
            note(f"line and linebias power at {FREF / 1e6:g} MHz: {figures['power_mw']:.3f} mW")
    delays = np.array(delays)
    figures["edge_skew_ps"] = max(skews) * 1e12

    # rings one at a time
    halves = []
    for index in RING_POINTS:
        stop = values.get(f"ringstop{index}")
        if stop is None:
            raise measure.MeasureError(f"the line run at {points[index]:.3f} V printed no ring window")
        halves.append(ring_halves(folder, f"ring{index}", level, stop))
        ratio = halves[-1] / sections[index]
        note(f"vctrl {points[index]:.3f} V: ring half periods (ps) "
             + " ".join(f"{value * 1e12:.1f}" for value in halves[-1])
             + ", over section delay " + " ".join(f"{value:.4f}" for value in ratio))
    match, spread = tuning.ring_match(halves, [sections[index] for index in RING_POINTS])
    ring_line = 4 * np.array([half.mean() for half in halves])
    note(f"tuning over the window: line {delays.max() / delays.min() - 1:.1%}, "
         f"rings {ring_line.max() / ring_line.min() - 1:.1%}")
    figures["ring_match_pct"] = 100 * match
    figures["ring_spread_pct"] = 100 * spread

    # fastest band at the top of the window
    top = ring_halves(folder, "top", level, values[f"ringstop{TOP_POINT}"])
    figures["ring_top_mhz"] = tuning.ring_top(top) / 1e6
    note(f"band {TOP_BAND} at vctrl {points[TOP_POINT]:.3f} V, trims at mid code: ring half periods (ps) "
         + " ".join(f"{value * 1e12:.1f}" for value in top) + ", rings at "
         + " ".join(f"{1e-6 / (2 * value):.0f}" for value in top) + " MHz")

    # trims
    trims = []
    trim_stop = values.get("trimstop")
    if trim_stop is None:
        raise measure.MeasureError("the line run at vcal printed no trim window")
    for code in TRIM_CODES:
        if code == tuning.TRIM_MID:
            data = spice.wrdata(folder / "line1.txt", CELL_TAPS + ["iline"], stop=line_stop)
            data = {name: value[data["time"] <= trim_stop] for name, value in data.items()}
        else:
            data = spice.wrdata(folder / f"trim{code}.txt", ["lin", "t4", "t8", "t12"], stop=trim_stop)
        trims.append(bands.line_delay(data, level, period / 2)[0])
    trim_step, trim_largest, _, _, trim_monotonic = tuning.trim_steps(TRIM_CODES, trims)
    note("trim codes " + " ".join(f"{code}: {delay * 1e12:.1f} ps" for code, delay in zip(TRIM_CODES, trims))
         + f" (band {options.band}, vcal)")
    note(f"trim step {trim_step:.2%} of D (largest {trim_largest:.2%}), "
         f"{'monotonic' if trim_monotonic else 'not monotonic'}")

    # gain
    figures["gain_end_ratio"] = tuning.end_gain_ratio(points, delays, vcal)
    note("gain dD/dvctrl (ns/V): " + " ".join(f"{value * 1e9:.3f}" for value in tuning.gains(points, delays)))
    figures.update(trim_step_pct=100 * trim_step, trim_step_largest_pct=100 * trim_largest,
                   trim_monotonic=int(trim_monotonic))

    # supply step at the slow rate
    if slow_band is not None:
        slow = 1 / SLOW_FREF
        swept = [values.get(name) for name in ("slowmid", "slowfar", "slowend", "slowv")]
        if any(value is None for value in swept):
            raise measure.MeasureError("the slow sweep printed no delays")
        note(f"slow rate: band {slow_band} D {swept[0] * 1e12:.1f} ps at vcal, {swept[1] * 1e12:.1f} ps at "
             f"{swept[2]:.2f} V")
        if values["slowv"] <= 0:
            raise measure.MeasureError(f"band {slow_band} spans {min(swept[:2]) * 1e9:.3f} to "
                                       f"{max(swept[:2]) * 1e9:.3f} ns towards {swept[2]:.2f} V, not {slow * 1e9:.3f} ns")
        note(f"slow rate: band {slow_band} reaches {SLOW_FREF / 1e6:g} MHz at vctrl {values['slowv']:.3f} V")
        data = spice.wrdata(folder / "supply.txt", ["lin", "t4", "t8", "t12", "vctrl"], stop=SUPPLY_CYCLES * slow)
        step_at = SUPPLY_AT_CYCLES * slow
        before, after = supply_delay(data, level, (HOLD_OPEN + slow / 2, step_at),
                                     (step_at + 1.5 * slow, data["time"][-1]))
        held = np.interp([step_at - 0.1e-9, data["time"][-1]], data["time"], data["vctrl"])
        note(f"supply step {SUPPLY_STEP:.0%}: D {before * 1e12:.1f} to {after * 1e12:.1f} ps, "
             f"held vctrl {held[0]:.4f} to {held[1]:.4f} V")
        figures["supply_sensitivity"] = abs(tuning.supply_sensitivity(before, after, corner.vdd,
                                                                      corner.vdd * (1 + SUPPLY_STEP)))
    return figures


if __name__ == "__main__":
    main()
