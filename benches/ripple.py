#!/usr/bin/env python3
"""Last-tap displacement under supply ripple, with the line at D = T and vctrl held on its capacitor."""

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
SETTLE = 4e-9
STEPS_PER_CYCLE = 100

# the operating point goes straight to gmin stepping, because plain Newton iterations never converge on this
# deck and cost about 1.5 s a run
OPTIONS = ".options method=trap klu noopiter"

SEARCH_STEPS = 50
START_BAND = 0
CHECK_CYCLES = 2
SEARCH_ROUNDS = 3
RELATIVE_GAIN = 0.5
LOCK_TOLERANCE = 0.01
PREDICT_TOLERANCE = 0.03
HELD_TOLERANCE = 0.02
DRIFT_LIMIT = 5e-12
VCTRL_WINDOW = (0.5, 1.2)
TRIM_MID = 8

# the switching line's rails lag the supply more than the quiet operating point's AC response says: at tt and
# 500 MHz the ripple's steady state had vbn 2.5 mV low and vbp 2.6 mV high at its zero crossing, where the AC
# response with vctrl forced gave 1.5 and 1.8 mV
LAG_SCALE = 1.6

# loads standing in for blocks left out of the deck; ROUT_LOAD puts lin within 1 ps of where the deck with div8
# and the PFD has it at tt, where the clock pins and guard gates estimated at 14 fF put it 11 ps late
ROUT_LOAD = 9.5e-15
PFD_CLOCK_LOAD = 3.6e-15
PHASE_LOAD = 50e-15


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
    delay = measure.line_delays(lin, t12, period)
    return lin[:delay.size], delay


class Bias:
    """vcal and the quiet bias rails against vctrl, from the bias block and linebias alone.

    At DC the line's starving gates draw nothing, so linebias alone sets vbn and vbp while the line is quiet."""

    def __init__(self, corner, seed, folder):
        sweep = np.round(np.arange(VCTRL_WINDOW[0] - 0.1, VCTRL_WINDOW[1] + 0.1001, 0.005), 4)
        linebias = kit.instance("xlinebias", "linebias", {"vctrl": "vctrl", "en": "bias_en", "vbn": "vbn",
                                                          "vbp": "vbp", "icp": "icp", "vdd": "vdd", "vss": "0"})
        body = [f".param vdd={corner.vdd}", f"vsupply vdd 0 {corner.vdd}", "rbias_en vdd bias_en 100",
                "xbias bias_en iamp vcal vdd 0 bias",
                "xamp iamp iamp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58",
                f"vsweep vctrl 0 {VCTRL_WINDOW[0]}", linebias,
                "xicp icp icp 0 0 sky130_fd_pr__nfet_01v8 L=4 W=32 ad=9.28 as=9.28 pd=64.58 ps=64.58",
                ".options noopiter", ".control", "op", "let vcal_v = v(vcal)", "print vcal_v",
                f"dc vsweep {sweep[0]} {sweep[-1]} 0.005", "wrdata quiet.txt v(vbn) v(vbp)", ".endc"]
        _, values, self.cpu = spice.run(spice.deck("propel ripple bias", corner, "\n".join(body), blocks=BLOCKS,
                                                   seed=seed), folder, "quiet", expect=["vcal_v"])
        self.vcal = values["vcal_v"]
        table = np.loadtxt(folder / "quiet.txt", ndmin=2)
        if table.shape != (sweep.size, 4) or not np.all(np.isfinite(table)):
            raise BenchError(f"quiet.txt holds a table of {table.shape}, not {sweep.size} rows of vbn and vbp")
        self.vctrl, self.vbn, self.vbp = table[:, 0], table[:, 1], table[:, 3]

    def quiet(self, vctrl):
        return float(np.interp(vctrl, self.vctrl, self.vbn)), float(np.interp(vctrl, self.vctrl, self.vbp))


