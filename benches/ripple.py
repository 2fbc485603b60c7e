#!/usr/bin/env python3
"""Last-tap displacement under supply ripple, with the line at D = T and vctrl held on its capacitor."""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from propel import bench, kit, measure, spice, supply  # noqa: E402

BLOCKS = ["refbuf", "endcell", "section", "linebias", "cp", "lf", "bias", "obuf", "obufi"]
IP_BLOCKS = ["refbuf", "line", "cp", "lf", "bias", "obuf", "obufi"]
SUPPLIES = ["vdd_line", "vdd_buf", "vdd_lane", "vdd_loop", "vdd_dig"]

RIPPLE_PEAK = 0.03
RIPPLE_HZ = 25e6
RIPPLE_PERIODS = 1
STEPS_PER_CYCLE = 100

# the ripple starts with the run, from the operating point at the supply's mean, and vctrl floats from the first
# time point; the rest of D's rise and the ripple's onset both decay with the rails' pole, so the window opens at
# the second edge on t12 and a decay is fitted beside the tone. The rebuilt bias put that pole near 1.8 ns at ff
# and 500 MHz, and a fit held to 3 ns or more left a false drift of -6 ps there.
SKIPPED_EDGES = 1
DECAY_TAUS = np.arange(1, 16.5, 0.25) * 1e-9
RESIDUAL_LIMIT = 1.5e-12
DRIFT_LIMIT = 5e-12
HELD_TOLERANCE = 0.02

# the operating point goes straight to gmin stepping, because plain Newton iterations never converge on this
# deck and cost about 1.5 s a run
OPTIONS = ".options method=trap klu noopiter"

SEARCH_STEPS = 50
START_BAND = 0
CHECK_CYCLES = 1
SEARCH_ROUNDS = 4
# d(1/D)/dvctrl in 1/(s V), measured on the line at tt in band 0, which only aims the first run; the others
# follow the line's own slope, and the first step is at least SLOPE_LEAST so that slope is measurable
INVERSE_GAIN = 4.3e8
SLOPE_LEAST = 0.02
# the ripple run starts from the search's last prediction once a settled D within SETTLED_NEAR of T backs it.
# A settled D 8.7 % off T at ss and 400 MHz, moved 164 mV on the first cycle's slope, left the held line 2.2 %
# off T, because 1/D bends by a third over that step; from 1.5 % off the step is a tenth as long.
SETTLED_NEAR = 0.015

# D's rise from the operating point is fitted by one decay from the second of RISE_CYCLES cycles on, because the
# first cycle leaves the operating point more slowly. The rails settle within 1.2 to 7.5 ns at every corner, and
# four cycles cannot tell a slower decay from a picosecond of scatter: at tt and 500 MHz a nearly flat rise fitted
# 20 ns and put the settled D about 10 ps too long, so the grid stops at 10 ns.
RISE_CYCLES = 5
RISE_TAUS = np.arange(1, 10.25, 0.25) * 1e-9
# D at the search's coarser step scatters by about a picosecond from cycle to cycle
RISE_RESIDUAL_LIMIT = 3e-12

HOLD_CLOSED = 1e3
HOLD_OPEN = 1e15
# ngspice sizes every plot by the deck's stop time, so it is kept to what the ripple run needs
STOP = 100e-9
VCTRL_WINDOW = (0.5, 1.2)
TRIM_MID = 8

# loads standing in for blocks left out of the deck; ROUT_LOAD puts lin within 1 ps of where the deck with div8
# and the PFD has it at tt, where the clock pins and guard gates estimated at 14 fF put it 11 ps late
ROUT_LOAD = 9.5e-15
PFD_CLOCK_LOAD = 3.6e-15
PHASE_LOAD = 50e-15

SAVED = ["ref_src", "lin", "t12", "vctrl", "vbn", "vbp"]


class BenchError(RuntimeError):
    pass


