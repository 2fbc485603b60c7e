#!/usr/bin/env python3
"""Section calibration by the logic's rule on ring periods, then tap and phase spacing before and after trim."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from propel import bench, calibration, kit, measure, spice  # noqa: E402

BLOCKS = ["refbuf", "endcell", "section", "linebias", "pfd", "obuf", "obufi", "fld", "bias", "interp"]
SECTIONS = 4
TAPS = 12
PHASE_LOAD = 50e-15
# each lane's select switch on a phase, about 2 fF
SWITCH_LOAD = 2e-15
LANES = 4

# ring windows, in ring periods after a change; the first window after the operating point also waits for
# the bias to take up the ring's own activity
RING_SKIP = 1
RING_MEASURED = 1
RING_FIRST = 3
# a window goes on, a period at a time, until its last two periods agree to this, or fails after RING_LIMIT
RING_SETTLED = 2e-3
RING_LIMIT = 16

# fifty steps a ring period; at T/50 the periods jumped by 0.2 % from one period to the next
RING_STEPS = 100

# line windows, in reference periods after a fresh operating point, at fifty steps a period
LINE_STEPS = 50
LINE_SKIP = 1
LINE_MEASURED = 1
# d(1/D)/dvctrl of the line at tt, band 0, in 1/(s V)
INVERSE_GAIN = 4.3e8
SECANT_LIMIT = 3
LINE_TOLERANCE = 0.03

# the same sample in both decks, to within the solver's own noise; the ring starts at the first time step
# past its start time, which differs between the decks, so its first period is not compared
SAME_BIAS = 1e-4
SAME_PERIOD = 5e-4


def pin(name, level):
    return [f"v{name} {name}_src 0 {level}", f"r{name} {name}_src {name} 100"]


def controls():
    names = ["line_en", "band0", "band1"] + [f"ring{section}" for section in range(SECTIONS)]
    return names + [f"s{section}trim{bit}" for section in range(SECTIONS) for bit in range(4)]


def start_level(name):
    """Level of a control when a deck starts: line off, band 0, every trim at mid code."""
    if name.startswith("s") and "trim" in name:
        return calibration.TRIM_MID >> int(name[-1]) & 1
    return 0


def common(period, preset):
    """The line, its phase buffers and refbuf, in the same order in both decks.

    The kit draws mismatch per instance in netlist order, so a deck that starts with these lines gives their
    devices the same draws whatever follows them."""
    lines = ["vdd vdd 0 {vdd}", f"vvctrl vctrl 0 {preset:.6g}"]
    for name in controls():
        lines += pin(name, "{vdd}" if start_level(name) else "0")
    lines += [f"vref ref_src 0 pulse(0 {{vdd}} {period / 4:.6g} 40p 40p {period / 2 - 40e-12:.6g} {period:.6g})",
              "rref ref_src ref 100"]

    connections = {"lout": "lout", "lin": "lin", "ringclk": "ringclk", "band0": "band0", "band1": "band1",
                   "vctrl": "vctrl", "en": "vdd", "vbn": "vbn", "vbp": "vbp", "icp": "icp", "vdd": "vdd", "vss": "0"}
    connections.update({f"t{tap}": f"t{tap}" for tap in range(1, 14)})
    connections.update({name: name for name in controls() if name.startswith(("ring", "s"))})
    connections.update({f"rout{section}": f"rout{section}" for section in range(SECTIONS)})
    lines.append(kit.instance("xline", "line", connections))
    for tap in range(1, TAPS + 1):
        kind = "obufi" if tap % 2 else "obuf"
        lines.append(f"xb{tap % TAPS} t{tap} vdd p{tap % TAPS} vdd 0 {kind}")
    lines.append("xrefbuf ref 0 line_en rout lout vdd 0 refbuf")
    lines.append("xicp icp icp 0 0 sky130_fd_pr__nfet_01v8 L=4 W=32 ad=9.28 as=9.28 pd=64.58 ps=64.58")
    lines.append("cringclk ringclk 0 5f")
    lines.append("crout rout 0 20f")
    return lines


def ring_deck(period, preset):
    """The common part, the PFD's inputs as the line's own PFD dummies and every lane as its switch's
    capacitance."""
    lines = common(period, preset)
    for node in ("lin", "t12"):
        lines += [f"xpd{node}n pd{node} {node} 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
                  f"xpd{node}p pd{node} {node} vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26"]
    lines += [f"cp{phase} p{phase} 0 {PHASE_LOAD + LANES * SWITCH_LOAD:g}" for phase in range(TAPS)]
    return lines


def line_deck(period, preset):
    """The common part, then the PFD, the FLD and one lane on the phases, the other lanes as capacitance."""
    lines = common(period, preset)
    lines.append(kit.instance("xpfd", "pfd", {"ref": "lin", "fb": "t12", "clk": "rout", "en": "vdd", "guard": "vdd",
                                              "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb",
                                              "reflost": "reflost", "vdd": "vdd", "vss": "0"}))
    phases = " ".join(f"p{phase}" for phase in range(TAPS))
    lines.append(f"xfld lin {phases} t13 vdd 0 fast slow early late vdd 0 fld")
    lines.append(f"xlane {phases} 0 0 0 0 0 0 vdd vdd vdd vdd 0 0 0 0 vdd lane vdd 0 interp")
    lines.append(f"clane lane 0 {PHASE_LOAD:g}")
    lines += [f"cp{phase} p{phase} 0 {PHASE_LOAD + (LANES - 1) * SWITCH_LOAD:g}" for phase in range(TAPS)]
    return lines


def vcal(corner, seed, folder):
    """vctrl's preset, the bias block's vcal at this corner and sample."""
    body = "\n".join(["vdd vdd 0 {vdd}", *pin("bias_en", "{vdd}"),
                      "xbias bias_en iamp vcal vdd 0 bias",
                      "xamp iamp iamp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58",
                      ".op", ".control", "run", "let vcal_v = v(vcal)", "print vcal_v", ".endc"])
    _, values, _ = spice.run(spice.deck("propel spacing vcal", corner, body, blocks=["bias"], seed=seed),
                             folder, "vcal", expect=["vcal_v"])
    return values["vcal_v"]


def session(name, corner, fref, seed, folder, lines, period):
    saved = ["lin", "vbn", "vbp"] + [f"t{tap}" for tap in range(1, TAPS + 1)] + [f"p{phase}" for phase in range(TAPS)]
    saved += [f"rout{section}" for section in range(SECTIONS)]
    body = [f".include {kit.ROOT / 'spice' / 'line.sp'}", *lines, ".options method=trap klu",
            f".save {' '.join(f'v({node})' for node in saved)}", f".tran {period / RING_STEPS:.4g} 1u"]
    deck = spice.deck(f"propel spacing {name} deck at {corner.name}, {fref / 1e6:g} MHz", corner, "\n".join(body),
                      blocks=BLOCKS, seed=seed)
    return spice.Session(deck, folder, f"spacing_{name}")


class Controls:
    """Control levels of a running deck, altered only where they change."""

    def __init__(self, session, vdd):
        self.session = session
        self.vdd = vdd
        self.levels = {name: start_level(name) for name in controls()}

    def set(self, name, level):
        if self.levels[name] != level:
            self.session.alter(f"v{name}", level * self.vdd)
            self.levels[name] = level

    def band(self, band):
        self.set("band0", band & 1)
        self.set("band1", band >> 1 & 1)

    def trim(self, section, code):
        for bit in range(4):
            self.set(f"s{section}trim{bit}", code >> bit & 1)


class Rings:
    """Ring periods in a running deck, one section at a time with the next held, as the logic takes them.

    A window skips at least RING_SKIP periods after a change and averages the last RING_MEASURED, once the
    last two periods agree to RING_SETTLED."""

    def __init__(self, session, corner, period, folder):
        self.session = session
        self.controls = Controls(session, corner.vdd)
        self.vdd = corner.vdd
        self.period = period
        self.folder = folder
        self.ringing = None
        self.periods = {}
        self.counts = {}
        self.windows = []
        # a ring near a count of 128 runs at half the reference period
        self.guess = period / 2

    def ring_period(self, section, band, trim, skip=None):
        started = self.ringing != section
        if started and self.ringing is not None:
            self.controls.set(f"ring{self.ringing}", 0)
        self.controls.band(band)
        self.controls.trim(section, trim)
        if started:
            self.controls.set(f"ring{section}", 1)
            self.ringing = section
        changed = self.session.time
        if skip is None:
            skip = RING_SKIP + (RING_FIRST if not self.counts else 0)
        needed = skip + RING_MEASURED + 1
        guess = self.guess

        # each step runs to just past the next edge still missing, predicted from the last one; the band and
        # trim legs kick the cells and the bias, so a window is only taken once its last two periods agree
        for _ in range(4 * (needed + RING_LIMIT)):
            every = measure.crossings(self.session.vector("time"), self.session.vector(f"rout{section}"),
                                      self.vdd / 2, "rise")
            edges = every[every > changed]
            if edges.size >= needed:
                periods = np.diff(edges[:needed])
                if skip == 0 or abs(periods[-1] / periods[-2] - 1) <= RING_SETTLED:
                    break
                if needed - 1 >= RING_LIMIT:
                    raise measure.MeasureError(f"section {section} in band {band}, trim {trim} still moved "
                                               f"{abs(periods[-1] / periods[-2] - 1):.2%} a period after {needed - 1} periods "
                                               f"(last periods {', '.join(f'{1e12 * value:.1f}' for value in periods[-4:])} ps)")
                needed += 1
                continue
            if edges.size >= 2:
                guess = float(edges[-1] - edges[-2])
            last = edges[-1] if edges.size else every[-1] if every.size and not started else changed
            self.session.advance(max(last + (needed - edges.size + 0.05) * guess, self.session.time + 0.15 * guess))
        else:
            raise measure.MeasureError(f"section {section} gave {edges.size} ring edges in band {band}, trim {trim}")
        self.windows.append((section, band, trim, np.diff(edges[:needed])))
        self.guess = float(np.mean(np.diff(edges[needed - 1 - RING_MEASURED:needed])))
        return self.guess

    def __call__(self, section, band, trim):
        key = (section, band, trim)
        if key not in self.counts:
            ring = self.ring_period(section, band, trim)
            self.periods[key] = ring
            self.counts[key] = measure.ring_count(ring, self.period)
        return self.counts[key]


def line_rows(session, corner, start, end, edge):
    time = session.vector("time")
    taps = [session.vector(f"t{tap}") for tap in range(1, TAPS + 1)]
    return measure.tap_times(time, session.vector("lin"), taps, corner.vdd / 2, edge, start, end)


def line_window(session, corner, period, skip, measured, name, folder, tail=0.05):
    """Run the line on until skip + measured lin edges have passed down it. Returns the rows of rising tap
    crossings of the measured edges, and logs D for every cycle of the window."""
    opened = session.time
    session.advance(opened + (skip + measured + 0.5) * period)
    for _ in range(8):
        lin = measure.crossings(session.vector("time"), session.vector("lin"), corner.vdd / 2, "rise")
        lin = lin[lin > opened]
        if lin.size >= skip + measured:
            try:
                rows = line_rows(session, corner, lin[skip] - period / 4, lin[skip + measured - 1] + period / 4, "rise")
            except measure.MeasureError:
                rows = np.empty((0, TAPS + 1))

            # the phase buffers behind t12 must have switched as well
            if rows.shape[0] == measured and session.time > rows[-1, TAPS] + tail * period:
                break
        session.advance(session.time + 0.25 * period)
    else:
        raise measure.MeasureError(f"the {name} window did not pass {skip + measured} lin edges down the line")
    every = line_rows(session, corner, opened, lin[skip + measured - 1] + period / 4, "rise")
    delays = every[:, TAPS] - every[:, 0]
    bench.note(folder, f"{name}: D/T by cycle " + " ".join(f"{value / period:.5f}" for value in delays))
    return rows


def line_delay(rows):
    return float(np.mean(rows[:, TAPS] - rows[:, 0]))


def main():
    options = bench.arguments("Section calibration and tap spacing at one corner, rate and mismatch sample.").parse_args()
    corner, fref, seed, folder = bench.setup("spacing", options)
    period = 1 / fref
    preset = vcal(corner, seed, folder)
    bench.note(folder, f"vcal: {preset:.4f} V")

    # calibration on the ring deck
    with session("ring", corner, fref, seed, folder, ring_deck(period, preset), period) as rings_run:
        rings = Rings(rings_run, corner, period, folder)
        rings_run.advance(period / 4)
        reference_bias = (rings_run.vector("vbn")[0], rings_run.vector("vbp")[0])
        rings.ring_period(0, 0, calibration.TRIM_MID, skip=RING_SKIP)
        reference_ring = rings.windows[0][3][RING_SKIP]

        # counts rise with the band, so once the mean count reaches 128 every faster band lies further away
        # and the kept band is the one the logic keeps after reading all four
        result = calibration.calibrate(rings, SECTIONS, stop_past_target=True)
        bands = sorted({band for (_, band, _) in rings.counts})
        for band in bands:
            counts = [rings.counts.get((section, band, calibration.TRIM_MID)) for section in range(SECTIONS)]
            bench.note(folder, f"band {band} counts: " + " ".join("-" if found is None else f"{found[0]}{'+ovf' if found[1] else ''}"
                                                                  for found in counts))
        bench.note(folder, f"band kept: {result.band}")
        bench.note(folder, f"trim codes: {' '.join(map(str, result.trims))}, sect_fail: {result.sect_fail}")
        for section in range(SECTIONS):
            tried = sorted((trim, value) for (s, b, trim), (value, _) in result.counts.items()
                           if s == section and b == result.band)
            bench.note(folder, f"section {section} counts by code: " + " ".join(f"{trim}:{value}" for trim, value in tried))
        for section, band, trim, periods in rings.windows:
            bench.note(folder, f"ring {section} band {band} trim {trim}, periods ps: "
                               + " ".join(f"{1e12 * value:.2f}" for value in periods))
        bench.note(folder, f"ring counts: {len(rings.counts)}, run time {rings_run.time * 1e9:.1f} ns, "
                           f"cpu so far {bench.cpu_seconds():.1f} s")

        # the line at vcal with mid trims; T/D follows vctrl nearly in a line
        controls = rings.controls
        controls.set(f"ring{rings.ringing}", 0)
        controls.band(result.band)
        for section in range(SECTIONS):
            controls.trim(section, calibration.TRIM_MID)
        controls.set("line_en", 1)
        rings_run.restart(period / 4, step=period / LINE_STEPS)
        at_vcal = line_window(rings_run, corner, period, LINE_SKIP, LINE_MEASURED, "line at vcal", folder)
        falling = line_rows(rings_run, corner, at_vcal[0, 0] - 0.75 * period, at_vcal[0, 0], "fall")
        points = [(preset, line_delay(at_vcal))]

        # mid trims near D = T: a first step on the slope of 1/D measured at tt, then secant steps while the
        # line sits outside the tolerance; the phase buffers' loads do not reach the taps, so the untrimmed
        # tap spacing is taken here and the line deck runs only the trimmed line
        vctrl = preset + (1 / period - 1 / points[0][1]) / INVERSE_GAIN
        for _ in range(SECANT_LIMIT):
            vctrl = float(np.clip(vctrl, 0, corner.vdd))
            rings_run.alter("vvctrl", vctrl)
            rings_run.restart(period / 4, step=period / LINE_STEPS)
            untrimmed = line_window(rings_run, corner, period, LINE_SKIP, LINE_MEASURED, f"untrimmed at {vctrl:.4f} V", folder)
            points.append((vctrl, line_delay(untrimmed)))
            if abs(points[-1][1] / period - 1) <= LINE_TOLERANCE:
                break
            (low, low_delay), (high, high_delay) = points[-2:]
            vctrl = high + (1 / period - 1 / high_delay) * (high - low) / (1 / high_delay - 1 / low_delay)
        bench.note(folder, "D/T by control voltage: " + ", ".join(f"{delay / period:.4f} at {value:.4f} V"
                                                                  for value, delay in points))

        # the chosen trims speed the line up as they speed the rings, so the trimmed line is set by the ratio
        # of the ring counts at the chosen and at the mid codes and by the slope of 1/D just measured
        chosen = sum(result.counts[(section, result.band, code)][0] for section, code in enumerate(result.trims))
        middle = sum(result.counts[(section, result.band, calibration.TRIM_MID)][0] for section in range(SECTIONS))
        (low, low_delay), (high, high_delay) = points[-2:]
        slope = (1 / high_delay - 1 / low_delay) / (high - low)
        trimmed_vctrl = float(np.clip(high + (1 / period - chosen / middle / high_delay) / slope, 0, corner.vdd))
        bench.note(folder, f"ring counts {chosen} at the chosen codes against {middle} at mid code, "
                           f"trimmed line set to {trimmed_vctrl:.4f} V")
        bench.note(folder, f"line runs on the ring deck end, cpu so far {bench.cpu_seconds():.1f} s")

        # each ring's half period at mid code against its section's delay in the line, both edges, both at vcal
        match = []
        for section in range(SECTIONS):
            ring = rings.periods[(section, result.band, calibration.TRIM_MID)]
            both = [np.mean(table[:, 3 * section + 3] - table[:, 3 * section]) for table in (at_vcal, falling)]
            match.append(ring / 2 / np.mean(both) - 1)
        bench.note(folder, "ring half period over line delay at vcal, mid code, less one: "
                           + " ".join(f"{value:+.3%}" for value in match))

    # the line deck must hold the same sample: its bias at the operating point and its first ring agree
    with session("line", corner, fref, seed, folder, line_deck(period, preset), period) as line_run:
        check = Rings(line_run, corner, period, folder)
        line_run.advance(period / 4)
        bias = (line_run.vector("vbn")[0], line_run.vector("vbp")[0])
        check.ring_period(0, 0, calibration.TRIM_MID, skip=RING_SKIP)
        ring = check.windows[0][3][RING_SKIP]
        bench.note(folder, f"same sample: vbn {bias[0]:.6f} against {reference_bias[0]:.6f} V, vbp {bias[1]:.6f} "
                           f"against {reference_bias[1]:.6f} V, second ring period {1e12 * ring:.3f} against "
                           f"{1e12 * reference_ring:.3f} ps")
        if max(abs(bias[0] - reference_bias[0]), abs(bias[1] - reference_bias[1])) > SAME_BIAS \
                or abs(ring / reference_ring - 1) > SAME_PERIOD:
            raise measure.MeasureError("the line deck drew another mismatch sample than the ring deck")

        # the chosen trims from a fresh operating point at the same control voltage
        controls = check.controls
        controls.set("ring0", 0)
        controls.band(result.band)
        for section, code in enumerate(result.trims):
            controls.trim(section, code)
        controls.set("line_en", 1)
        line_run.alter("vvctrl", trimmed_vctrl)
        line_run.restart(period / 4, step=period / LINE_STEPS)
        trimmed = line_window(line_run, corner, period, LINE_SKIP, LINE_MEASURED, "trimmed", folder, tail=0.3)

        results = {}
        for name, rows in (("untrimmed", untrimmed), ("trimmed", trimmed)):
            errors = np.array([measure.tap_spacing_errors(row) for row in rows]).mean(axis=0)
            delay = line_delay(rows)
            results[name] = (rows, errors, delay)
            bench.note(folder, f"{name}: D/T {delay / period:.4f}, D - T {1e12 * (delay - period):+.1f} ps over {rows.shape[0]} cycles")
            bench.note(folder, f"{name} spacing errors, ps: " + " ".join(f"{1e12 * value:.2f}" for value in errors))
            bench.note(folder, f"{name} tap 1 error: {1e12 * errors[0]:+.2f} ps")
            if abs(delay / period - 1) > LINE_TOLERANCE:
                raise measure.MeasureError(f"the {name} line sits at D/T {delay / period:.4f}, not near T")

        rows, _, delay = results["trimmed"]
        time = line_run.vector("time")
        edges = [measure.crossings(time, line_run.vector(f"p{phase}"), corner.vdd / 2, "rise") for phase in range(TAPS)]
        phases = measure.phase_times(rows, edges)
        output = np.array([measure.phase_spacing_errors(row, delay) for row in phases]).mean(axis=0)
        worst = measure.worst_spacing(output)
        bench.note(folder, "output spacing errors, ps: " + " ".join(f"{1e12 * value:.2f}" for value in output))
        bench.note(folder, f"output spacing even to odd: {1e12 * worst.even_to_odd:.2f} ps")
        bench.note(folder, f"output spacing odd to even: {1e12 * worst.odd_to_even:.2f} ps")
        bench.note(folder, f"line deck run time {line_run.time * 1e9:.1f} ns, cpu so far {bench.cpu_seconds():.1f} s")

    bench.figure("untrimmed_ps", 1e12 * np.max(np.abs(results["untrimmed"][1])))
    bench.figure("trimmed_ps", 1e12 * np.max(np.abs(results["trimmed"][1])))
    bench.figure("outputs_ps", 1e12 * worst.worst)
    bench.figure("ring_match_pct", 100 * np.max(np.abs(match)))
    bench.figure("band", result.band)
    bench.figure("failed_sections", sum(result.sect_fail))
    bench.figure("line_ratio", results["trimmed"][2] / period)
    bench.report_cpu(folder)


if __name__ == "__main__":
    bench.run("spacing", main, ["untrimmed_ps", "trimmed_ps", "outputs_ps", "ring_match_pct"])