class Search:
    """Band and vctrl of D = T on the ripple deck with a flat supply.

    The bias rails relax over tens of nanoseconds, and the first edges through the line kick them away from
    their quiet values, so no run waits for them. A short run from the operating point walks the bands at vcal
    and measures the kick of the first cycle. Each later run starts the rails at their quiet value for its vctrl
    (from a DC sweep of linebias), plus the settled shift and less the kick learnt in the run before, so it is
    close to settled from its first cycle."""

    def __init__(self, corner, seed, folder, period, trims, bias):
        self.corner, self.seed, self.folder, self.period, self.trims = corner, seed, folder, period, trims
        self.bias = bias
        self.shift = {"vbn": 0.0, "vbp": 0.0}
        self.kick = None
        self.lag = None
        self.count = 0
        self.cpu = 0.0

    def body(self, band, vctrl, start_rails=None, supply_source=None):
        """A search deck with vctrl forced, or with start_rails given, set by the operating point and then held
        on the MIM as in the ripple run, so that the rails' kick and lag are learnt as that run sees them."""
        if start_rails:
            # the resistor defines vctrl for the AC analysis's operating point against the pump's leakage (about
            # 1 mV at 105 C) and is opened before the transient
            held = [f"vhold vhold 0 {vctrl:.5f}", "rhold vhold vctrl 1e6",
                    ".ic " + " ".join(f"v({node})={value:.5f}" for node, value in
                                      ({"vctrl": vctrl} | start_rails).items())]
        else:
            held = [f"vforce vctrl 0 {vctrl:.5f}"]
        return testbench(self.corner, self.period, band, self.trims,
                         supply_source or f"vsupply vdd 0 {self.corner.vdd}", held)

    def learn(self, data, lin, vctrl, start_rails, settled):
        """Kick of each rail (start to the mean of the first cycle) and, once settled, its shift from quiet."""
        quiet = dict(zip(("vbn", "vbp"), self.bias.quiet(vctrl)))
        means = {node: supply.cycle_means(data["time"], data[node], lin) for node in quiet}
        self.kick = {node: float(means[node][0] - start_rails[node]) for node in quiet}
        text = "rails: first cycle less start " + ", ".join(f"{node} {value * 1e3:+.2f} mV"
                                                              for node, value in self.kick.items())
        if settled:
            self.shift = {node: float(means[node][-1] - quiet[node]) for node in quiet}
            text += "; last cycle less quiet " + ", ".join(f"{node} {value * 1e3:+.2f} mV"
                                                            for node, value in self.shift.items())
        bench.note(self.folder, text)

    def start_rails(self, vctrl, rippled=False):
        """Rails at the start of a run, and with rippled set, where the ripple's steady state has them at its
        zero crossing, so the ripple starts without a transient of its own."""
        quiet = dict(zip(("vbn", "vbp"), self.bias.quiet(vctrl)))
        return {node: quiet[node] + self.shift[node] - self.kick[node] + (self.lag[node] if rippled else 0.0)
                for node in quiet}

    def walk(self):
        """Band kept at vcal, as the calibration keeps it, and D at vcal in that band before the rails settle."""
        vcal = self.bias.vcal
        step = self.period / SEARCH_STEPS
        saved = ["lin", "t12", "vbn", "vbp"]
        lines = self.body(START_BAND, vcal)
        lines += [OPTIONS, f".save {' '.join(f'v({node})' for node in saved)}",
                  f".tran {step:.4g} 1u 0 {step:.4g}"]
        started = bench.cpu_seconds()
        with spice.Session(deck(self.corner, self.seed, "propel ripple band walk", lines), self.folder,
                           "walk") as run:

            def delay_after(moment):
                # run on until a lin edge after moment has reached t12
                for _ in range(16):
                    run.advance(run.time + self.period / 2)
                    data = {"time": run.vector("time")} | {node: run.vector(node) for node in saved}
                    lin = measure.crossings(data["time"], data["lin"], self.corner.vdd / 2, "rise")
                    t12 = measure.crossings(data["time"], data["t12"], self.corner.vdd / 2, "rise")
                    # the kick is the mean over the first whole cycle, so two lin edges are needed
                    if lin.size < 2 or not np.any(t12 > lin[0]):
                        continue
                    lin, delay = line_delays(data, self.corner, self.period)
                    after = np.nonzero(lin > moment)[0]
                    if after.size:
                        return data, lin, float(delay[after[0]])
                raise BenchError(f"the band walk saw no line delay after {moment * 1e9:.2f} ns")

            # toward T from the start band until D at vcal crosses it; each band starts from its own operating
            # point, because a band switch under a running edge can swallow it
            band, seen = START_BAND, {}
            while True:
                data, lin, seen[band] = delay_after(0.0)
                if self.kick is None:
                    edges = measure.crossings(data["time"], data["lin"], self.corner.vdd / 2, "rise")[:2]
                    self.learn(data, edges, vcal, {node: float(data[node][0]) for node in ("vbn", "vbp")}, False)
                bench.note(self.folder, f"band {band} at vcal {vcal:.4f} V: D {seen[band] * 1e12:.1f} ps "
                                        "before the rails settle")
                neighbour = band + (1 if seen[band] > self.period else -1)
                if neighbour not in range(4):
                    keep = band
                    break
                if neighbour in seen:
                    keep = supply.kept_band({key: seen[key] for key in (band, neighbour)}, self.period)
                    break
                band = neighbour
                run.alter("vband0", self.corner.vdd * (band & 1))
                run.alter("vband1", self.corner.vdd * (band >> 1 & 1))
                run.restart(self.period / 2, step=step, limit=step)
            self.cpu += bench.cpu_seconds() - started
        bench.note(self.folder, f"band {keep} kept")
        return keep, (vcal, seen[keep])

    def check(self, band, vctrl):
        """D at vctrl, the mean of the last two cycles of a run that starts on the running rails."""
        self.count += 1
        name = f"check{self.count}"
        step = self.period / SEARCH_STEPS
        saved = ["lin", "t12", "vbn", "vbp"]
        stop = (CHECK_CYCLES + 1) * self.period + self.period / 4
        start_rails = self.start_rails(vctrl)
        lines = self.body(band, vctrl, start_rails, f"vsupply vdd 0 dc {self.corner.vdd} ac 1")
        # the rails' response to the ripple at the quiet operating point, whose quadrature part is where the
        # steady ripple has them when the supply crosses its mean
        lines += [OPTIONS, ".control", f"ac lin 1 {RIPPLE_HZ:.6g} {RIPPLE_HZ:.6g}",
                  "let lag_vbn = imag(v(vbn))", "let lag_vbp = imag(v(vbp))", "print lag_vbn lag_vbp",
                  "alter rhold = 1e15", f"tran {step:.4g} {stop:.5g} 0 {step:.4g}",
                  f"wrdata {name}.txt " + " ".join(f"v({node})" for node in saved), ".endc"]
        _, values, cpu = spice.run(deck(self.corner, self.seed, f"propel ripple search {name}", lines), self.folder,
                                   name, minutes=20, expect=["lag_vbn", "lag_vbp"])
        self.cpu += cpu
        self.lag = {node: LAG_SCALE * RIPPLE_PEAK * values[f"lag_{node}"] for node in ("vbn", "vbp")}
        data = spice.wrdata(self.folder / f"{name}.txt", saved, stop=stop)
        lin, delay = line_delays(data, self.corner, self.period)
        if delay.size < CHECK_CYCLES:
            raise BenchError(f"{name}: only {delay.size} line delays in {CHECK_CYCLES + 1} cycles")
        value = float(np.mean(delay[-2:]))
        self.learn(data, measure.crossings(data["time"], data["lin"], self.corner.vdd / 2, "rise"), vctrl,
                   start_rails, True)
        bench.note(self.folder, f"{name}: band {band}, vctrl {vctrl:.4f} V, D {value * 1e12:.1f} ps, "
                                f"D - T {(value - self.period) * 1e12:+.1f} ps, D moved "
                                f"{(delay[-1] - delay[0]) * 1e12:+.2f} ps over the run, cpu {cpu:.0f} s")
        bench.note(self.folder, "rails at the ripple's zero crossing: " + ", ".join(
            f"{node} {value * 1e3:+.2f} mV" for node, value in self.lag.items()))
        return value

    def lock(self, band, start):
        """vctrl of D = T by secant steps from (vcal, D). Returns (vctrl, D at the last run, measured)."""
        points = [start]
        # a longer delay needs more current, so a higher vctrl
        vctrl = start[0] + (start[1] - self.period) / (RELATIVE_GAIN * self.period)
        for _ in range(SEARCH_ROUNDS):
            vctrl = float(np.clip(vctrl, *VCTRL_WINDOW))
            points.append((vctrl, self.check(band, vctrl)))
            (v0, d0), (v1, d1) = points[-2], points[-1]
            if abs(d1 - self.period) <= LOCK_TOLERANCE * self.period:
                return v1, d1, True
            if d1 == d0:
                break
            vctrl = v1 + (self.period - d1) * (v1 - v0) / (d1 - d0)
            # the secant lands within a fraction of the last error, so the ripple run checks it
            if abs(d1 - self.period) <= PREDICT_TOLERANCE * self.period and VCTRL_WINDOW[0] <= vctrl <= VCTRL_WINDOW[1]:
                return vctrl, d1, False
        if not VCTRL_WINDOW[0] <= vctrl <= VCTRL_WINDOW[1]:
            raise BenchError(f"band {band} reaches D = T only at vctrl {vctrl:.3f} V, outside the control window")
        raise BenchError(f"no vctrl within {LOCK_TOLERANCE:.0%} of D = T after {SEARCH_ROUNDS} runs in band {band}")


