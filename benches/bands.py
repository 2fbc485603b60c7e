#!/usr/bin/env python3
"""Tuning curves of the line in each band across the control window."""

import dataclasses
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from propel import bench, kit, measure, spice, tuning  # noqa: E402

FREF = 500e6
BANDS = range(4)
# control points across the window, None standing for vcal; the local gain at each comes from its neighbours
POINTS = (0.5, 0.6, 0.7, None, 1.0, 1.1, 1.2)
STEP = 40e-12
LINE_BLOCKS = ("section", "endcell", "linebias", "line")

# each band runs near the rates it locks to, so the line sees the edge spacing of its own operation
BAND_RATES = (300e6, 450e6, 550e6, 650e6)

# a run covers a settling edge and then one rising and one falling edge, each followed to t12, and stops once
# both are there; RUN_PERIODS is the longest a run may take
RUN_PERIODS = 2.75
FIRST_STOP = 1.5
STOP_MARGIN = 20e-12
SAVED = ["lin", "t4", "t8", "t12"]
CURRENTS = {"iline": "vline#branch", "icp": "vicp#branch"}
TAPS = ["lin"] + [f"t{k}" for k in range(1, 14)]
RATES = (400e6, 500e6, 600e6)
EXTREMES = (-40.0, 105.0)
# the temperature runs ask only whether a band reaches T, so the window's ends and vcal will do
REACH_POINTS = (0.5, None, 1.2)

# vcal of the bias block at each corner, from its bench
VCAL = {"tt": 0.855, "ss": 0.831, "ff": 0.874}


def pin(name, level):
    value = "{vdd}" if level else "0"
    return f"v{name} {name}_src 0 {value}\nr{name} {name}_src {name} 100"


def testbench(corner, band=0, vctrl=None, reference=True, rings=True, fref=FREF):
    """The line with its loads: the pump's diode on icp, the counter on ringclk, PFD inputs on lin and t12
    and a phase buffer with 50 fF on every tap."""
    period = 1 / fref
    vctrl = vcal(corner) if vctrl is None and reference else vctrl
    lines = [f".param vdd={corner.vdd}", "vline vdd_line 0 pulse({vdd} {vdd} 1 1n 1n 1 2)", "vbuf vdd_buf 0 {vdd}"]

    # reference into cell0
    if reference:
        lines.append(f"vref ref_src 0 pulse(0 {{vdd}} {period / 4:.4g} 40p 40p {period / 2 - 40e-12:.4g} {period:.4g})")
        lines.append("rref ref_src lout 100")

    # logic pins
    levels = {"en": 1, "band0": band & 1, "band1": band >> 1 & 1}
    if rings:
        levels.update({f"ring{section}": 0 for section in range(4)})
    for section in range(4):
        for bit in range(4):
            levels[f"s{section}trim{bit}"] = 1 if bit == 3 else 0
    lines += [pin(name, level) for name, level in levels.items()]
    if vctrl is not None:
        lines.append(f"vvctrl vctrl 0 {vctrl}")

    ports = ("lout " + " ".join(TAPS) + " ring0 ring1 ring2 ring3 rout0 rout1 rout2 rout3 ringclk band0 band1 "
             + " ".join(f"s{s}trim{b}" for s in range(4) for b in range(4)) + " vctrl en vbn vbp icp vdd_line 0")
    lines.append(f"xline {ports} line")

    # pump diode on icp, counter input on ringclk
    lines.append("vicp icp icpd 0")
    lines.append("xcpd icpd icpd 0 0 sky130_fd_pr__nfet_01v8 L=4 W=32 ad=9.28 as=9.28 pd=64.58 ps=64.58")
    lines.append("cringclk ringclk 0 5f")

    # pfd inputs on lin and t12
    for tap in ("lin", "t12"):
        lines.append(f"xpfd{tap}n pfd{tap} {tap} 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42")
        lines.append(f"xpfd{tap}p pfd{tap} {tap} vdd_line vdd_line sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 "
                     "ad=0.2436 as=0.2436 pd=2.26 ps=2.26")

    # phase buffers with the lanes' load
    for index, tap in enumerate(TAPS):
        kind = "obufi" if index % 2 else "obuf"
        lines.append(f"xbuf{tap} {tap} vdd_buf p{tap} vdd_buf 0 {kind}")
        lines.append(f"cload{tap} p{tap} 0 50f")
    return lines


