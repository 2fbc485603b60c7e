#!/usr/bin/env python3
"""Last-tap displacement under supply ripple, with the line locked at the rate and vctrl held on its capacitor."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from propel import bench, kit, measure, spice, supply  # noqa: E402

BLOCKS = ["refbuf", "div8", "endcell", "section", "linebias", "pfd", "cp", "lf", "bias", "obuf", "obufi"]
RIPPLE_PEAK = 0.03
RIPPLE_HZ = 25e6
RIPPLE_PERIODS = 2
RIPPLE_SEED = 1
SETTLE = 20e-9
SEARCH_CYCLES = 8
SEARCH_AVERAGE = 3
SEARCH_STEP = 0.1
SEARCH_ROUNDS = 4
START_BAND = 1
LOCK_TOLERANCE = 0.01
HELD_TOLERANCE = 0.02
VCTRL_WINDOW = (0.5, 1.2)
TRIM_MID = 8
STEPS_PER_CYCLE = 100
IP_BLOCKS = ["refbuf", "div8", "line", "pfd", "cp", "lf", "bias", "obuf", "obufi"]
SUPPLIES = ["vdd_line", "vdd_buf", "vdd_lane", "vdd_loop", "vdd_dig"]


class BenchError(RuntimeError):
    pass


class OutOfWindow(BenchError):
    pass


def ip_lines(keep):
    """The top level's own lines for the blocks in keep, its kit devices and its wire capacitors, flattened
    with every supply on the one rippled vdd, so the deck connects each block as the IP does."""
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
        if kind in keep or kind.startswith("sky130_fd_pr__") or kind == "capacitor":
            nets = [rails.get(word, word) for word in words[1:1 + count]]
            lines.append(" ".join([words[0]] + nets + words[1 + count:]))
    found = {line.split()[-1] for line in lines if line[0] in "xX"}
    missing = set(keep) - found
    if missing:
        raise BenchError(f"spice/propel.sp has no instance of {', '.join(sorted(missing))}")
    return lines


def pin(name, level):
    """A logic pin through 100 ohm, high at the rippled supply as the logic's own outputs are."""
    return f"r{name} {'vdd' if level else 0} {name} 100"


def testbench(corner, period, band, trims, supply_source, vctrl_lines):
    """refbuf, div8 and the line with its buffers, PFD, pump, bias and capacitor as the top level connects them,
    the pump and PFD held off."""
    lines = [f".param vdd={corner.vdd}", supply_source]

    # reference
    lines.append(f"vref ref_src 0 pulse(0 {corner.vdd} {period / 4:.5g} 40p 40p {period / 2 - 40e-12:.5g} {period:.5g})")
    lines.append("rref ref_src ref 100")

    # logic pins
    levels = {"stop": 0, "line_en": 1, "bias_en": 1, "obuf_en": 1, "pfd_en": 0, "cp_en": 0, "preset": 0,
              "ring0": 0, "ring1": 0, "ring2": 0, "ring3": 0, "band0": band & 1, "band1": band >> 1 & 1}
    for section in range(4):
        for bit in range(4):
            levels[f"s{section}trim{bit}"] = trims[section] >> bit & 1
    lines += [pin(name, level) for name, level in levels.items()]

    # the IP without the FLD, counter and lane
    lines += ip_lines(IP_BLOCKS)
    lines.append("cclk8 clk8 0 30f")
    lines.append("cringclk ringclk 0 5f")

    # phase loads, and the FLD's buffers on lin and t13 in its place
    lines += [f"cload{k} p{k} 0 50f" for k in range(12)]
    lines += ["xbuflin lin obuf_en plin vdd 0 obuf", "cloadlin plin 0 50f",
              "xbuft13 t13 obuf_en pt13 vdd 0 obufi", "cloadt13 pt13 0 50f"]
    lines += vctrl_lines
    return lines


def deck(corner, seed, title, body):
    text = f".include {kit.ROOT / 'spice' / 'line.sp'}\n" + "\n".join(body)
    return spice.deck(title, corner, text, blocks=BLOCKS, seed=seed)