def ripple_run(corner, seed, folder, period, band, trims, start_rails):
    """The line with vctrl on the capacitor and the supply rippled. Returns (data, window cycles, cpu)."""
    cycles = RIPPLE_PERIODS * round(1 / (RIPPLE_HZ * period))
    # one t12 edge past the window, so that a lost edge at its end is caught
    stop = SETTLE + (cycles + 1.1) * period
    source = f"vsupply vdd 0 sin({corner.vdd} {RIPPLE_PEAK} {RIPPLE_HZ:.6g})"
    # vctrl and the rails are set by the operating point, and then vctrl is held by the capacitor alone
    held = [".ic " + " ".join(f"v({node})={value:.5f}" for node, value in start_rails.items())]
    saved = ["ref_src", "lin", "t12", "vctrl", "vbn", "vbp"]
    step = period / STEPS_PER_CYCLE
    body = testbench(corner, period, band, trims, source, held)
    body += [OPTIONS, f".tran {step:.4g} {stop:.5g} 0 {step:.4g}",
             ".control", "run", "wrdata ripple.txt " + " ".join(f"v({node})" for node in saved), ".endc"]
    _, _, cpu = spice.run(deck(corner, seed, "propel ripple", body), folder, "ripple", minutes=30)
    return spice.wrdata(folder / "ripple.txt", saved, stop=stop), cycles, cpu


