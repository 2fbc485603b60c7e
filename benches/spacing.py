#!/usr/bin/env python3
"""Section calibration by the logic's rule on ring periods, then tap and phase spacing before and after trim."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from propel import bench, calibration, kit, measure, spice  # noqa: E402

BLOCKS = ["refbuf", "endcell", "section", "linebias", "obuf", "obufi", "bias"]
SECTIONS = 4
TAPS = 12
PHASE_LOAD = 50e-15
# each lane's select switch on a phase, about 2 fF, and the flag detector's input
SWITCH_LOAD = 2e-15
LANES = 4

# a ring starts from its operating point when its ring input rises at RING_KICK. Its start moves the bias rails,
# and its period settles about 3.5 ns later at every corner and band. Two periods that agree prove nothing by
# themselves, because at ff the period steps up by 0.7 % between 3.3 and 3.6 ns after four flat ones, and at tt
# single periods scatter by up to 0.7 % with the time step. The window opens at the first rising edge RING_OPEN
# after the kick, later while the two periods before it differ by more than RING_SETTLED, and the count is taken
# from the mean of the next RING_PERIODS. The ring keeps slowing a little after that, as it does under the
# counter, and calibration compares sections counted alike, so the common slowing cancels.
RING_KICK = 2e-12
RING_OPEN = 4e-9
RING_SETTLED = 1e-2
RING_SKIP_LEAST = 2
RING_SKIP_MOST = 10
# two periods take out the alternation of odd and even periods, up to 0.7 % at tt, nearly a count
RING_PERIODS = 2
RING_MARGIN = 0.2

# time steps a ring period, set from the period expected. At fifty steps a reference period (twenty to
# twenty-five a ring period) the periods scattered by 0.5 to 1.5 % from one to the next; at thirty-five a
# ring period they moved by 0.06 % against a hundred a reference period, with a quarter fewer time points.
RING_STEPS = 35
# band 0 at mid code rings at about 1 ns at tt whatever the rate, as vctrl sits at vcal
RING_GUESS = 1e-9

# the reference is held low in ring windows. While line_en is low refbuf keeps lout low, so with an ideal supply
# the reference reaches a ring only through the time steps its edges force, and those moved single periods by up
# to 0.7 % (1.2 % at 25 steps a period). Held, the periods drift smoothly and a window costs a quarter less.

# ring windows let ngspice bypass devices whose terminals have not moved. That saves a fifth of the CPU
# and moves the periods by less than 0.1 %. The line windows run without it, because there it moved
# single spacing errors by up to 4 ps.
RING_BYPASS = "option bypass=1"
LINE_BYPASS = "option bypass=0"

# every run stops here, in reference periods, which sets the size of its plot
RUN_STOP = 12

# the count's rise a trim code in band 0 at tt (123, 127, 130, 133 from code 8 to 11), which only sets where a
# trim search starts
TRIM_STEP = 0.025

# line windows, in reference periods after a fresh operating point, at fifty steps a period
LINE_STEPS = 50
LINE_SKIP = 1
LINE_MEASURED = 1
# d(1/D)/dvctrl of the line at tt, band 0, in 1/(s V)
INVERSE_GAIN = 4.3e8
SECANT_LIMIT = 2
LINE_TOLERANCE = 0.03


def pin(name, level):
    return [f"v{name} {name}_src 0 {level}", f"r{name} {name}_src {name} 100"]


def controls():
    names = ["line_en", "band0", "band1"]
    return names + [f"s{section}trim{bit}" for section in range(SECTIONS) for bit in range(4)]


def start_level(name):
    """Level of a control when the deck starts: line off, band 0, every trim at mid code."""
    if name.startswith("s") and "trim" in name:
        return calibration.TRIM_MID >> int(name[-1]) & 1
    return 0


def reference(period, vdd, running=True):
    """Pulse parameters of the reference, or of one held low until long after every run's stop."""
    delay = period / 4 if running else 1
    return f"0 {vdd:.6g} {delay:.6g} 40p 40p {period / 2 - 40e-12:.6g} {period:.6g}"


def kick(level, vdd):
    """Pulse parameters of a ring input that rises RING_KICK after a run starts, or stays low."""
    return f"0 {level * vdd:.6g} {RING_KICK:.6g} 5p 5p 1 2"