def blocks():
    return ["endcell", "section", "linebias", "obuf", "obufi"]


def vcal(corner):
    """The bias block's vcal at a corner, as its bench measures it."""
    return VCAL.get(corner.name, VCAL.get(corner.process, VCAL["tt"]))


def session_lines():
    # the whole line's operating point always ends in gmin stepping, so every run goes there at once
    longest = RUN_PERIODS / min(BAND_RATES)
    saved = [f"v({node})" for node in SAVED] + [f"i({name.split('#')[0]})" for name in CURRENTS.values()]
    return [".options method=trap klu noopiter", f".save {' '.join(saved)}", f".tran {STEP:.3g} {longest:.5g}"]


def line_delay(data, level, start):
    """Mean of t12 - lin over the lin edges of both senses after start, following each edge through t4 and t8."""
    time = data["time"]
    found = []
    for edge in ("rise", "fall"):
        origin = measure.crossings(time, data["lin"], level, edge)
        origin = origin[origin > start]
        following = origin
        for tap in ("t4", "t8", "t12"):
            following = measure.following(following, measure.crossings(time, data[tap], level, edge))
        found.append((following - origin)[np.isfinite(following)])
    if any(delay.size == 0 for delay in found):
        raise measure.MeasureError(f"{found[0].size} rising and {found[1].size} falling edges reached t12 "
                                   f"after {start:.3g} s; the line lost its pulses or ran slower than the window")
    delay = np.concatenate(found)
    return float(np.mean(delay)), float(np.ptp(delay))


def private_netlists(deck, folder):
    """The deck with the line's own netlists taken from folder instead of spice/, for designing outside signoff."""
    if folder is None:
        return deck
    if "SIGNOFF_NETLIST" in os.environ:
        raise kit.KitError("private line netlists cannot be used under signoff")
    for block in LINE_BLOCKS:
        path = Path(folder).resolve() / f"{block}.sp"
        if not path.exists():
            raise kit.KitError(f"{path} is missing")
        deck = deck.replace(str(kit.ROOT / "spice" / f"{block}.sp"), str(path))
    return deck


@dataclasses.dataclass
class Curves:
    table: dict
    current: dict
    pump: dict
    cpu: float

    def __getitem__(self, band):
        return self.table[band]


def vectors(run):
    data = {"time": run.vector("time")} | {node: run.vector(node) for node in SAVED}
    return data | {name: run.vector(vector) for name, vector in CURRENTS.items()}


def point_run(run, corner, period, stop):
    """Restart the line from its operating point at the present vctrl and run it until the rising and falling
    edges after the settling edge have both reached t12, or to stop. Returns the data and (D, spread), with
    the MeasureError of the last look when the edges did not arrive in time."""
    level, start = corner.vdd / 2, period / 2
    run.restart(FIRST_STOP * period, step=STEP, limit=STEP, stop=stop)
    while True:
        data = vectors(run)
        try:
            return data, line_delay(data, level, start)
        except measure.MeasureError as error:
            if run.time >= stop * (1 - 1e-9):
                return data, error

        # the falling edge follows the rising one by half a period, with about the rising edge's delay
        guess = run.time + period / 8
        rising = measure.crossings(data["time"], data["lin"], level, "rise")
        rising = rising[rising > start]
        if rising.size:
            arrived = measure.following(rising[:1], measure.crossings(data["time"], data["t12"], level, "rise"))
            if np.isfinite(arrived[0]):
                guess = max(guess, arrived[0] + period / 2 + STOP_MARGIN)
        run.advance(min(guess, stop))