def displacement(corner, folder, period, data, cycles):
    """Peak-to-peak displacement (s) of t12 against the reference over whole ripple periods after SETTLE."""
    half = corner.vdd / 2
    reference = measure.crossings(data["time"], data["ref_src"], half, "rise")
    output = measure.crossings(data["time"], data["t12"], half, "rise")
    result = supply.displacement(reference, output, period, SETTLE, cycles)
    fit = supply.tone(result.deviation, period, RIPPLE_HZ)

    lin, delay = line_delays(data, corner, period)
    window = output[output >= SETTLE][:cycles]
    inside = np.isin(np.round((lin + delay) / 1e-15), np.round(window / 1e-15))
    if inside.sum() != cycles:
        raise BenchError(f"only {inside.sum()} of the {cycles} window edges on t12 pair with an edge on lin")
    held_error = float(np.mean(delay[inside]) - period)
    cycle = np.arange(cycles)
    angle = 2 * np.pi * RIPPLE_HZ * period * cycle
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones(cycles), cycle])
    trend = float(np.linalg.lstsq(basis, result.deviation, rcond=None)[0][3]) * cycles

    bench.note(folder, f"window: {cycles} cycles from {SETTLE * 1e9:g} ns, mean D - T {held_error * 1e12:+.1f} ps")
    bench.note(folder, f"25 MHz part of the displacement: {2 * fit.amplitude * 1e12:.2f} ps peak-to-peak, "
                       f"drift beside it {trend * 1e12:+.2f} ps over the window")
    during = data["time"] >= SETTLE
    for node in ("vctrl", "vbn", "vbp"):
        bench.note(folder, f"{node} in the window: mean {np.mean(data[node][during]):.4f} V, "
                           f"peak-to-peak {np.ptp(data[node][during]) * 1e3:.2f} mV")
    for index, value in enumerate(result.deviation):
        bench.note(folder, f"cycle {index}: displacement {value * 1e12:+.2f} ps")
    if abs(held_error) > HELD_TOLERANCE * period:
        raise BenchError(f"the held line is {held_error * 1e12:+.1f} ps off D = T in the window, "
                         f"beyond {HELD_TOLERANCE:.0%} of T, so the line was not held at lock")
    if abs(trend) > DRIFT_LIMIT:
        raise BenchError(f"the displacement drifts {trend * 1e12:+.1f} ps over the window beside the ripple's tone, "
                         f"beyond {DRIFT_LIMIT * 1e12:g} ps, so the bias rails had not settled when it began")
    return result.peak_to_peak