def deck_lines(period):
    """The line with its phase buffers, refbuf, the bias block for vcal and every load on the taps.

    The flag detector and the lanes load the phases as capacitance, and the PFD's inputs on lin and t12 are
    the line's own dummies, because those blocks are idle in every ring window and doubled its time."""
    lines = ["vdd vdd 0 {vdd}", "vvctrl vctrl 0 0.85"]
    for name in controls():
        lines += pin(name, "{vdd}" if start_level(name) else "0")
    for section in range(SECTIONS):
        lines += [f"vring{section} ring{section}_src 0 pulse({kick(0, 1)})",
                  f"rring{section} ring{section}_src ring{section} 100"]
    lines += [f"vref ref_src 0 pulse(0 {{vdd}} {period / 4:.6g} 40p 40p {period / 2 - 40e-12:.6g} {period:.6g})",
              "rref ref_src ref 100"]

    connections = {"lout": "lout", "lin": "lin", "ringclk": "ringclk", "band0": "band0", "band1": "band1",
                   "vctrl": "vctrl", "en": "vdd", "vbn": "vbn", "vbp": "vbp", "icp": "icp", "vdd": "vdd", "vss": "0"}
    connections.update({f"t{tap}": f"t{tap}" for tap in range(1, 14)})
    connections.update({name: name for name in controls() if name.startswith("s")})
    connections.update({f"ring{section}": f"ring{section}" for section in range(SECTIONS)})
    connections.update({f"rout{section}": f"rout{section}" for section in range(SECTIONS)})
    lines.append(kit.instance("xline", "line", connections))
    for tap in range(1, TAPS + 1):
        kind = "obufi" if tap % 2 else "obuf"
        lines.append(f"xb{tap % TAPS} t{tap} vdd p{tap % TAPS} vdd 0 {kind}")
    lines.append("xrefbuf ref 0 line_en rout lout vdd 0 refbuf")
    lines.append("xicp icp icp 0 0 sky130_fd_pr__nfet_01v8 L=4 W=32 ad=9.28 as=9.28 pd=64.58 ps=64.58")
    lines.append(kit.instance("xbias", "bias", {"en": "vdd", "iamp": "iamp", "vcal": "vcal", "vdd": "vdd", "vss": "0"}))
    lines.append("xamp iamp iamp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58")
    lines.append("cringclk ringclk 0 5f")
    lines.append("crout rout 0 20f")
    for node in ("lin", "t12"):
        lines += [f"xpd{node}n pd{node} {node} 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
                  f"xpd{node}p pd{node} {node} vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26"]
    lines += [f"cp{phase} p{phase} 0 {PHASE_LOAD + (LANES + 1) * SWITCH_LOAD:g}" for phase in range(TAPS)]
    return lines


def session(corner, fref, seed, folder, period):
    saved = ["lin", "vcal"] + [f"t{tap}" for tap in range(1, TAPS + 1)]
    saved += [f"p{phase}" for phase in range(TAPS)] + [f"rout{section}" for section in range(SECTIONS)]
    # every window's operating point goes straight to gmin stepping, as plain Newton iterations fail on this deck
    body = [f".include {kit.ROOT / 'spice' / 'line.sp'}", *deck_lines(period), ".options method=trap klu noopiter",
            f".save {' '.join(f'v({node})' for node in saved)}", f".tran {period / LINE_STEPS:.4g} 1u"]
    deck = spice.deck(f"propel spacing at {corner.name}, {fref / 1e6:g} MHz", corner, "\n".join(body),
                      blocks=BLOCKS, seed=seed)
    return spice.Session(deck, folder, "spacing")


def window_skip(edges, opening):
    """Periods skipped before the ring window: those ending before opening, more while the two periods before
    the window differ by more than RING_SETTLED. None until the edges show where the window opens."""
    edges = np.asarray(edges, dtype=float)
    skip = max(int(np.searchsorted(edges, opening)), RING_SKIP_LEAST)
    periods = np.diff(edges)
    while skip < periods.size + 1:
        if abs(periods[skip - 1] / periods[skip - 2] - 1) <= RING_SETTLED:
            return skip
        if skip == RING_SKIP_MOST:
            raise measure.MeasureError(f"the ring periods still moved by more than {RING_SETTLED:.1%} after "
                                       f"{RING_SKIP_MOST} periods")
        skip += 1
    return None


class Controls:
    """Control levels of the deck, altered only where they change."""

    def __init__(self, session, vdd):
        self.session = session
        self.vdd = vdd
        self.levels = {name: start_level(name) for name in controls()}
        self.ringing = None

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

    def ring(self, section, period):
        """Let one section ring from the next run's start with the reference held, or none with it running."""
        if (section is None) != (self.ringing is None):
            self.session.command(f"alter @vref[pulse] = [ {reference(period, self.vdd, section is None)} ]")
        if section == self.ringing:
            return
        for index, level in ((self.ringing, 0), (section, 1)):
            if index is not None:
                self.session.command(f"alter @vring{index}[pulse] = [ {kick(level, self.vdd)} ]")
        self.ringing = section