def curves(corner, folder, seed=None, log=None, bands=BANDS, points=None, name="band", netlists=None, slow_end=False):
    """Line delay D against vctrl in each band at trims mid code, each point a short run in one ngspice session.

    With slow_end, a band whose edges do not reach t12 within the run at the lowest vctrl is given D = inf
    there, because the line is slower than the window; anywhere else a lost edge still stops the bench."""
    folder = spice.folder(folder)
    centre = vcal(corner)
    points = np.array(sorted(centre if point is None else point for point in (points if points is not None else POINTS)))
    body = [f".include {kit.ROOT / 'spice' / 'line.sp'}"] + testbench(corner, vctrl=centre) + session_lines()
    deck = spice.deck(f"propel bands at {corner.name}", corner, "\n".join(body), blocks=blocks(), seed=seed)
    note = log or (lambda text: bench.note(folder, text))
    started = bench.cpu_seconds()

    table, current, pump = {}, {}, {}
    with spice.Session(private_netlists(deck, netlists), folder, name) as run:
        for band in bands:
            period = 1 / BAND_RATES[band]
            start = period / 2
            run.alter("vband0", corner.vdd if band & 1 else 0)
            run.alter("vband1", corner.vdd if band & 2 else 0)
            run.command(f"alter @vref[pulse] = [ 0 {corner.vdd} {period / 4:.5g} 40p 40p {period / 2 - 40e-12:.5g} "
                        f"{period:.5g} ]")
            delays, currents, references = [], [], []
            for vctrl in points:
                run.alter("vvctrl", vctrl)
                data, found = point_run(run, corner, period, RUN_PERIODS * period)
                if isinstance(found, measure.MeasureError):
                    if not (slow_end and vctrl == points.min()):
                        raise found
                    note(f"band {band} vctrl {vctrl:.3f} V: slower than the run's window ({found})")
                    found = (np.inf, np.nan)
                delay, spread = found
                # currents over one whole period, which every run covers
                window = (data["time"] > start) & (data["time"] <= start + period)
                currents.append(-float(np.mean(data["iline"][window])))
                references.append(float(np.mean(data["icp"][window])))
                if np.isfinite(delay):
                    note(f"band {band} vctrl {vctrl:.3f} V: D {delay * 1e12:.1f} ps, spread {spread * 1e12:.1f} ps, "
                         f"line current {currents[-1] * 1e6:.1f} uA at {BAND_RATES[band] / 1e6:g} MHz, "
                         f"icp {references[-1] * 1e6:.1f} uA, run to {run.time * 1e9:.3f} ns")
                delays.append(delay)
            table[band] = (points.copy(), np.asarray(delays))
            current[band] = np.asarray(currents)
            pump[band] = np.asarray(references)
    return Curves(table, current, pump, bench.cpu_seconds() - started)


def ranges(table, centre):
    """(low, high) frequency of each band where its local gain holds a third of the gain at vcal."""
    return {band: tuning.band_range(vctrl, delay, centre) for band, (vctrl, delay) in table.items()}


def plot(table, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(4, 3), dpi=100)
    for band, (vctrl, delay) in table.items():
        axes.plot(vctrl, 1e-6 / delay, marker=".", label=f"band {band}")
    for limit in (400, 600):
        axes.axhline(limit, color="grey", linewidth=0.5)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("1/D (MHz)")
    axes.legend(fontsize=7)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def kept_band(table, centre, fref):
    """Band the calibration rule keeps: ring count 64 T over 8 D/4 at vcal nearest 128, taken per section as D/4."""
    halves = []
    for band in sorted(table):
        vctrl, delay = table[band]
        # the centre is one of the points, so no interpolation meets a slow end's infinite delay
        matches = np.flatnonzero(np.isclose(vctrl, centre, rtol=0, atol=1e-6))
        quarter = float(delay[matches[0]] if matches.size else np.interp(centre, vctrl, delay)) / 4
        halves.append([quarter] * 4)
    return tuning.choose_band(halves, 1 / fref)