def analysis(period, stop, bias, saved, name):
    # vbn and vbp start where the running line left them at the same vctrl, to shorten their settling
    lines = [".ic " + " ".join(f"v({node})={value:.5f}" for node, value in bias.items())] if bias else []
    step = period / STEPS_PER_CYCLE
    lines += [".options method=trap klu", f".tran {step:.4g} {stop:.5g} 0 {step:.4g}",
              ".control", "run", f"wrdata {name}.txt " + " ".join(f"v({node})" for node in saved), ".endc"]
    return lines


def line_delays(data, corner, period, start=0.0):
    half = corner.vdd / 2
    lin = measure.crossings(data["time"], data["lin"], half, "rise")
    t12 = measure.crossings(data["time"], data["t12"], half, "rise")
    if lin.size == 0:
        raise BenchError("lin never rose, so the reference did not reach the line")
    # t12 may rise once from the operating point before the first edge arrives
    delay = measure.line_delays(lin, t12[t12 > lin[0]], period)
    return delay[lin[:delay.size] >= start]


class Search:
    """Band and vctrl of D = T on the deck itself, from a flat supply with vctrl forced.

    The band is the one whose D at vcal is nearest T, the slower on a tie, as the calibration keeps it, and
    vctrl follows by secant steps.
    """

    def __init__(self, corner, seed, folder, period, trims):
        self.corner, self.seed, self.folder, self.period, self.trims = corner, seed, folder, period, trims
        self.bias = None
        self.vcal = None
        self.count = 0

    def delay(self, band, offset=None, vctrl=None):
        """Mean D of the last cycles with vctrl at vcal plus offset, or at vctrl."""
        self.count += 1
        name = f"search{self.count}"
        stop = SEARCH_CYCLES * self.period + self.period / 4
        if vctrl is None:
            forced = [f"vdelta delta 0 {offset:.5f}", "eset vctrl delta vcal 0 1"]
        else:
            forced = [f"vforce vctrl 0 {vctrl:.5f}"]
        saved = ["lin", "t12", "vctrl", "vcal", "vbn", "vbp"]
        body = testbench(self.corner, self.period, band, self.trims, f"vsupply vdd 0 {self.corner.vdd}", forced)
        body += analysis(self.period, stop, None, saved, name)
        _, _, cpu = spice.run(deck(self.corner, self.seed, f"propel ripple search {name}", body), self.folder, name,
                              minutes=20)

        data = spice.wrdata(self.folder / f"{name}.txt", saved)
        delays = line_delays(data, self.corner, self.period)
        if delays.size < SEARCH_AVERAGE + 2:
            raise BenchError(f"{name}: only {delays.size} line delays in {SEARCH_CYCLES} cycles")
        value = measure.cycle_mean(delays, SEARCH_AVERAGE)
        self.bias = {node: float(data[node][-1]) for node in ("vbn", "vbp")}
        self.vcal = float(np.mean(data["vcal"]))
        held = float(np.mean(data["vctrl"]))
        bench.note(self.folder, f"{name}: band {band}, vctrl {held:.4f} V, D {value * 1e12:.1f} ps, "
                                f"D - T {(value - self.period) * 1e12:+.1f} ps, cpu {cpu:.0f} s")
        return held, value

    def band(self, start=START_BAND):
        """Walk from the start band toward T until D at vcal brackets it."""
        seen = {start: self.delay(start, 0.0)}
        band = start
        while True:
            step = 1 if seen[band][1] > self.period else -1
            neighbour = band + step
            if neighbour not in range(4):
                return band, seen[band]
            if neighbour not in seen:
                seen[neighbour] = self.delay(neighbour, 0.0)
            if (seen[neighbour][1] > self.period) != (seen[band][1] > self.period):
                slow, fast = min(band, neighbour), max(band, neighbour)
                error = {key: abs(seen[key][1] - self.period) for key in (slow, fast)}
                keep = slow if error[slow] <= error[fast] else fast
                return keep, seen[keep]
            band = neighbour

    def lock(self, band, start):
        """vctrl at which D = T, by secant steps from a measured (vctrl, D)."""
        points = [start]
        # a longer delay needs more current, so a higher vctrl
        vctrl = start[0] + (SEARCH_STEP if start[1] > self.period else -SEARCH_STEP)
        for _ in range(SEARCH_ROUNDS):
            if abs(points[-1][1] - self.period) <= LOCK_TOLERANCE * self.period:
                return points[-1]
            if not VCTRL_WINDOW[0] <= vctrl <= VCTRL_WINDOW[1]:
                raise OutOfWindow(f"band {band} reaches D = T only at vctrl {vctrl:.3f} V, outside the control window")
            points.append(self.delay(band, vctrl=vctrl))
            (v0, d0), (v1, d1) = points[-2], points[-1]
            if d1 == d0:
                break
            vctrl = v1 + (self.period - d1) * (v1 - v0) / (d1 - d0)
        if abs(points[-1][1] - self.period) <= LOCK_TOLERANCE * self.period:
            return points[-1]
        raise BenchError(f"no vctrl within {LOCK_TOLERANCE:.1%} of D = T after {SEARCH_ROUNDS} steps in band {band}")