def main():
    options = bench.arguments("Last-tap displacement for 30 mV, 25 MHz supply ripple with vctrl held.").parse_args()
    corner, fref, seed, folder = bench.setup("ripple", options)
    period = 1 / fref
    trims = [TRIM_MID] * 4

    # band and vctrl of D = T
    bias = Bias(corner, seed, folder)
    bench.note(folder, f"vcal {bias.vcal:.4f} V, trims at mid code {TRIM_MID}")
    search = Search(corner, seed, folder, period, trims, bias)
    band, at_vcal = search.walk()
    vctrl, delay, measured = search.lock(band, at_vcal)
    bench.note(folder, f"vctrl held at {vctrl:.4f} V in band {band}, "
                       + (f"where D - T was {(delay - period) * 1e12:+.1f} ps" if measured else
                          f"the secant step from a run {(delay - period) * 1e12:+.1f} ps off D = T"))
    bench.note(folder, f"search cpu {bias.cpu + search.cpu:.0f} s")

    # ripple
    bench.note(folder, f"ripple: {RIPPLE_PEAK * 1e3:.0f} mV peak at {RIPPLE_HZ / 1e6:g} MHz, rising from its mean "
                       "at the start, on the supply of every block in the deck")
    start_rails = {"vctrl": vctrl} | search.start_rails(vctrl, rippled=True)
    data, cycles, cpu = ripple_run(corner, seed, folder, period, band, trims, start_rails)
    bench.note(folder, f"ripple run: cpu {cpu:.0f} s")
    peak_to_peak = displacement(corner, folder, period, data, cycles)

    bench.figure("displacement_pp_ps", peak_to_peak * 1e12)
    bench.report_cpu(folder)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SimulationError, measure.MeasureError, supply.SupplyError, kit.KitError) as error:
        print(f"ripple: {error}", file=sys.stderr, flush=True)
        raise SystemExit(1)