class Rings:
    """Ring counts of one sample, each section alone from a fresh operating point, as the logic takes them.

    Sections already trimmed keep their codes and the others sit at mid code while a section is trimmed."""

    def __init__(self, session, corner, period, folder):
        self.session = session
        self.controls = Controls(session, corner.vdd)
        self.vdd = corner.vdd
        self.period = period
        self.folder = folder
        self.periods = {}
        self.counts = {}
        self.windows = []
        self.kept = {}
        # the last period read in each band, and in any band
        self.guesses = {}
        self.guess = RING_GUESS

    def ring_period(self, section, band, trim):
        self.controls.ring(section, self.period)
        self.controls.band(band)
        for other in range(SECTIONS):
            self.controls.trim(other, trim if other == section else self.kept.get(other, calibration.TRIM_MID))

        # run to the window's opening, then just past its last edge as the periods so far predict it
        guess = self.guesses.get(band, self.guess)
        opening = RING_KICK + RING_OPEN
        start = bench.cpu_seconds()
        self.session.command(RING_BYPASS)
        self.session.restart(opening + RING_MARGIN * guess, step=guess / RING_STEPS, limit=guess / RING_STEPS,
                             stop=RUN_STOP * self.period)
        for _ in range(2 * RING_SKIP_MOST):
            edges = measure.crossings(self.session.vector("time"), self.session.vector(f"rout{section}"),
                                      self.vdd / 2, "rise")
            if edges.size >= 2:
                guess = float(edges[-1] - edges[-2])
            skip = window_skip(edges, opening)
            if skip is not None and edges.size >= skip + RING_PERIODS + 1:
                break
            last = edges[-1] if edges.size else self.session.time
            if skip is None:
                ahead = max(1, math.ceil((opening - last) / guess))
            else:
                ahead = skip + 1 - edges.size
            wanted = max(last + (ahead + RING_PERIODS + RING_MARGIN) * guess, self.session.time + RING_MARGIN * guess)
            self.session.advance(min(wanted, RUN_STOP * self.period))
        else:
            raise measure.MeasureError(f"section {section} in band {band}, trim {trim} gave {edges.size} ring edges "
                                       "and no settled window")
        periods = np.diff(edges)
        self.windows.append((section, band, trim))
        bench.note(self.folder, f"ring {section} band {band} trim {trim}, {bench.cpu_seconds() - start:.1f} cpu-s, "
                                f"{self.session.vector('time').size} points, window after period {skip}, periods ps: "
                                + " ".join(f"{1e12 * value:.2f}" for value in periods))
        # the period before the window goes into the check that the periods move one way, which two alone
        # cannot show, and stays out of the mean
        try:
            measure.ring_window(edges, skip - 1, RING_PERIODS + 1)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"section {section} in band {band}, trim {trim}: {error}") from error
        ring = float(np.mean(periods[skip:skip + RING_PERIODS]))
        self.guess = self.guesses[band] = float(periods[skip + RING_PERIODS - 1])
        return ring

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


def line_window(session, corner, period, name, folder, tail=0.05):
    """Start the line from a fresh operating point and run it until LINE_SKIP + LINE_MEASURED lin edges
    have passed down it. Returns the rows of rising tap crossings of the measured edges, and logs D for
    every cycle of the window."""
    skip, measured = LINE_SKIP, LINE_MEASURED
    begun = bench.cpu_seconds()
    session.command(LINE_BYPASS)
    session.restart((skip + measured + 0.75) * period, step=period / LINE_STEPS, limit=period / LINE_STEPS,
                    stop=RUN_STOP * period)
    for _ in range(8):
        lin = measure.crossings(session.vector("time"), session.vector("lin"), corner.vdd / 2, "rise")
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
    every = line_rows(session, corner, 0, lin[skip + measured - 1] + period / 4, "rise")
    delays = every[:, TAPS] - every[:, 0]
    bench.note(folder, f"{name}, {bench.cpu_seconds() - begun:.1f} cpu-s, {session.vector('time').size} points: D/T by cycle "
                       + " ".join(f"{value / period:.5f}" for value in delays))
    return rows


def line_delay(rows):
    return float(np.mean(rows[:, TAPS] - rows[:, 0]))