def ip_lines(keep):
    """The top level's lines for the blocks in keep and its wire capacitors, flattened with every supply on the
    one rippled vdd, so the deck connects each block as the IP does."""
    text = (kit.ROOT / "spice" / "propel.sp").read_text()
    match = re.search(r"^\.subckt\s+propel\b.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise BenchError("spice/propel.sp holds no .subckt propel")
    body = re.sub(r"\n\+", " ", match[1])
    rails = {name: "vdd" for name in SUPPLIES} | {"vss": "0"}
    lines = []
    for line in body.split("\n"):
        words = line.split("$")[0].split()
        if not words or words[0][0] not in "xXcC":
            continue
        if words[0][0] in "cC":
            kind, count = "capacitor", 2
        else:
            nodes = [word for word in words[1:] if "=" not in word]
            kind, count = nodes[-1], len(nodes) - 1
        # the top level's own devices make the stop inverter, which feeds div8 alone
        if kind in keep or kind == "capacitor":
            nets = [rails.get(word, word) for word in words[1:1 + count]]
            lines.append(" ".join([words[0]] + nets + words[1 + count:]))
    found = {line.split()[-1] for line in lines if line[0] in "xX"}
    missing = set(keep) - found
    if missing:
        raise BenchError(f"spice/propel.sp has no instance of {', '.join(sorted(missing))}")
    return lines


def levels(band, trims):
    # the PFD's outputs as its reset leaves them while pfd_en is low
    pins = {"stop": 0, "line_en": 1, "bias_en": 1, "obuf_en": 1, "pfd_en": 0, "cp_en": 0, "preset": 0,
            "up": 0, "upb": 1, "dn": 0, "dnb": 1, "reflost": 0,
            "ring0": 0, "ring1": 0, "ring2": 0, "ring3": 0, "band0": band & 1, "band1": band >> 1 & 1}
    for section in range(4):
        for bit in range(4):
            pins[f"s{section}trim{bit}"] = trims[section] >> bit & 1
    return pins


def pfd_inputs(node):
    """The PFD's input stage on one line node, two inverters as in the PFD, and its flops' clock pins."""
    nfet = "sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
    pfet = "sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26"
    return [f"xpfd{node}1n pfd{node}b {node} 0 0 {nfet}", f"xpfd{node}1p pfd{node}b {node} vdd vdd {pfet}",
            f"xpfd{node}2n pfd{node}clk pfd{node}b 0 0 {nfet}", f"xpfd{node}2p pfd{node}clk pfd{node}b vdd vdd {pfet}",
            f"cpfd{node} pfd{node}clk 0 {PFD_CLOCK_LOAD:g}"]


def testbench(corner, period, band, trims, supply_source, vctrl_lines):
    """refbuf, the line with its loads, and the pump, MIM and bias block as the top level connects them, every
    supply on the one vdd.

    div8 and the PFD are left out, because they switch at the reference rate and cost over a quarter of the run
    while the line sees only their inputs. Their loads stay: div8's six clock pins and the PFD's missing-edge guard on
    rout (ROUT_LOAD), and the PFD's input stages on lin and t12. The pump stays, because its open switches
    couple the supply into vctrl."""
    lines = [f".param vdd={corner.vdd}", supply_source]

    # reference
    lines.append(f"vref ref_src 0 pulse(0 {corner.vdd} {period / 4:.5g} 40p 40p {period / 2 - 40e-12:.5g} {period:.5g})")
    lines.append("rref ref_src ref 100")

    # logic pins through their source impedance, high at the rippled supply
    for name, level in levels(band, trims).items():
        if name.startswith("band"):
            lines += [f"v{name} {name}_src 0 {corner.vdd * level:g}", f"r{name} {name}_src {name} 100"]
        else:
            lines.append(f"r{name} {'vdd' if level else 0} {name} 100")

    lines += ip_lines(IP_BLOCKS)

    # loads of the blocks left out
    lines.append(f"crout rout 0 {ROUT_LOAD:g}")
    lines += pfd_inputs("lin") + pfd_inputs("t12")
    lines.append("cringclk ringclk 0 5f")

    # phase loads, and the FLD's input buffers on lin and t13
    lines += [f"cload{k} p{k} 0 {PHASE_LOAD:g}" for k in range(12)]
    lines += ["xbuflin lin obuf_en plin vdd 0 obuf", f"cloadlin plin 0 {PHASE_LOAD:g}",
              "xbuft13 t13 obuf_en pt13 vdd 0 obufi", f"cloadt13 pt13 0 {PHASE_LOAD:g}"]
    lines += vctrl_lines
    return lines


def deck(corner, seed, title, body):
    text = f".include {kit.ROOT / 'spice' / 'line.sp'}\n" + "\n".join(body)
    return spice.deck(title, corner, text, blocks=BLOCKS, seed=seed)


def line_delays(data, corner, period):
    """(lin edge, D) of every cycle in a run."""
    half = corner.vdd / 2
    lin = measure.crossings(data["time"], data["lin"], half, "rise")
    t12 = measure.crossings(data["time"], data["t12"], half, "rise")
    if lin.size == 0:
        raise BenchError("lin never rose, so the reference did not reach the line")
    # t12 may rise once from the operating point before the first edge arrives
    t12 = t12[t12 > lin[0]]
    if t12.size == 0:
        return lin[:0], t12
    delay = measure.line_delays(lin, t12, period)
    return lin[:delay.size], delay


def start(run, corner, vctrl, step, peak=0.0):
    """A new run from the operating point at vctrl with the supply at its mean, rippling by peak from the start,
    and vctrl left on its capacitor from the first time point."""
    run.alter("rhold", HOLD_CLOSED)
    run.alter("vhold", vctrl)
    run.command(f"alter @vsupply[sin] = [ {corner.vdd} {peak} {RIPPLE_HZ:.6g} 0 ]")
    run.restart(step / 2, step=step, limit=step)
    run.alter("rhold", HOLD_OPEN)


class Search:
    """Band and vctrl of a settled D = T, in one session of the ripple deck with the supply flat.

    Every run starts from its own operating point with vctrl on its capacitor, as the ripple run does. The
    first edges kick the bias rails, which settle with a time constant near 9 ns, so D goes on rising after the
    first cycle (by 91 ps, 3.6 % of T, at tt and 400 MHz). Runs in the kept band fit that rise."""

    def __init__(self, run, corner, period, folder):
        self.run, self.corner, self.period, self.folder = run, corner, period, folder
        self.step = period / SEARCH_STEPS
        self.points = []
        self.count = 0

    def delays(self, vctrl, cycles):
        """D of the first cycles of a run from the operating point at vctrl."""
        start(self.run, self.corner, vctrl, self.step)
        self.run.advance((cycles + 1.25) * self.period)
        return edges_for(self.run, self.corner, self.period, cycles)

    def band(self, band):
        self.run.alter("vband0", self.corner.vdd * (band & 1))
        self.run.alter("vband1", self.corner.vdd * (band >> 1 & 1))

    def walk(self, vcal):
        """Band kept at vcal, as the calibration keeps it, and D of its first cycle there."""
        band, seen = START_BAND, {}
        while True:
            self.band(band)
            seen[band] = float(np.mean(self.delays(vcal, CHECK_CYCLES)[1]))
            bench.note(self.folder, f"band {band} at vcal {vcal:.4f} V: early D {seen[band] * 1e12:.1f} ps")
            neighbour = band + (1 if seen[band] > self.period else -1)
            if neighbour not in range(4):
                keep = band
                break
            if neighbour in seen:
                keep = supply.kept_band({key: seen[key] for key in (band, neighbour)}, self.period)
                break
            band = neighbour
        self.band(keep)
        bench.note(self.folder, f"band {keep} kept")
        return keep, (vcal, seen[keep])

    def rise(self, band, vctrl):
        """(early D, settled D) at vctrl from a run of RISE_CYCLES."""
        self.count += 1
        lin, delay = self.delays(vctrl, RISE_CYCLES)
        fit = supply.settled(lin[1:], delay[1:], RISE_TAUS)
        bench.note(self.folder, f"rise{self.count}: band {band}, vctrl {vctrl:.4f} V, D - T by cycle, ps: "
                                + " ".join(f"{(value - self.period) * 1e12:+.1f}" for value in delay))
        bench.note(self.folder, f"settled D - T {(fit.value - self.period) * 1e12:+.1f} ps (decay of tau "
                                f"{fit.tau * 1e9:.1f} ns, residual {fit.residual * 1e12:.2f} ps)")
        if fit.residual > RISE_RESIDUAL_LIMIT:
            raise BenchError(f"D's rise at vctrl {vctrl:.4f} V leaves {fit.residual * 1e12:.2f} ps rms beside one "
                             f"decay, beyond {RISE_RESIDUAL_LIMIT * 1e12:g} ps, so its settled value is not known")
        return float(delay[0]), fit.value

    def lock(self, band, first):
        """vctrl whose settled D is T. The first run is aimed from the walk's run at vcal, the next ones by the
        slope of the settled D once two runs give it, else of the first cycle's D, until a settled D lies within
        SETTLED_NEAR of T; its vctrl is then moved to T by the same slope."""
        # a longer delay needs more current, so a higher vctrl
        step = (1 / self.period - 1 / first[1]) / INVERSE_GAIN
        vctrl = first[0] + math.copysign(max(abs(step), SLOPE_LEAST), step)
        early, settled = [first], []
        for _ in range(SEARCH_ROUNDS):
            if not VCTRL_WINDOW[0] <= vctrl <= VCTRL_WINDOW[1]:
                raise BenchError(f"band {band} reaches D = T only at vctrl {vctrl:.3f} V, outside the control window")
            point = self.rise(band, vctrl)
            early.append((vctrl, point[0]))
            settled.append((vctrl, point[1]))
            self.points = settled if len(settled) >= 2 else early
            vctrl = settled[-1][0] + (1 / self.period - 1 / settled[-1][1]) / slope(self.points)
            if abs(settled[-1][1] - self.period) <= SETTLED_NEAR * self.period:
                if not VCTRL_WINDOW[0] <= vctrl <= VCTRL_WINDOW[1]:
                    raise BenchError(f"band {band} settles at D = T only at vctrl {vctrl:.3f} V, outside the window")
                return float(vctrl)
        raise BenchError(f"no settled D within {SETTLED_NEAR:.1%} of T after {len(settled)} runs in band {band}")


def slope(points):
    """d(1/D)/dvctrl through the last two (vctrl, D) points, which must be positive. 1/D is taken as straight in
    vctrl between them, though its slope changes by a third from 0.82 to 0.63 V at ss and 400 MHz."""
    (v0, d0), (v1, d1) = points[-2:]
    if v1 == v0 or (1 / d1 - 1 / d0) / (v1 - v0) <= 0:
        raise BenchError(f"D did not fall from vctrl {min(v0, v1):.4f} to {max(v0, v1):.4f} V")
    return (1 / d1 - 1 / d0) / (v1 - v0)


def ripple_run(run, corner, folder, period, vctrl):
    """The line from the operating point at vctrl with the ripple rising from the supply's mean and vctrl on
    its capacitor alone. Returns the data and the window's edges on t12."""
    cycles = RIPPLE_PERIODS * round(1 / (RIPPLE_HZ * period))
    step = period / STEPS_PER_CYCLE
    start(run, corner, vctrl, step, RIPPLE_PEAK)
    run.advance((cycles + SKIPPED_EDGES + 1.25) * period)
    lin, delay = edges_for(run, corner, period, cycles + SKIPPED_EDGES)
    data = {"time": run.vector("time")} | {node: run.vector(node) for node in SAVED}
    return data, (lin + delay)[SKIPPED_EDGES:]


def edges_for(run, corner, period, cycles):
    """(lin edges, D) of the first cycles of the present run, run on until they are there."""
    for _ in range(8):
        data = {"time": run.vector("time")} | {node: run.vector(node) for node in SAVED}
        quiet = measure.crossings(data["time"], data["lin"], corner.vdd / 2, "rise").size == 0
        lin, delay = (None, np.array([])) if quiet else line_delays(data, corner, period)
        if delay.size >= cycles:
            return lin[:cycles], delay[:cycles]
        run.advance(run.time + period / 2)
    line_delays(data, corner, period)
    raise BenchError(f"only {delay.size} line delays of the {cycles} needed by {run.time * 1e9:.2f} ns")


def displacement(corner, folder, period, data, window):
    """Peak-to-peak displacement (s) of t12 against the reference over one ripple period, less the decay of
    the rails fitted beside the ripple's tone, and the line's D / T over the window."""
    half = corner.vdd / 2
    cycles = window.size
    reference = measure.crossings(data["time"], data["ref_src"], half, "rise")
    output = measure.crossings(data["time"], data["t12"], half, "rise")
    opened = window[0] - period / 4
    result = supply.displacement(reference, output, period, opened, cycles)
    edges = output[output >= opened][:cycles]
    fit = supply.onset(edges, result.deviation, RIPPLE_HZ, DECAY_TAUS)

    lin, delay = line_delays(data, corner, period)
    inside = np.isin(np.round((lin + delay) / 1e-15), np.round(edges / 1e-15))
    if inside.sum() != cycles:
        raise BenchError(f"only {inside.sum()} of the {cycles} window edges on t12 pair with an edge on lin")
    held_error = float(np.mean(delay[inside]) - period)
    settled = supply.onset(edges, delay[inside], RIPPLE_HZ, DECAY_TAUS)

    bench.note(folder, f"window: {cycles} cycles from {edges[0] * 1e9:.2f} ns, mean D - T {held_error * 1e12:+.1f} ps, "
                       f"settled D - T {(settled.offset - period) * 1e12:+.1f} ps")
    bench.note(folder, f"decay beside the tone: {fit.decay * 1e12:+.2f} ps at the window's start, tau "
                       f"{fit.tau * 1e9:.1f} ns, residual {fit.residual * 1e12:.2f} ps rms")
    bench.note(folder, f"25 MHz part of the displacement: {2 * fit.amplitude * 1e12:.2f} ps peak-to-peak, "
                       f"drift beside it and the decay {fit.drift * 1e12:+.2f} ps over the window, "
                       f"peak-to-peak before the decay was taken off {result.peak_to_peak * 1e12:.2f} ps")
    during = data["time"] >= edges[0]
    for node in ("vctrl", "vbn", "vbp"):
        bench.note(folder, f"{node} in the window: mean {np.mean(data[node][during]):.4f} V, "
                           f"peak-to-peak {np.ptp(data[node][during]) * 1e3:.2f} mV")
    for index, (time, value, corrected) in enumerate(zip(edges, result.deviation, fit.corrected)):
        bench.note(folder, f"cycle {index}: t12 at {time * 1e9:.4f} ns, deviation {value * 1e12:+.3f} ps, "
                           f"less the decay {corrected * 1e12:+.3f} ps")
    if abs(held_error) > HELD_TOLERANCE * period:
        raise BenchError(f"the held line is {held_error * 1e12:+.1f} ps off D = T in the window, "
                         f"beyond {HELD_TOLERANCE:.0%} of T, so the line was not held at lock")
    if fit.residual > RESIDUAL_LIMIT:
        raise BenchError(f"the tone and one decay leave {fit.residual * 1e12:.2f} ps rms of the displacement, "
                         f"beyond {RESIDUAL_LIMIT * 1e12:g} ps, so the rails did not settle as one pole")
    if abs(fit.drift) > DRIFT_LIMIT:
        raise BenchError(f"the displacement drifts {fit.drift * 1e12:+.1f} ps over the window beside the tone and "
                         f"the decay, beyond {DRIFT_LIMIT * 1e12:g} ps, so the bias rails had not settled")
    return float(np.ptp(fit.corrected)), 1 + held_error / period, 2 * fit.amplitude


def main():
    options = bench.arguments("Last-tap displacement for 30 mV, 25 MHz supply ripple with vctrl held.").parse_args()
    corner, fref, seed, folder = bench.setup("ripple", options)
    period = 1 / fref
    trims = [TRIM_MID] * 4

    # one circuit for the search and the ripple run; the supply's sine starts with no amplitude
    source = f"vsupply vdd 0 sin({corner.vdd} 0 {RIPPLE_HZ:.6g})"
    held = ["vhold vhold 0 0.85", f"rhold vhold vctrl {HOLD_CLOSED:g}"]
    body = testbench(corner, period, START_BAND, trims, source, held)
    body += [OPTIONS, f".save {' '.join(f'v({node})' for node in SAVED + ['vcal'])}",
             f".tran {period / SEARCH_STEPS:.4g} {STOP:.4g}"]
    with spice.Session(deck(corner, seed, "propel ripple", body), folder, "ripple") as run:
        vcal = run.operating_point(("vcal",))["vcal"]
        bench.note(folder, f"vcal {vcal:.4f} V, trims at mid code {TRIM_MID}")

        # band and vctrl of D = T
        search = Search(run, corner, period, folder)
        band, at_vcal = search.walk(vcal)
        vctrl = search.lock(band, at_vcal)
        bench.note(folder, f"vctrl held at {vctrl:.4f} V in band {band}")
        bench.note(folder, f"search cpu {bench.cpu_seconds():.0f} s")

        # ripple
        bench.note(folder, f"ripple: {RIPPLE_PEAK * 1e3:.0f} mV peak at {RIPPLE_HZ / 1e6:g} MHz, rising from its "
                           "mean with the run, on the supply of every block in the deck")
        started = bench.cpu_seconds()
        data, window = ripple_run(run, corner, folder, period, vctrl)
        bench.note(folder, f"ripple run: cpu {bench.cpu_seconds() - started:.0f} s")
    peak_to_peak, ratio, fundamental = displacement(corner, folder, period, data, window)

    # sensitivity that the displacement implies, at the held line's own D
    delay = ratio * period
    sensitivity = supply.ripple_sensitivity(peak_to_peak, delay, RIPPLE_PEAK, corner.vdd)
    bench.note(folder, f"sensitivity at {RIPPLE_HZ / 1e6:g} MHz: {sensitivity:.3f} from the displacement, "
                       f"{supply.ripple_sensitivity(fundamental, delay, RIPPLE_PEAK, corner.vdd):.3f} from its "
                       f"{RIPPLE_HZ / 1e6:g} MHz tone alone, D {delay * 1e12:.1f} ps")

    bench.figure("displacement_pp_ps", peak_to_peak * 1e12)
    bench.figure("line_ratio", ratio)
    bench.figure("sensitivity_25mhz", sensitivity)
    bench.report_cpu(folder)


if __name__ == "__main__":
    bench.run("ripple", main, ["displacement_pp_ps"])