def temperature(options, folder):
    """Bands kept at one temperature extreme that miss T at the other, for each process and rate."""
    misses, cpu = 0, 0.0
    for process in [options.corner] if options.corner else ("tt", "ss", "ff"):
        base = kit.corner(process)
        found = {}
        for temp in EXTREMES:
            corner = dataclasses.replace(base, name=f"{process}{temp:+.0f}", temp=temp)
            result = curves(corner, folder / corner.name, name="band", points=REACH_POINTS, netlists=options.netlists,
                            slow_end=True)
            cpu += result.cpu
            found[temp] = (corner, result.table)
        for fref in RATES:
            for kept, other in (EXTREMES, EXTREMES[::-1]):
                corner, table = found[kept]
                band = kept_band(table, vcal(base), fref)
                vctrl, delay = found[other][1][band]
                reach = delay.min() <= 1 / fref <= delay.max()
                misses += 0 if reach else 1
                low = f"{1e-6 / delay.max():.1f}" if np.isfinite(delay.max()) else "below the run's window"
                bench.note(folder, f"{process} {fref / 1e6:g} MHz: band {band} kept at {kept:+.0f} C spans "
                                   f"{low} to {1e-6 / delay.min():.1f} MHz at {other:+.0f} C"
                                   + ("" if reach else ", misses T"))
    bench.figure("band_temperature_misses", misses)
    bench.report_cpu(folder)


def main():
    parser = bench.arguments("Tuning curves of the line in each band at trims mid code.", rate=False)
    parser.add_argument("--temperature", action="store_true",
                        help="keep a band by the calibration rule at one temperature extreme and check it at the other")
    parser.add_argument("--netlists", help="folder with private section, endcell, linebias and line netlists")
    options = parser.parse_args()
    corner, _, seed, folder = bench.setup("bands", options)
    try:
        if options.temperature:
            return temperature(options, folder)
        result = curves(corner, folder, seed, netlists=options.netlists)
        centre = vcal(corner)
        spans = ranges(result.table, centre)
        shares = [tuning.overlap(spans[band], spans[band + 1]) for band in list(BANDS)[:-1]]
        worst_band, top_ratio = tuning.worst_top_gain(result.table, centre)
    except (spice.SimulationError, measure.MeasureError, tuning.TuningError, kit.KitError) as error:
        raise SystemExit(f"bands: {error}")

    bench.note(folder, f"cpu time: {result.cpu:.0f} s")
    for band, (vctrl, delay) in result.table.items():
        low, high = spans[band]
        slope = tuning.local_gains(vctrl, delay)
        centre_gain = np.interp(centre, vctrl, slope)
        bench.note(folder, f"band {band} local gain dD/dvctrl (ns/V) and its share of the gain at vcal: "
                   + ", ".join(f"{value * 1e9:.3f} ({value / centre_gain:.2f}) at {point:.3f} V"
                               for point, value in zip(vctrl, slope)))
        bench.note(folder, f"band {band}: {low / 1e6:.1f} to {high / 1e6:.1f} MHz where the gain keeps a third of "
                           f"its value at vcal, {1e-6 / delay.max():.1f} to {1e-6 / delay.min():.1f} MHz over the window, "
                           f"K_D at vcal {centre} V {abs(centre_gain) * 1e9:.3f} ns/V, gain at 1.2 V over vcal "
                           f"{tuning.top_gain_ratio(vctrl, delay, centre):.2f}, icp at vcal "
                           f"{np.interp(centre, vctrl, result.pump[band]) * 1e6:.1f} uA")
    bench.note(folder, f"flattest top: band {worst_band}")
    for band, share in enumerate(shares):
        bench.note(folder, f"overlap of bands {band} and {band + 1}: {share:.1%}")
    if seed is None:
        path = folder / f"bands_{corner.name}.png"
        plot(result.table, path)
        bench.note(folder, f"plot: {path}")

    bench.figure("f_low_mhz", min(low for low, _ in spans.values()) / 1e6)
    bench.figure("f_high_mhz", max(high for _, high in spans.values()) / 1e6)
    bench.figure("overlap_pct", 100 * min(shares))
    bench.figure("top_gain_ratio", top_ratio)
    bench.report_cpu(folder)


if __name__ == "__main__":
    bench.run("bands", main)