def model_codes(corner, fref, seed, folder):
    """(band, trims, vctrl) from the edge model's calibration, or None while there is no model."""
    if not (kit.ROOT / "model" / "__init__.py").exists():
        return None
    sys.path.insert(0, str(kit.ROOT))
    from model import calibrate, fit, loop, params

    if corner.name == "tt" and seed is None:
        parameters = params.typical()
    else:
        parameters = fit.fit(corner, folder / "model", seed=seed)
    band, trims, fails = calibrate.calibrate(parameters, fref)
    if any(fails):
        bench.note(folder, f"the model's calibration flags sections: {fails}")
    return band, [int(code) for code in trims], float(loop.lock_vctrl(parameters, fref, band, trims))


def ripple_run(corner, seed, folder, period, band, trims, vctrl, bias, phase):
    """The line with vctrl on the capacitor and the supply rippled. Returns (data, window start, cycles, cpu)."""
    cycles = RIPPLE_PERIODS * round(1 / (RIPPLE_HZ * period))
    stop = SETTLE + (cycles + 4) * period
    source = f"vsupply vdd 0 sin({corner.vdd} {RIPPLE_PEAK} {RIPPLE_HZ:.6g} 0 0 {phase:.3f})"
    # vctrl is set by the operating point and then held by the capacitor alone, as with the pump off
    held = [f".ic v(vctrl)={vctrl:.5f}"]
    saved = ["ref_src", "lin", "t12", "vctrl", "vbn", "vbp", "vdd"]
    body = testbench(corner, period, band, trims, source, held) + analysis(period, stop, bias, saved, "ripple")
    _, _, cpu = spice.run(deck(corner, seed, "propel ripple", body), folder, "ripple", minutes=30)
    return spice.wrdata(folder / "ripple.txt", saved), cycles, cpu