def main():
    options = bench.arguments("Section calibration and tap spacing at one corner, rate and mismatch sample.").parse_args()
    corner, fref, seed, folder = bench.setup("spacing", options)
    period = 1 / fref
    bench.note(folder, f"{corner.name}, {fref / 1e6:g} MHz, " + ("nominal devices" if seed is None else f"mismatch sample {seed}"))

    # every window is a new transient of one circuit, so every figure comes from one mismatch sample
    with session(corner, fref, seed, folder, period) as run:
        preset = run.operating_point()["vcal"]
        bench.note(folder, f"vcal: {preset:.4f} V")
        run.alter("vvctrl", preset)

        # counts rise with the band, so once the mean count reaches 128 every faster band lies further away
        # and the kept band is the one the logic keeps after reading all four
        rings = Rings(run, corner, period, folder)

        result = calibration.calibrate(rings, SECTIONS, stop_past_target=True, trim_step=TRIM_STEP,
                                       trimmed=rings.kept.__setitem__)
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
        bench.note(folder, f"ring windows: {len(rings.windows)}, cpu so far {bench.cpu_seconds():.1f} s")

        # the line at vcal with mid trims; T/D follows vctrl nearly in a line
        controls = rings.controls
        controls.ring(None, period)
        controls.band(result.band)
        for section in range(SECTIONS):
            controls.trim(section, calibration.TRIM_MID)
        controls.set("line_en", 1)
        at_vcal = line_window(run, corner, period, "line at vcal", folder)
        falling = line_rows(run, corner, at_vcal[0, 0] - 0.75 * period, at_vcal[0, 0], "fall")
        points = [(preset, line_delay(at_vcal))]

        # mid trims near D = T: a first step on the slope of 1/D measured at tt, then secant steps while the
        # line sits outside the tolerance
        vctrl = preset + (1 / period - 1 / points[0][1]) / INVERSE_GAIN
        for _ in range(SECANT_LIMIT):
            vctrl = float(np.clip(vctrl, 0, corner.vdd))
            run.alter("vvctrl", vctrl)
            untrimmed = line_window(run, corner, period, f"untrimmed at {vctrl:.4f} V", folder)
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

        # each ring's half period at mid code against its section's delay in the line, both edges, both at vcal
        match = []
        for section in range(SECTIONS):
            ring = rings.periods[(section, result.band, calibration.TRIM_MID)]
            both = [np.mean(table[:, 3 * section + 3] - table[:, 3 * section]) for table in (at_vcal, falling)]
            match.append(ring / 2 / np.mean(both) - 1)
        bench.note(folder, "ring half period over line delay at vcal, mid code, less one: "
                           + " ".join(f"{value:+.3%}" for value in match))

        # the chosen trims
        for section, code in enumerate(result.trims):
            controls.trim(section, code)
        run.alter("vvctrl", trimmed_vctrl)
        trimmed = line_window(run, corner, period, "trimmed", folder, tail=0.3)

        results = {}
        for name, rows in (("untrimmed", untrimmed), ("trimmed", trimmed)):
            errors = np.array([measure.tap_spacing_errors(row) for row in rows]).mean(axis=0)
            delay = line_delay(rows)
            results[name] = (rows, errors, delay)
            bench.note(folder, f"{name}: D/T {delay / period:.4f}, D - T {1e12 * (delay - period):+.1f} ps over {rows.shape[0]} cycles")
            bench.note(folder, f"{name} spacing errors, ps: " + " ".join(f"{1e12 * value:.2f}" for value in errors))
            if abs(delay / period - 1) > LINE_TOLERANCE:
                raise measure.MeasureError(f"the {name} line sits at D/T {delay / period:.4f}, not near T")

        rows, _, delay = results["trimmed"]
        time = run.vector("time")
        edges = [measure.crossings(time, run.vector(f"p{phase}"), corner.vdd / 2, "rise") for phase in range(TAPS)]
        phases = measure.phase_times(rows, edges)
        output = np.array([measure.phase_spacing_errors(row, delay) for row in phases]).mean(axis=0)
        worst = measure.worst_spacing(output)
        bench.note(folder, "output spacing errors, ps: " + " ".join(f"{1e12 * value:.2f}" for value in output))
        bench.note(folder, f"output spacing even to odd: {1e12 * worst.even_to_odd:.2f} ps, "
                           f"odd to even: {1e12 * worst.odd_to_even:.2f} ps")

    bench.figure("untrimmed_ps", 1e12 * np.max(np.abs(results["untrimmed"][1])))
    bench.figure("trimmed_ps", 1e12 * np.max(np.abs(results["trimmed"][1])))

    # a run without a seed has nominal devices, at whatever corner it runs
    if seed is None:
        bench.figure("nominal_ps", 1e12 * np.max(np.abs(results["trimmed"][1])))
    bench.figure("outputs_ps", 1e12 * worst.worst)
    bench.figure("ring_match_pct", 100 * np.max(np.abs(match)))
    bench.figure("band", result.band)
    bench.figure("failed_sections", sum(result.sect_fail))
    bench.figure("line_ratio", results["trimmed"][2] / period)
    bench.report_cpu(folder)


def logged():
    """main, with the process's peak memory logged on every exit, beside the CPU time."""
    try:
        main()
    finally:
        if bench.FOLDER is not None:
            bench.note(bench.FOLDER, f"peak memory: {spice.peak_memory() / 1e9:.2f} GB")


if __name__ == "__main__":
    bench.run("spacing", logged, ["untrimmed_ps", "trimmed_ps", "outputs_ps", "ring_match_pct"])