def measure_ripple(corner, seed, folder, period, band, trims, vctrl, bias):
    """Peak-to-peak displacement (s) of t12 against the reference over whole ripple periods after settling."""
    phase = float(np.random.default_rng(RIPPLE_SEED).uniform(0, 360))
    bench.note(folder, f"ripple: {RIPPLE_PEAK * 1e3:.0f} mV peak at {RIPPLE_HZ / 1e6:g} MHz, phase {phase:.1f} degrees "
                       "against the reference, on the supply of every block in the deck")
    data, cycles, cpu = ripple_run(corner, seed, folder, period, band, trims, vctrl, bias, phase)
    bench.note(folder, f"ripple run: cpu {cpu:.0f} s")

    half = corner.vdd / 2
    reference = measure.crossings(data["time"], data["ref_src"], half, "rise")
    output = measure.crossings(data["time"], data["t12"], half, "rise")
    result = supply.displacement(reference, output, period, SETTLE, cycles)
    fit = supply.tone(result.deviation, period, RIPPLE_HZ)
    delays = line_delays(data, corner, period, start=SETTLE)
    held_error = float(np.mean(delays) - period)
    window = data["time"] >= SETTLE
    bench.note(folder, f"window: {cycles} cycles from {SETTLE * 1e9:g} ns, mean D - T {held_error * 1e12:+.1f} ps")
    bench.note(folder, f"25 MHz part of the displacement: {2 * fit.amplitude * 1e12:.2f} ps peak-to-peak")
    halves = np.split(result.deviation, RIPPLE_PERIODS)
    bench.note(folder, "peak-to-peak in each ripple period: "
                       + ", ".join(f"{np.ptp(part) * 1e12:.2f} ps" for part in halves)
                       + f", drift between their means {(np.mean(halves[-1]) - np.mean(halves[0])) * 1e12:+.2f} ps")
    for node in ("vctrl", "vbn", "vbp"):
        bench.note(folder, f"{node} in the window: mean {np.mean(data[node][window]):.4f} V, "
                           f"peak-to-peak {np.ptp(data[node][window]) * 1e3:.2f} mV")
    for index, value in enumerate(result.deviation):
        bench.note(folder, f"cycle {index}: displacement {value * 1e12:+.2f} ps")
    if abs(held_error) > HELD_TOLERANCE * period:
        raise BenchError(f"the held line is {held_error * 1e12:+.1f} ps off D = T in the window, "
                         f"beyond {HELD_TOLERANCE:.0%} of T, so the line was not held at lock")
    return result.peak_to_peak


def main():
    options = bench.arguments("Last-tap displacement for 30 mV, 25 MHz supply ripple with vctrl held.").parse_args()
    corner, fref, seed, folder = bench.setup("ripple", options)
    period = 1 / fref
    start = os.times()

    # band, trims and vctrl of D = T
    try:
        codes = model_codes(corner, fref, seed, folder)
    except Exception as error:
        # the model only gives the search its start, so a model that cannot serve is logged and passed over
        bench.note(folder, f"the model gave no start ({type(error).__name__}: {error}), so the search starts at vcal")
        codes = None
    if codes is None:
        trims = [TRIM_MID] * 4
        search = Search(corner, seed, folder, period, trims)
        band, at_vcal = search.band()
        vctrl, delay = search.lock(band, at_vcal)
        bench.note(folder, f"vctrl from a search on this deck: band {band}, trims at mid code")
    else:
        band, trims, model_vctrl = codes
        search = Search(corner, seed, folder, period, trims)
        bench.note(folder, f"the model's calibration and lock: band {band}, trims {trims}, vctrl {model_vctrl:.4f} V")
        try:
            vctrl, delay = search.lock(band, search.delay(band, vctrl=model_vctrl))
        except OutOfWindow as error:
            # the model may be fitted to another state of the line, so the deck has the last word on the band
            bench.note(folder, f"{error}, so the band is chosen on this deck from D at vcal")
            band, at_vcal = search.band(band)
            vctrl, delay = search.lock(band, at_vcal)
        bench.note(folder, f"vctrl from a search on this deck, started from the model: band {band}, trims {trims}")
    bench.note(folder, f"vctrl held at {vctrl:.4f} V, where D - T was {(delay - period) * 1e12:+.1f} ps")

    displacement = measure_ripple(corner, seed, folder, period, band, trims, vctrl, search.bias)

    ended = os.times()
    cpu_total = (ended.children_user - start.children_user) + (ended.children_system - start.children_system)
    bench.figure("displacement_pp_ps", displacement * 1e12)
    bench.figure("cpu_s", cpu_total)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SimulationError, measure.MeasureError, supply.SupplyError, kit.KitError) as error:
        print(f"ripple: {error}", file=sys.stderr, flush=True)
        raise SystemExit(1)
